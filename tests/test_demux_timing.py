import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import demux_timing as timing  # noqa: E402

PS = 1e-12
NS = 1e-9

RISING = """-300p 193.9 1 1
-100p 193.5 1 1
-40p 196.8 1 1
-28p 206.6 1 1
-24p 215.5 1 1
-16p 274.3 1 1
-12p 2194.0 1 1
0p 2194.0 1 1
100p 2194.0 1 1"""
FALLING = """-300p 180.0 1 1
-60p 183.0 1 1
-40p 190.0 1 1
-36p 199.0 1 1
-20p 2180.0 1 1
0p 2180.0 1 1"""
WINDOW_TEXT = ("rise delta rclk_delay_ps high_edges low_edges\n"
               + "".join(f"1 {line}\n" for line in RISING.splitlines())
               + "".join(f"0 {line}\n" for line in FALLING.splitlines()))


def test_window_limits_from_table():
    rows = timing.window_rows(WINDOW_TEXT)
    assert timing.window_limits(rows[True]) == pytest.approx((24.0, -12.0))
    assert timing.window_limits(rows[False]) == pytest.approx((36.0, -20.0))


def test_window_limits_ignore_row_order():
    rows = timing.window_rows(WINDOW_TEXT)[True]
    assert timing.window_limits(rows[::-1]) == timing.window_limits(rows)


def test_window_setup_follows_the_growth():
    # a flop twice as slow to resolve grows its delay 10% at an earlier edge
    text = WINDOW_TEXT.replace("1 -40p 196.8", "1 -40p 220.0")
    setup, hold = timing.window_limits(timing.window_rows(text)[True])
    assert setup == pytest.approx(40.0)
    assert hold == pytest.approx(-12.0)


def test_window_rejects_a_runt():
    with pytest.raises(timing.TimingError):
        timing.window_rows(WINDOW_TEXT.replace("-16p 274.3 1 1", "-16p 274.3 2 1"))


def test_window_rejects_garbled_and_short_tables():
    with pytest.raises(timing.TimingError):
        timing.window_rows(WINDOW_TEXT.replace("-16p 274.3", "-16p 27x.3"))
    with pytest.raises(timing.TimingError):
        timing.window_rows("\n".join(line for line in WINDOW_TEXT.splitlines() if not line.startswith("0 ")))


def test_window_rejects_a_table_that_never_waits_or_comes_back():
    rows = timing.window_rows(WINDOW_TEXT)[True]
    with pytest.raises(timing.TimingError):
        timing.window_limits([row for row in rows if row[1] < 1000])
    with pytest.raises(timing.TimingError):
        timing.window_limits(rows + [(200.0, 194.0)])


def edges(div_offset=0.05, settle=0.3, rclk_delay=0.2, count=6):
    """Ideal edges of a 2 ns slicer clock (rising at 2k ns) and its demux, in s."""
    k = np.arange(count) * 2.0
    return {
        "rise": k * NS,
        "fall": (k + 1.0) * NS,
        "data": (k + settle) * NS,
        "rclk": (k + 1.0 + rclk_delay) * NS,
        "div": (k + div_offset) * NS,
    }


def captures_of(wave, begin=2.5 * NS, end=7.5 * NS):
    return timing.capture_timing(wave["rise"], wave["fall"], wave["data"], wave["rclk"], wave["div"], begin, end)


def test_capture_margins_of_known_edges():
    captures = captures_of(edges())
    assert len(captures) == 3
    settle_min, settle_max = timing.settle_times(captures)
    assert settle_min == pytest.approx(300 * PS)
    assert settle_max == pytest.approx(300 * PS)
    rows = timing.margins(captures, settle_min, settle_max, 24 * PS, -12 * PS, 30 * PS, 10 * PS)
    for row in rows:
        assert row["rclk_delay"] == pytest.approx(1200 * PS)
        assert row["retime_setup"] == pytest.approx((1000 - 50 - 24) * PS)
        assert row["retime_hold"] == pytest.approx((1050 + 12) * PS)
        assert row["data_setup"] == pytest.approx((1200 - 300 - 30) * PS)
        assert row["data_hold"] == pytest.approx((2000 + 300 - 1200 - 10) * PS)


