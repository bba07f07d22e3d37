import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from lane_bench import (DEMUX_OUTPUTS, RANK_WORD, SETTLE_UI, BenchError, lane_body,  # noqa: E402
                        rank_bits)
from signals import prbs7  # noqa: E402

UI = 1e-9
T_FIRST = 10e-9
BITS = prbs7(184)
CODES = {"boost": 2, "band": 6, "fine": 122, "data_phase": 0,
         "trim": {"d0": 0, "d1": 0, "e0": 0, "e1": 0, "mon": 0}}


def rank_run(latency, order=(0, 1, 2, 3), skip=None, leaf_delay=0.7e-9):
    """clk_leaf every 4 UI and the four data flip-flops of the first rank.

    The edge at T_FIRST + leaf_delay + 4j UI takes the bits from 4j - latency on, in RANK_WORD's
    order; `order` permutes them and the edge numbered `skip` is left out.
    """
    count = (len(BITS) + latency) // 4 - 1
    t = np.arange(0, T_FIRST + leaf_delay + 4 * UI * count + 3e-9, 5e-12)
    leaf = np.zeros_like(t)
    outputs = [np.zeros_like(t) for _ in range(4)]
    for j in range(count):
        edge = T_FIRST + leaf_delay + 4 * UI * j
        if j != skip:
            leaf[(t >= edge - 10e-12) & (t < edge + 2e-9)] = 1.8
        first = 4 * j - latency
        if first < 0:
            continue
        for position, output in zip(order, outputs):
            output[t >= edge + 0.3e-9] = 1.8 * BITS[first + position]
    return t, leaf, outputs


@pytest.mark.parametrize("latency", [5, 7, 10])
def test_rank_bits_known_answer(latency):
    t, leaf, outputs = rank_run(latency)
    errors, checked, found = rank_bits(t, leaf, outputs, 0.9, T_FIRST, UI, BITS)
    assert errors == 0
    assert found == latency
    assert checked >= 127


def test_rank_bits_checks_only_settled_bits():
    t, leaf, outputs = rank_run(7)
    # every checked bit lies at or after the settling, so a garbled start is not seen
    for output in outputs:
        output[t < T_FIRST + (SETTLE_UI - 1) * UI] = 1.8
    assert rank_bits(t, leaf, outputs, 0.9, T_FIRST, UI, BITS)[0] == 0


def test_rank_bits_swapped_q0_q1_are_errors():
    # d0q0 and d0q1 exchanged, then d1q0 and d1q1
    for order in ((2, 1, 0, 3), (0, 3, 2, 1)):
        t, leaf, outputs = rank_run(7, order=order)
        errors, checked, _ = rank_bits(t, leaf, outputs, 0.9, T_FIRST, UI, BITS)
        assert errors >= checked // 8


def test_rank_bits_missing_clock_edge_fails():
    t, leaf, outputs = rank_run(7, skip=20)
    with pytest.raises(BenchError, match="missing or extra"):
        rank_bits(t, leaf, outputs, 0.9, T_FIRST, UI, BITS)


def test_rank_bits_reject_bad_input():
    t, leaf, outputs = rank_run(7)
    with pytest.raises(BenchError):
        rank_bits(t, leaf, outputs[:3], 0.9, T_FIRST, UI, BITS)
    garbled = outputs[0].copy()
    garbled[5000] = np.nan
    with pytest.raises(BenchError):
        rank_bits(t, leaf, [garbled] + outputs[1:], 0.9, T_FIRST, UI, BITS)
    with pytest.raises(BenchError):
        rank_bits(t, np.zeros_like(t), outputs, 0.9, T_FIRST, UI, BITS)


def test_lane_body_loads_every_demux_output_with_the_first_rank():
    body = lane_body(CODES, 1.8, 1.0, UI, 100e-12)
    rank = [line for line in body if line.startswith("xrank ")]
    assert len(rank) == 1
    nodes = rank[0].split()[1:]
    header = (ROOT / "spice" / "first_rank.spice").read_text().replace("\n+", " ")
    ports = next(line.split()[2:] for line in header.splitlines() if line.startswith(".subckt first_rank"))
    assert nodes[-1] == "first_rank" and len(nodes) - 1 == len(ports)
    connection = dict(zip(ports, nodes[:-1]))
    for name in DEMUX_OUTPUTS:
        assert connection[name] == name
        assert connection[f"r_{name}"] == f"r_{name}"
    assert connection["clk250"] == "clk250"
    assert connection["vdd"] == "vdd_rank" and connection["vss"] == "0"
    assert "vdd_rank vdd_rank 0 1.8" in body
    assert set(RANK_WORD) <= set(DEMUX_OUTPUTS)
