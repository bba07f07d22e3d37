import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import logic_bench  # noqa: E402
import model_run  # noqa: E402

RECORD = ("training {n} area {a0} {a1} {a2} {a3} best_phase {phase} mid_half {mid} max_run 13 boost {boost}"
          " data_phase {data} trim_d0 {t0} trim_d1 {t1} offset_d0 {o0} offset_d1 {o1} floor_fail 0 ratio {ratio}")


def record(**values):
    fields = dict(n=1, a0=20, a1=30, a2=70, a3=140, phase=8, mid=16, boost=3, data=0, t0=-2, t1=3, o0=-2, o1=3,
                  ratio=4096)
    fields.update(values)
    return RECORD.format(**fields)


def rows(tmp_path, *lines):
    path = tmp_path / "logic.txt"
    path.write_text("\n".join(lines) + "\n")
    return logic_bench.read_trainings(path)


def test_record_is_read_field_by_field(tmp_path):
    (row,) = rows(tmp_path, record(a0=11, a1=22, a2=33, a3=44, phase=5, mid=19))
    assert [row[f"area{code}"] for code in range(4)] == [11, 22, 33, 44]
    assert (row["best_phase"], row["mid_half"], row["ratio"]) == (5, 19, 4096)


def test_garbled_record_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        rows(tmp_path, record().replace("best_phase 8", "best_phase eight"))
    with pytest.raises(logic_bench.BenchError):
        rows(tmp_path, record().rsplit(" ", 2)[0])


def test_missing_record_file_gives_no_training(tmp_path):
    assert logic_bench.read_trainings(tmp_path / "logic.txt") == []


def test_largest_area_wins_in_either_order(tmp_path):
    (first,) = rows(tmp_path, record(a0=90, a1=40, a2=30, a3=20))
    (last,) = rows(tmp_path, record(a0=20, a1=30, a2=40, a3=90))
    assert logic_bench.expected_codes(first)[0] == 0
    assert logic_bench.expected_codes(last)[0] == 3


def test_exact_tie_goes_to_the_lower_code(tmp_path):
    (row,) = rows(tmp_path, record(a0=20, a1=90, a2=90, a3=89))
    assert logic_bench.expected_codes(row)[0] == 1


def test_phase_and_trim_rules(tmp_path):
    # middle 4 half levels up is 48 mV, 32 lsb at a ratio of 16, then saturated at +63
    (row,) = rows(tmp_path, record(phase=14, mid=20, o0=10, o1=40))
    boost, phase, trims = logic_bench.expected_codes(row)
    assert phase == 3
    assert trims == [42, 63]
    (row,) = rows(tmp_path, record(phase=1, mid=13, o0=0, o1=-60))
    boost, phase, trims = logic_bench.expected_codes(row)
    assert phase == -4
    assert trims == [-24, -64]


def test_wrong_boost_and_trim_are_reported(tmp_path):
    (good,) = rows(tmp_path, record())
    assert logic_bench.check_training(good) == []
    (smaller,) = rows(tmp_path, record(boost=0))
    assert any("boost" in problem for problem in logic_bench.check_training(smaller))
    (shifted,) = rows(tmp_path, record(t0=30))
    assert any("trims" in problem for problem in logic_bench.check_training(shifted))


def test_codes_file_must_match_the_trainer(tmp_path):
    (row,) = rows(tmp_path, record())
    codes = {"boost": 3, "data_phase": 0, "trim": {"d0": -2, "d1": 3}}
    assert logic_bench.check_training(row, codes) == []
    codes["trim"]["d1"] = 4
    assert logic_bench.check_training(row, codes)


