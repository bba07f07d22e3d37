import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tools" / "reset_bench.py"


def copy_design(folder):
    for part in ("rtl", "tb"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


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
