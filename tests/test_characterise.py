import importlib.util
import math
import pathlib
import re
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
_spec = importlib.util.spec_from_file_location("characterise", ROOT / "tools" / "characterise.py")
char = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(char)

UI = char.UI
GRID = char.GRID


def step_response(tau, width=0.5 * UI):
    x = np.clip(tau, 0.0, None) / width
    return 1.0 - (1.0 + x) * np.exp(-x)


def symbol_response(tau, gain, delay):
    """Response to one rectangular symbol of a second-order low-pass with gain `gain`, after `delay`."""
    return gain * (step_response(tau - delay) - step_response(tau - delay - UI))


PEAK = float(symbol_response(np.linspace(0, 3 * UI, 30001), 1.0, 0.0).max())


def linear_front(channel, gain, delay, idle=0.0, zero_level=0.0):
    """Output of a linear front end whose response to each symbol is symbol_response."""
    bits, _, zero_ui = char.front_schedule(channel)
    t0 = char.FIRST_BIT_NS * 1e-9
    t = np.arange(0.0, t0 + (len(bits) + 1) * UI, 10e-12)
    v = np.full_like(t, idle)
    if not zero_ui:
        # the transmitter holds its first bit from the operating point on
        v += (1 if bits[0] else -1) * gain * (1.0 - step_response(t - t0 - delay))
    for index, bit in enumerate(bits):
        if index < zero_ui:
            continue
        v += (1 if bit else -1) * symbol_response(t - t0 - index * UI, gain, delay)
    zero = t < t0 + zero_ui * UI
    v[zero] = idle + zero_level * np.sin(2 * np.pi * t[zero] / UI)
    return t, v


def run_bisection(threshold, low, high, steps):
    records = []
    for step in range(steps):
        mid = (low + high) / 2
        one = int(mid > threshold)
        records.append((step, mid, one))
        if one:
            high = mid
        else:
            low = mid
    return records


# pulse responses

def test_pulse_of_a_linear_front_end_is_its_symbol_response():
    delay = 5.3 * UI
    waveforms = {code: linear_front("lane", 0.1 * (code + 1), delay) for code in char.BOOST_CODES}
    result = char.front_results(waveforms, "lane")
    assert result["delay_ui"] == 5
    grid = 5 * UI + np.arange(char.PULSE_UI * GRID) * UI / GRID
    for code, entry in result["codes"].items():
        expected = symbol_response(grid, 0.1 * (code + 1), delay)
        assert entry["pulse"].size == char.PULSE_UI * GRID
        assert np.max(np.abs(entry["pulse"] - expected)) < 0.01 * 0.1 * (code + 1)
        assert entry["peak"] == pytest.approx(0.1 * (code + 1) * PEAK, rel=0.01)


def test_no_symbol_level_comes_from_zero_mode():
    waveforms = {code: linear_front("lane_short", 0.2, 0.3 * UI, idle=0.004 * code) for code in char.BOOST_CODES}
    result = char.front_results(waveforms, "lane_short")
    for code, entry in result["codes"].items():
        assert entry["no_symbol"] == pytest.approx(0.004 * code, abs=1e-9)
        assert entry["sum_check"] == pytest.approx(0.004 * code, abs=2e-4)
        assert entry["peak"] == pytest.approx(0.2 * PEAK, rel=0.01)
    long_waveforms = {code: linear_front("lane", 0.2, 3.3 * UI) for code in char.BOOST_CODES}
    assert "no_symbol" not in char.front_results(long_waveforms, "lane")["codes"][0]


def test_delay_is_the_earliest_code_in_either_order():
    for delays in ((2.4, 3.6, 3.6, 3.6), (3.6, 3.6, 3.6, 2.4)):
        waveforms = {code: linear_front("lane", 0.2, delay * UI) for code, delay in zip(char.BOOST_CODES, delays)}
        assert char.front_results(waveforms, "lane")["delay_ui"] == 2


def test_delay_just_after_a_whole_ui():
    waveforms = {code: linear_front("lane", 0.2, 4.02 * UI) for code in char.BOOST_CODES}
    assert char.front_results(waveforms, "lane")["delay_ui"] == 4


def test_inverted_output_is_refused():
    waveforms = {code: linear_front("lane", -0.2, 3.3 * UI) for code in char.BOOST_CODES}
    with pytest.raises(char.CharacteriseError, match="polarity"):
        char.front_results(waveforms, "lane")


def test_dead_front_end_is_refused():
    waveforms = {code: linear_front("lane", 1e-4, 3.3 * UI) for code in char.BOOST_CODES}
    with pytest.raises(char.CharacteriseError, match="peaks at"):
        char.front_results(waveforms, "lane")


def test_swing_is_the_largest_magnitude():
    waveforms = {code: linear_front("lane", 0.2, 3.3 * UI) for code in char.BOOST_CODES}
    t, v = waveforms[2]
    v = v.copy()
    v[-5] = -0.9
    waveforms[2] = (t, v)
    result = char.front_results(waveforms, "lane")
    assert result["codes"][2]["swing"] == pytest.approx(0.9)
    assert result["codes"][1]["swing"] == pytest.approx(0.2, rel=0.01)


