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
    read_bits, read_values = margin.read_samples(tmp_path / "samples.txt")
    result = margin.margin(read_bits, read_values, margin.read_phases(tmp_path / "phase.txt"), 0.0, 1e-4, UI,
                           rj_ps=20.0)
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


# clock skew, random jitter and the worst slicer

@pytest.mark.parametrize("trained, skew_ps", [(0.40, 50.0), (0.40, -50.0), (0.58, 30.0)])
def test_late_clock_moves_toward_the_right_wall(trained, skew_ps):
    bits, values = nrz_samples()
    phases = np.full(500, trained)
    moved = margin.margin(bits, values, phases, 0.0, 1e-4, UI, rj_ps=10.0, offset_ps=skew_ps)
    assert moved == pytest.approx(expected_margin(bits, trained + skew_ps * 1e-12 / UI, 0.01), abs=0.004)


def test_skew_offsets_of_each_clock():
    # a late data clock samples late, a late edge clock moves both data clocks early by half its skew,
    # and a late monitor moves both early by its skew
    assert margin.skew_offsets([10, 0, 0, 0, 0]) == pytest.approx([10, 0])
    assert margin.skew_offsets([0, 25, 0, 0, 0]) == pytest.approx([0, 25])
    assert margin.skew_offsets([0, 0, 8, 0, 0]) == pytest.approx([-4, -4])
    assert margin.skew_offsets([0, 0, 0, -6, 0]) == pytest.approx([3, 3])
    assert margin.skew_offsets([0, 0, 0, 0, 2]) == pytest.approx([-2, -2])
    with pytest.raises(margin.MarginError):
        margin.skew_offsets([0, 25, 0, 0])


def test_random_jitter_is_no_smaller_than_the_ring():
    assert margin.random_jitter_ps(0.0) == pytest.approx(margin.RJ_ASSUMED_PS)
    walk = 2.0 * math.sqrt(margin.LATENCY_PERIODS)
    assert margin.random_jitter_ps(2.0) == pytest.approx(math.hypot(margin.RJ_ASSUMED_PS, walk))
    assert margin.random_jitter_ps(2.0, rj_assumed_ps=0.0) >= 2.0
    with pytest.raises(margin.MarginError):
        margin.random_jitter_ps(float("nan"))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_slicer_in_both_orders(order):
    bits, values = nrz_samples(amplitude=0.01)
    phases = np.full(500, 0.5)
    noise = 0.01 / 9.0
    # d0 centred, d1 on a threshold that leaves 0.2 of the eye's amplitude on one side
    thresholds = [0.0, 0.008]
    offsets = [0.0, 0.0]
    good = margin.margin(bits, values, phases, thresholds[0], noise, UI, rj_ps=5.0)
    bad = margin.margin(bits, values, phases, thresholds[1], noise, UI, rj_ps=5.0)
    assert good > bad
    chosen = [thresholds[k] for k in order]
    worst, index = margin.worst_margin(bits, values, phases, chosen, [offsets[k] for k in order], noise, UI, 5.0)
    assert worst == pytest.approx(bad)
    assert chosen[index] == 0.008


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_clock_offset_in_both_orders(order):
    bits, values = nrz_samples()
    phases = np.full(500, 0.5)
    offsets = [0.0, 150.0]
    chosen = [offsets[k] for k in order]
    worst, index = margin.worst_margin(bits, values, phases, [0.0, 0.0], chosen, 1e-4, UI, 10.0)
    assert worst == pytest.approx(expected_margin(bits, 0.65, 0.01), abs=0.004)
    assert chosen[index] == 150.0


SUMMARY = """threshold_d0_v = 1e-3
threshold_d1_v = -5e-4
noise_rms_v = 1.2e-3
ui_s = 1e-9
dco_jitter_ps = 2.5
clock_skew_ps = 0 25 0 -4 1
"""


def test_summary_terms():
    terms = margin.summary_terms(dict(line.split(" = ") for line in SUMMARY.splitlines()))
    assert terms["thresholds"] == [1e-3, -5e-4]
    assert terms["dco_jitter_ps"] == 2.5
    assert terms["clock_skew_ps"] == [0, 25, 0, -4, 1]


@pytest.mark.parametrize("old, new", [("dco_jitter_ps = 2.5\n", ""), ("clock_skew_ps = 0 25 0 -4 1", "clock_skew_ps = 0 25 0 -4"),
                                      ("clock_skew_ps = 0 25 0 -4 1", "clock_skew_ps = 0 25 x -4 1"),
                                      ("noise_rms_v = 1.2e-3", "noise_rms_v = nan")])
def test_summary_without_a_term_fails(old, new):
    text = SUMMARY.replace(old, new)
    with pytest.raises(margin.MarginError):
        margin.summary_terms(dict(line.split(" = ") for line in text.splitlines()))


def test_command_prints_every_term(tmp_path, capsys):
    bits, values = nrz_samples()
    write_samples(tmp_path / "samples.txt", bits, values)
    (tmp_path / "phase.txt").write_text("\n".join(["0.5"] * 300) + "\n")
    (tmp_path / "summary.txt").write_text(SUMMARY.replace("1e-3", "0").replace("-5e-4", "0"))
    assert margin.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"margin_ui", "rj_assumed_ps", "dco_jitter_ps", "noise_assumed_mv", "clock_skew_ps"}
    # d1 is 25 ps late and the edge clocks' mean 2 ps early, less the monitor's 1 ps
    assert float(printed["clock_skew_ps"]) == pytest.approx(26.0)