def test_acquisition_error_in_fine_steps():
    # 0.1% a fine step at code 100 of band 2, the model's frequency given directly
    table = [1.0e9] * 4096
    for fine in range(256):
        table[512 + fine] = 500e6 * (1.0 + 0.001 * (fine - 100))
    par = {"dco_freq": table}
    summary = {"band_after_acq": "2", "fine_after_acq": "100", "dco_hz": "501.0e6"}
    assert logic_bench.acquisition_error_lsb(par, summary, 0.0) == pytest.approx(2.0, abs=0.01)
    summary["dco_hz"] = "498.5e6"
    assert logic_bench.acquisition_error_lsb(par, summary, 0.0) == pytest.approx(-3.0, abs=0.01)
    # +300 ppm moves the reference up by 0.3 steps
    summary["dco_hz"] = "500.0e6"
    assert logic_bench.acquisition_error_lsb(par, summary, 300.0) == pytest.approx(-0.3, abs=0.01)


def test_acquisition_without_frequency_fails():
    par = {"dco_freq": [500e6] * 4096}
    with pytest.raises(model_run.ModelError):
        logic_bench.acquisition_error_lsb(par, {"band_after_acq": "2", "fine_after_acq": "10"}, 0.0)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.acquisition_error_lsb(par, {"band_after_acq": "2", "fine_after_acq": "10", "dco_hz": "0"}, 0.0)


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert logic_bench.main(["--par", str(tmp_path / "none.par"), "--work", str(tmp_path / "work")]) == 1
    assert "failures" not in capsys.readouterr().out


def test_trim_ratio_follows_the_data_slicers_gain():
    # 24 mV over a 1.5 mV lsb is 16.0, and the register holds 8 fractional bits
    assert logic_bench.trim_ratio({"trim_gain": [1.5e-3, 1.5e-3, 9e-3, 9e-3, 9e-3]}) == 4096
    assert logic_bench.trim_ratio({"trim_gain": [3.0e-3, 3.0e-3, 1e-3, 1e-3, 1e-3]}) == 2048
    # d0 and d1 share the register, so it takes their mean gain in either order
    assert logic_bench.trim_ratio({"trim_gain": [1.2e-3, 1.8e-3, 1e-3, 1e-3, 1e-3]}) == 4096
    assert logic_bench.trim_ratio({"trim_gain": [1.8e-3, 1.2e-3, 1e-3, 1e-3, 1e-3]}) == 4096
    assert logic_bench.trim_ratio({"trim_gain": [1.46959434e-3] * 5}) == 4181


@pytest.mark.parametrize("gains", [None, [1.5e-3] * 4, [0.0] * 5, [-1.5e-3] * 5, [1e-9] * 5])
def test_unusable_trim_gain_fails(gains):
    par = {} if gains is None else {"trim_gain": gains}
    with pytest.raises(logic_bench.BenchError):
        logic_bench.trim_ratio(par)


def test_ratio_other_than_the_written_one_is_reported(tmp_path):
    (row,) = rows(tmp_path, record(ratio=4096))
    assert logic_bench.check_training(row, ratio=4096) == []
    assert any("ratio" in problem for problem in logic_bench.check_training(row, ratio=4181))


LADDER = [(level - 8) * 0.024 for level in range(16)]
PAR = {"ladder": LADDER, "trim_gain": [1.5e-3, 1.5e-3, 1.5e-3, 1.5e-3, 1.5e-3]}


def test_middle_level_in_volts():
    assert logic_bench.middle_level_v(LADDER, 16) == pytest.approx(0.0)
    assert logic_bench.middle_level_v(LADDER, 19) == pytest.approx(0.036)
    assert logic_bench.middle_level_v(LADDER, 13) == pytest.approx(-0.036)
    assert logic_bench.middle_level_v(LADDER, 30) == pytest.approx(0.168)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.middle_level_v(LADDER, 31)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.middle_level_v(LADDER[:15], 16)