def test_zero_mode_residual_and_worst_in_either_order():
    waveforms = {code: linear_front("lane_short", 0.3, 0.2 * UI, zero_level=1e-5 * (code + 1))
                 for code in char.BOOST_CODES}
    result = char.front_results(waveforms, "lane_short")
    residuals = [result["codes"][code]["zero_residual"] for code in char.BOOST_CODES]
    assert residuals == pytest.approx([1e-5, 2e-5, 3e-5, 4e-5], rel=0.01)
    assert char.worst_zero_residual(result) == pytest.approx(4e-5, rel=0.01)
    reversed_codes = {"codes": {code: result["codes"][3 - code] for code in char.BOOST_CODES}}
    assert char.worst_zero_residual(reversed_codes) == pytest.approx(4e-5, rel=0.01)


def test_zero_mode_stretch_does_not_set_the_swing():
    waveforms = {code: linear_front("lane_short", 0.3, 0.2 * UI) for code in char.BOOST_CODES}
    t, v = waveforms[0]
    v = v.copy()
    v[np.searchsorted(t, 5e-9)] = 0.95
    waveforms[0] = (t, v)
    result = char.front_results(waveforms, "lane_short")
    assert result["codes"][0]["zero_residual"] == pytest.approx(0.95)
    assert result["codes"][0]["swing"] == pytest.approx(0.3, rel=0.01)


def test_unsettled_level_is_refused():
    waveforms = {code: linear_front("lane", 0.2, 3.3 * UI) for code in char.BOOST_CODES}
    t, v = waveforms[1]
    waveforms[1] = (t, v + 0.01 * np.clip((t - 2e-9) / 10e-9, 0.0, 1.0))
    with pytest.raises(char.CharacteriseError, match="boost code 1: the -1 level moved"):
        char.front_results(waveforms, "lane")


def test_short_run_is_refused():
    t, v = linear_front("lane", 0.2, 3.3 * UI)
    keep = t < 30e-9
    waveforms = {code: (t[keep], v[keep]) for code in char.BOOST_CODES}
    with pytest.raises(char.CharacteriseError, match="run ends"):
        char.front_results(waveforms, "lane")


# slicer searches

@pytest.mark.parametrize("threshold", [0.0123, -0.0123, 0.2871, -0.1911])
def test_bisection_replay_finds_the_threshold(threshold):
    records = run_bisection(threshold, -0.3, 0.3, 12)
    found = char.replay_bisection(records, -0.3, 0.3, 12)
    assert abs(found - threshold) <= 0.6 / 2 ** 12


def test_bisection_replay_accepts_records_in_any_order():
    records = run_bisection(0.05, -0.3, 0.3, 12)
    assert char.replay_bisection(records[::-1], -0.3, 0.3, 12) == char.replay_bisection(records, -0.3, 0.3, 12)


def test_bisection_with_a_missing_step_fails():
    records = run_bisection(0.05, -0.3, 0.3, 12)
    del records[5]
    with pytest.raises(char.CharacteriseError, match="steps"):
        char.replay_bisection(records, -0.3, 0.3, 12)


def test_bisection_with_a_wrong_midpoint_fails():
    records = run_bisection(0.05, -0.3, 0.3, 12)
    step, mid, one = records[4]
    records[4] = (step, mid + 0.01, one)
    with pytest.raises(char.CharacteriseError, match="tried"):
        char.replay_bisection(records, -0.3, 0.3, 12)


@pytest.mark.parametrize("threshold", [0.5, -0.5])
def test_threshold_outside_the_window_fails(threshold):
    records = run_bisection(threshold, -0.3, 0.3, 12)
    with pytest.raises(char.CharacteriseError, match="outside"):
        char.replay_bisection(records, -0.3, 0.3, 12)


def test_trim_levels_are_twos_complement_lsb_first():
    assert char.trim_levels(5, 1.8) == [1.8, 0, 1.8, 0, 0, 0, 0]
    assert char.trim_levels(-1, 1.8) == [1.8] * 7
    assert char.trim_levels(-64, 1.8) == [0, 0, 0, 0, 0, 0, 1.8]
    with pytest.raises(char.CharacteriseError):
        char.trim_levels(64, 1.8)


def test_trim_gain_in_either_order():
    codes = [0, -64, 63, -32, 32]
    thresholds = [0.001 + 0.0015 * code for code in codes]
    assert char.trim_gain(codes, thresholds) == pytest.approx(0.0015)
    assert char.trim_gain(codes[::-1], thresholds[::-1]) == pytest.approx(0.0015)


def test_falling_trim_gain_fails():
    with pytest.raises(char.CharacteriseError, match="falls"):
        char.trim_gain([0, -64, 63], [0.0, 0.096, -0.0945])


def linear_slicers(offsets, gains, ladder_gains=(0.99, 0.99), step_mv=24.0):
    """Threshold of each slicer against trim code and monitor level, straight in both."""
    def threshold(name, code, level):
        index = char.SLICERS.index(name)
        value = offsets[index] + gains[index] * code
        if name == "mon":
            value += (level - 8) * step_mv * 1e-3 * (ladder_gains[0] if level < 8 else ladder_gains[1])
        return value
    return threshold


