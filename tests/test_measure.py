import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from measure import (align_delay, bit_grid, capture_margins, compare_bits, crossings, demux_decisions, departure,  # noqa: E402
                     edge_margins,
                     energy_per_bit_pj, eye, mean_power, median_crossing, phase_error, rank_words, sample,
                     walk)
from signals import nrz_pwl, prbs7  # noqa: E402
from lane_bench import (RANK_WORD, SETTLE_UI, BenchError, data_position, launch_delay, model_agreement,  # noqa: E402
                        rank_bits, table_period, transmitted_grid)

UI = 1e-9


def nrz(bits, t0=0.0, edge=100e-12, high=0.3, low=-0.3, start=None):
    points = nrz_pwl(bits, UI, t0, edge, high, low)
    t, v = (np.array(column) for column in zip(*points))
    if start is not None and start < t[0]:
        t, v = np.concatenate(([start], t)), np.concatenate(([v[0]], v))
    return t, v


def triangle_eye(bits, centre_shift=0.0, amplitude=0.3, offset=0.0):
    """Straight lines between bit centres at +/-amplitude, bit k centred at (k + 0.5 + shift) UI."""
    signs = 2 * np.array(bits) - 1
    t = (np.arange(len(bits)) + 0.5 + centre_shift) * UI
    return t, amplitude * signs + offset


# sample

def test_sample_uneven_steps():
    t = np.array([0.0, 0.1e-9, 0.15e-9, 0.7e-9, 2e-9])
    v = 2e9 * t + 1.0
    instants = np.array([0.0, 0.05e-9, 0.5e-9, 1.999e-9, 2e-9])
    assert sample(t, v, instants) == pytest.approx(2e9 * instants + 1.0, abs=1e-12)
    assert sample(t, v, 1e-9) == pytest.approx(3.0)
    assert isinstance(sample(t, v, 1e-9), float)


@pytest.mark.parametrize("instants", [[-1e-12], [0.5e-9, 2.001e-9], [float("nan")]])
def test_sample_rejects_instants_outside(instants):
    with pytest.raises(ValueError):
        sample([0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0], instants)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1e-9, 1e-9], [0.0, 1.0, 2.0]),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0]),
    ([0.0, 1e-9], [0.0, 1.0, 2.0]),
    ([0.0], [0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 2.0]),
])
def test_sample_rejects_bad_waveform(t, v):
    with pytest.raises(ValueError):
        sample(t, v, [0.5e-9])


# compare_bits

def delayed(bits, lag):
    return [0] * lag + bits[:len(bits) - lag]


def test_compare_identical_stream():
    sent = prbs7(400)
    assert compare_bits(sent, sent, settle=100, max_lag=20) == (0, 300, 0)


def test_compare_finds_lag_and_planted_errors():
    sent = prbs7(400)
    received = delayed(sent, 5)
    for index in (150, 151, 380):
        received[index] ^= 1
    received[40] ^= 1
    assert compare_bits(sent, received, settle=100, max_lag=20) == (3, 300, 5)


@pytest.mark.parametrize("lag", [2, 9])
def test_compare_small_and_large_lag(lag):
    sent = prbs7(300)
    received = delayed(sent, lag)
    received[200] ^= 1
    assert compare_bits(sent, received, settle=20, max_lag=12) == (1, 280, lag)


def test_compare_lag_beyond_settle_checks_fewer_bits():
    sent = prbs7(200)
    received = delayed(sent, 7)
    assert compare_bits(sent, received, settle=0, max_lag=10) == (0, 193, 7)


def test_compare_short_sent_list():
    sent = prbs7(250)
    received = delayed(prbs7(300), 3)
    errors, checked, lag = compare_bits(sent, received, settle=10, max_lag=8)
    assert (errors, checked, lag) == (0, 243, 3)


def test_compare_inverted_stream_is_all_errors():
    sent = prbs7(300)
    received = [1 - bit for bit in sent]
    errors, checked, lag = compare_bits(sent, received, settle=50, max_lag=0)
    assert errors == checked == 250


def test_compare_lag_outside_search_gives_errors():
    sent = prbs7(400)
    errors, checked, lag = compare_bits(sent, delayed(sent, 30), settle=100, max_lag=20)
    assert errors > checked // 4


def test_compare_period_tie_goes_to_smaller_lag():
    sent = prbs7(400)
    assert compare_bits(sent, delayed(sent, 3), settle=0, max_lag=135) == (0, 397, 3)


def test_compare_accepts_numpy_bools():
    sent = np.array(prbs7(200))
    assert compare_bits(sent, sent.astype(bool), settle=10, max_lag=4) == (0, 190, 0)


@pytest.mark.parametrize("sent, received, settle, max_lag", [
    (prbs7(50), prbs7(50), 50, 0),
    (prbs7(50), prbs7(50), 10, 60),
    ([], [0, 1], 0, 0),
    (prbs7(50), [], 0, 0),
    (prbs7(50), [2] + prbs7(49), 0, 0),
    (prbs7(50), [0.0, 1.0] * 25, 0, 0),
    (prbs7(50), prbs7(50), -1, 0),
    (prbs7(50), prbs7(50), 0, -1),
    (prbs7(50), prbs7(50), 0, 1.5),
])
def test_compare_rejects_bad_input(sent, received, settle, max_lag):
    with pytest.raises(ValueError):
        compare_bits(sent, received, settle, max_lag)


# align_delay

@pytest.mark.parametrize("delay_steps", [0, 16, 211, 1280])
def test_align_delay_on_grid(delay_steps):
    bits = prbs7(300)
    delay = delay_steps * UI / 64
    t, v = nrz(bits, t0=2e-9 + delay, edge=200e-12, high=1.25, low=1.15, start=0.0)
    assert align_delay(t, v, bits, UI, 2e-9) == pytest.approx(delay, abs=1e-15)


def test_align_delay_between_grid_points():
    bits = prbs7(300)
    t, v = nrz(bits, t0=3.3e-9, edge=400e-12, start=0.0)
    assert align_delay(t, v, bits, UI, 0.0) == pytest.approx(211 * UI / 64, abs=1e-15)
    assert align_delay(t, v, bits, UI, 0.0, oversample=10) == pytest.approx(3.3e-9, abs=1e-15)


