import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import clock_char  # noqa: E402
from clock_char import (ClockError, anchor_codes, clock_phase, current_grid, drift_corrected_pull,  # noqa: E402
                        frequency_map, phase_figures, ring_period, wrap)
from dco_bench import (band_for, band_overlap, converged_limit, fine_figures, selector_pulls,  # noqa: E402
                       table_scale)


def sine(period, stop=40e-9, points=40001, delay=0.0):
    t = np.linspace(0.0, stop, points)
    return t, np.sin(2 * np.pi * (t - delay) / period)


def square(period, delay, stop=40e-9, points=40001, high=1.8):
    t = np.linspace(0.0, stop, points)
    return t, high * (((t - delay) / period) % 1.0 < 0.5)


# ring period

def test_ring_period_of_a_known_sine():
    t, v = sine(2e-9)
    assert ring_period(t, v, 10e-9, 40e-9) == pytest.approx(2e-9, rel=1e-5)


def test_ring_period_tells_half_and_double_periods_apart():
    t, v = sine(1e-9)
    assert ring_period(t, v, 10e-9, 40e-9) == pytest.approx(1e-9, rel=1e-5)


def test_ring_period_fails_without_edges():
    t = np.linspace(0.0, 40e-9, 1001)
    with pytest.raises(ClockError):
        ring_period(t, np.full_like(t, 0.3), 10e-9, 40e-9)


def test_ring_period_rejects_a_garbled_waveform():
    t, v = sine(2e-9)
    v[100] = np.nan
    with pytest.raises(ValueError):
        ring_period(t, v, 10e-9, 40e-9)


# pull

def test_pull_removes_a_linear_drift_and_keeps_the_sign():
    drift = 500e6 * (1 + 1e-5 * np.arange(5))
    frequencies = drift.copy()
    frequencies[1] *= 1 + 2e-4
    frequencies[3] *= 1 - 1e-4
    pulls = drift_corrected_pull(frequencies, [True, False, True, False, True])
    assert pulls[1] == pytest.approx(2e-4, abs=1e-9)
    assert pulls[3] == pytest.approx(-1e-4, abs=1e-9)
    assert pulls[0] == pytest.approx(0.0, abs=1e-12)


def test_pull_needs_two_references():
    with pytest.raises(ValueError):
        drift_corrected_pull([1.0, 2.0, 3.0], [True, False, False])


@pytest.mark.parametrize("order", [1, -1])
def test_selector_pull_is_the_spread_in_either_order(order):
    segments = [{}, {"d0": 0}, {"d0": 7}, {"mon": 0}, {"mon": 15}, {"d1": 0}, {"d1": 7},
                {"e0": 15}, {"e1": 15}, {"div": 15}, {}]
    pulls = [0.0, 1e-4 * order, -3e-4 * order, 2e-5, -2e-5, 0.0, 0.0, 0.0, 0.0, 5e-6, 0.0]
    result = selector_pulls(segments, pulls)
    assert result["d0"] == pytest.approx(4e-4)
    assert result["mon"] == pytest.approx(4e-5)
    assert result["div"] == pytest.approx(5e-6)


def test_selector_pull_fails_when_a_selector_never_moves():
    with pytest.raises(ValueError):
        selector_pulls([{}, {"d0": 0}, {}], [0.0, 1e-4, 0.0])


# fine steps and bands

def test_fine_figures_of_known_steps():
    frequencies = 500e6 * np.cumprod([1.0, 1.0006, 1.0008, 1.0004])
    step_max, step_min, reversals = fine_figures(frequencies)
    assert step_max == pytest.approx(0.08, rel=1e-6)
    assert step_min == pytest.approx(0.04, rel=1e-6)
    assert reversals == 0


@pytest.mark.parametrize("frequencies", [[1.0, 1.001, 1.0005, 1.002], [1.0, 0.9995, 1.001, 1.002]])
def test_fine_figures_count_a_reversal_wherever_it_is(frequencies):
    assert fine_figures(np.array(frequencies) * 500e6)[2] == 1


def test_fine_figures_reject_garbled_input():
    with pytest.raises(ValueError):
        fine_figures([500e6, np.nan, 501e6])
    with pytest.raises(ValueError):
        fine_figures([500e6])