def slicer_log(threshold, cases=None, names=char.SLICERS, drop=None, extra="", centre_shift=0, step_mv=24.0):
    """The slicer deck's log for slicers whose threshold at (code, level) is threshold(name, code, level)."""
    cases = char.slicer_cases() if cases is None else cases
    lines = []
    zero, centre = {}, {}
    for case_index, case in enumerate(cases):
        for slicer, name in enumerate(names):
            if name not in case["slicers"]:
                continue
            if case["trim"] == "zero":
                code = 0
            elif case["trim"] == "given":
                code = case["codes"][name]
            else:
                code = centre[name] + case["step"]
            low, high = char.search_window(case, name, code, zero.get(name, 0.0))
            lines.append(f"trial {case_index} {slicer} {code} {case['level']} {low:.6e} {high:.6e}")
            records = run_bisection(threshold(name, code, case["level"]), low, high, case["halvings"])
            for step, mid, one in records:
                if drop != (case_index, slicer, step):
                    lines.append(f"bisect {case_index} {slicer} {step} {mid:.6E} {one}")
            if case["trim"] == "zero":
                zero[name] = char.replay_bisection(records, low, high, case["halvings"])
                centre[name] = char.cancelling_code(zero[name]) + centre_shift
                lines.append(f"centre {slicer} {centre[name]}")
    lines += [f"ladder {level} {(level - 8) * step_mv * 1e-3:.6g}" for level in range(16)]
    return "\n".join(lines) + "\n" + extra


OFFSETS = [0.002, -0.003, 0.0007, 0.04, -0.004]
GAINS = [0.0015, 0.0014, 0.0013, 0.00145, 0.00125]


def test_every_slicer_gets_its_own_offset_and_gain():
    result = char.slicer_results(slicer_log(linear_slicers(OFFSETS, GAINS)))
    bin_v = 2 * char.LOCAL_HALF_WIDTH_V / 2 ** 8
    # the line is fitted about the cancelling code, so its value at code 0 carries the bins times the lever
    assert result["slicer_offset"] == pytest.approx(OFFSETS, abs=1e-3)
    for index, code in enumerate(result["cancelling_code"]):
        line = result["slicer_offset"][index] + result["trim_gain"][index] * code
        assert line == pytest.approx(OFFSETS[index] + GAINS[index] * code, abs=bin_v)
    assert result["trim_gain"] == pytest.approx(GAINS, rel=0.04)
    assert result["threshold_at_zero"] == pytest.approx(OFFSETS, abs=2 * char.ZERO_HALF_WIDTH_V / 2 ** 6)
    # 40 mV on e1 is cancelled near code -29, the others near 0, within the search at code 0's bins
    assert result["cancelling_code"][3] == -29
    for code, offset in zip(result["cancelling_code"], OFFSETS):
        assert abs(code + offset / char.EXPECTED_TRIM_GAIN_V) <= 1.6
    assert result["reference_gain"] == pytest.approx([0.99, 0.99], abs=0.004)
    assert result["ladder"][8] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("offset", [0.04, -0.04])
def test_trim_gain_is_the_slope_about_the_cancelling_code(offset):
    # a trim that flattens toward its ends: the slope at code c is 1.5 mV (1 - 0.004 |c|)
    def threshold(name, code, level):
        value = offset + 0.0015 * (code - 0.002 * code * abs(code))
        return value + ((level - 8) * 0.024 if name == "mon" else 0.0)

    result = char.slicer_results(slicer_log(threshold))
    crossing = next(code for code in np.arange(-64, 64, 0.01)
                    if np.sign(threshold("d0", code, 8)) != np.sign(threshold("d0", code + 0.01, 8)))
    for index in range(5):
        gain, intercept = result["trim_gain"][index], result["slicer_offset"][index]
        assert gain == pytest.approx(0.0015 * (1 - 0.004 * abs(crossing)), rel=0.04)
        # the model's line crosses zero where the transistors do, within a fifth of a code
        assert -intercept / gain == pytest.approx(crossing, abs=0.2)
        # one straight line over the whole range would put it more than a code away
        whole = (threshold("d0", 63, 8) - threshold("d0", -64, 8)) / 127
        assert abs(-offset / whole - crossing) > 1


def test_ladder_halves_get_their_own_gain():
    offsets = [0.0, 0.0, 0.0, 0.0, 0.006]
    result = char.slicer_results(slicer_log(linear_slicers(offsets, [0.0015] * 5, ladder_gains=(0.99, 0.82))))
    assert result["reference_gain"] == pytest.approx([0.99, 0.82], abs=0.004)
    assert result["ladder"][15] + result["slicer_offset"][4] == pytest.approx(0.168 * 0.82 + 0.006, abs=5e-4)
    assert result["ladder"][0] + result["slicer_offset"][4] == pytest.approx(-0.192 * 0.99 + 0.006, abs=5e-4)


def test_slicer_results_with_a_dropped_step_fail():
    log = slicer_log(linear_slicers(OFFSETS, GAINS), drop=(2, 4, 7))
    with pytest.raises(char.CharacteriseError, match="mon, case 2: bisection steps"):
        char.slicer_results(log)


@pytest.mark.parametrize("extra", ["bisect 0 1 3 0.0x 1\n", "trial 1 2 -4 8 -0.03\n", "centre 1 x\n"])
def test_garbled_lines_fail(extra):
    with pytest.raises(char.CharacteriseError, match="garbled"):
        char.slicer_results(slicer_log(linear_slicers(OFFSETS, GAINS), extra=extra))


def test_search_about_a_code_the_offset_does_not_give_fails():
    with pytest.raises(char.CharacteriseError, match="centred on code"):
        char.slicer_results(slicer_log(linear_slicers(OFFSETS, GAINS), centre_shift=3))