def test_align_delay_stays_within_maximum():
    bits = prbs7(300)
    t, v = nrz(bits, t0=10e-9, start=0.0)
    assert align_delay(t, v, bits, UI, 0.0, max_delay=12e-9) == pytest.approx(10e-9, abs=1e-15)
    assert 0.0 <= align_delay(t, v, bits, UI, 0.0, max_delay=4e-9) <= 4e-9


@pytest.mark.parametrize("change", [
    {"bits": prbs7(300)[:10]},
    {"max_delay": 295e-9},
    {"bits": [0, 1, 2] * 100},
    {"ui": -1e-9},
    {"oversample": 1},
    {"max_delay": -1e-12},
    {"t0": -1e-6},
])
def test_align_delay_rejects_bad_input(change):
    bits = prbs7(300)
    t, v = nrz(bits)
    arguments = {"t": t, "v": v, "bits": bits, "ui": UI, "t0": 0.0}
    arguments.update(change)
    with pytest.raises(ValueError):
        align_delay(**arguments)


# eye

BITS = prbs7(200)


def test_eye_triangle_known_answer():
    t, v = triangle_eye(BITS, amplitude=0.3, offset=0.075)
    result = eye(t, v, BITS, UI, 0.0, skip=1)
    assert result["height"] == pytest.approx(0.6, abs=1e-12)
    assert result["best_phase"] == pytest.approx(0.5)
    assert result["width"] == pytest.approx(0.75, abs=1e-9)
    assert result["bits_used"] == len(BITS) - 2


def test_eye_negative_offset_and_coarse_phases():
    t, v = triangle_eye(BITS, amplitude=0.2, offset=-0.1)
    result = eye(t, v, BITS, UI, 0.0, phases=32, skip=1)
    assert result["height"] == pytest.approx(0.4, abs=1e-12)
    assert result["width"] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("shift, best", [(0.25, 0.75), (-0.25, 0.25), (0.5, 0.0), (-0.5, 0.0), (0.375, 0.875),
                                         (-0.625, 0.875)])
def test_eye_shifted_centre(shift, best):
    t, v = triangle_eye(BITS, centre_shift=shift, amplitude=0.3, offset=0.075)
    result = eye(t, v, BITS, UI, 0.0, skip=2)
    assert result["height"] == pytest.approx(0.6, abs=1e-12)
    assert result["best_phase"] == pytest.approx(best)
    assert result["best_offset"] == pytest.approx(0.5 + shift)
    assert result["width"] == pytest.approx(0.75, abs=1e-9)


def test_eye_flat_top_picks_centre():
    t, v = nrz(BITS, edge=200e-12, start=-1e-9)
    result = eye(t, v, BITS, UI, 0.0, skip=1)
    assert result["height"] == pytest.approx(0.6)
    assert result["best_phase"] == pytest.approx(0.5)
    assert result["width"] == pytest.approx(1.0, abs=1e-9)


def test_eye_closed_by_interferer():
    t_main, v_main = nrz(BITS, edge=200e-12, high=0.2, low=-0.2, start=-1e-9)
    t_other, v_other = nrz(prbs7(len(BITS) + 40)[40:], edge=200e-12, high=0.3, low=-0.3, start=-1e-9)
    t = np.union1d(t_main, t_other)
    v = np.interp(t, t_main, v_main) + np.interp(t, t_other, v_other)
    result = eye(t, v, BITS, UI, 0.0, skip=1)
    assert result["height"] == pytest.approx(-0.2)
    assert result["width"] == 0.0


def test_eye_open_but_off_threshold_has_no_width():
    t, v = triangle_eye(BITS, amplitude=0.3, offset=0.45)
    result = eye(t, v, BITS, UI, 0.0, skip=1)
    assert result["height"] == pytest.approx(0.6)
    assert result["width"] == 0.0


def test_eye_inverted_polarity_is_closed():
    t, v = triangle_eye(BITS, amplitude=0.3)
    result = eye(t, -v, BITS, UI, 0.0, skip=1)
    assert result["height"] == pytest.approx(-0.6)
    assert result["width"] == 0.0


def test_eye_skip_and_length():
    t, v = triangle_eye(BITS)
    assert eye(t, v, BITS, UI, 0.0, skip=10)["bits_used"] == len(BITS) - 11
    assert eye(t, v, BITS[:150], UI, 0.0, skip=10)["bits_used"] == 140


@pytest.mark.parametrize("change", [
    {"skip": 0},
    {"bits": [1] * 200},
    {"bits": [0, 1, 2] * 70},
    {"phases": 63},
    {"phases": 2},
    {"t_first": 300e-9},
    {"ui": 0.0},
    {"v": np.full(200, np.nan)},
])
def test_eye_rejects_bad_input(change):
    t, v = triangle_eye(BITS)
    arguments = {"t": t, "v": v, "bits": BITS, "ui": UI, "t_first": 0.0, "skip": 1}
    arguments.update(change)
    with pytest.raises(ValueError):
        eye(**arguments)


# mean_power

def uneven_times():
    fine = np.linspace(0.0, 1e-9, 400, endpoint=False)
    coarse = np.linspace(1e-9, 4e-9, 7)
    return np.concatenate((fine, coarse))


def test_mean_power_constant_current():
    t = uneven_times()
    assert mean_power(t, np.full_like(t, 2e-3), np.full_like(t, 1.8), 0.3e-9, 3.7e-9) == pytest.approx(3.6e-3)


def test_mean_power_ramp_on_uneven_steps():
    t = uneven_times()
    current = 1e6 * t
    # the mean of a linear ramp is its value at the window centre, which a plain sample mean misses
    assert mean_power(t, current, np.full_like(t, 1.5), 0.5e-9, 3.5e-9) == pytest.approx(1.5 * 2e-3, rel=1e-12)
    assert mean_power(t, current, np.full_like(t, 1.5), 0.0, 1e-9) == pytest.approx(1.5 * 0.5e-3, rel=1e-12)


def test_mean_power_constant_supply():
    t = uneven_times()
    assert mean_power(t, np.full_like(t, 2e-3), 1.8, 0.3e-9, 3.7e-9) == pytest.approx(3.6e-3)
    assert mean_power(t, 2e-3, np.full_like(t, 1.8), 0.3e-9, 3.7e-9) == pytest.approx(3.6e-3)


