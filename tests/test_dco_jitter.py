import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import dco_jitter  # noqa: E402

PERIOD = 2e-9


def jittery_clock(sigma, count=400, seed=5, step=2e-12):
    """A sine clock whose rising zero crossings are spaced by PERIOD plus independent Gaussian errors of sigma."""
    periods = PERIOD + sigma * np.random.default_rng(seed).standard_normal(count)
    edges = np.concatenate([[1e-9], 1e-9 + np.cumsum(periods)])
    t = np.arange(0.0, edges[-1] + 0.5e-9, step)
    cycles = np.interp(t, edges, np.arange(edges.size), left=None, right=None)
    before = t < edges[0]
    cycles[before] = (t[before] - edges[0]) / PERIOD
    after = t > edges[-1]
    cycles[after] = edges.size - 1 + (t[after] - edges[-1]) / PERIOD
    return t, np.sin(2 * np.pi * cycles), periods


def write_record(path, t, tap):
    rows = "\n".join(f"{a:.6e} {b:.6e} {-b:.6e}" for a, b in zip(t, tap / 2))
    path.write_text("time v(p0) v(p4)\n" + rows + "\n")
    return path


# known answer

@pytest.mark.parametrize("sigma", [1e-12, 4e-12])
def test_period_jitter_of_a_known_clock(sigma):
    t, tap, periods = jittery_clock(sigma)
    mean, jitter = dco_jitter.period_jitter(t, tap, 0.5e-9)
    assert mean == pytest.approx(np.mean(periods), rel=1e-5)
    assert jitter == pytest.approx(np.std(periods), rel=0.03)
    assert jitter == pytest.approx(sigma, rel=0.12)


def test_period_jitter_is_not_the_drift():
    t, tap, _ = jittery_clock(1e-12)
    # the ring's last settling: a period that shrinks by 10 ps over the run
    stretched = t + 5e-12 * (t / t[-1]) ** 2 * t[-1] / PERIOD
    _, jitter = dco_jitter.period_jitter(stretched, tap, 0.5e-9)
    assert jitter == pytest.approx(1e-12, rel=0.15)


def test_record_jitter_reads_the_ring_file(tmp_path):
    t, tap, periods = jittery_clock(2e-12, count=150)
    path = write_record(tmp_path / "ring.txt", t, tap)
    _, jitter = dco_jitter.record_jitter(path, start_s=0.5e-9)
    assert jitter == pytest.approx(np.std(periods), rel=0.05)


# records that must fail

def test_too_large_jitter_fails():
    t, tap, _ = jittery_clock(40e-12)
    with pytest.raises(dco_jitter.JitterError, match="period jitter"):
        dco_jitter.period_jitter(t, tap, 0.5e-9)


def test_short_record_fails():
    t, tap, _ = jittery_clock(1e-12, count=60)
    with pytest.raises(dco_jitter.JitterError, match="periods"):
        dco_jitter.period_jitter(t, tap, 0.5e-9)


def test_missing_record_fails(tmp_path):
    with pytest.raises(dco_jitter.JitterError, match="not written"):
        dco_jitter.record_jitter(tmp_path / "ring.txt")


@pytest.mark.parametrize("garble", ["header", "nan", "time", "glitch"])
def test_garbled_record_fails(tmp_path, garble):
    t, tap, _ = jittery_clock(1e-12, count=150)
    if garble == "nan":
        tap[5000] = np.nan
    elif garble == "time":
        t[5000] = t[4990]
    elif garble == "glitch":
        tap[40000:40040] = -np.abs(tap[40000:40040]) - 0.1
        tap[40020] = 0.5
    path = write_record(tmp_path / "ring.txt", t, tap)
    if garble == "header":
        path.write_text(path.read_text().replace("v(p4)", "v(p5)", 1))
    with pytest.raises(dco_jitter.JitterError):
        dco_jitter.record_jitter(path, start_s=0.5e-9)


# stage noise

STAGE_LOG = "".join(f"tap {tap} 0.9017\n" for tap in range(8)) + "".join(f"held {tap} 0.9017\n" for tap in range(8)) \
    + "stage 0 7.56e-12\nstage 1 7.59e-12\nstage 2 7.59e-12\nstage 3 7.59e-12\n"


def test_stage_noise_results():
    assert dco_jitter.stage_noise_results(STAGE_LOG)["density"] == pytest.approx([7.56e-12] + [7.59e-12] * 3)


@pytest.mark.parametrize("old, new, message", [
    ("stage 2 7.59e-12\n", "", "stages"),
    ("stage 2 7.59e-12", "stage 2 7.59e-1x", "garbled"),
    ("held 3 0.9017", "held 3 0.9117", "moved"),
    ("stage 1 7.59e-12", "stage 1 0", "densities"),
    ("tap 0 0.9017\n", "Using KLU as Direct Linear Solver\ntap 0 0.9017\n", "KLU"),
])
def test_bad_stage_log_fails(old, new, message):
    assert old in STAGE_LOG
    with pytest.raises(dco_jitter.JitterError, match=message):
        dco_jitter.stage_noise_results(STAGE_LOG.replace(old, new, 1))


def test_source_is_sized_for_its_density():
    # a value held for 40 ps: a one-sided density of 2 sigma^2 x 40 ps
    sigma = dco_jitter.source_sigma(8e-12, 40e-12)
    assert 2 * sigma ** 2 * 40e-12 == pytest.approx(64e-24)


def test_ring_deck_is_seeded_and_sized(tmp_path):
    deck = dco_jitter.ring_noise_deck(tmp_path / "h", tmp_path / "n", 1.8, 1.0, 6, 122, [8e-12, 8e-12, 8e-12, 9e-12])
    control = deck.split(".control")[1].splitlines()
    assert "set num_threads=1" in control and f"set rndseed={dco_jitter.SEED}" in control
    sources = [line for line in deck.splitlines() if line.startswith("inoise")]
    assert len(sources) == 4
    assert sources[3].startswith("inoise3 p3 p7 dc 0 trrandom(2 4e-11 0 ")
    assert float(sources[3].split()[-2]) == pytest.approx(dco_jitter.source_sigma(9e-12, 40e-12), rel=1e-5)


def test_stage_deck_stays_off_klu(tmp_path):
    deck = dco_jitter.stage_noise_deck(tmp_path / "h", tmp_path / "n", 1.8, 1.0, 6, 122)
    assert "klu" not in deck.split(".control")[0].replace(str(tmp_path), "").lower()
    assert "vdco_en dco_en 0 1.8" in deck


def test_seeded_source_gives_its_density_in_ngspice(tmp_path):
    """The source across 1 kohm || 1 pF: the voltage's variance is density^2 x R / 4C."""
    density = 10e-12
    deck = "\n".join([
        "* noise source into an rc",
        dco_jitter.noise_source("inoise", "0", "out", density),
        "r1 out 0 1k",
        "c1 out 0 1p",
        ".control",
        "set num_threads=1",
        f"set rndseed={dco_jitter.SEED}",
        "tran 10p 4u 0 40p",
        "meas tran vrms rms v(out) from=50n to=4u",
        "echo result $&vrms",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "rc.spice").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "rc.spice"], cwd=tmp_path, capture_output=True, text=True).stdout
    values = [float(line.split()[1]) for line in output.splitlines() if line.startswith("result ")]
    assert len(values) == 1, output[-500:]
    assert values[0] == pytest.approx(math.sqrt(density ** 2 * 1e3 / 4e-12), rel=0.05)