def test_missing_trial_or_ladder_level_fails():
    log = slicer_log(linear_slicers(OFFSETS, GAINS))
    with pytest.raises(char.CharacteriseError, match="no trial"):
        char.slicer_results("\n".join(line for line in log.splitlines() if not line.startswith("trial 2 3 ")))
    with pytest.raises(char.CharacteriseError, match="ladder"):
        char.slicer_results("\n".join(line for line in log.splitlines() if line != "ladder 15 0.168"))


def test_a_window_other_than_the_schedule_fails():
    log = slicer_log(linear_slicers(OFFSETS, GAINS))
    moved = re.sub(r"^(trial 1 0 \S+ 8) (\S+)", lambda match: f"{match.group(1)} {float(match.group(2)) + 0.001:.6e}",
                   log, flags=re.MULTILINE)
    with pytest.raises(char.CharacteriseError, match="window"):
        char.slicer_results(moved)


def test_cancelling_code_rounds_away_from_zero_and_stays_inside_the_range():
    gain = char.EXPECTED_TRIM_GAIN_V
    assert char.cancelling_code(0.04) == -29
    assert char.cancelling_code(-0.04) == 29
    assert char.cancelling_code(2.5 * gain) == -3
    assert char.cancelling_code(-2.5 * gain) == 3
    assert char.cancelling_code(0.2) == -64 + char.TRIM_SPAN
    assert char.cancelling_code(-0.2) == 63 - char.TRIM_SPAN


@pytest.mark.parametrize("residuals", [{"d0": -0.0042, "d1": 0.0009, "e0": 0.0, "e1": 0.0031},
                                       {"d0": 0.04, "d1": -0.0012, "e0": -0.05, "e1": 0.0}])
def test_residual_thresholds_at_trained_codes(residuals):
    codes = {"d0": -27, "d1": 1, "e0": 0, "e1": -2}
    names = ("d0", "d1", "e0", "e1")
    case = char.residual_case(codes)
    log = slicer_log(lambda name, code, level: residuals[name], cases=[case], names=names)
    found = char.residual_thresholds(log, codes)
    assert found == pytest.approx(residuals, abs=2 * char.RESIDUAL_HALF_WIDTH_V / 2 ** char.RESIDUAL_HALVINGS)
    with pytest.raises(char.CharacteriseError, match="expected code"):
        char.residual_thresholds(log, {**codes, "d1": 2})


def test_residual_beyond_its_window_fails():
    codes = {"d0": 0, "d1": 0, "e0": 0, "e1": 0}
    log = slicer_log(lambda name, code, level: 0.12 if name == "e0" else 0.0, cases=[char.residual_case(codes)],
                     names=("d0", "d1", "e0", "e1"))
    with pytest.raises(char.CharacteriseError, match="e0.*outside"):
        char.residual_thresholds(log, codes)


NOISE_LOG = ("result integration_time 6.8E-11\nresult noise_to_hz 7.35E+09\nresult noise_rms_0 0.00122\n"
             "result noise_rms_1 0.00121\nresult noise_rms_2 0.00124\nresult noise_rms_3 0.00131\n")


def test_noise_results():
    results = char.noise_results(NOISE_LOG)
    assert results["noise_rms"] == pytest.approx([0.00122, 0.00121, 0.00124, 0.00131])
    assert results["integration_time"] == pytest.approx(6.8e-11)


@pytest.mark.parametrize("old, new, message", [
    ("result noise_rms_2 0.00124\n", "", "noise_rms_2"),
    ("result noise_rms_2 0.00124", "result noise_rms_2 0.0012x", "garbled"),
    ("result noise_rms_3 0.00131", "result noise_rms_3 -0.00131", "boost code 3"),
    ("result integration_time 6.8E-11", "result integration_time 6.8E-9", "integrates"),
    ("result integration_time 6.8E-11\n", "Using KLU as Direct Linear Solver\nresult integration_time 6.8E-11\n",
     "KLU"),
])
def test_bad_noise_log_fails(old, new, message):
    assert old in NOISE_LOG
    with pytest.raises(char.CharacteriseError, match=message):
        char.noise_results(NOISE_LOG.replace(old, new))


def test_noise_deck_has_no_klu_and_refers_to_the_slicer_input(tmp_path):
    deck = char.noise_deck(tmp_path / "h.spice", tmp_path / "n.spice", 1.8, 1.0, tmp_path / "p.spice")
    assert not re.search(r"^\s*\.?option\s+klu", deck, re.IGNORECASE | re.MULTILINE)
    assert "vinj vinp zinp dc 0 ac 1" in deck
    assert deck.count("noise v(zcp, zcn) vinj") == len(char.BOOST_CODES)
    for code in char.BOOST_CODES:
        assert f"echo result noise_rms_{code} $&inoise_total" in deck


def test_subckt_with_ports():
    text = (".subckt other a b\nr1 a b 1k\n.ends\n"
            ".subckt slicer inp inn\n+ clk outp\nxm1 xp inp cs 0 nfet\n.ends\n")
    probe = char.subckt_with_ports(text, "slicer", "slicer_probe", ["xp", "xn"])
    assert probe.splitlines()[0] == ".subckt slicer_probe inp inn clk outp xp xn"
    assert "xm1 xp inp cs 0 nfet" in probe
    assert "r1" not in probe
    with pytest.raises(char.CharacteriseError, match="no subcircuit"):
        char.subckt_with_ports(text, "ctle", "ctle_probe", ["x"])