def test_mean_power_keeps_sign():
    t = uneven_times()
    assert mean_power(t, np.full_like(t, -2e-3), np.full_like(t, 1.8), 0.0, 4e-9) == pytest.approx(-3.6e-3)


@pytest.mark.parametrize("t_start, t_stop", [(-1e-12, 2e-9), (1e-9, 4.1e-9), (2e-9, 2e-9), (3e-9, 1e-9)])
def test_mean_power_rejects_bad_window(t_start, t_stop):
    t = uneven_times()
    with pytest.raises(ValueError):
        mean_power(t, np.ones_like(t), np.ones_like(t), t_start, t_stop)


@pytest.mark.parametrize("current, voltage", [(np.ones(406), 1.8), (1e-3, float("nan")), (1e-3, np.ones(2))])
def test_mean_power_rejects_ragged_input(current, voltage):
    t = uneven_times()
    with pytest.raises(ValueError):
        mean_power(t, current, voltage, 0.0, 1e-9)


def test_energy_per_bit():
    assert energy_per_bit_pj(12.5e-3, 1e9) == pytest.approx(12.5)
    assert energy_per_bit_pj(3.6e-3, 2e9) == pytest.approx(1.8)


def test_energy_per_bit_keeps_a_small_negative_within_the_floor():
    assert energy_per_bit_pj(-0.4e-6, 1e9, floor_w=1e-6) == pytest.approx(-0.4e-3)
    with pytest.raises(ValueError):
        energy_per_bit_pj(-2e-6, 1e9, floor_w=1e-6)
    with pytest.raises(ValueError):
        energy_per_bit_pj(-0.4e-6, 1e9)


@pytest.mark.parametrize("power, rate, floor", [(-1e-3, 1e9, 0.0), (1e-3, 0.0, 0.0), (float("nan"), 1e9, 0.0),
                                                (1e-3, float("inf"), 0.0), (1e-3, 1e9, -1e-6),
                                                (1e-3, 1e9, float("nan"))])
def test_energy_per_bit_rejects_bad_input(power, rate, floor):
    with pytest.raises(ValueError):
        energy_per_bit_pj(power, rate, floor_w=floor)


# crossings and demux decisions

def square(t, period, delay, high=1.8):
    """Square wave with 20 ps linear edges, rising at delay + k * period."""
    phase = np.mod(t - delay, period)
    ramp = 20e-12
    up = np.clip(phase / ramp, 0, 1)
    down = np.clip((phase - period / 2) / ramp, 0, 1)
    return high * (up - down)


def demux_waveforms(bits, swap=False):
    """A slicer at 2 ns deciding bits[k] at its k-th rising edge, and its demux outputs.

    rclk rises at 3.45 ns + k 4 ns, where both outputs move: q0 to the bit decided two clock
    edges before and q1 to the one decided at the last edge.
    """
    t = np.arange(0, 2e-9 * (len(bits) + 3), 5e-12)
    clock = square(t, 2e-9, 0.25e-9)
    rclk = square(t, 4e-9, 3.45e-9)
    q0 = np.zeros_like(t)
    q1 = np.zeros_like(t)
    for k, bit in enumerate(bits):
        taken = 3.45e-9 + 4e-9 * (k // 2) + 0.05e-9
        target = q1 if (k % 2) ^ swap else q0
        target[t >= taken] = 1.8 * bit
    return t, clock, rclk, q0, q1


def test_crossings_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 3.0, 1.0])
    assert crossings(t, v, 1.0) == pytest.approx([0.5, 2.0 + 1.0 / 3.0])
    assert crossings(t, v, 1.0, rising=False) == pytest.approx([1.5, 4.0])
    assert len(crossings(t, v, 5.0)) == 0


def test_demux_decisions_order_and_instants():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    t, clock, rclk, q0, q1 = demux_waveforms(bits)
    decisions = demux_decisions(t, clock, rclk, q0, q1, 0.9, hold=1e-9, lead=0.3e-9)
    decisions = decisions[: len(bits)]
    assert len(decisions) == len(bits)
    # the clock crosses mid-supply 10 ps into its 20 ps edge
    assert [d[0] for d in decisions] == pytest.approx([0.26e-9 + 2e-9 * k for k in range(len(bits))], abs=1e-12)
    assert [d[1] for d in decisions] == bits


def test_demux_decisions_catch_swapped_outputs():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    t, clock, rclk, q0, q1 = demux_waveforms(bits, swap=True)
    decisions = demux_decisions(t, clock, rclk, q0, q1, 0.9, hold=1e-9, lead=0.3e-9)[: len(bits)]
    assert [d[1] for d in decisions] != bits


def test_demux_decisions_reject_bad_input():
    bits = [1, 0, 1, 1]
    t, clock, rclk, q0, q1 = demux_waveforms(bits)
    with pytest.raises(ValueError):
        demux_decisions(t, np.zeros_like(t), rclk, q0, q1, 0.9, hold=1e-9, lead=0.3e-9)
    with pytest.raises(ValueError):
        demux_decisions(t, clock, rclk[:-5], q0, q1, 0.9, hold=1e-9, lead=0.3e-9)
    with pytest.raises(ValueError):
        demux_decisions(t, clock, rclk, q0, q1, 0.9, hold=-1e-9, lead=0.3e-9)


# median_crossing and phase_error

def crossing_waveform(bits, shifts, t_first=0.0, amplitude=0.3):
    """Straight lines through +/-amplitude at bit centres and through 0 at each change's boundary + shift."""
    points = [(t_first + 0.5 * UI, amplitude * (2 * bits[0] - 1))]
    changes = 0
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            points.append((t_first + (k + shifts[changes] / UI) * UI, 0.0))
            changes += 1
        points.append((t_first + (k + 0.5) * UI, amplitude * (2 * bits[k] - 1)))
    t, v = zip(*points)
    return np.array(t), np.array(v), changes


def change_count(bits, skip=1):
    return sum(bits[k] != bits[k - 1] for k in range(skip, len(bits)))


