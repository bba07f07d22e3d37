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