# model.par

def complete_parameters():
    params = {key: [1e-3] * count for key, count in char.FIXED_COUNTS.items()}
    params["ladder"] = [(level - 8) * 0.024 for level in range(16)]
    params["vdd"] = [1.8]
    params["ui_s"] = [1e-9]
    for channel in ("long", "short"):
        for code in char.BOOST_CODES:
            params[f"pulse_{channel}_{code}"] = np.linspace(0, 0.1 * (code + 1), 24 * GRID)
    return params


def test_par_round_trip(tmp_path):
    params = complete_parameters()
    path = char.write_par(tmp_path / "model.par", params, ["tt"])
    text = path.read_text()
    assert text.startswith("# tt\nvdd 1 1.8\n")
    back = char.read_par(path)
    assert set(back) == set(char.KEYS)
    for key, values in params.items():
        assert back[key] == pytest.approx(np.asarray(values, dtype=float), rel=1e-8)


def test_par_missing_key_fails(tmp_path):
    params = complete_parameters()
    del params["noise_rms"]
    with pytest.raises(char.CharacteriseError, match="noise_rms"):
        char.write_par(tmp_path / "model.par", params)


def edit_par(tmp_path, old, new):
    path = char.write_par(tmp_path / "model.par", complete_parameters())
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("vdd 1 1.8", "vdd 2 1.8", "says 2"),
    ("vdd 1 1.8", "vdd 1 1.8V", "not a number"),
    ("vdd 1 1.8", "vdd 1 nan", "not finite"),
    ("vdd 1 1.8\n", "vdd 1 1.8\nvdd 1 1.8\n", "twice"),
    ("vdd 1 1.8\n", "vdd 1 1.8\nvcm 1 1.2\n", "unknown"),
    ("vdd 1 1.8\n", "", "missing"),
    ("noise_rms 4 0.001 0.001", "noise_rms 4 0.001 -0.001", "not positive"),
    ("noise_rms 4 0.001 0.001 0.001 0.001", "noise_rms 1 0.001", "expected 4"),
    ("dco_jitter_ps 1 0.001", "dco_jitter_ps 1 0", "not positive"),
    ("clock_skew_ps 5 0.001", "clock_skew_ps 5 250", "quarter UI"),
    ("ladder 16 -0.192 -0.168", "ladder 16 -0.168 -0.192", "do not rise"),
    ("slicer_offset 5 0.001 0.001 0.001 0.001 0.001", "slicer_offset 4 0.001 0.001 0.001 0.001", "expected 5"),
])
def test_garbled_par_fails(tmp_path, old, new, message):
    with pytest.raises(char.CharacteriseError, match=message):
        char.read_par(edit_par(tmp_path, old, new))


def test_unequal_pulse_lengths_fail(tmp_path):
    params = complete_parameters()
    params["pulse_short_3"] = np.zeros(23 * GRID)
    with pytest.raises(char.CharacteriseError, match="first pulse"):
        char.write_par(tmp_path / "model.par", params)


def test_missing_par_file_fails(tmp_path):
    with pytest.raises(OSError):
        char.read_par(tmp_path / "model.par")


def test_clock_placeholder_raises():
    with pytest.raises(char.CharacteriseError, match="clock_char"):
        char.clock_tables_not_built(None, None, "tt", 1.8, 1.0, None)


def fake_table():
    band = np.arange(16)[:, None]
    fine = np.arange(256)[None, :]
    return 400e6 + band * 10.37e6 + fine * 0.1013e6


def test_nominal_code_is_nearest_500_mhz():
    # 500.0158 MHz, against 499.9784 MHz at band 8, fine 168
    assert char.nominal_code(fake_table()) == (9, 66)
    with pytest.raises(char.CharacteriseError, match="shape"):
        char.nominal_code(fake_table().T)