def test_late_div_edge_moves_margin_from_setup_to_hold():
    early = timing.margins(captures_of(edges(div_offset=0.05)), 0.3 * NS, 0.3 * NS, 0, 0, 0, 0)[0]
    late = timing.margins(captures_of(edges(div_offset=0.95)), 0.3 * NS, 0.3 * NS, 0, 0, 0, 0)[0]
    assert late["retime_setup"] == pytest.approx(50 * PS)
    assert late["retime_hold"] == pytest.approx(1950 * PS)
    assert early["retime_setup"] > late["retime_setup"]
    assert early["retime_hold"] < late["retime_hold"]


def test_div_edge_after_the_fall_is_a_hold_figure_of_the_next_fall():
    captures = captures_of(edges(div_offset=1.02, rclk_delay=0.2))
    rows = timing.margins(captures, 0.3 * NS, 0.3 * NS, 0, 0, 0, 0)
    assert rows[0]["retime_hold"] == pytest.approx(20 * PS)


def test_settle_times_take_first_and_last_edges_in_any_order():
    slow = {"deciding": 0.0, "first": 280 * PS, "settle": 450 * PS}
    fast = {"deciding": 2 * NS, "first": 2 * NS + 250 * PS, "settle": 2 * NS + 260 * PS}
    quiet = {"deciding": 4 * NS, "first": None, "settle": None}
    for order in ([slow, fast, quiet], [quiet, fast, slow]):
        low, high = timing.settle_times(order)
        assert low == pytest.approx(250 * PS)
        assert high == pytest.approx(450 * PS)


def test_settle_times_need_a_change():
    with pytest.raises(timing.TimingError):
        timing.settle_times([{"deciding": 0.0, "first": None, "settle": None}])


def test_worst_picks_the_smallest_in_both_orders():
    table = [("d0", "+0", {"data_setup": 700 * PS}), ("mon", "15", {"data_setup": 450 * PS})]
    assert timing.worst(table, "data_setup") == (450 * PS, "mon", "15")
    assert timing.worst(table[::-1], "data_setup") == (450 * PS, "mon", "15")


def test_summary_and_capture_fail_without_input():
    with pytest.raises(timing.TimingError):
        timing.summary([])
    wave = edges()
    with pytest.raises(timing.TimingError):
        timing.capture_timing(wave["rise"], [], wave["data"], wave["rclk"], wave["div"], 0, 12 * NS)
    with pytest.raises(timing.TimingError):
        timing.capture_timing(wave["rise"], wave["fall"], wave["data"], wave["rclk"], [], 2.5 * NS, 7.5 * NS)


@pytest.mark.parametrize("corner", sorted(timing.STIMULUS_ZERO_NS))
def test_stimulus_crossing_keeps_away_from_every_sampling_edge(corner):
    zero = timing.STIMULUS_ZERO_NS[corner]
    for segment in timing.segments():
        code = timing.stimulus_code(segment["mon"], segment["d0"], zero)
        crossing = zero + code * timing.STEP_PS * 1e-3
        d0 = (segment["d0"] - 4) * timing.STEP_PS * 1e-3
        instants = np.array([d0, d0 + 1.0, 0.5, 1.5, -0.5 + segment["mon"] * timing.STEP_PS * 1e-3])
        assert np.min(np.abs((instants - crossing + 1.0) % 2.0 - 1.0)) >= 0.2


def test_every_code_is_stepped_and_offsets_alternate():
    plan = timing.segments()
    assert sorted(segment["mon"] for segment in plan) == list(range(16))
    for name in ("d0", "d1"):
        for code in range(8):
            signs = {timing.offset_sign(k) for k, segment in enumerate(plan) if segment[name] == code}
            assert signs == {1, -1}


def square(t, edges, first_level, vdd=1.8, ramp=20 * PS):
    """A waveform that starts at first_level and toggles at each edge (its midpoint), with linear ramps."""
    wave = np.full_like(t, float(first_level))
    direction = 1 - 2 * first_level
    for edge in np.sort(edges):
        wave += direction * np.clip((t - edge) / ramp + 0.5, 0, 1)
        direction = -direction
    return wave * vdd