def test_trim_shift_against_the_middle_level(tmp_path):
    # 36 mV is 24 lsb of 1.5 mV, on top of unequal offsets
    (good,) = rows(tmp_path, record(mid=19, t0=19, t1=27, o0=-5, o1=3))
    assert logic_bench.shift_problems(good, PAR) == []
    (down,) = rows(tmp_path, record(mid=13, t0=-29, t1=-21, o0=-5, o1=3))
    assert logic_bench.shift_problems(down, PAR) == []
    # a swapped sign, twice and half the step
    for t0, t1 in ((-29, -21), (43, 51), (7, 15)):
        (wrong,) = rows(tmp_path, record(mid=19, t0=t0, t1=t1, o0=-5, o1=3))
        assert len(logic_bench.shift_problems(wrong, PAR)) == 2
    # one slicer wrong, in either position
    (d1_wrong,) = rows(tmp_path, record(mid=19, t0=19, t1=3, o0=-5, o1=3))
    assert [problem[:2] for problem in logic_bench.shift_problems(d1_wrong, PAR)] == ["d1"]
    (d0_wrong,) = rows(tmp_path, record(mid=19, t0=-5, t1=27, o0=-5, o1=3))
    assert [problem[:2] for problem in logic_bench.shift_problems(d0_wrong, PAR)] == ["d0"]


def test_trim_at_a_rail_is_left_to_the_rules(tmp_path):
    (row,) = rows(tmp_path, record(mid=30, t0=63, t1=63, o0=10, o1=40))
    assert logic_bench.shift_problems(row, PAR) == []