def test_median_crossing_known_answer():
    bits = prbs7(200)
    count = change_count(bits)
    shifts = np.linspace(-100e-12, 200e-12, count)
    t, v, _ = crossing_waveform(bits, shifts, t_first=7.3e-9)
    offset, found = median_crossing(t, v, bits, UI, 7.3e-9, skip=1)
    # the first and last changes have only half a window inside the waveform
    assert found == count - (bits[-1] != bits[-2])
    assert offset == pytest.approx(np.median(shifts[:found]), abs=1e-15)
    assert offset > 40e-12


@pytest.mark.parametrize("late_first", [True, False])
def test_median_crossing_both_orders(late_first):
    bits = prbs7(200)
    count = change_count(bits)
    # three fifths of the changes late, in front or behind
    late = int(0.6 * count)
    shifts = [150e-12] * late + [-50e-12] * (count - late)
    if not late_first:
        shifts.reverse()
    t, v, _ = crossing_waveform(bits, shifts)
    offset, _ = median_crossing(t, v, bits, UI, 0.0, skip=1)
    assert offset == pytest.approx(150e-12, abs=1e-15)


def test_median_crossing_follows_a_delay():
    bits = prbs7(200)
    t, v = nrz(bits, edge=100e-12)
    base, _ = median_crossing(t, v, bits, UI, 0.0, skip=10)
    later, _ = median_crossing(t + 130e-12, v, bits, UI, 0.0, skip=10)
    assert base == pytest.approx(0.0, abs=1e-15)
    assert later == pytest.approx(130e-12, abs=1e-15)


@pytest.mark.parametrize("change", [
    {"v": "inverted"},
    {"bits": [1] * 200},
    {"bits": [0, 1, 2] * 70},
    {"v": "nan"},
    {"t": "reversed"},
    {"ui": 0.0},
    {"skip": 0},
    {"t_first": 500e-12},
])
def test_median_crossing_rejects_bad_input(change):
    bits = prbs7(200)
    t, v = nrz(bits, edge=100e-12)
    arguments = {"t": t, "v": v, "bits": bits, "ui": UI, "t_first": 0.0, "skip": 10}
    arguments.update(change)
    if change.get("v") == "inverted":
        arguments["v"] = -v
    elif change.get("v") == "nan":
        arguments["v"] = np.where(t > 50e-9, np.nan, v)
    if change.get("t") == "reversed":
        arguments["t"] = t[::-1]
    with pytest.raises(ValueError):
        median_crossing(**arguments)


def test_phase_error_wraps_about_the_reference():
    edges = 3e-9 + np.array([0.3, 2.3, 4.7, -1.7, 10.0]) * UI
    errors = phase_error(edges, 3e-9, UI)
    assert errors == pytest.approx(np.array([0.3, 0.3, -0.3, 0.3, 0.0]) * UI, abs=1e-18)
    assert phase_error([3e-9 + 0.49 * UI, 3e-9 + 0.51 * UI], 3e-9, UI) == pytest.approx([0.49 * UI, -0.49 * UI])


@pytest.mark.parametrize("edges, ui", [([], UI), ([1e-9, np.nan], UI), ([1e-9], 0.0), ([[1e-9]], UI)])
def test_phase_error_rejects_bad_input(edges, ui):
    with pytest.raises(ValueError):
        phase_error(edges, 0.0, ui)


# lane timing

@pytest.mark.parametrize("crossing, launch", [(5.7246e-9, 0.2754e-9), (0.3e-9, 0.7e-9), (-0.2e-9, 0.2e-9),
                                              (2.98e-9, 1.02e-9), (3.0e-9, 1.0e-9)])
def test_launch_delay_puts_crossings_on_the_edge_clock(crossing, launch):
    assert launch_delay(crossing, UI) == pytest.approx(launch, abs=1e-15)
    # the crossing falls a whole number of UIs after the e0 edge
    steps = (launch_delay(crossing, UI) + crossing) / UI
    assert steps == pytest.approx(round(steps), abs=1e-6)


def test_launch_delay_rejects_a_bad_period():
    with pytest.raises(BenchError):
        launch_delay(1e-9, 0.0)


def frequency_table(band, fine, frequency):
    table = np.full(16 * 256, 400e6)
    table[band * 256 + fine] = frequency
    return {"dco_freq": list(table)}


def test_table_period_reads_the_trained_code():
    assert table_period(frequency_table(5, 185, 499.8e6), {"band": 5, "fine": 185}) == pytest.approx(
        1.0004002e-9, rel=1e-7)
    assert table_period(frequency_table(5, 186, 499.8e6), {"band": 5, "fine": 185}) == pytest.approx(1.25e-9)


@pytest.mark.parametrize("table, codes", [
    (frequency_table(0, 0, 5e8), {"band": 16, "fine": 0}),
    (frequency_table(0, 0, 5e8), {"band": 0, "fine": 256}),
    ({"dco_freq": [5e8] * 256}, {"band": 0, "fine": 0}),
    (frequency_table(0, 0, 0.0), {"band": 0, "fine": 0}),
])
def test_table_period_rejects_bad_tables_and_codes(table, codes):
    with pytest.raises(BenchError):
        table_period(table, codes)


def generator_legs(bits, origin, period, idle_until=None, common=1.2, jitter=None):
    """Legs as the bench generator drives them: 60 ps ramps that start 30 ps before each boundary."""
    idle_until = origin - 30e-12 if idle_until is None else idle_until
    t, plus = [0.0], [common]
    level = common
    for k, bit in enumerate(bits):
        boundary = origin + k * period + (0.0 if jitter is None else jitter[k])
        new = common + (0.4 if bit else -0.4)
        if new != level:
            ramp = 60e-12 * abs(new - level) / 0.8
            begin = boundary - 30e-12 if k else idle_until
            t += [begin, begin + ramp]
            plus += [level, new]
            level = new
    t.append(origin + (len(bits) + 3) * period)
    plus.append(level)
    t, plus = np.array(t), np.array(plus)
    return t, plus, 2 * common - plus


def test_transmitted_grid_finds_the_sent_grid():
    bits = prbs7(184)
    period = 1.0003e-9
    t, plus, minus = generator_legs(bits, 51.234e-9, period)
    origin, fitted, edges, residuals = transmitted_grid(t, plus, minus, 0.9995e-9, bits)
    assert origin == pytest.approx(51.234e-9, abs=1e-15)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert len(edges) == sum(bits[k] != bits[k - 1] for k in range(1, len(bits)))
    assert np.max(np.abs(residuals)) < 1e-15


