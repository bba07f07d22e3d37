import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from signals import nrz_pwl, prbs7, prbs7_phase, pwl_text, read_model_waveform, read_par, read_wrdata  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UI = 1e-9


def waveform(points):
    t, v = zip(*points)
    return np.array(t), np.array(v)


# prbs7

def test_prbs7_first_bits_from_all_ones():
    assert prbs7(14) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_obeys_x7_x6_recurrence():
    bits = prbs7(400)
    assert all(bits[k] == bits[k - 6] ^ bits[k - 7] for k in range(7, len(bits)))
    # the mirrored polynomial x^7 + x + 1 must not fit
    assert not all(bits[k] == bits[k - 1] ^ bits[k - 7] for k in range(7, len(bits)))


def test_prbs7_period_and_balance():
    bits = prbs7(127 * 3)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    windows = {tuple((bits * 2)[k:k + 7]) for k in range(127)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_prbs7_seed_shifts_the_same_sequence():
    reference = prbs7(254)
    other = prbs7(127, seed=0x01)
    assert other != reference[:127]
    assert any(other == reference[shift:shift + 127] for shift in range(127))


def test_prbs7_zero_length():
    assert prbs7(0) == []


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.0, True])
def test_prbs7_rejects_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


@pytest.mark.parametrize("n", [-1, 2.5, "8"])
def test_prbs7_rejects_bad_length(n):
    with pytest.raises(ValueError):
        prbs7(n)


@pytest.mark.parametrize("start", [0, 1, 60, 126])
def test_prbs7_phase_finds_the_start(start):
    bits = prbs7(400)
    assert prbs7_phase(bits[start:start + 200]) == start
    assert prbs7_phase(bits[start + 127:start + 141]) == start


@pytest.mark.parametrize("bits", [prbs7(13), [0, 1] * 20, [1] * 30, prbs7(40)[::-1]])
def test_prbs7_phase_rejects_other_patterns(bits):
    with pytest.raises(ValueError):
        prbs7_phase(bits)


def test_prbs7_phase_rejects_one_flipped_bit():
    bits = prbs7(150)[5:]
    bits[70] ^= 1
    with pytest.raises(ValueError):
        prbs7_phase(bits)


# nrz_pwl

def test_nrz_levels_at_bit_centres_and_before_start():
    bits = prbs7(60)
    t0 = 2.5e-9
    t, v = waveform(nrz_pwl(bits, UI, t0, 60e-12, 1.6, 0.8))
    centres = t0 + (np.arange(len(bits)) + 0.5) * UI
    assert np.array_equal(np.interp(centres, t, v), np.where(np.array(bits) == 1, 1.6, 0.8))
    assert t[0] == 0.0
    assert np.interp([0.0, 1e-9, t0], t, v).tolist() == [0.8, 0.8, 0.8]
    assert np.interp(t0 + len(bits) * UI, t, v) == (1.6 if bits[-1] else 0.8)


def test_nrz_edges_are_centred_on_boundaries():
    bits = [1, 0, 0, 1]
    edge = 50e-12
    t, v = waveform(nrz_pwl(bits, UI, 0.0, edge, 0.4, -0.4))
    assert t[0] == 0.0 and v[0] == 0.4
    # falling edge at 1 UI, rising edge at 3 UI, none at 2 UI
    assert np.interp([UI - edge / 2, UI, UI + edge / 2], t, v) == pytest.approx([0.4, 0.0, -0.4], abs=1e-12)
    assert np.interp([3 * UI - edge / 2, 3 * UI, 3 * UI + edge / 2], t, v) == pytest.approx([-0.4, 0.0, 0.4],
                                                                                          abs=1e-12)
    assert np.interp([2 * UI - edge, 2 * UI, 2 * UI + edge], t, v).tolist() == [-0.4, -0.4, -0.4]

    # 10 to 90 % takes 0.8 of the edge
    level_10 = np.interp(3 * UI - 0.4 * edge, t, v)
    level_90 = np.interp(3 * UI + 0.4 * edge, t, v)
    assert level_10 == pytest.approx(-0.32) and level_90 == pytest.approx(0.32)