def test_band_for_takes_the_band_with_500_mhz_nearest_its_middle_in_either_order():
    low = np.array([450.0, 490.0]) * 1e6
    high = np.array([505.0, 545.0]) * 1e6
    assert band_for(low, high, 500e6) == 1
    assert band_for(low[::-1], high[::-1], 500e6) == 0
    assert band_for(low, high, 600e6) is None


def test_band_overlap_is_the_smallest_share():
    low = np.array([400.0, 480.0, 540.0])
    high = np.array([500.0, 580.0, 640.0])
    assert band_overlap(low, high) == pytest.approx(0.2)
    assert band_overlap([400.0, 420.0, 530.0], high) == pytest.approx(0.3125)


def test_converged_limit_is_the_first_halving_within_the_tolerance():
    periods = [2000.0, 1996.0, 1994.5, 1994.4, 1994.39]
    assert converged_limit([40, 20, 10, 5, 2.5], periods) == 10
    assert converged_limit([40, 20, 10], [2000.0, 1990.0, 1980.0]) is None
    with pytest.raises(ValueError):
        converged_limit([40, 10], [2000.0, 1999.0])


# current to frequency

def test_frequency_map_is_exact_on_a_straight_line():
    mapping = frequency_map([1e-3, 2e-3, 3e-3], [300e6, 500e6, 700e6])
    assert mapping(1.5e-3) == pytest.approx(400e6)
    assert mapping(2.75e-3) == pytest.approx(650e6)


def test_frequency_map_sorts_its_anchors():
    mapping = frequency_map([3e-3, 1e-3, 2e-3], [700e6, 300e6, 500e6])
    assert mapping(2.5e-3) == pytest.approx(600e6)


def test_frequency_map_refuses_a_falling_anchor():
    with pytest.raises(ValueError):
        frequency_map([1e-3, 2e-3, 3e-3], [300e6, 500e6, 480e6])


def test_current_grid_scales_the_fine_sweep_into_each_band():
    low = np.arange(16) * 10.0
    high = low + 20.0
    fine = np.linspace(100.0, 140.0, 256)
    grid = current_grid(low, high, fine, 5)
    assert grid.shape == (16, 256)
    assert grid[5, 128] == fine[128]
    assert grid[2, 0] == pytest.approx(20.0)
    assert grid[2, 255] == pytest.approx(40.0)
    with pytest.raises(ValueError):
        current_grid(low[:15], high, fine, 5)


def test_anchor_codes_hold_both_ends():
    low = 20e-6 + np.arange(16) * 2.5e-6
    high = low + 6.6e-6
    codes = anchor_codes(low, high, 9)
    assert codes[0] == (0, 0)
    assert codes[-1] == (15, 255)
    assert len(codes) == 9


def test_dac_currents_fail_on_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setattr(clock_char, "run_deck", lambda text, folder, name: 0.0)
    with pytest.raises(ClockError):
        clock_char.dac_currents(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, 1.0, [(None, 0)], "dc")


def test_dac_currents_fail_on_a_short_record(tmp_path, monkeypatch):
    monkeypatch.setattr(clock_char, "run_deck", lambda text, folder, name: 0.0)
    (tmp_path / "dc0.txt").write_text("v-sweep i(vdd_dco)\n0.5 -1e-3\n1.5 -1.1e-3\n")
    with pytest.raises(ClockError):
        clock_char.dac_currents(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, 1.0, [(None, 0)], "dc")


def test_gray_order_moves_one_bit_at_a_time_and_inverts():
    codes = [clock_char.gray(k) for k in range(256)]
    assert sorted(codes) == list(range(256))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))
    assert all(clock_char.gray_position(code) == k for k, code in enumerate(codes))


def decoded_codes(deck, name, width, level):
    """Code that the deck's behavioural sources put on a bus for one swept level."""
    code = 0
    for k in range(width):
        line = next(line for line in deck.splitlines() if line.startswith(f"b{name}{k} "))
        expression = line.split("v = ", 1)[1].replace(f"v({name}_code)", repr(level))
        value = eval(expression, {"floor": np.floor, "abs": abs})
        assert value in (0.0, 1.8)
        code |= (value > 0.9) << k
    return code


def test_dc_deck_decodes_the_swept_level_in_gray_order():
    deck = clock_char.dc_deck("t", "h", "n", 1.8, 1.0, [(7, None)], "dc")
    for position in (0, 1, 2, 127, 128, 200, 255):
        assert decoded_codes(deck, "fine", 8, position + 0.5) == clock_char.gray(position)
    assert decoded_codes(deck, "band", 4, 5.5) == clock_char.gray(5)
    assert f"alter vband dc={clock_char.gray_position(7) + 0.5}" in deck
    assert ".options" not in deck


