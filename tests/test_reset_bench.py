import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tools" / "reset_bench.py"
FAULTS = ROOT / "tests" / "faults"


def copy_design(folder):
    for part in ("rtl", "tb"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def apply_fault(root, name):
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(root), "-i", str(FAULTS / name)], check=True)


def run_bench(root):
    return subprocess.run([sys.executable, str(BENCH), "--root", str(root)],
                          capture_output=True, text=True)


def unknown_outputs(stdout):
    lines = [line for line in stdout.splitlines() if line.startswith("unknown_outputs = ")]
    assert len(lines) == 1, stdout
    return int(lines[0].split("=")[1])


def test_design_has_no_unknown_output():
    result = run_bench(ROOT)
    assert result.returncode == 0, result.stderr
    assert unknown_outputs(result.stdout) == 0


def test_output_left_unreset_is_counted(tmp_path):
    root = copy_design(tmp_path)
    scan = root / "rtl" / "eye_scan.sv"
    text = scan.read_text()
    reset_line = "      level      <= 4'd8;\n"
    assert text.count(reset_line) == 1
    scan.write_text(text.replace(reset_line, ""))

    result = run_bench(root)
    assert result.returncode == 0, result.stderr
    # the level output and its register copy, four bits each
    assert unknown_outputs(result.stdout) == 8
    assert "unknown: level, 4 of 4 bits" in result.stdout


def test_trainer_resets_removed_are_counted(tmp_path):
    root = copy_design(tmp_path)
    apply_fault(root, "trainer_resets_removed.patch")
    result = run_bench(root)
    assert result.returncode == 0, result.stderr
    # the trained boost is unknown from the entry into training until the trainer takes its request
    assert unknown_outputs(result.stdout) >= 2
    assert "unknown: boost, 2 of 2 bits" in result.stdout
    assert "end state RUN" in result.stdout


def test_bring_up_that_never_trains_fails(tmp_path):
    root = copy_design(tmp_path)
    testbench = root / "tb" / "reset_tb.sv"
    text = testbench.read_text()
    target_band = "(real'(band_code) - 6.0)"
    assert text.count(target_band) == 1
    # a dco whose target lies beyond band 15 ends the acquisition at a rail, before any training
    testbench.write_text(text.replace(target_band, "(real'(band_code) - 20.0)"))
    result = run_bench(root)
    assert result.returncode != 0
    assert "did not cover a training" in result.stderr
    assert "unknown_outputs" not in result.stdout


def test_missing_source_fails(tmp_path):
    root = copy_design(tmp_path)
    (root / "rtl" / "trim.sv").unlink()
    result = run_bench(root)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_broken_source_fails(tmp_path):
    root = copy_design(tmp_path)
    regs = root / "rtl" / "regs.sv"
    regs.write_text(regs.read_text().replace("endmodule", "", 1))
    result = run_bench(root)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
