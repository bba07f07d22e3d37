import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import margin  # noqa: E402

UI = 1e-9


def inverse_tail(probability):
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def nrz_samples(count=600, amplitude=0.2, seed=3):
    """A flat NRZ eye: every phase of a bit at +/-amplitude, so the only walls are the bit boundaries."""
    bits = np.random.default_rng(seed).integers(0, 2, count).astype(np.int8)
    values = np.repeat((2.0 * bits - 1.0)[:, None] * amplitude, margin.PHASES, axis=1)
    return bits, values


def expected_margin(bits, trained, sigma):
    """Closed form for the flat eye with Gaussian jitter sigma (UI).

    Linear interpolation puts the crossings half a phase step before each boundary, and a wall only
    errs on a bit whose neighbour differs.
    """
    inner = bits[1:-1]
    left_density = np.mean(inner != bits[:-2])
    right_density = np.mean(inner != bits[2:])
    half_step = 0.5 / margin.PHASES
    left = -half_step + sigma * inverse_tail(margin.TARGET_BER / left_density)
    right = 1.0 - half_step - sigma * inverse_tail(margin.TARGET_BER / right_density)
    return 2.0 * min(trained - left, right - trained)


# known answer

@pytest.mark.parametrize("trained", [0.40, 0.58])
def test_gaussian_jitter_walls(trained):
    bits, values = nrz_samples()
    phases = np.full(500, trained)
    sigma_ps = 20.0
    result = margin.margin(bits, values, phases, 0.0, 1e-4, UI, rj_ps=sigma_ps)
    expected = expected_margin(bits, trained, sigma_ps * 1e-12 / UI)
    assert result == pytest.approx(expected, abs=0.004)


def test_left_and_right_walls_in_both_orders():
    bits, values = nrz_samples()
    near_left = margin.margin(bits, values, np.full(500, 0.35), 0.0, 1e-4, UI, rj_ps=10.0)
    near_right = margin.margin(bits, values, np.full(500, 0.62), 0.0, 1e-4, UI, rj_ps=10.0)
    wall = 10e-12 / UI * inverse_tail(2 * margin.TARGET_BER)
    assert near_left == pytest.approx(2 * (0.35 + 0.5 / 64 - wall), abs=0.006)
    assert near_right == pytest.approx(2 * (1 - 0.5 / 64 - wall - 0.62), abs=0.006)


def test_doubled_jitter_is_seen():
    bits, values = nrz_samples()
    phases = np.full(500, 0.5)
    single = margin.margin(bits, values, phases, 0.0, 1e-4, UI, rj_ps=15.0)
    double = margin.margin(bits, values, phases, 0.0, 1e-4, UI, rj_ps=30.0)
    wall = 15e-12 / UI * inverse_tail(2 * margin.TARGET_BER)
    assert single - double == pytest.approx(2 * wall, abs=0.01)


def test_phase_record_wander_adds_to_jitter():
    bits, values = nrz_samples()
    steady = margin.margin(bits, values, np.full(1000, 0.5), 0.0, 1e-4, UI, rj_ps=5.0)
    dither = np.where(np.arange(1000) % 2 == 0, 0.45, 0.55)
    wandering = margin.margin(bits, values, dither, 0.0, 1e-4, UI, rj_ps=5.0)
    assert steady - wandering == pytest.approx(0.1, abs=0.006)


def test_amplitude_noise_opens_and_closes_the_eye():
    bits, values = nrz_samples(amplitude=0.01)
    phases = np.full(500, 0.5)
    # the flat eye errs at rate Q(amplitude / noise) everywhere inside the UI
    assert margin.margin(bits, values, phases, 0.0, 0.01 / 7.3, UI, rj_ps=1.0) > 0.9
    assert margin.margin(bits, values, phases, 0.0, 0.01 / 6.9, UI, rj_ps=1.0) == 0.0
    assert margin.margin(bits, values, phases, 0.0, 2 * 0.01 / 7.3, UI, rj_ps=1.0) == 0.0


def test_threshold_sign():
    bits, values = nrz_samples(amplitude=0.01)
    values = values + 0.002
    phases = np.full(500, 0.5)
    noise = 0.01 / 7.6
    # an offset eye is centred by a threshold of the same sign, and pushed shut by the other
    assert margin.margin(bits, values, phases, 0.002, noise, UI, rj_ps=1.0) > 0.9
    assert margin.margin(bits, values, phases, -0.002, noise, UI, rj_ps=1.0) == 0.0


# files

def write_samples(path, bits, values, header=True):
    lines = [f"# phases {margin.PHASES}"] if header else []
    lines += [f"{bit} " + " ".join(f"{v:.6e}" for v in row) for bit, row in zip(bits, values)]
    path.write_text("\n".join(lines) + "\n")


def test_files_round_trip(tmp_path):
    bits, values = nrz_samples()
    write_samples(tmp_path / "samples.txt", bits, values)
    (tmp_path / "phase.txt").write_text("# d0\n" + "\n".join(["0.42"] * 300) + "\n")
    result = margin.margin_files(tmp_path / "samples.txt", tmp_path / "phase.txt", 0.0, 1e-4, UI, rj_ps=20.0)
    assert result == pytest.approx(expected_margin(bits, 0.42, 0.02), abs=0.004)


def test_missing_files_fail(tmp_path):
    with pytest.raises(margin.MarginError):
        margin.read_samples(tmp_path / "none.txt")
    with pytest.raises(margin.MarginError):
        margin.read_phases(tmp_path / "none.txt")


@pytest.mark.parametrize("damage", ["word", "short_row", "bit", "header", "few", "one_value"])
def test_garbled_samples_fail(tmp_path, damage):
    bits, values = nrz_samples()
    path = tmp_path / "samples.txt"
    if damage == "few":
        bits, values = bits[:50], values[:50]
    if damage == "one_value":
        bits, values = np.ones_like(bits), np.abs(values)
    write_samples(path, bits, values, header=damage != "header")
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[10] = lines[10].replace(lines[10].split()[5], "nan?", 1)
    if damage == "short_row":
        lines[10] = " ".join(lines[10].split()[:-1])
    if damage == "bit":
        lines[10] = "2" + lines[10][1:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(margin.MarginError):
        margin.read_samples(path)


@pytest.mark.parametrize("text", ["0.5\nabc\n" * 100, "1.2\n" * 200, "0.5\n" * 20, "nan\n" * 200])
def test_garbled_phases_fail(tmp_path, text):
    path = tmp_path / "phase.txt"
    path.write_text(text)
    with pytest.raises(margin.MarginError):
        margin.read_phases(path)


def test_bad_arguments_fail():
    bits, values = nrz_samples()
    with pytest.raises(margin.MarginError):
        margin.margin(bits, values[:, :32], np.full(500, 0.5), 0.0, 1e-4, UI)
    with pytest.raises(margin.MarginError):
        margin.margin(bits, values, np.full(500, 0.5), 0.0, -1e-4, UI)
    with pytest.raises(margin.MarginError):
        margin.margin(bits, values, np.full(10, 0.5), 0.0, 1e-4, UI)


def test_command_fails_without_a_run(tmp_path):
    with pytest.raises(margin.MarginError):
        margin.main([str(tmp_path)])