def test_dac_currents_put_a_gray_ordered_record_back_in_code_order(tmp_path, monkeypatch):
    monkeypatch.setattr(clock_char, "run_deck", lambda text, folder, name: 0.0)
    currents = 1e-3 + np.arange(16) * 1e-6
    rows = [f"{position + 0.5} {-currents[clock_char.gray(position)]:.9e}" for position in range(16)]
    (tmp_path / "dc0.txt").write_text("v-sweep i(vdd_dco)\n" + "\n".join(rows) + "\n")
    result = clock_char.dac_currents(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, 1.0, [(None, 0)], "dc")[0]
    assert result == pytest.approx(currents, rel=1e-9)


def write_anchor(path, period, current, start=0.0):
    t = np.linspace(start, 48e-9, 4801)
    tap = np.sin(2 * np.pi * t / period)
    supply = np.where(t == start, -current, -current - 2e-3)
    rows = "\n".join(f"{a:.6e} {b:.6e} {-b:.6e} {c:.9e}" for a, b, c in zip(t, tap, supply))
    path.write_text("time v(p0) v(p4) i(vdd_dco)\n" + rows + "\n")


def test_anchor_run_reads_each_code_in_order(tmp_path, monkeypatch):
    monkeypatch.setattr(clock_char, "run_deck", lambda text, folder, name: 12.0)
    write_anchor(tmp_path / "anchors_0.txt", 3e-9, 1.1e-3)
    write_anchor(tmp_path / "anchors_1.txt", 1e-9, 1.7e-3)
    frequencies, currents, cpu = clock_char.anchor_run(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, 1.0,
                                                       [(0, 0), (15, 255)], 10.0)
    assert frequencies == pytest.approx([1 / 3e-9, 1e9], rel=1e-4)
    assert currents == pytest.approx([1.1e-3, 1.7e-3], rel=1e-8)
    assert cpu == 12.0


def test_anchor_run_fails_on_a_missing_or_late_record(tmp_path, monkeypatch):
    monkeypatch.setattr(clock_char, "run_deck", lambda text, folder, name: 0.0)
    write_anchor(tmp_path / "anchors_0.txt", 2e-9, 1e-3)
    with pytest.raises(ClockError):
        clock_char.anchor_run(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, 1.0, [(0, 0), (15, 255)], 10.0)
    write_anchor(tmp_path / "anchors_0.txt", 2e-9, 1e-3, start=1e-12)
    with pytest.raises(ClockError):
        clock_char.anchor_run(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, 1.0, [(0, 0)], 10.0)


def test_anchor_deck_sets_every_code_bit_before_its_run():
    deck = clock_char.anchor_deck("t", "h", "n", 1.8, 1.0, [(0, 0), (9, 130)], 40.0, 48.0, "a")
    second = deck.split("wrdata a_0.txt")[1].split("tran ")[0]
    for name, index, level in (("band", 3, 1.8), ("band", 0, 1.8), ("band", 1, 0), ("fine", 7, 1.8),
                               ("fine", 1, 1.8), ("fine", 0, 0)):
        assert f"alter v{name}{index} dc={level}" in second
    assert deck.count("tran 10.0p 48.0n 0 40.0p") == 2


def test_range_feed_is_made_of_kit_parts_and_replaces_the_bias_cell():
    from dco_bench import range_feed

    feed = range_feed(1.8, 1.15)
    assert any(line.startswith("iref ") and "23u" in line for line in feed)
    passives = [line for line in feed if line[0] in "rcx"]
    assert len(passives) == 10 and all("sky130_fd_pr__" in line for line in passives)
    body = clock_char.dco_alone_body(6, 122, 1.8, 1.0, feed)
    assert not any(" bias" in line for line in body if line.startswith("x"))
    assert sum(line.startswith("xload") for line in body) == 8


def test_rotated_selectors_share_taps():
    position = clock_char.position
    assert position("d0", 4) == position("mon", 8) == 32
    assert position("e1", 3) == position("mon", 3)
    assert position("div", 5) == position("d0", 5)
    # d1 and e0 take the inverted taps, half a period away
    assert position("d1", 4) == position("d0", 4) - 16
    assert position("e0", 0) == position("mon", 0) - 16