def test_nrz_is_compact():
    bits = [0, 0, 1, 1, 1, 0, 1]
    points = nrz_pwl(bits, UI, 1e-9, 60e-12, 1.0, 0.0)
    transitions = sum(bits[k] != bits[k - 1] for k in range(1, len(bits)))
    assert len(points) == 3 + 2 * transitions
    times = [point[0] for point in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("kwargs", [
    {"bits": []},
    {"bits": [0, 2, 1]},
    {"bits": [0, 0.5]},
    {"ui": 0.0},
    {"edge": 0.0},
    {"edge": UI},
    {"t0": -1e-9},
    {"v_one": float("nan")},
])
def test_nrz_rejects_bad_arguments(kwargs):
    arguments = {"bits": [0, 1, 0], "ui": UI, "t0": 0.0, "edge": 60e-12, "v_one": 1.0, "v_zero": 0.0}
    arguments.update(kwargs)
    with pytest.raises(ValueError):
        nrz_pwl(**arguments)


# pwl_text

def test_pwl_text_format():
    assert pwl_text([(0, 0.6), (1.03e-9, 0.6), (1.09e-9, 1.0)]) == "0 0.6 1.03e-9 0.6 1.09e-9 1"


def test_pwl_text_holds_tenth_of_a_picosecond():
    text = pwl_text([(0.0, 0.0), (1.23456789012e-6, 1.2)])
    assert float(text.split()[2]) == pytest.approx(1.2345679e-6, abs=1e-19)
    text = pwl_text([(0.0, 0.0), (5.0001e-9, 1.0), (5.0002e-9, 0.0)])
    assert [float(field) for field in text.split()[2::2]] == pytest.approx([5.0001e-9, 5.0002e-9], abs=1e-19)


def test_pwl_text_round_trip():
    points = nrz_pwl(prbs7(200), UI, 0.75e-9, 60e-12, 1.4, 1.0)
    fields = [float(field) for field in pwl_text(points).split()]
    assert np.allclose(fields[0::2], [point[0] for point in points], rtol=0, atol=0.05e-12)
    assert np.allclose(fields[1::2], [point[1] for point in points], rtol=1e-6, atol=0)


@pytest.mark.parametrize("points", [
    [],
    [(0.0, 0.0), (1e-9, 1.0), (1e-9, 0.0)],
    [(0.0, 0.0), (1e-9, 1.0), (1e-9 + 2e-14, 0.0)],
    [(0.0, 0.0), (2e-9, 1.0), (1e-9, 0.0)],
    [(-1e-9, 0.0), (1e-9, 1.0)],
    [(0.0, float("nan"))],
    [(0.0, 0.0, 1.0)],
])
def test_pwl_text_rejects_bad_points(points):
    with pytest.raises(ValueError):
        pwl_text(points)


# read_wrdata

NAMES = ["v(a)", "v(b)", "i(v1)"]


def test_read_wrdata_known_file():
    t, values = read_wrdata(CASES / "wrdata_tran.txt", NAMES)
    assert t.tolist() == [0.0, 2e-13, 4e-13, 8e-13, 1.6e-12, 3.2e-12]
    assert list(values) == NAMES
    assert values["v(a)"].tolist() == [0.0, 2e-4, 4e-4, 8e-4, 1.6e-3, 3.2e-3]
    assert values["v(b)"][5] == 5.15402183e-06
    assert values["i(v1)"][1] == -1.99960008e-07


def test_read_wrdata_keys_follow_given_names():
    names = ["V(A)", "v(b)", "I(V1)"]
    t, values = read_wrdata(CASES / "wrdata_tran.txt", names)
    assert list(values) == names
    assert values["V(A)"][1] == 2e-4


@pytest.mark.parametrize("names", [
    ["v(b)", "v(a)", "i(v1)"],
    ["v(a)", "v(b)"],
    ["v(a)", "v(b)", "i(v1)", "v(c)"],
    ["v(a)", "v(a)", "i(v1)"],
    [],
    "v(a)",
])
def test_read_wrdata_rejects_wrong_names(names):
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_tran.txt", names)


def test_read_wrdata_rejects_paired_columns():
    with pytest.raises(ValueError, match="header"):
        read_wrdata(CASES / "wrdata_pairs.txt", ["v(a)", "v(b)"])


def test_read_wrdata_rejects_truncated_file():
    with pytest.raises(ValueError, match="fields"):
        read_wrdata(CASES / "wrdata_truncated.txt", NAMES)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", NAMES)


def edited(tmp_path, change):
    lines = (CASES / "wrdata_tran.txt").read_text().splitlines()
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda lines: lines[1:],
    lambda lines: lines[:1],
    lambda lines: lines[:2],
    lambda lines: [],
    lambda lines: lines[:3] + [lines[3].replace("4.00000000e-04", "4.0000O000e-04")] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace("4.00000000e-04", "nan")] + lines[4:],
    lambda lines: lines[:3] + [lines[3] + " 1.0"] + lines[4:],
    lambda lines: lines[:2] + [lines[3], lines[2]] + lines[4:],
    lambda lines: lines[:3] + [lines[2]] + lines[3:],
], ids=["no header", "header only", "one row", "empty", "letter O", "nan", "long row", "time back",
        "time repeated"])
