import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def copy_project(folder):
    for part in ("rtl", "tb", "tools"):
        shutil.copytree(ROOT / part, folder / part)
    shutil.copytree(ROOT / "tests" / "cases" / "eye_mem", folder / "tests" / "cases" / "eye_mem")
    shutil.copy(ROOT / "tests" / "misses", folder / "tests" / "misses")
    return folder


def apply_fault(root, name):
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(root), "-i", str(FAULTS / name)], check=True)


def run(root, script, *benches):
    return subprocess.run(["bash", str(root / "tb" / script), str(root / "build")] + list(benches),
                          capture_output=True, text=True)


def test_unit_benches_pass_as_they_stand(tmp_path):
    root = copy_project(tmp_path)
    result = run(root, "run_logic_units.sh", "trim", "word_path")
    assert result.returncode == 0, result.stdout
    assert "trim: 6 passed, 0 failed" in result.stdout


def test_wrong_trim_reset_value_fails(tmp_path):
    root = copy_project(tmp_path)
    apply_fault(root, "trim_reset_value.patch")
    result = run(root, "run_logic_units.sh", "trim")
    assert result.returncode == 1
    assert "FAIL trim:reset_values: " in result.stdout
    assert "trim: 5 passed, 1 failed" in result.stdout


def test_listed_miss_is_printed_and_passes(tmp_path):
    root = copy_project(tmp_path)
    apply_fault(root, "trim_reset_value.patch")
    with open(root / "tests" / "misses", "a") as listing:
        listing.write("rtl trim:reset_values  planted wrong reset value\n")
        listing.write("rtl word_path:clear  listed but passing\n")
    result = run(root, "run_logic_units.sh", "trim", "word_path")
    assert result.returncode == 0, result.stdout
    assert "known miss: trim:reset_values: " in result.stdout
    assert "listed miss passes: word_path:clear" in result.stdout


def test_cdr_second_failure_fails(tmp_path):
    root = copy_project(tmp_path)
    apply_fault(root, "cdr_second_failure.patch")
    result = run(root, "run_logic_units.sh", "cdr")
    assert result.returncode == 1
    assert "FAIL cdr:swapped_sign: held the edges on the crossings" in result.stdout
    assert "FAIL cdr:ppm300_start2: " in result.stdout


def test_compile_error_fails(tmp_path):
    root = copy_project(tmp_path)
    trim = root / "rtl" / "trim.sv"
    trim.write_text(trim.read_text().replace("endmodule", "", 1))
    result = run(root, "run_logic_units.sh", "trim", "word_path")
    assert result.returncode == 1
    assert "trim: does not compile" in result.stdout
    assert "word_path: 5 passed, 0 failed" in result.stdout


def test_bench_that_stops_early_fails(tmp_path):
    root = copy_project(tmp_path)
    testbench = root / "tb" / "word_path_tb.sv"
    text = testbench.read_text()
    summary = '    $display("%0d passed, %0d failed", passed, failed);\n'
    assert text.count(summary) == 1
    testbench.write_text(text.replace(summary, ""))
    result = run(root, "run_logic_units.sh", "word_path")
    assert result.returncode == 1
    assert "word_path: no summary line" in result.stdout


def test_summary_that_miscounts_fails(tmp_path):
    root = copy_project(tmp_path)
    testbench = root / "tb" / "word_path_tb.sv"
    text = testbench.read_text()
    summary = '$display("%0d passed, %0d failed", passed, failed);'
    testbench.write_text(text.replace(summary, '$display("%0d passed, %0d failed", passed + 1, failed);'))
    result = run(root, "run_logic_units.sh", "word_path")
    assert result.returncode == 1
    assert "summary says 6 passed, 0 failed" in result.stdout


def wrong_area(text):
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        if line.startswith("expect "):
            words = line.split()
            words[-1] = str(int(words[-1]) + 1)
            lines[index] = " ".join(words) + "\n"
            break
    return "".join(lines)


def test_eye_memory_failure_fails(tmp_path):
    root = copy_project(tmp_path)
    case = root / "tests" / "cases" / "eye_mem" / "symmetric.eye"
    text = case.read_text()
    assert "expect max_run" in text
    case.write_text(wrong_area(text))
    result = run(root, "run_eye_mem.sh")
    assert result.returncode == 1
    assert "FAIL eye_mem:symmetric: " in result.stdout


def test_eye_memory_case_that_does_not_report_fails(tmp_path):
    root = copy_project(tmp_path)
    testbench = root / "tb" / "eye_mem_tb.sv"
    text = testbench.read_text()
    # the bench stops after its first case, so the others never report
    marker = '          if ($sscanf(line, "%s", path) == 1) run_case(path);\n'
    assert text.count(marker) == 1
    testbench.write_text(text.replace(marker, marker + '          break;\n'))
    result = run(root, "run_eye_mem.sh")
    assert result.returncode == 1
    assert "cases ran" in result.stdout


def test_garbled_list_fails_the_scripts(tmp_path):
    root = copy_project(tmp_path)
    (root / "tests" / "misses").write_text("rtl trim:reset_values\n")
    result = run(root, "run_logic_units.sh", "word_path")
    assert result.returncode == 1
    assert "no reason" in result.stderr


def test_missing_decision_fault_fails_the_bit_count_tests(tmp_path):
    shutil.copytree(ROOT / "tools", tmp_path / "tools")
    shutil.copytree(ROOT / "tests", tmp_path / "tests", ignore=shutil.ignore_patterns("__pycache__"))
    apply_fault(tmp_path, "bit_count_missing_decision.patch")
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                             "tests/test_measure.py", "-k", "missing_decision or stops"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 1, result.stdout
    assert "FAILED tests/test_measure.py::test_rank_bits_missing_decision_fails" in result.stdout
