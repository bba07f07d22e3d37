import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import capture_bench as capture  # noqa: E402

NS = 1e-9
PS = 1e-12
VDD = 1.8


def square(t, first, spacing, rise=40 * PS):
    """Rail-to-rail wave that starts low and toggles at first + k x spacing, with linear edges."""
    times, levels, level = [0.0], [0.0], 0.0
    for toggle in np.arange(first, t[-1], spacing):
        times += [toggle - rise / 2, toggle + rise / 2]
        levels += [level, 1.0 - level]
        level = 1.0 - level
    return np.interp(t, times, levels) * VDD


T = np.arange(0.0, 40 * NS, 2 * PS)
# capturing clock: rising edges at 2, 6, 10 ns and so on
CLOCK = square(T, 2 * NS, 2 * NS)


def test_square_crosses_where_told():
    edges = capture.crossings(T, CLOCK, VDD / 2)
    assert edges[:3] == pytest.approx([2 * NS, 6 * NS, 10 * NS], abs=1 * PS)


def test_known_setup_and_hold():
    # the output changes 1.3 ns after each clock edge, every 4 ns
    output = square(T, 3.3 * NS, 4 * NS)
    edges = capture.crossings(T, CLOCK, VDD / 2)
    setup, hold = capture.capture_margins(edges, *capture.changes(T, output, VDD / 2), 12 * NS, 20 * NS)
    assert setup == pytest.approx(2.7 * NS, abs=2 * PS)
    assert hold == pytest.approx(1.3 * NS, abs=2 * PS)


def test_change_just_after_the_edge_is_a_short_hold_not_a_short_setup():
    output = square(T, 2.12 * NS, 4 * NS)
    edges = capture.crossings(T, CLOCK, VDD / 2)
    setup, hold = capture.capture_margins(edges, *capture.changes(T, output, VDD / 2), 12 * NS, 20 * NS)
    assert hold == pytest.approx(120 * PS, abs=2 * PS)
    assert setup == pytest.approx(3880 * PS, abs=2 * PS)


def test_falling_clock_edges_do_not_capture():
    # on the falling edges (4, 8, 12 ns) the same output would show 0.7 ns of setup and 3.3 ns of hold
    output = square(T, 3.3 * NS, 4 * NS)
    rising = capture.crossings(T, CLOCK, VDD / 2)
    falling = capture.crossings(T, CLOCK, VDD / 2, rising=False)
    moves = capture.changes(T, output, VDD / 2)
    right = capture.capture_margins(rising, *moves, 12 * NS, 20 * NS)
    swapped = capture.capture_margins(falling, *moves, 12 * NS, 20 * NS)
    assert right[0] == pytest.approx(2.7 * NS, abs=2 * PS)
    assert swapped[0] == pytest.approx(0.7 * NS, abs=2 * PS)


def test_window_takes_the_worst_change_of_either_direction():
    edges = np.array([2, 6, 10, 14, 18, 22]) * NS
    rises = np.array([11.0, 18.9]) * NS
    falls = np.array([15.4]) * NS
    setup, hold = capture.capture_margins(edges, rises, falls, 10 * NS, 20 * NS)
    assert setup == pytest.approx(2.6 * NS)
    assert hold == pytest.approx(0.9 * NS)
    # the late change as a fall gives the same worst, and the order of the changes does not matter
    assert capture.capture_margins(edges, rises[:1], np.array([18.9, 15.4]) * NS, 10 * NS, 20 * NS) == (setup, hold)


def test_rise_and_fall_of_unequal_delay_give_the_worse_of_both():
    # falls come 30 ps later than rises: the worse setup is a fall's, the worse hold a rise's
    edges = np.arange(2, 40, 4) * NS
    rises = np.array([11.2, 19.2]) * NS
    falls = np.array([15.23, 23.23]) * NS
    setup, hold = capture.capture_margins(edges, rises, falls, 10 * NS, 20 * NS)
    assert setup == pytest.approx(2.77 * NS)
    assert hold == pytest.approx(1.2 * NS)
    setup, hold = capture.capture_margins(edges, falls - 4 * NS, rises + 4 * NS, 10 * NS, 20 * NS)
    assert setup == pytest.approx(2.77 * NS)
    assert hold == pytest.approx(1.2 * NS)


def test_missing_change_fails():
    edges = np.array([2, 6, 10, 14, 18]) * NS
    with pytest.raises(capture.CaptureError):
        capture.capture_margins(edges, np.array([3.0, 7.0]) * NS, np.array([5.0]) * NS, 10 * NS, 14 * NS)
    with pytest.raises(capture.CaptureError):
        capture.capture_margins(edges, np.array([]), np.array([]), 10 * NS, 14 * NS)


def test_one_direction_alone_fails():
    edges = np.array([2, 6, 10, 14, 18, 22]) * NS
    with pytest.raises(capture.CaptureError, match="falling"):
        capture.capture_margins(edges, np.array([11.0]) * NS, np.array([7.0]) * NS, 10 * NS, 20 * NS)
    with pytest.raises(capture.CaptureError, match="rising"):
        capture.capture_margins(edges, np.array([7.0]) * NS, np.array([15.0]) * NS, 10 * NS, 20 * NS)