def test_read_wrdata_rejects_garbled_file(tmp_path, change):
    with pytest.raises(ValueError):
        read_wrdata(edited(tmp_path, change), NAMES)


def test_read_wrdata_ignores_trailing_blank_lines(tmp_path):
    t, values = read_wrdata(edited(tmp_path, lambda lines: lines + ["", "  "]), NAMES)
    assert len(t) == 6


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_ngspice_round_trip(tmp_path):
    bits = prbs7(24)
    points = nrz_pwl(bits, UI, 0.5e-9, 60e-12, 1.6, 0.8)
    output = tmp_path / "out.txt"
    deck = tmp_path / "round_trip.spice"
    deck.write_text(
        "pwl and wrdata round trip\n"
        f"vsrc src 0 pwl({pwl_text(points)})\n"
        "rsrc src out 50\n"
        "rload out 0 1meg\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "tran 10p 25n\n"
        f"wrdata {output} v(out) i(vsrc)\n"
        ".endc\n"
        ".end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True, timeout=60)

    t, values = read_wrdata(output, ["v(out)", "i(vsrc)"])
    centres = 0.5e-9 + (np.arange(len(bits)) + 0.5) * UI
    expected = np.where(np.array(bits) == 1, 1.6, 0.8) * 1e6 / (1e6 + 50)
    assert np.interp(centres, t, values["v(out)"]) == pytest.approx(expected, abs=1e-6)
    assert np.interp(centres, t, values["i(vsrc)"]) == pytest.approx(-expected / 1e6, rel=1e-4)


# read_par

def test_read_par_known_file(tmp_path):
    path = tmp_path / "model.par"
    path.write_text("# tt\nvdd 1 1.8\n\n"
                    "phase_data 8 -2.5e-10 -1.875e-10 -1.25e-10 -6.25e-11 0 6.25e-11 1.25e-10 1.875e-10\n"
                    "phase_edge 1 5.02e-10\n")
    table = read_par(path)
    assert table["vdd"] == [1.8]
    assert table["phase_data"][0] == -2.5e-10 and table["phase_data"][7] == 1.875e-10
    assert len(table["phase_data"]) == 8
    assert table["phase_edge"] == [5.02e-10]


@pytest.mark.parametrize("text", [
    "",
    "# only a comment\n",
    "vdd 2 1.8\n",
    "vdd 1 1.8 1.9\n",
    "vdd one 1.8\n",
    "vdd 1 1,8\n",
    "vdd 1 nan\n",
    "vdd\n",
    "vdd 1 1.8\nvdd 1 1.8\n",
])
def test_read_par_rejects_garbled_file(tmp_path, text):
    path = tmp_path / "model.par"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_par(path)


def test_read_par_missing_file(tmp_path):
    with pytest.raises(OSError):
        read_par(tmp_path / "model.par")


# read_model_waveform

MODEL_WAVEFORM = """# ui_s 1.000000000e-09
# channel long boost 2
# bits 1101
time v
0.000000e+00 0.000000e+00
1.562500e-11 2.500000e-03
3.125000e-11 -1.000000e-02
"""


def test_read_model_waveform_known_file(tmp_path):
    path = tmp_path / "waveform.txt"
    path.write_text(MODEL_WAVEFORM)
    t, v, bits, ui = read_model_waveform(path)
    assert ui == 1e-9
    assert bits == [1, 1, 0, 1]
    assert t.tolist() == [0.0, 1.5625e-11, 3.125e-11]
    assert v.tolist() == [0.0, 2.5e-3, -1e-2]


@pytest.mark.parametrize("old, new", [
    ("# ui_s 1.000000000e-09\n", ""),
    ("# bits 1101", "# bits 1201"),
    ("# bits 1101", "# bits"),
    ("2.500000e-03", "2.500000e-03 1.0"),
    ("-1.000000e-02", "nan"),
    ("3.125000e-11", "1.000000e-11"),
    ("1.562500e-11 2.500000e-03\n3.125000e-11 -1.000000e-02\n", ""),
])
def test_read_model_waveform_rejects_garbled_file(tmp_path, old, new):
    path = tmp_path / "waveform.txt"
    assert old in MODEL_WAVEFORM
    path.write_text(MODEL_WAVEFORM.replace(old, new))
    with pytest.raises(ValueError):
        read_model_waveform(path)