@pytest.mark.parametrize("change", ["wrong bit", "short", "one bit late", "flat"])
def test_transmitted_grid_rejects_what_was_not_meant(change):
    bits = prbs7(184)
    sent = list(bits)
    if change == "wrong bit":
        sent[100] = 1 - sent[100]
    elif change == "short":
        sent = sent[:150]
    elif change == "one bit late":
        sent = [sent[0]] + sent[:-1]
    t, plus, minus = generator_legs(sent, 51.234e-9, UI)
    if change == "flat":
        plus = minus = np.full(t.shape, 1.2)
    with pytest.raises(BenchError):
        transmitted_grid(t, plus, minus, UI, bits)


@pytest.mark.parametrize("code, position", [(0, -500e-12), (-4, -750e-12), (3, -312.5e-12), (1, -437.5e-12)])
def test_data_position_of_an_ideal_selector(code, position):
    assert data_position(code, UI) == pytest.approx(position, abs=1e-18)


def test_data_position_from_measured_phases():
    phases = {"phase_data": [-2.6e-10, -1.9e-10, -1.2e-10, -0.6e-10, 0.0, 0.7e-10, 1.3e-10, 1.9e-10],
              "phase_edge": [4.96e-10]}
    assert data_position(0, UI, phases) == pytest.approx(-4.96e-10, abs=1e-18)
    assert data_position(-4, UI, phases) == pytest.approx(-7.56e-10, abs=1e-18)
    assert data_position(2, UI, phases) == pytest.approx(-3.66e-10, abs=1e-18)


@pytest.mark.parametrize("code", [-5, 4])
def test_data_position_rejects_codes_outside_the_selector(code):
    with pytest.raises(BenchError):
        data_position(code, UI)


def model_file(path, bits, amplitude, shift=0.0, flat_bit=None):
    t, v = triangle_eye(bits, centre_shift=shift, amplitude=amplitude)
    if flat_bit is not None:
        v[flat_bit] = 0.0
    grid = np.arange(len(bits) * 64) * UI / 64
    lines = ["# ui_s 1.000000000e-09", "# bits " + "".join(str(bit) for bit in bits), "time v"]
    lines += [f"{instant:.6e} {value:.6e}" for instant, value in zip(grid, np.interp(grid, t, v))]
    path.write_text("\n".join(lines) + "\n")
    return {"waveform": path, "edge_phase_ps": 12.5}


@pytest.mark.parametrize("amplitude, shift, height_pct", [(0.3, 0.0, 0.0), (0.15, 0.0, 50.0), (0.6, 0.25, 100.0)])
def test_model_agreement_known_answer(tmp_path, amplitude, shift, height_pct):
    lane_bits = prbs7(184)
    t, v = triangle_eye(lane_bits, amplitude=0.3)
    training = model_file(tmp_path / "waveform.txt", prbs7(400), amplitude, shift)
    figures = model_agreement(training, t, v, lane_bits, UI, 0.0)
    assert float(figures["eye_height_error_pct"]) == pytest.approx(height_pct, abs=0.01)
    assert float(figures["eye_width_error_pct"]) == pytest.approx(0.0, abs=0.01)
    assert float(figures["model_eye_height_mv"]) == pytest.approx(2000 * amplitude, abs=0.01)
    assert figures["model_edge_phase_ps"] == "12.5"


@pytest.mark.parametrize("flat_bit, height_pct", [(None, 0.0), (30, 0.0), (157, 50.0), (272, 50.0), (273, 0.0)])
def test_model_agreement_lines_up_the_prbs_segment(tmp_path, flat_bit, height_pct):
    lane_bits = prbs7(184)
    t, v = triangle_eye(lane_bits, amplitude=0.3)
    # the model's bits start 30 bits into the sequence, so lane bits 40 to 175 are its bits 137 to 272
    training = model_file(tmp_path / "waveform.txt", prbs7(500)[30:], 0.3, flat_bit=flat_bit)
    figures = model_agreement(training, t, v, lane_bits, UI, 0.0)
    assert float(figures["eye_height_error_pct"]) == pytest.approx(height_pct, abs=0.01)


def test_model_agreement_rejects_short_waveform(tmp_path):
    lane_bits = prbs7(184)
    t, v = triangle_eye(lane_bits)
    with pytest.raises(BenchError):
        model_agreement(model_file(tmp_path / "waveform.txt", prbs7(150), 0.3), t, v, lane_bits, UI, 0.0)


# transmitted grid and walk

def test_departure_interpolates_the_first_move():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    v = np.array([1.2, 1.2, 1.2, 1.6, 1.6])
    assert departure(t, v, 1.2, 0.1) == pytest.approx(2.25e-9, abs=1e-18)
    assert departure(t, 2.4 - v, 1.2, 0.1) == pytest.approx(2.25e-9, abs=1e-18)
    assert departure(t, v, 1.2, 0.3) == pytest.approx(2.75e-9, abs=1e-18)


@pytest.mark.parametrize("v, tolerance", [([1.2] * 5, 0.1), ([1.5, 1.2, 1.2, 1.2, 1.2], 0.1),
                                          ([1.2, 1.2, 1.2, 1.6, np.nan], 0.1), ([1.2, 1.2, 1.2, 1.6, 1.6], 0.0)])
def test_departure_rejects_bad_input(v, tolerance):
    with pytest.raises(ValueError):
        departure(np.arange(5) * 1e-9, np.array(v), 1.2, tolerance)


@pytest.mark.parametrize("period", [0.9990e-9, 1.0010e-9])
def test_bit_grid_fits_boundaries_with_gaps(period):
    index = np.array([0, 1, 3, 4, 7, 12, 13, 20, 51, 52, 120, 180, 240])
    edges = 50e-9 + index * period
    origin, fitted, residuals = bit_grid(edges, UI, 50.03e-9)
    assert origin == pytest.approx(50e-9, abs=1e-16)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert np.max(np.abs(residuals)) < 1e-16