def write_samples(path, centre, half_height, column, bits=256):
    """An eye centred at `centre` that is open by half_height at one column and closed elsewhere."""
    lines = ["# phases 64"]
    for k in range(bits):
        bit = (k * 7 + k // 3) % 2
        sign = 1 if bit else -1
        values = [centre + sign * (half_height if j == column else -0.01) for j in range(64)]
        # one bit of each value sits further out, so the edges are the minimum and maximum
        if k % 5 == 0:
            values[column] += sign * 0.05
        lines.append(f"{bit} " + " ".join(f"{value:.6e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def test_eye_edges_at_the_sampling_phase(tmp_path):
    path = tmp_path / "samples.txt"
    write_samples(path, 0.036, 0.1, 32)
    low, high = logic_bench.eye_edges_v(path, 0.5)
    assert (low, high) == (pytest.approx(-0.064), pytest.approx(0.136))
    write_samples(path, -0.036, 0.1, 10)
    low, high = logic_bench.eye_edges_v(path, 10.2 / 64)
    assert (low + high) / 2 == pytest.approx(-0.036)


def test_closed_or_missing_eye_fails(tmp_path):
    path = tmp_path / "samples.txt"
    write_samples(path, 0.0, 0.1, 32)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.eye_edges_v(path, 0.25)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.eye_edges_v(path, 1.2)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.eye_edges_v(tmp_path / "none.txt", 0.5)
    path.write_text(path.read_text().replace("# phases 64", "# phases 32"))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.eye_edges_v(path, 0.5)


def test_threshold_tolerance_cannot_pass_a_factor_of_two():
    # half a 24 mV step and a 1.5 mV lsb
    tolerance = logic_bench.threshold_tolerance_v(PAR)
    assert tolerance == pytest.approx(0.0135)
    assert abs(0.036 / 2 - 0.036) > tolerance
    assert abs(-0.036 - 0.036) > tolerance


def dco_par():
    # band b runs from 300 + 40 b to 300 + 40 b + 51 MHz, 0.2 MHz a code
    table = [(300e6 + 40e6 * band + 0.2e6 * fine) for band in range(16) for fine in range(256)]
    return {"dco_freq": table, "dco_pull": [0.0] * 7}


def test_expected_fine_in_an_end_band():
    par = dco_par()
    assert logic_bench.expected_fine(par, 0, 500e6 / 320e6, 0.0) == 100
    # +300 ppm asks 0.15 MHz more, a code of 0.3125 MHz at this scale
    assert logic_bench.expected_fine(par, 0, 500e6 / 320e6, 300.0) == 100
    assert logic_bench.expected_fine(par, 0, 500e6 / 320e6, 1000.0) == 102
    assert logic_bench.expected_fine(par, 15, 500e6 / 920e6, 0.0) == 100
    # the pull of the selectors at their acquisition codes slows the code needed
    par["dco_pull"] = [0.0035, 0.0035, 0.0, 0.0, 0.0, 0.0, 0.0]
    assert logic_bench.expected_fine(par, 0, 500e6 / 320e6, 0.0) == 94


def test_neighbour_band_reach():
    par = dco_par()
    # band 0 at code 100 is the reference; band 1 starts at 340 MHz, above it
    assert not logic_bench.neighbour_reaches(par, 0, 500e6 / 320e6, 0.0)
    # at code 250 of band 0, band 1 overlaps it
    assert logic_bench.neighbour_reaches(par, 0, 500e6 / 350e6, 0.0)
    assert not logic_bench.neighbour_reaches(par, 15, 500e6 / 920e6, 0.0)
    assert logic_bench.neighbour_reaches(par, 15, 500e6 / 905e6, 0.0)


FAKE_MODEL = """#!/usr/bin/env python3
import pathlib, shutil, sys
arguments = dict(argument[1:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
out = pathlib.Path(arguments["out"])
shutil.copy(arguments["reg_script"], out / "seen.regs")
(out / "summary.txt").write_text("outcome = done\\n")
"""


def test_every_run_writes_the_ratio_ahead_of_start(tmp_path):
    binary = tmp_path / "model"
    binary.write_text(FAKE_MODEL)
    binary.chmod(0o755)
    par = tmp_path / "model.par"
    par.write_text("trim_gain 5 1.5e-3 1.5e-3 1.5e-3 1.5e-3 1.5e-3\n")
    bench = logic_bench.Bench(binary, par, tmp_path / "work")
    bench.run("plain")
    bench.run("aged", [(5000, logic_bench.REG_MAX_AGE, 4)])
    assert (tmp_path / "work" / "plain" / "seen.regs").read_text() == "4 02 1000\n"
    assert (tmp_path / "work" / "aged" / "seen.regs").read_text() == "4 02 1000\n5000 01 0004\n"


def test_unequal_data_gains_widen_the_shift_check_by_their_difference(tmp_path):
    # gains 1.4 and 1.6 mV share a ratio of 16.0; 24 codes put d0 at 33.6 and d1 at 38.4 mV for a 36 mV middle
    par = {"ladder": LADDER, "trim_gain": [1.4e-3, 1.6e-3, 1.5e-3, 1.5e-3, 1.5e-3]}
    (row,) = rows(tmp_path, record(mid=19, t0=24, t1=24, o0=0, o1=0))
    assert logic_bench.shift_problems(row, par) == []
    # half the step still fails on both
    (half,) = rows(tmp_path, record(mid=19, t0=12, t1=12, o0=0, o1=0))
    assert len(logic_bench.shift_problems(half, par)) == 2


def test_threshold_tolerance_grows_with_unequal_gains():
    par = {"ladder": LADDER, "trim_gain": [1.4e-3, 1.6e-3, 1.5e-3, 1.5e-3, 1.5e-3]}
    # 12 mV, the larger lsb, and 1/15 of 36 mV
    assert logic_bench.threshold_tolerance_v(par, 0.036) == pytest.approx(0.012 + 0.0016 + 0.0024)
    assert logic_bench.threshold_tolerance_v(par, -0.036) == pytest.approx(0.012 + 0.0016 + 0.0024)
    assert logic_bench.threshold_tolerance_v(PAR, 0.036) == pytest.approx(0.0135)


# known misses

RESULTS = [("long", True, "ok"), ("short", False, "lost lock"), ("band0_+0ppm", False, "band 1")]


@pytest.mark.parametrize("order", [1, -1])
def test_a_listed_failing_case_is_printed_and_not_counted(order):
    lines, failures = logic_bench.tally(RESULTS[::order], {"short": "a reason"})
    assert failures == 1
    assert "known miss short (failed): a reason" in lines
    assert "FAIL band0_+0ppm: band 1" in lines


def test_a_listed_case_that_passes_is_printed_as_passing():
    lines, failures = logic_bench.tally(RESULTS, {"long": "a reason"})
    assert failures == 2
    assert "known miss long (passed): a reason" in lines


def test_a_listed_case_the_bench_has_not_fails_unless_filtered():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.tally(RESULTS, {"gone": "a reason"})
    assert logic_bench.tally(RESULTS, {"gone": "a reason"}, filtered=True)[1] == 2