def test_analyse_on_ideal_waveforms():
    stop = (26 + 16 * timing.SEGMENT_NS + timing.TAIL_NS) * NS
    t = np.arange(0, stop, 5 * PS)
    cycles = np.arange(0, stop / NS / 2 + 1) * 2 * NS
    data = {"v(p0)": np.sin(2 * np.pi * t / (2 * NS)), "v(p4)": -np.sin(2 * np.pi * t / (2 * NS)),
            "v(refp)": np.full_like(t, 1.35), "v(refn)": np.full_like(t, 1.35)}
    crossing = 0.75 * NS
    data["v(vinp)"] = 1.35 + 0.15 * np.sign(np.sin(2 * np.pi * (t - crossing) / (4 * NS)))
    data["v(vinn)"] = 2.7 - data["v(vinp)"]
    div_a = cycles[1:] + 50 * PS
    data["v(diva)"] = square(t, div_a, 0)
    data["v(divb)"] = square(t, div_a + 1 * NS, 0)
    phases = {"d0": 0.0, "d1": 1.0, "e0": 0.5, "e1": 1.5, "mon": 0.25}
    for name, demux in timing.DEMUXES.items():
        rises = cycles + phases[name] * NS
        data[f"v({demux['clock']})"] = square(t, np.sort(np.concatenate([rises, rises + 1 * NS])), 0)
        data[f"v({demux['data']})"] = square(t, rises[1:] + 300 * PS, 0)
        div = div_a + (1 * NS if name in ("d1", "e1") else 0)
        falls = rises + 1 * NS
        retimed = [falls[falls > edge][0] + 200 * PS for edge in div if (falls > edge).any()]
        data[f"v({demux['cell']}.rclk)"] = square(t, retimed, 0)
    window = {True: (24 * PS, -12 * PS), False: (-28 * PS, 48 * PS)}
    table, settling, inputs, clearance, period = timing.analyse(t, data, timing.segments(), 1.8, window)
    assert period == pytest.approx(2 * NS, rel=1e-3)
    assert settling["d0"] == pytest.approx((300 * PS, 300 * PS), abs=1 * PS)
    assert min(inputs) == pytest.approx(0.3, abs=1e-3)
    assert clearance[0] == pytest.approx(250 * PS, abs=5 * PS)
    figures = {(name, code): values for name, code, values in table}
    assert sorted(code for name, code in figures if name == "mon") == sorted(str(k) for k in range(16))
    assert sorted(code for name, code in figures if name == "d0") == sorted(f"{k:+d}" for k in range(-4, 4))
    d0 = figures[("d0", "+0")]
    assert d0["rclk_min"] == pytest.approx(1200 * PS, abs=1 * PS)
    assert d0["retime_setup"] == pytest.approx((950 - 24) * PS, abs=1 * PS)
    assert d0["retime_hold"] == pytest.approx((1050 - 48) * PS, abs=1 * PS)
    assert d0["data_setup"] == pytest.approx((1200 - 300 - 24) * PS, abs=1 * PS)
    assert d0["data_hold"] == pytest.approx((2000 + 300 - 1200 - 48) * PS, abs=1 * PS)
    e1 = figures[("e1", "-")]
    assert e1["retime_setup"] == pytest.approx((1450 - 24) * PS, abs=1 * PS)


def test_no_hold_figure_across_a_code_step():
    wave = edges()
    captures = timing.capture_timing(wave["rise"], wave["fall"], wave["data"], wave["rclk"], wave["div"],
                                     2.5 * NS, 7.5 * NS, 6.5 * NS)
    assert [capture["following"] is None for capture in captures] == [False, False, True]
    rows = timing.margins(captures, 0.3 * NS, 0.3 * NS, 0, 0, 0, 0)
    assert rows[2]["data_hold"] is None
    assert rows[2]["data_setup"] == pytest.approx(900 * PS)
    assert timing.summary(rows)["data_hold"] == pytest.approx(1100 * PS)
    with pytest.raises(timing.TimingError):
        timing.summary(rows[2:])
