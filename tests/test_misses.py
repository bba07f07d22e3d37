import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import misses  # noqa: E402
from misses import MissesError, judge, parse  # noqa: E402

LOG = """PASS zero_offsets: codes 0 0 0 0 0
FAIL reset_values: codes 010204081
PASS near_the_ends
2 passed, 1 failed
"""


# the list

def test_project_list_reads():
    assert all(kind in misses.KINDS for kind, _ in misses.read())


def test_parse_known_answer():
    text = """# comment
rtl trim:reset_values  wrong reset value, kept in rtl/trim.sv
pytest tests/test_measure.py::test_x[a-1]  stale fixture

logic symmetric_eye  off by one level
"""
    assert parse(text) == {
        ("rtl", "trim:reset_values"): "wrong reset value, kept in rtl/trim.sv",
        ("pytest", "tests/test_measure.py::test_x[a-1]"): "stale fixture",
        ("logic", "symmetric_eye"): "off by one level",
    }


@pytest.mark.parametrize("line, message", [
    ("rtlx trim:reset_values  reason", "unknown kind"),
    ("rtl trim:reset_values", "no reason"),
    ("rtl", "no reason"),
    ("rtl reset_values  no bench named", "bench:case"),
    ("rtl trim:  no case named", "bench:case"),
    ("pytest test_x  not a node id", "node id"),
    ("logic a/b  not a case name", "case name"),
])
def test_parse_rejects_a_garbled_line(line, message):
    with pytest.raises(MissesError, match=message):
        parse("# fine\n" + line + "\n")


def test_parse_rejects_a_case_listed_twice():
    with pytest.raises(MissesError, match="twice"):
        parse("rtl trim:reset_values  one\nrtl trim:reset_values  two\n")


def test_missing_list_fails(tmp_path):
    with pytest.raises(MissesError, match="cannot read"):
        misses.read(tmp_path / "misses")


def test_listed_picks_one_kind(tmp_path):
    path = tmp_path / "misses"
    path.write_text("rtl trim:reset_values  a\nlogic flat_top  b\n")
    assert misses.listed("logic", path) == {"flat_top": "b"}
    with pytest.raises(MissesError):
        misses.listed("spice", path)


# judging a unit bench's log

def test_judge_unlisted_failure_fails():
    lines, ok = judge("trim", LOG, {})
    assert not ok
    assert "FAIL trim:reset_values: codes 010204081" in lines


def test_judge_listed_failure_is_printed_and_passes():
    lines, ok = judge("trim", LOG, {"reset_values": "kept for now"})
    assert ok
    assert "known miss: trim:reset_values: codes 010204081 (listed: kept for now)" in lines


def test_judge_listed_case_that_passes_is_printed():
    lines, ok = judge("trim", LOG, {"reset_values": "a", "near_the_ends": "b"})
    assert ok
    assert "listed miss passes: trim:near_the_ends (listed: b)" in lines


def test_judge_listed_case_that_did_not_run_fails():
    lines, ok = judge("trim", LOG, {"reset_values": "a", "gone": "b"})
    assert not ok
    assert any("gone did not run" in line for line in lines)


@pytest.mark.parametrize("log, message", [
    (LOG.replace("2 passed, 1 failed\n", ""), "no summary"),
    (LOG.replace("2 passed, 1 failed", "3 passed, 0 failed"), "summary says"),
    (LOG.replace("2 passed, 1 failed", "2 passed, 2 failed"), "summary says"),
    (LOG + "2 passed, 1 failed\n", "summary lines"),
    (LOG.replace("near_the_ends", "zero_offsets"), "more than once"),
    (LOG.replace("FAIL reset_values: codes 010204081", "FAIL reset_values"), "no reason"),
    (LOG.replace("PASS near_the_ends", "PASS near the ends: x"), "not 'PASS name'"),
])
def test_judge_garbled_or_short_log_fails(log, message):
    lines, ok = judge("trim", log, {"reset_values": "listed"})
    assert not ok
    assert any(message in line for line in lines), lines


def test_judge_count_of_given_cases():
    assert judge("eye_mem", LOG, {"reset_values": "a"}, expected=3)[1]
    lines, ok = judge("eye_mem", LOG, {"reset_values": "a"}, expected=4)
    assert not ok
    assert "eye_mem: 3 cases ran, 4 were given" in lines


def test_command_line_judges_only_its_own_bench(tmp_path):
    listing = tmp_path / "misses"
    listing.write_text("rtl trim:reset_values  kept for now\nrtl cdr:swapped_sign  another bench\n")
    log = tmp_path / "trim_tb.log"
    log.write_text(LOG)
    command = [sys.executable, str(ROOT / "tools" / "misses.py"), "--list", str(listing), "judge"]
    result = subprocess.run(command + ["trim", str(log)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert "known miss: trim:reset_values" in result.stdout
    listing.write_text("rtl trim:reset_values\n")
    result = subprocess.run(command + ["trim", str(log)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no reason" in result.stderr


# pytest's own misses, through tests/conftest.py

def pytest_project(folder, listing):
    (folder / "tools").mkdir()
    (folder / "tests").mkdir()
    shutil.copy(ROOT / "tools" / "misses.py", folder / "tools")
    shutil.copy(ROOT / "tests" / "conftest.py", folder / "tests")
    (folder / "tests" / "misses").write_text(listing)
    (folder / "tests" / "test_cases.py").write_text(
        "def test_broken():\n    assert 1 == 2\n\n"
        "def test_fine():\n    assert 1 == 1\n\n"
        "def test_other_broken():\n    assert 2 == 3\n")
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests"],
                          cwd=folder, capture_output=True, text=True)


def test_conftest_listed_failure_does_not_fail_the_run(tmp_path):
    result = pytest_project(tmp_path, "pytest tests/test_cases.py::test_broken  known\n"
                                      "pytest tests/test_cases.py::test_fine  mended since\n"
                                      "pytest tests/test_cases.py::test_other_broken  also known\n")
    assert result.returncode == 0, result.stdout
    assert "known miss: tests/test_cases.py::test_broken (listed: known)" in result.stdout
    assert "listed miss passes: tests/test_cases.py::test_fine (listed: mended since)" in result.stdout


def test_conftest_unlisted_failure_fails_the_run(tmp_path):
    result = pytest_project(tmp_path, "pytest tests/test_cases.py::test_broken  known\n")
    assert result.returncode == 1
    assert "FAILED tests/test_cases.py::test_other_broken" in result.stdout


def test_conftest_garbled_list_fails_the_run(tmp_path):
    result = pytest_project(tmp_path, "pytest tests/test_cases.py::test_broken\n")
    assert result.returncode not in (0, 1)
    assert "no reason" in result.stderr + result.stdout