def test_phase_plan_reads_every_code_then_pulls_and_ends_on_the_lane_codes():
    plan = clock_char.phase_plan()
    settings = [codes for codes, _, _ in plan]
    references = [k for k, codes in enumerate(settings) if not codes]
    pulled = [k for k, codes in enumerate(settings) if codes == clock_char.PULL_CODES]
    assert references == [len(plan) - 1] and pulled == [len(plan) - 2]
    assert set(clock_char.PULL_CODES) == {"d0", "d1", "mon"}
    read = set()
    for codes in settings:
        chosen = dict(clock_char.LANE_CODES, **codes)
        read |= {clock_char.position(name, chosen[name]) for name in clock_char.TABLE_SELECTORS}
    assert {clock_char.position("mon", code) for code in range(16)} <= read
    assert all(length >= window for _, length, window in plan)


def test_plan_schedule_starts_with_the_first_setting():
    plan = [({"mon": 3}, 20.0, 4.0), ({}, 8.0, 5.0)]
    schedules, windows = clock_char.plan_schedule(plan)
    assert schedules["mon"] == [(0.0, 3), (20e-9, 8)]
    assert schedules["d0"] == [(0.0, 4), (20e-9, 4)]
    assert windows[0] == pytest.approx((16e-9, 20e-9))
    assert windows[1] == pytest.approx((23e-9, 28e-9))
    with pytest.raises(ValueError):
        clock_char.plan_schedule([({}, 2.0, 3.0)])


# phases

def test_clock_phase_of_a_known_delay():
    t, tap = sine(2e-9)
    _, clock = square(2e-9, 300e-12)
    delay, period = clock_phase(t, tap, clock, 0.9, 20e-9, 40e-9)
    assert delay == pytest.approx(300e-12, abs=2e-12)
    assert period == pytest.approx(2e-9, rel=1e-5)


def test_clock_phase_near_a_whole_period_does_not_average_to_half():
    t, tap = sine(2e-9)
    _, clock = square(2e-9, 1995e-12)
    delay, _ = clock_phase(t, tap, clock, 0.9, 20e-9, 40e-9)
    assert wrap(delay, 2e-9) == pytest.approx(-5e-12, abs=2e-12)


def test_clock_phase_fails_without_clock_edges():
    t, tap = sine(2e-9)
    with pytest.raises(ClockError):
        clock_phase(t, tap, np.zeros_like(t), 0.9, 20e-9, 40e-9)


def known_delays(period=2e-9):
    """Delay of each tap and load step, with steps that are not all equal, and each selector's offset."""
    delay = {spot: 400e-12 + (spot - 32) * period / 32 + 3e-12 * ((spot * 7) % 5) for spot in range(20, 48)}
    offset = {"d0": 0.0, "mon": 7e-12, "e1": -5e-12, "div": 21e-12}
    return delay, offset


def synthetic_phases(settings, period=2e-9, drop=None):
    delay, offset = known_delays(period)
    phases = []
    for codes in settings:
        chosen = dict(clock_char.LANE_CODES, **codes)
        entry = {name: (delay[clock_char.position(name, chosen[name])] + offset[name]) % period
                 for name in clock_char.TABLE_SELECTORS if name != drop}
        entry["e0"] = (entry["d0"] + 497e-12) % period if not codes else 0.0
        phases.append(entry)
    return phases


def test_phase_figures_put_each_code_in_its_place():
    period = 2e-9
    settings = [codes for codes, _, _ in clock_char.phase_plan()]
    data, monitor, edge, residual = phase_figures(settings, synthetic_phases(settings, period), period)
    delay, offset = known_delays(period)
    assert data[4] == 0.0
    for code in range(8):
        assert data[code] == pytest.approx(delay[28 + code] - delay[32], abs=1e-15)
    for code in range(16):
        assert monitor[code] == pytest.approx(delay[24 + code] + offset["mon"] - delay[32], abs=1e-15)
    assert monitor[0] == pytest.approx(-500e-12 + 7e-12 + 3e-12 * (24 * 7 % 5) - 3e-12 * (32 * 7 % 5), abs=1e-15)
    assert edge == pytest.approx(497e-12)
    assert residual < 1e-15


def test_phase_figures_fail_when_a_selector_is_not_tied_to_d0():
    settings = [{"mon": 0, "e1": 8}, {}]
    period = 2e-9
    phases = synthetic_phases(settings, period)
    with pytest.raises(ValueError):
        phase_figures(settings, phases, period)