def test_bit_grid_residuals_keep_their_sign():
    index = np.arange(0, 40, 3)
    jitter = np.where(index % 2, 4e-12, -4e-12)
    origin, fitted, residuals = bit_grid(50e-9 + index * UI + jitter, UI, 50e-9)
    assert residuals[index % 2 == 1] == pytest.approx(np.full(np.count_nonzero(index % 2), 4e-12), abs=1e-12)
    assert residuals[index % 2 == 0] == pytest.approx(np.full(np.count_nonzero(index % 2 == 0), -4e-12), abs=1e-12)


@pytest.mark.parametrize("edges", [
    [50e-9],
    [50e-9, 51e-9, 51.4e-9, 53e-9],
    [50e-9, 51e-9, 52e-9, 53.45e-9, 54e-9],
    [50e-9, 51e-9, np.nan],
    [50e-9, 52e-9, 51e-9],
    [48e-9, 49e-9, 50e-9],
])
def test_bit_grid_rejects_edges_off_the_grid(edges):
    with pytest.raises(ValueError):
        bit_grid(edges, UI, 50e-9)


@pytest.mark.parametrize("slope", [0.05, -0.05])
def test_walk_of_a_steady_drift(slope):
    times = 60e-9 + 2e-9 * np.arange(68)
    # a wander symmetric about the window's middle, so the fit's slope is exact
    wander = np.where(np.isin(np.arange(68) % 4, (0, 3)), 1e-12, -1e-12)
    values = 3e-12 + slope * (times - times[0]) * 1e-3 + wander
    change = walk(times, values, times[0], times[-1])
    assert change == pytest.approx(slope * (times[-1] - times[0]) * 1e-3, abs=1e-18)
    assert walk(times, values, times[0], times[0] + 200e-9) == pytest.approx(slope * 200e-12, abs=1e-18)


def test_walk_uses_only_the_window():
    times = np.arange(40) * 1e-9
    values = np.where(times < 20e-9, 0.0, (times - 20e-9) * 1e-3)
    assert walk(times, values, 20e-9, 39e-9) == pytest.approx(19e-12, abs=1e-18)
    assert walk(times, values, 0.0, 19e-9) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("times, values, start, stop", [
    (np.arange(3) * 1e-9, np.zeros(3), 0.0, 2e-9),
    (np.arange(10) * 1e-9, np.zeros(9), 0.0, 9e-9),
    (np.arange(10) * 1e-9, np.where(np.arange(10) == 4, np.nan, 0.0), 0.0, 9e-9),
    (np.arange(10) * 1e-9, np.zeros(10), 9e-9, 0.0),
])
def test_walk_rejects_bad_input(times, values, start, stop):
    with pytest.raises(ValueError):
        walk(times, values, start, stop)


# first rank

def rank_waveforms(words, period=4e-9, delay=0.7e-9, skip=()):
    """A rank clock rising at delay + k period, and outputs that take words[k] 0.3 ns after edge k.

    Edges whose index is in skip are left out, the clock staying low through them.
    """
    words = np.asarray(words)
    # the run ends too soon after the edge past the last word to read it
    t = np.arange(0, delay + period * len(words) + 1e-9, 5e-12)
    clock = square(t, period, delay)
    for k in skip:
        clock[(t >= delay + k * period - 1e-11) & (t < delay + (k + 0.5) * period)] = 0.0
    outputs = [np.zeros_like(t) for _ in range(words.shape[1])]
    for k, word in enumerate(words):
        for output, bit in zip(outputs, word):
            output[t >= delay + k * period + 0.3e-9] = 1.8 * bit
    return t, clock, outputs


def test_rank_words_known_answer():
    words = [[1, 0, 0, 1], [0, 0, 1, 1], [1, 1, 1, 0], [0, 1, 0, 0], [1, 0, 1, 0]]
    t, clock, outputs = rank_waveforms(words)
    edges, read = rank_words(t, clock, outputs, 0.9, 2e-9, start=0.0)
    # the clock crosses mid-supply 10 ps into its 20 ps edge
    assert edges == pytest.approx([0.71e-9 + 4e-9 * k for k in range(5)], abs=1e-12)
    assert read.tolist() == words


def test_rank_words_reads_after_its_start():
    words = [[1, 0], [0, 1], [1, 1], [0, 0], [1, 0]]
    t, clock, outputs = rank_waveforms(words)
    edges, read = rank_words(t, clock, outputs, 0.9, 2e-9, start=4e-9)
    assert read.tolist() == words[1:]


def test_rank_words_missing_edge_fails():
    words = [[1, 0], [0, 1], [1, 1], [0, 0], [1, 0], [0, 1]]
    t, clock, outputs = rank_waveforms(words, skip=(3,))
    with pytest.raises(ValueError, match="missing or extra"):
        rank_words(t, clock, outputs, 0.9, 2e-9, start=0.0)


def test_rank_words_reject_bad_input():
    words = [[1, 0], [0, 1], [1, 1], [0, 0]]
    t, clock, outputs = rank_waveforms(words)
    with pytest.raises(ValueError):
        rank_words(t, clock, [outputs[0][:-3]], 0.9, 2e-9, start=0.0)
    garbled = outputs[1].copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        rank_words(t, clock, [outputs[0], garbled], 0.9, 2e-9, start=0.0)
    with pytest.raises(ValueError):
        rank_words(t, clock, outputs, 0.9, 4.5e-9, start=0.0)
    with pytest.raises(ValueError):
        rank_words(t, clock, outputs, 0.9, -1e-9, start=0.0)
    with pytest.raises(ValueError):
        rank_words(t, np.zeros_like(t), outputs, 0.9, 2e-9, start=0.0)
    with pytest.raises(ValueError):
        rank_words(t, clock, [], 0.9, 2e-9, start=0.0)


def test_capture_margins_known_answer():
    t = np.arange(0, 20e-9, 5e-12)
    clock = square(t, 4e-9, 0.7e-9)
    # clock edges cross mid-supply at 0.71 + 4k ns; each output step crosses mid-supply 2.5 ps
    # before its first high sample, at 12.9025 ns (early) and 6.3025 and 10.0025 ns (late)
    early = np.where(t >= 12.9e-9 + 1e-15, 1.8, 0.0)
    late = np.where((t >= 6.3e-9 + 1e-15) & (t < 10.0e-9 + 1e-15), 1.8, 0.0)
    setup, hold = capture_margins(t, clock, [early, late], 0.9, 1e-9, 19e-9)
    assert setup == pytest.approx(8.71e-9 - 6.3025e-9, abs=1e-13)
    assert hold == pytest.approx(12.9025e-9 - 12.71e-9, abs=1e-13)
    # the worst of each is found whichever output holds it
    assert capture_margins(t, clock, [late, early], 0.9, 1e-9, 19e-9) == pytest.approx((setup, hold))