def test_clock_keys_from_clock_char(monkeypatch, tmp_path):
    class FakeClock:
        class ClockError(RuntimeError):
            pass

        @staticmethod
        def dco_table(header, netlist, work, vdd, bias_scale, cpu):
            cpu.update(dc=3.0, anchors=12.0)
            return fake_table()

        @staticmethod
        def phase_tables(header, netlist, work, vdd, bias_scale, band, fine, rank=False):
            assert (band, fine) == (9, 66)
            assert rank
            return {"phase_data": np.arange(8) * 62.5e-12, "phase_mon": np.arange(16) * 62.5e-12,
                    "phase_edge": 500e-12, "dco_pull": np.full(7, 1e-4), "period": 2e-9,
                    "clock_skew": np.array([0.0, 25e-12, 0.0, -4e-12, 1e-12]),
                    "loaded_frequency": 500.0158e6 * 1.002, "cpu": 40.0,
                    "clock_high": np.full(5, 1e-9), "demux_retime": np.full(5, 190e-12),
                    "demux_cq": np.arange(20) * 1e-12 + 300e-12, "div_delay": np.array([1.9, 2.0, 1.0, 3.0]) * 1e-9,
                    "rank_delay": 0.7e-9}

    def fake_jitter(header, netlist, vdd, bias_scale, code, period, work, cpu):
        assert code == (9, 66)
        cpu["jitter_ring"] = 30.0
        return {"jitter": 2.5e-12, "code": code, "stage_density": [7e-12] * 4}

    monkeypatch.setitem(sys.modules, "clock_char", FakeClock)
    monkeypatch.setattr(char, "ring_jitter", fake_jitter)
    clock = char.clock_tables()(None, None, "tt", 1.8, 1.0, tmp_path)
    assert clock["dco_jitter_ps"] == pytest.approx(2.5)
    assert clock["clock_skew_ps"] == pytest.approx([0.0, 25.0, 0.0, -4.0, 1.0])
    # the loaded ring runs 0.2% fast at the phase run's code, so the nominal code moves down by 1.0 MHz
    assert clock["phase_code"] == (9, 66)
    assert clock["loaded_ratio"] == pytest.approx(1.002)
    assert clock["nominal_code"] == (9, 56)
    assert clock["ui_s"] == pytest.approx(0.5 / ((400e6 + 9 * 10.37e6 + 56 * 0.1013e6) * 1.002), rel=1e-7)
    assert clock["dco_freq"][256 * 3 + 7] == pytest.approx((400e6 + 3 * 10.37e6 + 7 * 0.1013e6) * 1.002)
    assert clock["dco_pull"].size == 7
    assert clock["cpu"] == {"dc": 3.0, "anchors": 12.0, "phases": 40.0, "jitter_ring": 30.0}
    assert clock["demux_cq"][19] == pytest.approx(319e-12)
    assert clock["rank_delay"] == pytest.approx(0.7e-9)


def test_clock_failure_is_a_characterisation_failure(monkeypatch, tmp_path):
    class FakeClock:
        class ClockError(RuntimeError):
            pass

        @staticmethod
        def dco_table(*args, **kwargs):
            raise FakeClock.ClockError("the ring did not start")

        phase_tables = None

    monkeypatch.setitem(sys.modules, "clock_char", FakeClock)
    with pytest.raises(char.CharacteriseError, match="ring did not start"):
        char.clock_tables()(None, None, "tt", 1.8, 1.0, tmp_path)


def test_front_deck_runs_every_boost_code_in_turn():
    deck = char.front_deck("lane", "h.spice", "n.spice", 1.8, 1.0)
    runs = deck.split("\ntran ")
    assert len(runs) == len(char.BOOST_CODES) + 1
    for code, run in zip(char.BOOST_CODES, runs[:-1]):
        assert f"alter vboost1 dc={1.8 if code & 2 else 0}" in run
        assert f"alter vboost0 dc={1.8 if code & 1 else 0}" in run
    for code, run in zip(char.BOOST_CODES, runs[1:]):
        assert f"wrdata front_{code}.txt v(vinp) v(vinn)" in run
    assert deck.count(".control") == 1 and deck.rstrip().endswith(".end")


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(char.CharacteriseError, match="does not exist"):
        char.characterise(header, tmp_path / "cells.spice", "tt", 1.8, 1.0, tmp_path / "work")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_failing_deck_fails(tmp_path):
    deck = tmp_path / "broken.spice"
    deck.write_text("* broken\nx1 a 0 nosuchcell\n.control\nset num_threads=1\nop\nquit\n.endc\n.end\n")
    with pytest.raises(char.CharacteriseError, match="ngspice failed"):
        char.run_deck(deck)


CELLS = """.subckt slicer inp inn clk outp outn trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] ibias vdd vss
.ends
.subckt mon_slicer inp inn refp refn clk en outp outn trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ ibias vdd vss
.ends
.subckt demux d clk div q0 q1 vdd vss
.ends
.subckt ladder refp refn level[3] level[2] level[1] level[0] en vdd vss
.ends
.subckt div2 clk rst q qb qh vdd vss
.ends
.subckt bias ibias_in ibias_out[6] ibias_out[5] ibias_out[4] ibias_out[3] ibias_out[2] ibias_out[1] ibias_out[0] en vdd vss
.ends
"""


def lane_deck(tmp_path, lane_text=None, **options):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    lane = tmp_path / "rx_lane.spice"
    lane.write_text(lane_text or (ROOT / "spice" / "rx_lane.spice").read_text())
    return char.slicer_deck(pathlib.Path("h"), cells, 1.8, 1.0, lane=lane, **options)


def test_slicer_deck_runs_klu_and_saves_every_vector_it_reads(tmp_path):
    deck = lane_deck(tmp_path)
    head, control = deck.split(".control")
    assert head.splitlines()[-1] == ".option klu"
    saves = [line for line in control.splitlines() if line.startswith("save ")]
    assert len(saves) == 1
    saved = set(saves[0].split()[1:])
    read = set(re.findall(r"v\([a-z0-9_]+\)", control.replace(saves[0], "")))
    assert read and read <= saved