def test_clock_body_refuses_an_unknown_control_or_code():
    with pytest.raises(ClockError):
        clock_char.clock_body(6, 122, {"d2": 0}, 1.8, 1.0)
    with pytest.raises(ClockError):
        clock_char.clock_body(6, 122, {"d0": 8}, 1.8, 1.0)


def test_clock_body_steps_a_selector_with_real_edges():
    body = clock_char.clock_body(6, 122, {"mon": [(0.0, 8), (30e-9, 15)], "d0": [(0.0, 4), (40e-9, 3)]}, 1.8, 1.0)
    bit0 = next(line for line in body if line.startswith("vsel_mon0 "))
    assert "30.0000n 0.0" in bit0 and "30.0500n 1.8" in bit0
    bit2 = next(line for line in body if line.startswith("vsel_d02 "))
    assert "40.0000n 1.8" in bit2 and "40.0500n 0.0" in bit2


def test_phase_figures_fail_when_a_code_is_missing():
    settings = [codes for codes, _, _ in clock_char.phase_plan()]
    settings[2] = dict(settings[1])
    with pytest.raises(ValueError, match="reads"):
        phase_figures(settings, synthetic_phases(settings), 2e-9)


def test_phase_figures_fail_without_a_reference():
    settings = [codes for codes, _, _ in clock_char.phase_plan() if codes]
    with pytest.raises(ValueError, match="lane"):
        phase_figures(settings, synthetic_phases(settings), 2e-9)


def test_clock_body_with_receivers_loads_every_clock_as_the_lane():
    plain = clock_char.clock_body(6, 122, {}, 1.8, 1.0)
    loaded = clock_char.clock_body(6, 122, {}, 1.8, 1.0, receivers=True)
    assert sum(line.startswith("cl") for line in plain) == 6
    assert not any(line.startswith("cl") for line in loaded)
    for body in (plain, loaded):
        assert sorted(line.split()[1] for line in body if line.startswith("cw_tap")) == [f"p{k}" for k in range(8)]
        assert all(line.endswith(" 14f") for line in body if line.startswith("cw_tap"))
    pins = {}
    for line in loaded:
        fields = line.split()
        if fields[0].startswith(("xs", "xd")) and fields[-1] in ("slicer", "mon_slicer", "demux", "div2"):
            clock = fields[5] if fields[-1] == "mon_slicer" else fields[3] if fields[-1] == "slicer" else \
                fields[2] if fields[-1] == "demux" else fields[1]
            pins.setdefault(clock, []).append(fields[-1])
    assert sorted(pins["ckd0"]) == ["demux", "slicer"]
    assert sorted(pins["ckmon"]) == ["demux", "mon_slicer"]
    assert pins["ckdiv"] == ["div2"]
    assert sorted(pins["diva"]) == ["div2"]
    assert not any(line.startswith("v") and " ckd0 " in f" {line} " for line in loaded)


def test_dco_alone_keeps_no_tap_route():
    body = clock_char.dco_alone_body(6, 122, 1.8, 1.0)
    assert not any(line.startswith(("cw_tap", "xp", "xc", "cl")) for line in body)


def test_fine_curve_of_a_known_dac():
    binary = [1.0, 2.1, 3.9, 8.2]

    def span(segment):
        return 16.3 + 0.4 * segment

    def current(code):
        base = sum(span(segment) for segment in range(code >> 4))
        return 1e-4 + 1e-8 * (base + sum(binary[k] for k in range(4) if (code >> k) & 1))

    curve = clock_char.fine_curve([current(code) for code in clock_char.SPARSE_FINE_CODES])
    assert curve[:16] == pytest.approx([current(code) for code in range(16)], rel=1e-12)
    # each segment takes the first segment's shape over its own span
    shape = [(current(code) - current(0)) / (current(16) - current(0)) for code in range(16)]
    assert curve[37] == pytest.approx(current(32) + (current(48) - current(32)) * shape[5], rel=1e-12)
    assert curve[255] == pytest.approx(current(255), rel=1e-12)
    assert curve[247] == pytest.approx(current(240) + (current(255) - current(240)) * shape[7] / shape[15], rel=1e-12)
    assert np.all(np.diff(curve) > 0)
    with pytest.raises(ValueError):
        clock_char.fine_curve([current(code) for code in clock_char.SPARSE_FINE_CODES][:-1])


