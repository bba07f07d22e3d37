import importlib.util
import pathlib
import shutil

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "tools" / "channel_bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")

STEP = 5e6
FREQ = np.arange(8001) * STEP


def trapezoid(time, start, width, edge):
    rise = np.clip((time - start) / edge, 0.0, 1.0)
    fall = np.clip((time - start - width) / edge, 0.0, 1.0)
    return rise - fall


def rc_pulse(time, start, width, tau):
    """Exact response of a one-pole low-pass to a rectangular unit pulse."""
    on = np.clip(time - start, 0.0, None)
    off = np.clip(time - start - width, 0.0, None)
    return (1 - np.exp(-on / tau)) - (1 - np.exp(-off / tau))


# loss

def test_loss_of_half_amplitude_is_6_db():
    freq = np.array([0.0, 1e9])
    assert bench.insertion_loss_db(freq, np.array([0.5, 0.5]), 500e6) == pytest.approx(6.0206, abs=1e-4)


def test_loss_is_positive_and_interpolated_in_db():
    freq = np.array([400e6, 600e6])
    s21 = np.array([10 ** (-10 / 20), 10 ** (-20 / 20) * 1j])
    assert bench.insertion_loss_db(freq, s21, 500e6) == pytest.approx(15.0, abs=1e-9)


def test_loss_outside_sweep_raises():
    with pytest.raises(ValueError):
        bench.insertion_loss_db(np.array([0.0, 100e6]), np.array([1.0, 1.0]), 500e6)


# pulse from S21

def test_flat_channel_returns_the_source_pulse():
    spectrum = bench.pulse_spectrum(FREQ, 1e-9, 1e-9, 60e-12)
    time, pulse = bench.ifft_response(FREQ, np.ones_like(FREQ), spectrum)
    expected = trapezoid(time, 1e-9, 1e-9, 60e-12)
    # the sweep stops at 40 GHz, so the corners ring by about 2%
    assert np.max(np.abs(pulse - expected)) < 0.03
    assert np.interp([1.03e-9, 1.5e-9, 2.03e-9, 3e-9], time, pulse) == pytest.approx([0.5, 1.0, 0.5, 0.0], abs=0.01)


def test_rc_low_pass_pulse_matches_analytic():
    tau = 200e-12
    s21 = 1.0 / (1.0 + 2j * np.pi * FREQ * tau)
    spectrum = bench.pulse_spectrum(FREQ, 2e-9, 1e-9, 0.0)
    time, pulse = bench.ifft_response(FREQ, s21, spectrum)
    window = time < 20e-9
    expected = rc_pulse(time[window], 2e-9, 1e-9, tau)
    assert np.max(np.abs(pulse[window] - expected)) < 0.01 * np.max(expected)


def test_delay_lands_at_the_right_time():
    delay = 3e-9
    spectrum = bench.pulse_spectrum(FREQ, 1e-9, 1e-9, 60e-12)
    time, pulse = bench.ifft_response(FREQ, np.exp(-2j * np.pi * FREQ * delay), spectrum)
    rising = time[np.argmax(pulse > 0.5)]
    falling = time[len(pulse) - 1 - np.argmax(pulse[::-1] > 0.5)]
    assert rising == pytest.approx(4.03e-9, abs=10e-12)
    assert falling == pytest.approx(5.03e-9, abs=10e-12)


def test_ifft_needs_uniform_grid_from_zero():
    with pytest.raises(ValueError):
        bench.ifft_response(FREQ + STEP, np.ones_like(FREQ), np.ones_like(FREQ))
    with pytest.raises(ValueError):
        bench.ifft_response(np.array([0.0, 1.0, 3.0]), np.ones(3), np.ones(3))


# comparison

