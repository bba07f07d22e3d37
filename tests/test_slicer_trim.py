import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench" / "slicer_trim.spice"
STUBS = ROOT / "tests" / "cases" / "slicer_trim_stubs.spice"
NAMES = ("d0", "d1", "e0", "e1", "mon")
LSB = 1.5e-3

SLICER_LINE = re.compile(r"^slicer (\d) code (\S+) residual (\S+) mV$", re.MULTILINE)
WORST_LINE = re.compile(r"^residual_offset_mv = (\S+)$", re.MULTILINE)


def run_bench(tmp_path, offsets, ctle_zero=0.0, ctle_data=0.0, ctle_gain=0.5, stubs=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    title, body = BENCH.read_text().split("\n", 1)
    params = [".param vdd=1.8 bias_scale=1.0",
              f".param lsb={LSB} ctle_gain={ctle_gain} ctle_zero={ctle_zero} ctle_data={ctle_data}"]
    params += [f".param off_{name}={offset}" for name, offset in zip(NAMES, offsets)]
    deck = tmp_path / "slicer_trim.spice"
    stub_text = STUBS.read_text() if stubs is None else stubs
    deck.write_text("\n".join([title, *params, stub_text, body]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return result


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rror" not in result.stdout, result.stdout
    slicers = {int(k): (int(float(code)), float(mv)) for k, code, mv in SLICER_LINE.findall(result.stdout)}
    worst = WORST_LINE.findall(result.stdout)
    assert sorted(slicers) == [0, 1, 2, 3, 4] and len(worst) == 1, result.stdout
    return slicers, float(worst[0])


def expected_code(offset, ctle_zero=0.0):
    """Largest code whose threshold lies below the ctle's zero-mode output, as the logic keeps it."""
    code = 63
    while code > -64 and offset + LSB * code >= ctle_zero:
        code -= 1
    return code


def test_codes_and_residuals_match_known_offsets(tmp_path):
    offsets = [7.3e-3, -12.1e-3, 0.4e-3, 30.2e-3, -47.9e-3]
    slicers, worst = figures(run_bench(tmp_path, offsets))
    for index, offset in enumerate(offsets):
        code, residual = slicers[index]
        assert code == expected_code(offset)
        assert residual == pytest.approx(1e3 * (offset + LSB * code), abs=0.5)
    assert worst == pytest.approx(max(abs(residual) for _, residual in slicers.values()))


def test_residual_includes_the_ctle_offset_in_data_mode(tmp_path):
    # the ctle moves by 3 mV at its output between zero and data mode; the residual is referred to
    # the slicer input, so a pad step not divided by the ctle's gain would read half of it
    offsets = [7.3e-3, 7.3e-3, 7.3e-3, 7.3e-3, 7.3e-3]
    slicers, worst = figures(run_bench(tmp_path, offsets, ctle_data=3e-3, ctle_gain=0.5))
    code = expected_code(7.3e-3)
    for index in range(5):
        assert slicers[index][0] == code
        assert slicers[index][1] == pytest.approx(1e3 * (7.3e-3 + LSB * code - 3e-3), abs=0.5)
    assert worst == pytest.approx(abs(1e3 * (7.3e-3 + LSB * code - 3e-3)), abs=0.5)


def test_zero_mode_offset_of_the_ctle_is_trimmed_out(tmp_path):
    offsets = [0.0] * 5
    slicers, worst = figures(run_bench(tmp_path, offsets, ctle_zero=-9e-3, ctle_data=-9e-3))
    for index in range(5):
        assert slicers[index][0] == expected_code(0.0, -9e-3)
    assert worst <= 1e3 * LSB + 0.5


@pytest.mark.parametrize("big_index, big_offset, small_offset, expected", [
    (0, 106e-3, -101e-3, 10.0),
    (4, 106e-3, -101e-3, 10.0),
    (0, -107e-3, 100e-3, 12.5),
    (4, -107e-3, 100e-3, 12.5),
])
def test_worst_is_taken_over_both_orders(tmp_path, big_index, big_offset, small_offset, expected):
    # offsets beyond the trim range leave residuals of known size at the rail codes
    offsets = [0.2e-3] * 5
    offsets[big_index] = big_offset
    offsets[4 - big_index] = small_offset
    slicers, worst = figures(run_bench(tmp_path, offsets))
    assert slicers[big_index][1] == pytest.approx(1e3 * (big_offset + LSB * slicers[big_index][0]), abs=0.5)
    assert worst == pytest.approx(expected, abs=0.5)


def test_residual_beyond_the_window_reads_its_edge(tmp_path):
    offsets = [0.2e-3, 0.2e-3, 130e-3, 0.2e-3, 0.2e-3]
    slicers, worst = figures(run_bench(tmp_path, offsets))
    assert slicers[2] == (-64, 16.0)
    assert worst == 16.0


def test_sign_of_a_residual_is_kept(tmp_path):
    offsets = [-97.9e-3, 0.2e-3, 0.2e-3, 0.2e-3, 0.2e-3]
    slicers, worst = figures(run_bench(tmp_path, offsets))
    assert slicers[0][0] == 63
    assert slicers[0][1] == pytest.approx(1e3 * (-97.9e-3 + LSB * 63), abs=0.5)
    assert slicers[0][1] < 0
    assert worst == pytest.approx(abs(slicers[0][1]))


def test_missing_cell_fails(tmp_path):
    stubs = STUBS.read_text()
    start = stubs.index(".subckt ladder")
    stubs = stubs[:start] + stubs[stubs.index(".ends", start) + len(".ends"):]
    result = run_bench(tmp_path, [0.0] * 5, stubs=stubs)
    assert result.returncode != 0 or "rror" in result.stdout + result.stderr
    assert not WORST_LINE.search(result.stdout)


def test_demux_input_matches_the_demux_cell():
    schematic = (ROOT / "cells" / "demux.sch").read_text()
    cell = {name: (float(length), float(width)) for name, length, width in
            re.findall(r"\{name=(M[NP]G?[ab]m) L=([\d.]+) W=([\d.]+) ", schematic)}
    deck = BENCH.read_text()
    start = deck.index(".subckt demux_input")
    copy = {name: (float(length), float(width)) for name, length, width in
            re.findall(r"^X(M\w+) .* L=([\d.]+) W=([\d.]+) ", deck[start:deck.index(".ends", start)], re.MULTILINE)}
    assert sorted(copy) == ["MNGam", "MNGbm", "MNam", "MNbm", "MPGam", "MPGbm", "MPam", "MPbm"]
    assert copy == {name: cell[name] for name in copy}