def test_sparse_dc_deck_sets_each_listed_code():
    deck = clock_char.dc_deck("t", "h", "n", 1.8, 1.0, [(None, 255), (7, "sparse")], "dc")
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith("bfine")}
    for index, code in enumerate(clock_char.SPARSE_FINE_CODES):
        for k in range(8):
            assert f"{index + 0.5}, {1.8 if (code >> k) & 1 else 0}" in lines[f"bfine{k}"]
    assert f"alter vfine dc={clock_char.SPARSE_FINE_CODES.index(255) + 0.5}" in deck
    assert f"dc vfine 0.5 {len(clock_char.SPARSE_FINE_CODES) - 0.5} 1" in deck
    with pytest.raises(ClockError):
        clock_char.dc_deck("t", "h", "n", 1.8, 1.0, [(None, 100), (7, "sparse")], "dc")


def test_phase_scan_steps_of_a_known_ladder():
    from phase_scan import step_figures

    phases = [-500.0, -440.0, -370.0, -310.0]
    assert step_figures(phases) == (60.0, 70.0, True)
    low, high, rising = step_figures(phases[::-1])
    assert (low, high, rising) == (-70.0, -60.0, False)


def test_phase_scan_steps_catch_one_step_back_and_garbled_input():
    from phase_scan import step_figures

    assert step_figures([0.0, 62.5, 60.0, 125.0])[2] is False
    with pytest.raises(ValueError):
        step_figures([0.0])
    with pytest.raises(ValueError):
        step_figures([0.0, np.nan, 125.0])


@pytest.mark.parametrize("f_max, margin", [(1000e6, "40.00"), (520e6, "4.00")])
def test_range_prints_the_distance_to_the_nearer_end(monkeypatch, tmp_path, capsys, f_max, margin):
    import dco_bench

    monkeypatch.setattr(dco_bench.lane_bench, "environment",
                        lambda: (tmp_path / "h", tmp_path / "n", "tt", 1.8, 1.0, tmp_path))

    def anchors(header, netlist, work, vdd, bias_scale, codes, step, stop_ns, window_ns, feed):
        assert list(codes) == [(0, 0), (15, 255)] and step == 10.0
        assert any(line.startswith("xrsrc ") for line in feed)
        return np.array([300e6, f_max]), np.array([1e-3, 2e-3]), 0.0

    monkeypatch.setattr(dco_bench.clock_char, "anchor_run", anchors)
    assert dco_bench.dco_range() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["f_min_mhz"] == "300.00"
    assert printed["range_margin_pct"] == margin


def test_range_refuses_a_range_upside_down(monkeypatch, tmp_path):
    import dco_bench

    monkeypatch.setattr(dco_bench.lane_bench, "environment",
                        lambda: (tmp_path / "h", tmp_path / "n", "tt", 1.8, 1.0, tmp_path))
    monkeypatch.setattr(dco_bench.clock_char, "anchor_run",
                        lambda *args, **kwargs: (np.array([600e6, 400e6]), np.array([1e-3, 2e-3]), 0.0))
    with pytest.raises(ClockError):
        dco_bench.dco_range()


# solver and saved vectors

def control_lines(deck):
    return deck.split(".control")[1].splitlines()


def test_transient_decks_run_klu_and_save_what_they_write():
    body = clock_char.clock_body(7, 128, {}, 1.8, 1.0)
    vectors = ["v(p0)", "v(p4)", "i(vdd_dco)", "v(ckd0)"]
    deck = clock_char.clock_deck("t", "h", "n", body, 30.0, vectors, "out.txt", 10.0)
    assert deck.split(".control")[0].splitlines()[-1] == ".option klu"
    saves = [line for line in control_lines(deck) if line.startswith("save ")]
    assert saves == ["save " + " ".join(vectors)]
    assert control_lines(deck).index(saves[0]) < [line.startswith("tran ") for line in control_lines(deck)].index(True)

    anchors = clock_char.anchor_deck("t", "h", "n", 1.8, 1.0, [(0, 0), (9, 130)], 10.0, 48.0, "a")
    assert ".option klu" in anchors.split(".control")[0]
    lines = control_lines(anchors)
    assert "save v(p0) v(p4) i(vdd_dco)" in lines
    assert lines.index("save v(p0) v(p4) i(vdd_dco)") < [line.startswith("tran ") for line in lines].index(True)