def test_slicer_deck_holds_the_lanes_own_instances_each_on_its_own_input(tmp_path):
    deck = lane_deck(tmp_path)
    lane = char.lane_instances((ROOT / "spice" / "rx_lane.spice").read_text())
    lines = {line.split()[0]: line.split() for line in deck.splitlines() if line.startswith("x")}
    for index, name in enumerate(char.SLICERS):
        instance = char.LANE_SLICERS[name]
        expected = [f"in{index}p", f"in{index}n"] + ["0" if net == "vss" else net for net in lane[instance][3:]]
        assert lines[instance][1:] == expected
        assert f"rp{index} sp{index} in{index}p 50" in deck and f"rn{index} sn{index} in{index}n 50" in deck
        assert f"alter vp{index} dc = $&vin" in deck
    # every slicer output drives the demux that it drives in the lane, retimed by the master divider
    for demux in ("xdd0", "xdd1", "xde0", "xde1", "xdm", "xladder", "xbias", "xdiv1"):
        assert lines[demux][1:] == ["0" if net == "vss" else net for net in lane[demux][1:]]
    assert not any(line.startswith(("xctle", "xdco", "xpd", "xcd")) for line in deck.splitlines())
    for net in ("ckd0", "ckd1", "cke0", "cke1", "ckm", "ckdv"):
        assert f"rck_{net} sck_{net} {net} 100" in deck
    # the trim codes reach each slicer through the lane's own trim pins
    for index, port in enumerate(("trd0", "trd1", "tre0", "tre1", "trm")):
        for bit in range(7):
            assert f"vtrim{index}_{bit} {port}[{bit}] 0 0" in deck


def test_slicer_deck_sets_trim_bits_in_twos_complement(tmp_path):
    deck = lane_deck(tmp_path)
    formulas = re.findall(r"^let level = 1.8 \* (.*)$", deck, re.MULTILINE)[:7]
    assert len(formulas) == 7
    for code in range(-64, 64):
        unsigned = code + 128 * (code < 0)
        levels = [eval(formula.replace("floor", "math.floor"), {"math": __import__("math"), "unsigned": unsigned})
                  * 1.8 for formula in formulas]
        assert levels == char.trim_levels(code, 1.8)


def test_slicer_deck_takes_a_changed_instance_from_the_lane(tmp_path):
    text = (ROOT / "spice" / "rx_lane.spice").read_text()
    wrapped = text.replace(
        "xsd1 vinp vinn ckd1 sd1p sd1n trd1[6] trd1[5] trd1[4] trd1[3] trd1[2] trd1[1] trd1[0] ib3 vdd_slicer vss slicer",
        "xsd1 vinp vinn ckd1 sd1p sd1n trd1[6] trd1[5] trd1[4] trd1[3] trd1[2] trd1[1] trd1[0] ib3 vdd_slicer vss slicer_skewed")
    assert wrapped != text
    wrapped += ".subckt slicer_skewed inp inn clk outp outn trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] ibias vdd vss\n.ends\n"
    deck = lane_deck(tmp_path, wrapped)
    assert any(line.startswith("xsd1 in1p in1n ") and line.endswith(" slicer_skewed") for line in deck.splitlines())


def test_slicer_deck_refuses_a_lane_whose_slicer_misses_the_ctle(tmp_path):
    text = (ROOT / "spice" / "rx_lane.spice").read_text().replace("xse0 vinp vinn", "xse0 vinx vinn")
    with pytest.raises(char.CharacteriseError, match="xse0"):
        lane_deck(tmp_path, text)
    text = (ROOT / "spice" / "rx_lane.spice").read_text().replace("tre1[6] tre1[5]", "tre1[5] tre1[6]")
    with pytest.raises(char.CharacteriseError, match="tre1"):
        lane_deck(tmp_path, text)


def test_residual_deck_holds_the_four_data_and_edge_slicers_at_their_codes(tmp_path):
    codes = {"d0": -27, "d1": 3, "e0": 0, "e1": -1}
    deck = lane_deck(tmp_path, cases=[char.residual_case(codes)], names=("d0", "d1", "e0", "e1"))
    assert "xsmon" not in deck and "xladder" not in deck and "ladder " not in deck
    assert [line for line in deck.splitlines() if line.startswith("let code")] == [
        "let code0 = -27", "let code1 = 3", "let code2 = 0", "let code3 = -1"]
    assert f"while step < {char.RESIDUAL_HALVINGS}" in deck
    # the monitor's mirror output has no cell in this deck
    assert "rib6 ib6 0 10k" in deck


def test_noise_deck_stays_on_the_default_solver():
    deck = char.noise_deck(pathlib.Path("h"), pathlib.Path("n"), 1.8, 1.0, pathlib.Path("p"))
    assert "klu" not in deck.lower()
    assert "save " not in deck


def instances(deck, cell):
    return [line.split() for line in deck.splitlines() if line.startswith("x") and line.split()[-1] == cell]


def test_noise_deck_loads_its_slicers_with_demuxes():
    deck = char.noise_deck(pathlib.Path("h"), pathlib.Path("n"), 1.8, 1.0, pathlib.Path("p"))
    assert not re.search(r"^c\S* z?o[pn] ", deck, re.MULTILINE)
    assert sorted(fields[1] for fields in instances(deck, "demux")) == ["sd1p", "zop"]


def test_ladder_deck_reads_every_level_in_turn():
    deck = char.ladder_deck(pathlib.Path("h"), pathlib.Path("n"), 1.8)
    echoes = re.findall(r"echo ladder (\d+) ", deck)
    assert echoes == [str(level) for level in range(16)]
    control = deck.split(".control")[1].splitlines()
    level_9 = control.index("echo ladder 9 $&diff")
    assert control[level_9 - 6:level_9 - 2] == ["alter vl0 dc = 1.8", "alter vl1 dc = 0", "alter vl2 dc = 0",
                                                "alter vl3 dc = 1.8"]