def test_capture_margins_reject_bad_input():
    t = np.arange(0, 20e-9, 5e-12)
    clock = square(t, 4e-9, 0.7e-9)
    still = np.zeros_like(t)
    with pytest.raises(ValueError):
        capture_margins(t, clock, [still], 0.9, 1e-9, 19e-9)
    early = np.where(t >= 0.3e-9, 1.8, 0.0)
    with pytest.raises(ValueError):
        capture_margins(t, clock, [early], 0.9, 0.0, 19e-9)
    with pytest.raises(ValueError):
        capture_margins(t, clock, [early], 0.9, 5e-9, 1e-9)


def test_edge_margins_known_answer():
    edges = np.array([0.0, 4.0, 8.0]) * 1e-9
    changes = np.array([5.0, 1.5, 7.2]) * 1e-9
    setup, hold = edge_margins(edges, changes)
    assert setup == pytest.approx(0.8e-9)
    assert hold == pytest.approx(1.0e-9)
    # a change on an edge is taken after it: no hold, and its setup runs to the next edge
    setup, hold = edge_margins(edges, np.array([4.0, 6.5]) * 1e-9)
    assert hold == pytest.approx(0.0)
    assert setup == pytest.approx(1.5e-9)
    with pytest.raises(ValueError):
        edge_margins(edges, np.array([9.0]) * 1e-9)
    with pytest.raises(ValueError):
        edge_margins(edges, np.array([]))


# missing decisions, swapped slicers and the landing's sign in the lane's bit count

@pytest.mark.parametrize("lag", [0, 2, 3])
def test_compare_missing_decision_is_an_error_at_every_lag(lag):
    sent = prbs7(100)
    received = np.concatenate((np.zeros(lag, dtype=int), sent))[:100]
    # the missing positions hold the right bit, so only the mark makes them errors
    errors, checked, found = compare_bits(sent, received, settle=8, max_lag=4, missing=[20, 61])
    assert (errors, found) == (2, lag)
    assert checked == 100 - 8


def test_compare_missing_decisions_do_not_move_the_lag():
    sent = prbs7(60)
    received = np.concatenate(([0, 0], sent))[:60]
    errors, _, lag = compare_bits(sent, received, settle=4, max_lag=4, missing=range(10, 40))
    assert (errors, lag) == (30, 2)


@pytest.mark.parametrize("missing", [[100], [-1], [2.5]])
def test_compare_rejects_a_bad_missing_position(missing):
    with pytest.raises(ValueError):
        compare_bits(prbs7(100), prbs7(100), settle=0, max_lag=2, missing=missing)