def test_dc_deck_stays_on_the_default_solver():
    deck = clock_char.dc_deck("t", "h", "n", 1.8, 1.0, [(None, 0), (7, None)], "dc")
    assert "klu" not in deck.lower()
    assert "save i(vdd_dco)" in control_lines(deck)


def test_phase_tables_of_a_known_run(monkeypatch, tmp_path):
    period = 2e-9
    pull = 2e-4
    plan = clock_char.phase_plan()
    schedules, windows = clock_char.plan_schedule(plan)
    t = np.arange(0.0, windows[-1][1] + 1e-12, 2e-12)
    setting = np.clip(np.searchsorted(np.array([end for _, end in windows]), t, side="left"), 0, len(plan) - 1)
    pulled = [k for k, (codes, _, _) in enumerate(plan) if codes == clock_char.PULL_CODES][0]
    frequency = np.where(setting == pulled, (1 + pull) / period, 1 / period)
    cycles = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(t))])
    delay, offset = known_delays(period)

    def fake_run(header, netlist, work, vdd, bias_scale, band, fine, plan, max_step_ps, name, clocks=(), rank=False):
        data = {"v(p0)": np.sin(2 * np.pi * cycles), "v(p4)": -np.sin(2 * np.pi * cycles)}
        for clock in clocks:
            shift = np.zeros_like(t)
            for k, (codes, _, _) in enumerate(plan):
                chosen = dict(clock_char.LANE_CODES, **codes)
                if clock == "e0":
                    value = delay[32] + 497e-12
                elif clock == "d1":
                    value = delay[clock_char.position("d0", chosen["d1"])] + period / 2 + 25e-12
                else:
                    value = delay[clock_char.position(clock, chosen[clock])] + offset[clock]
                # the pull setting reads 30 ps late, which must not reach the tables
                shift[setting == k] = value + (30e-12 if k == pulled else 0.0)
            data[f"v(ck{clock})"] = 0.9 + 0.9 * np.tanh(20 * np.sin(2 * np.pi * (cycles - shift / period)))
        return t, data, windows, 55.0

    monkeypatch.setattr(clock_char, "plan_run", fake_run)
    tables = clock_char.phase_tables(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, 1.0, 6, 70)
    assert tables["dco_pull"] == pytest.approx([pull, pull, 0, 0, pull, 0, 0], abs=2e-6)
    assert tables["loaded_frequency"] == pytest.approx(1 / period, rel=1e-6)
    for code in range(8):
        assert tables["phase_data"][code] == pytest.approx(delay[28 + code] - delay[32], abs=0.5e-12)
    for code in range(16):
        assert tables["phase_mon"][code] == pytest.approx(delay[24 + code] + offset["mon"] - delay[32], abs=0.5e-12)
    assert tables["phase_edge"] == pytest.approx(497e-12, abs=0.5e-12)
    e1 = clock_char.wrap(delay[24] + offset["e1"] - delay[32] - 497e-12 - period / 2, period)
    assert tables["clock_skew"] == pytest.approx([0.0, 25e-12, 0.0, e1, 0.0], abs=0.5e-12)
    assert tables["cpu"] == 55.0

def test_table_scale_takes_the_load_at_the_coarse_limit_and_the_level_at_the_converged_one():
    ratio, load = table_scale(500e6, 502e6, 498e6, 498.5e6)
    assert load == pytest.approx(498.5 / 498)
    assert ratio == pytest.approx(502 / 500 * 498.5 / 498)
    swapped, _ = table_scale(500e6, 498e6, 502e6, 498.5e6)
    assert swapped != pytest.approx(ratio, rel=1e-4)


@pytest.mark.parametrize("values", [(0.0, 5e8, 5e8, 5e8), (5e8, -5e8, 5e8, 5e8), (5e8, 5e8, float("nan"), 5e8)])
def test_table_scale_refuses_a_missing_frequency(values):
    with pytest.raises(ValueError):
        table_scale(*values)


def test_pull_run_loads_the_clocks_with_the_lane_receivers(monkeypatch, tmp_path):
    seen = {}

    def fake_run(*args, **kwargs):
        seen.update(kwargs)
        raise ClockError("stop after the call")

    import dco_bench

    monkeypatch.setattr(clock_char, "stepped_run", fake_run)
    with pytest.raises(ClockError):
        dco_bench.pull_run(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, 1.0, 7, 112, 40.0, "pull")
    assert seen.get("receivers") is True