@pytest.mark.parametrize("gain, ladder_gain", [(1.16e-3, 0.82), (1.58e-3, 1.07)])
@pytest.mark.parametrize("offset", [0.0, 0.04, -0.06])
def test_search_windows_hold_the_corners_thresholds(gain, ladder_gain, offset):
    levels = {0: -0.2, 8: 0.0, 15: 0.175}
    for case in char.slicer_cases():
        for name in case["slicers"]:
            code = 0 if case["trim"] == "zero" else char.cancelling_code(offset) + case["step"]
            threshold = offset + gain * code
            if name == "mon":
                threshold += levels[case["level"]] * (1.0 if case["level"] < 8 else ladder_gain)
            low, high = char.search_window(case, name, code, offset)
            assert low < threshold < high


# first rank

def rank_log(setup_rise, setup_fall, hold_rise, hold_fall, leaf=3.0e-9, extra="", drop=None):
    """A rank deck's log from flops whose data must settle setup before and may change hold after the leaf edge."""
    lines = [f"rank leaf {leaf:.6e}", "rank cq_rise 2.3e-10", "rank cq_fall 2.0e-10"]
    boundaries = [(setup_rise, "setup"), (setup_fall, "setup"), (hold_rise, "hold"), (hold_fall, "hold")]
    bisections = []
    for index, ((pin, check, edge, (low, high)), (limit, _)) in enumerate(zip(char.RANK_SEARCHES, boundaries)):
        for step in range(char.RANK_HALVINGS):
            mid = (low + high) / 2
            ok = mid >= limit
            # the data pin crosses 5 ps after the wanted instant, through its source resistance
            offset = (-mid if check == "setup" else mid) + 5e-12
            if (index, step) != drop:
                bisections.append(f"bisect rank {index} {step} {mid:.6e} {int(ok)} {offset:.6e}")
            if ok:
                high = mid
            else:
                low = mid
    return "\n".join(lines + bisections + [extra]) + "\n"


def test_rank_results_known_answer():
    result = char.rank_results(rank_log(30e-12, 70e-12, -20e-12, -50e-12))
    setup, hold = result["rank_window"]
    # the boundary is known to within a bracket of the last halving, moved by the pin's 5 ps
    bracket = 0.4e-9 / 2 ** char.RANK_HALVINGS
    assert setup == pytest.approx(70e-12 - 5e-12, abs=bracket)
    assert hold == pytest.approx(-20e-12 + 5e-12, abs=bracket)
    assert result["rank_cq"] == pytest.approx([2.3e-10, 2.0e-10])


@pytest.mark.parametrize("setups, holds", [((30e-12, 90e-12), (-40e-12, 10e-12)), ((90e-12, 30e-12), (10e-12, -40e-12))])
def test_rank_window_keeps_the_worse_edge_in_either_order(setups, holds):
    setup, hold = char.rank_results(rank_log(*setups, *holds))["rank_window"]
    assert setup == pytest.approx(85e-12, abs=5e-12)
    assert hold == pytest.approx(15e-12, abs=5e-12)


def test_rank_results_with_a_dropped_step_fail():
    with pytest.raises(char.CharacteriseError, match="steps"):
        char.rank_results(rank_log(30e-12, 70e-12, -20e-12, -50e-12, drop=(2, 3)))


def test_rank_search_that_never_fails_is_refused():
    # a setup beyond the window's low end passes at every trial
    with pytest.raises(char.CharacteriseError, match="outside|never"):
        char.rank_results(rank_log(-0.2e-9, 70e-12, -20e-12, -50e-12))


def test_rank_results_need_the_clock_to_q():
    text = rank_log(30e-12, 70e-12, -20e-12, -50e-12).replace("rank cq_fall 2.0e-10\n", "")
    with pytest.raises(char.CharacteriseError, match="cq_fall"):
        char.rank_results(text)
    with pytest.raises(char.CharacteriseError, match="garbled"):
        char.rank_results(text + "rank cq_fall 2.0e-10ps\n")


def test_rank_deck_bisects_four_flops_of_the_first_rank():
    deck = char.rank_deck("h.spice", "n.spice", 1.8, [".include kit.spice"])
    assert ".include kit.spice" in deck
    assert "first_rank.spice" in deck
    assert deck.count("xrank ") == 1
    for pin, _, _, _ in char.RANK_SEARCHES:
        assert f"alter @vd_{pin}[pulse]" in deck
    assert "set num_threads=1" in deck


def test_noise_lines_on_a_divider_in_ngspice(tmp_path):
    """Input-referred noise of a 3k over 1k divider: sqrt(4kT x 750 ohm x bandwidth) over its gain of 1/4."""
    stop = 1e6
    deck = "\n".join(["* divider noise", "vin in 0 dc 0 ac 1", "r1 in out 3k", "r2 out 0 1k", ".control",
                      "set num_threads=1", *char.noise_lines("v(out)", "vin", f"{stop:g}", "divider"), "quit",
                      ".endc", ".end"]) + "\n"
    (tmp_path / "divider.spice").write_text(deck)
    text, _ = char.run_deck(tmp_path / "divider.spice")
    _, _, results = char.parse_slicer_log(text)
    boltzmann = 1.380649e-23 * 300.15
    expected = math.sqrt(4 * boltzmann * 750 * (stop - char.NOISE_FROM_HZ)) / 0.25
    assert results["divider"] == pytest.approx(expected, rel=0.03)