def slicer_pair(bits, swap_slicers=False, stop_d0=None, stuck=None, middle=None):
    """Slicers d0 and d1 at 2 ns, d1 one UI after d0, each with its 1:2 demux (demux_waveforms' timing).

    d0 decides the even bits and d1 the odd ones. swap_slicers hands each demux's outputs to the
    other slicer; stop_d0 stops d0's clock at that time; stuck holds d0's q0 low and middle holds
    it at that voltage from 10 ns on.
    """
    waveforms = {}
    for name, shift in (("d0", 0.0), ("d1", UI)):
        half = bits[0::2] if name == "d0" else bits[1::2]
        t, clock, rclk, q0, q1 = demux_waveforms(half)
        t = t + shift
        waveforms[name] = [t, clock, rclk, q0, q1]
    grid = np.arange(0, 2e-9 * (len(bits) // 2 + 3) + UI, 5e-12)
    for name, (t, *signals) in waveforms.items():
        waveforms[name] = [np.interp(grid, t, signal, left=signal[0]) for signal in signals]
    if swap_slicers:
        waveforms["d0"][2:], waveforms["d1"][2:] = waveforms["d1"][2:], waveforms["d0"][2:]
    if stop_d0 is not None:
        waveforms["d0"][0][grid >= stop_d0] = 0.0
    if stuck:
        waveforms["d0"][2][:] = 0.0
    if middle is not None:
        waveforms["d0"][2][grid >= 10e-9] = middle
    return grid, waveforms


def lane_stream(grid, waveforms):
    decisions = []
    for clock, rclk, q0, q1 in waveforms.values():
        decisions += demux_decisions(grid, clock, rclk, q0, q1, 0.9, hold=1e-9, lead=0.3e-9)
    return [bit for _, bit in sorted(decisions)]


def test_demux_pair_known_answer():
    bits = prbs7(60)
    stream = lane_stream(*slicer_pair(bits))
    errors, checked, lag = compare_bits(bits, stream, settle=0, max_lag=4)
    assert (errors, lag) == (0, 0)
    assert checked >= 56


def test_demux_swapped_slicers_are_errors():
    bits = prbs7(60)
    stream = lane_stream(*slicer_pair(bits, swap_slicers=True))
    errors, checked, _ = compare_bits(bits, stream, settle=0, max_lag=4)
    # each pair of unequal bits gives two errors
    assert errors >= checked // 8


def test_demux_clock_that_stops_fails():
    bits = prbs7(60)
    grid, waveforms = slicer_pair(bits, stop_d0=30e-9)
    with pytest.raises(ValueError, match="not 2: an edge is missing"):
        lane_stream(grid, waveforms)


def test_demux_missing_clock_edge_fails():
    bits = prbs7(60)
    grid, waveforms = slicer_pair(bits)
    clock = waveforms["d0"][0]
    clock[(grid > 20.1e-9) & (grid < 21.5e-9)] = 0.0
    with pytest.raises(ValueError, match="missing or extra"):
        lane_stream(grid, waveforms)


def test_demux_extra_clock_edge_fails():
    bits = prbs7(60)
    grid, waveforms = slicer_pair(bits)
    clock = waveforms["d0"][0]
    clock[(grid > 20.6e-9) & (grid < 20.7e-9)] = 0.0
    with pytest.raises(ValueError, match="follows 3 new slicer clock edges"):
        lane_stream(grid, waveforms)


def test_demux_slicer_clock_that_stops_for_good_fails():
    bits = prbs7(60)
    grid, waveforms = slicer_pair(bits)
    waveforms["d0"][0][grid >= 30e-9] = 1.8
    with pytest.raises(ValueError, match="stops rising before the rclk edge"):
        lane_stream(grid, waveforms)


def test_demux_read_clock_that_stops_fails():
    bits = prbs7(60)
    grid, waveforms = slicer_pair(bits)
    waveforms["d1"][1][grid >= 40e-9] = 0.0
    with pytest.raises(ValueError, match="rclk stops rising"):
        lane_stream(grid, waveforms)


def test_demux_decisions_follow_a_drifting_start_up():
    bits = prbs7(60)
    grid, waveforms = slicer_pair(bits)
    # the first edges of d0's clock come 15% closer together, as in a ring that is still settling
    early = np.interp(grid, grid * np.where(grid < 6e-9, 0.85, 1.0), waveforms["d0"][0])
    waveforms["d0"][0][grid < 6e-9] = early[grid < 6e-9]
    stream = lane_stream(grid, waveforms)
    assert compare_bits(bits, stream, settle=0, max_lag=4)[0] == 0


def test_demux_output_that_never_moves_fails():
    bits = prbs7(60)
    with pytest.raises(ValueError, match="no decisions"):
        lane_stream(*slicer_pair(bits, stuck=True))


@pytest.mark.parametrize("middle", [0.5, 0.9, 1.3])
def test_demux_output_between_levels_fails(middle):
    bits = prbs7(60)
    with pytest.raises(ValueError, match="neither low nor high"):
        lane_stream(*slicer_pair(bits, middle=middle))


def rank_lane(latency, order=(0, 1, 2, 3), stop=None, start_late=None, held=None, middle=None):
    """clk_leaf every 4 UI from 10.7 ns and the first rank's four data outputs in RANK_WORD's order.

    The edge at 10.7 ns + 4j UI takes the bits from 4j - latency on; `order` permutes the outputs.
    stop and start_late keep the clock low after or before a time; held keeps output 1 low and
    middle holds output 2 at that voltage from 80 ns on.
    """
    bits = prbs7(184)
    count = (len(bits) + latency) // 4 - 1
    t = np.arange(0, 10.7e-9 + 4 * UI * count + 3e-9, 5e-12)
    leaf = np.zeros_like(t)
    outputs = [np.zeros_like(t) for _ in range(4)]
    for j in range(count):
        edge = 10.7e-9 + 4 * UI * j
        leaf[(t >= edge - 10e-12) & (t < edge + 2e-9)] = 1.8
        first = 4 * j - latency
        if first >= 0:
            for position, output in zip(order, outputs):
                output[t >= edge + 0.3e-9] = 1.8 * bits[first + position]
    if stop is not None:
        leaf[t >= stop] = 0.0
    if start_late is not None:
        leaf[t < start_late] = 0.0
    if held:
        outputs[1][:] = 0.0
    if middle is not None:
        outputs[2][t >= 80e-9] = middle
    return t, leaf, outputs, bits


def test_rank_bits_known_answer_of_the_lane():
    t, leaf, outputs, bits = rank_lane(7)
    assert len(outputs) == len(RANK_WORD)
    errors, checked, latency = rank_bits(t, leaf, outputs, 0.9, 10e-9, UI, bits)
    assert (errors, latency) == (0, 7)
    assert checked >= 127


def test_rank_bits_d0_and_d1_swapped_are_errors():
    t, leaf, outputs, bits = rank_lane(7, order=(1, 0, 3, 2))
    errors, checked, _ = rank_bits(t, leaf, outputs, 0.9, 10e-9, UI, bits)
    assert errors >= checked // 8


@pytest.mark.parametrize("change", [{"stop": 120e-9}, {"start_late": 70e-9}, {"held": True}, {"middle": 0.9},
                                    {"middle": 0.6}])
def test_rank_bits_missing_decision_fails(change):
    t, leaf, outputs, bits = rank_lane(7, **change)
    with pytest.raises(BenchError):
        rank_bits(t, leaf, outputs, 0.9, 10e-9, UI, bits)


def test_rank_words_clock_that_stops_or_starts_late_fails():
    words = [[k % 2, (k // 2) % 2] for k in range(12)]
    t, clock, outputs = rank_waveforms(words)
    stopped = clock.copy()
    stopped[t > 30e-9] = 0.0
    with pytest.raises(ValueError, match="stops rising"):
        rank_words(t, stopped, outputs, 0.9, 2e-9, start=0.0)
    late = clock.copy()
    late[t < 9e-9] = 0.0
    with pytest.raises(ValueError, match="first rises"):
        rank_words(t, late, outputs, 0.9, 2e-9, start=0.0)


def test_rank_words_output_that_never_moves_fails():
    words = [[k % 2, 1] for k in range(8)]
    t, clock, outputs = rank_waveforms(words)
    with pytest.raises(ValueError, match="output 1 holds one level"):
        rank_words(t, clock, outputs, 0.9, 2e-9, start=0.0)


def test_phase_error_sign_late_and_early():
    reference = 5e-9
    late, early = reference + 0.2 * UI, reference - 0.1 * UI
    assert phase_error([late, early], reference, UI) == pytest.approx([0.2 * UI, -0.1 * UI], abs=1e-18)
    assert phase_error([early, late], reference, UI) == pytest.approx([-0.1 * UI, 0.2 * UI], abs=1e-18)
    # a whole number of periods away keeps the sign
    assert phase_error([late + 7 * UI, early - 3 * UI], reference, UI) == pytest.approx([0.2 * UI, -0.1 * UI],
                                                                                         abs=1e-18)


def test_sample_of_a_step_on_each_side():
    t = np.array([0.0, 1.0, 1.0 + 1e-3, 2.0])
    v = np.array([0.0, 0.0, 1.8, 1.8])
    assert sample(t, v, [0.999, 1.0 + 2e-3]) == pytest.approx([0.0, 1.8])
