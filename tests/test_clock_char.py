import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import clock_char  # noqa: E402

NS = 1e-9
STEP = 1e-12
STOP = 56 * NS
PERIOD = 2 * NS
EDGE = 20e-12
WINDOW = (40 * NS, 48 * NS)
TOGGLES = (8 * NS, 26 * NS)
CLOCK_AT = {"d0": 0.0, "d1": 1.0, "e0": 0.5, "e1": 1.5, "mon": 0.1}
HIGH = {"d0": 1.0, "d1": 1.0, "e0": 1.05, "e1": 0.98, "mon": 1.02}
RETIME = {"d0": 0.19, "d1": 0.20, "e0": 0.21, "e1": 0.22, "mon": 0.18}
DIV_AT = 1.95
CQ = {"q0": (0.32, 0.31), "q1": (2.3, 2.4)}


def wave(t, rises, falls, vdd=1.8):
    """A logic level with 20 ps ramps, low before its first edge."""
    events = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    level = np.zeros_like(t)
    for instant, value in events:
        ramp = np.clip((t - instant) / EDGE + 0.5, 0, 1)
        level = np.where(t >= instant - EDGE / 2, value * ramp + (1 - value) * (1 - ramp), level)
    return level * vdd


def waveforms(skip=None, frozen=None):
    t = np.arange(0, STOP, STEP)
    data = {}
    cycles = np.arange(0, 28)
    for name, cell in clock_char.DEMUXES.items():
        rises = (cycles * 2 + CLOCK_AT[name]) * NS
        falls = rises + HIGH[name] * NS
        data[f"v(ck{name})"] = wave(t, rises, falls)
        rclk = falls + RETIME[name] * NS
        data[f"v({cell}.rclk)"] = wave(t, rclk[1::2], rclk[2::2])
        outputs = [output for output in clock_char.RANK_OUTPUTS
                   if output[:2] == name or (name == "mon" and output.startswith("m"))]
        for output in outputs:
            rise_cq, fall_cq = CQ["q0" if output.endswith("q0") else "q1"]
            changes = rclk[1::2]
            changes = changes[(changes > 6 * NS) & (changes < 18 * NS)]
            ups = changes[0::2] + rise_cq * NS
            downs = changes[1::2] + fall_cq * NS
            data[f"v({output})"] = wave(t, [] if output == frozen else ups, [] if output == frozen else downs)
    frames = np.arange(0, 14) * 4 * NS + DIV_AT * NS
    data["v(diva)"] = wave(t, frames, frames + 1.96 * NS)
    data["v(divb)"] = wave(t, frames + 0.97 * NS, frames + 2.9 * NS)
    data["v(clk_leaf)"] = wave(t, frames + 3.6 * NS, frames + 5.6 * NS)
    data.pop(skip, None)
    return t, data


def test_demux_timing_known_answer():
    t, data = waveforms()
    figures = clock_char.demux_timing_figures(t, data, WINDOW, TOGGLES, 1.8, PERIOD)
    names = list(clock_char.DEMUXES)
    assert figures["clock_high"] == pytest.approx([HIGH[name] * NS for name in names], abs=1e-12)
    assert figures["demux_retime"] == pytest.approx([RETIME[name] * NS for name in names], abs=1e-12)
    assert figures["div_delay"] == pytest.approx(np.array([DIV_AT, 1.96, 0.97, 2.9]) * NS, abs=1e-12)
    assert figures["rank_delay"] == pytest.approx(0.7 * NS, abs=1e-12)
    cq = np.reshape(figures["demux_cq"], (10, 2)) / NS
    assert cq[0] == pytest.approx(CQ["q0"], abs=1e-3)
    assert cq[1] == pytest.approx(CQ["q1"], abs=1e-3)


def test_monitor_clock_to_q_is_that_of_e0():
    t, data = waveforms(frozen="mq0")
    cq = np.reshape(clock_char.demux_timing_figures(t, data, WINDOW, TOGGLES, 1.8, PERIOD)["demux_cq"], (10, 2))
    index = clock_char.RANK_OUTPUTS
    assert cq[index.index("mq0")] == pytest.approx(cq[index.index("e0q0")])


@pytest.mark.parametrize("frozen", ["d1q1", "e0q0"])
def test_an_output_that_never_changes_fails(frozen):
    t, data = waveforms(frozen=frozen)
    with pytest.raises(clock_char.ClockError, match=frozen):
        clock_char.demux_timing_figures(t, data, WINDOW, TOGGLES, 1.8, PERIOD)


@pytest.mark.parametrize("skip", ["v(clk_leaf)", "v(xde1.rclk)", "v(divb)"])
def test_a_missing_waveform_fails(skip):
    t, data = waveforms(skip=skip)
    with pytest.raises(clock_char.ClockError, match=r"no v\("):
        clock_char.demux_timing_figures(t, data, WINDOW, TOGGLES, 1.8, PERIOD)


def test_input_flips_reverse_both_legs():
    plus = clock_char.input_level(1.8, 1, (8.0, 12.5))
    minus = clock_char.input_level(1.8, -1, (8.0, 12.5))
    assert plus.startswith("pwl(0 1.4000 8.0000n 1.4000 8.0500n 1.3000 ")
    assert plus.endswith("12.5500n 1.4000)")
    assert minus.startswith("pwl(0 1.3000 8.0000n 1.3000 8.0500n 1.4000 ")
    assert float(clock_char.input_level(1.8, 1, ())) == pytest.approx(1.4)


def test_kit_cells_are_written_only_when_the_netlist_lacks_them(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt demux d clk div q0 q1 vdd vss\n.ends\n")
    lines = clock_char.kit_include(bare, tmp_path / "run")
    assert lines == [f".include {(tmp_path / 'run' / 'kit_cells.spice').resolve()}"]
    assert ".subckt sky130_fd_sc_hd__dfxtp_1" in (tmp_path / "run" / "kit_cells.spice").read_text()
    full = tmp_path / "full.spice"
    full.write_text(bare.read_text() + ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n.ends\n")
    assert clock_char.kit_include(full, tmp_path / "other") == []


def test_phase_run_with_the_rank_loads_the_demuxes_and_the_divider():
    body = clock_char.first_rank_lines(1.8)
    assert body[-1].split()[11] == clock_char.RANK_CLOCK
    assert body[-1].split()[1:11] == list(clock_char.RANK_OUTPUTS)


@pytest.mark.parametrize("late", [25e-12, -25e-12])
def test_clock_skews_against_the_model_placement(late):
    period = 2e-9
    edge = 497e-12
    monitor = np.linspace(-500e-12, 440e-12, 16)
    # d0 sits just before the tap wraps, so d1's delay wraps through zero
    d0 = 1990e-12
    delays = {"d0": d0, "d1": (d0 + period / 2 + late) % period, "e0": (d0 + edge) % period,
              "e1": (d0 + edge + period / 2 - 3e-12) % period, "mon": (d0 + monitor[8] + 2e-12) % period}
    skews = clock_char.clock_skews([delays], period, edge, monitor)
    assert skews * 1e12 == pytest.approx([0.0, late * 1e12, 0.0, -3.0, 2.0], abs=1e-6)


def test_clock_skews_need_a_reference():
    with pytest.raises(ValueError):
        clock_char.clock_skews([], 2e-9, 500e-12, np.zeros(16))