def test_worst_over_outputs_and_segments_in_both_orders():
    low = {("d0q0", 0): {"setup": 300 * PS, "hold": 900 * PS}, ("mq1", 3): {"setup": 800 * PS, "hold": 200 * PS}}
    for table in (low, dict(reversed(list(low.items())))):
        assert capture.worst(table, "setup") == (300 * PS, "d0q0", 0)
        assert capture.worst(table, "hold") == (200 * PS, "mq1", 3)
    with pytest.raises(capture.CaptureError):
        capture.worst({}, "setup")


def test_code_table_keeps_the_worst_segment_of_each_code():
    plan = capture.segments()
    table = {("d0q0", 1): {"setup": 500 * PS, "hold": 700 * PS},
             ("d0q0", 9): {"setup": 400 * PS, "hold": 800 * PS},
             ("mq0", 9): {"setup": 600 * PS, "hold": 600 * PS},
             ("e0q1", 2): {"setup": 900 * PS, "hold": 300 * PS}}
    rows = capture.code_table(table, plan)
    # segments 1 and 9 both hold data code -3
    assert rows[("d0q0", "-3")] == {"setup": 400 * PS, "hold": 700 * PS}
    assert rows[("mq0", "9")] == {"setup": 600 * PS, "hold": 600 * PS}
    assert rows[("e0q1", "-")] == {"setup": 900 * PS, "hold": 300 * PS}


def test_segments_cover_every_code():
    plan = capture.segments()
    assert sorted({segment["mon"] for segment in plan}) == list(range(16))
    for name in ("d0", "d1"):
        codes = [segment[name] for segment in plan]
        assert sorted(set(codes)) == list(range(8))
        assert all(codes.count(code) == 2 for code in range(8))


def test_next_current_scales_then_interpolates():
    assert capture.next_current([(1.0e-3, 400e6)], 500e6) == pytest.approx(1.25e-3)
    two = [(1.0e-3, 400e6), (1.2e-3, 520e6)]
    assert capture.next_current(two, 500e6) == pytest.approx(1.0e-3 + 0.2e-3 * 100 / 120)
    assert capture.next_current(two[::-1], 500e6) == pytest.approx(capture.next_current(two, 500e6))
    with pytest.raises(capture.CaptureError):
        capture.next_current([], 500e6)


def test_nearest_code_skips_tried_codes():
    grid = np.arange(16 * 256, dtype=float).reshape(16, 256)
    assert capture.nearest_code(grid, 300.2) == (1, 44)
    assert capture.nearest_code(grid, 300.2, [(1, 44)]) == (1, 45)


def test_changes_before_the_settled_span_count_but_need_not_cover_both_directions():
    edges = np.arange(2, 40, 4) * NS
    # a change 0.3 ns after the step at 10 ns is the former code's, close to the edge at 10 ns
    rises = np.array([10.3, 18.9]) * NS
    falls = np.array([14.9]) * NS
    setup, hold = capture.capture_margins(edges, rises, falls, 10 * NS, 20 * NS, 11.5 * NS)
    assert hold == pytest.approx(0.3 * NS)
    assert setup == pytest.approx(3.1 * NS)
    # without a fall after the settled span's start the segment fails
    with pytest.raises(capture.CaptureError, match="falling"):
        capture.capture_margins(edges, rises, np.array([10.1]) * NS, 10 * NS, 20 * NS, 11.5 * NS)


def test_windows_start_at_each_step_and_settle_after_it():
    spans = capture.windows(capture.segments())
    assert len(spans) == 16
    length = capture.SEGMENT_NS * NS
    assert spans[0][0] == pytest.approx(spans[0][1])
    for k, (begin, settled, end) in enumerate(spans[1:], start=1):
        assert begin == pytest.approx(capture.SETTLE_NS * NS + k * length)
        assert settled - begin == pytest.approx(capture.SKIP_NS * NS)
        assert end - settled >= 2 * capture.FRAME_NS * NS


def test_sampling_instants_follow_the_codes():
    instants = capture.sampling_instants({"d0": 4, "d1": 7, "mon": 0})
    assert instants == pytest.approx([0.0, 1.1875, 0.5, 1.5, -0.5])


def test_stimulus_code_lands_between_d1_and_e1():
    plan = capture.segments()
    # the widest gap of every segment together lies between d1 at +3 (1.1875 ns) and e1 (1.5 ns)
    assert capture.stimulus_code(plan, 1.34) == 0
    assert capture.stimulus_code(plan, 1.34 - 5 * 0.0625) == 5
    instants = np.concatenate([capture.sampling_instants(segment) for segment in plan])
    for zero in capture.STIMULUS_ZERO_NS.values():
        crossing = zero + capture.stimulus_code(plan, zero) * 0.0625
        assert np.min(np.abs((instants - crossing + 1.0) % 2.0 - 1.0)) >= 0.125