def test_pulse_error_share_of_peak():
    time = np.linspace(0, 10e-9, 1001)
    reference = 2.0 * np.exp(-((time - 5e-9) / 1e-9) ** 2)
    response = reference + 0.1 * (np.abs(time - 7e-9) < 0.05e-9)
    assert bench.pulse_error_pct(time, response, time, reference) == pytest.approx(5.0, rel=1e-9)
    assert bench.pulse_error_pct(time, -reference, time, reference) == pytest.approx(200.0, rel=1e-9)


def test_pulse_error_interpolates_the_reference():
    ref_time = np.linspace(0, 10e-9, 101)
    time = np.linspace(0, 10e-9, 333)
    assert bench.pulse_error_pct(time, time / 10e-9, ref_time, ref_time / 10e-9) < 1e-9


def test_worst_of_two_in_both_orders():
    assert bench.worst([0.4, 3.2]) == 3.2
    assert bench.worst([3.2, 0.4]) == 3.2


# ngspice output files

def write_ac(path, rows):
    lines = []
    for freq in np.arange(rows) * STEP:
        lines.append(f" {freq:.8e}  2.5e-01  1.0e-01  {freq:.8e} -2.5e-01 -1.0e-01 ")
    path.write_text("\n".join(lines) + "\n")


def test_read_ac_gives_differential_s21(tmp_path):
    write_ac(tmp_path / "ac.txt", 11)
    freq, s21 = bench.read_ac(tmp_path / "ac.txt", 11)
    assert freq[-1] == pytest.approx(10 * STEP)
    assert np.allclose(s21, 1.0 + 0.4j)


def test_read_ac_rejects_short_file(tmp_path):
    write_ac(tmp_path / "ac.txt", 10)
    with pytest.raises(ValueError):
        bench.read_ac(tmp_path / "ac.txt", 11)


def test_read_ac_rejects_truncated_line(tmp_path):
    write_ac(tmp_path / "ac.txt", 11)
    text = (tmp_path / "ac.txt").read_text()
    (tmp_path / "ac.txt").write_text(text[:-30])
    with pytest.raises(ValueError):
        bench.read_ac(tmp_path / "ac.txt", 11)


def test_read_ac_rejects_garbled_and_missing(tmp_path):
    (tmp_path / "ac.txt").write_text("Error: no such vector\n")
    with pytest.raises(ValueError):
        bench.read_ac(tmp_path / "ac.txt", 11)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        bench.read_ac(tmp_path / "empty.txt", 11)
    with pytest.raises(ValueError):
        bench.read_ac(tmp_path / "none.txt", 11)


def test_read_tran_rejects_early_stop(tmp_path):
    time = np.linspace(0, 20e-9, 50)
    np.savetxt(tmp_path / "tran.txt", np.column_stack([time, time, time, 0 * time]))
    with pytest.raises(ValueError):
        bench.read_tran(tmp_path / "tran.txt", 30e-9)
    assert bench.read_tran(tmp_path / "tran.txt", 20e-9)[1][-1] == pytest.approx(20e-9)


def test_deck_has_single_thread_and_one_ns_pulse():
    deck = bench.pulse_deck("long", ROOT / "channel" / "long.spice")
    assert "set num_threads=1" in deck
    assert "pulse(0 0.5 1e-09 6e-11 6e-11 9.4e-10 1)" in deck
    assert deck.splitlines()[0].startswith("channel_long")


# whole bench

@needs_ngspice
def test_ngspice_error_raises(tmp_path):
    with pytest.raises(RuntimeError):
        bench.run_ngspice("broken deck\nr1 a 0 nokit_model\n.control\nset num_threads=1\nop\n.endc\n.end\n",
                          tmp_path, "broken")


@needs_ngspice
def test_bench_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == ["long_loss_db", "short_loss_db", "pulse_error_pct"]
    assert 14.0 <= float(figures["long_loss_db"]) <= 14.5
    assert 2.0 <= float(figures["short_loss_db"]) <= 2.5
    assert float(figures["pulse_error_pct"]) < 5.0
