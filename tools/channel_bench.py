#!/usr/bin/env python3
"""Channel bench: loss at 500 MHz and pulse fidelity of the channel models in ngspice."""

import os
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHANNELS = ("long", "short")

LOSS_FREQ = 500e6
AC_STEP = 5e6
AC_STOP = 40e9
PULSE_START = 1e-9
PULSE_WIDTH = 1e-9
PULSE_EDGE = 60e-12
TRAN_STOP = 30e-9
TRAN_STEP = 2e-12

DECK = """channel_{name} between 50 ohm terminations
.include {model}
vp sp 0 dc 0 ac 0.5 pulse(0 0.5 {start} {edge} {edge} {flat} 1)
vn sn 0 dc 0 ac 0.5 180 pulse(0 -0.5 {start} {edge} {edge} {flat} 1)
rsp sp inp 50
rsn sn inn 50
xchannel inp inn outp outn channel_{name}
rlp outp 0 50
rln outn 0 50
.control
set num_threads=1
{analyses}
.endc
.end
"""


def pulse_deck(name, model):
    points = int(round(AC_STOP / AC_STEP)) + 1
    analyses = "\n".join([
        f"ac lin {points} 0 {AC_STOP:g}",
        "wrdata ac.txt v(outp) v(outn)",
        f"tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TRAN_STEP:g}",
        "wrdata tran.txt v(outp) v(outn)",
    ])
    return DECK.format(name=name, model=model, start=f"{PULSE_START:g}", edge=f"{PULSE_EDGE:g}",
                       flat=f"{PULSE_WIDTH - PULSE_EDGE:g}", analyses=analyses)


def run_ngspice(deck_text, folder, stem):
    """Run one deck in batch mode inside folder; the log goes to stem.log."""
    folder = pathlib.Path(folder)
    deck = folder / f"{stem}.spice"
    log = folder / f"{stem}.log"
    deck.write_text(deck_text)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=600)
    text = log.read_text(errors="replace").lower()
    for marker in ("error", "aborted", "timestep too small", "singular matrix"):
        if marker in text:
            raise RuntimeError(f"ngspice reported '{marker}' in {log}")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {log}")


def read_columns(path, columns, rows=None):
    """Read a wrdata file; a short, empty or garbled file raises ValueError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    if path.stat().st_size == 0:
        raise ValueError(f"{path} is empty")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise ValueError(f"{path} holds {data.shape}, expected {columns} columns")
    if rows is not None and data.shape[0] != rows:
        raise ValueError(f"{path} holds {data.shape[0]} rows, expected {rows}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds non-finite values")
    return data


def read_ac(path, points):
    """Frequencies and differential S21 from wrdata of v(outp) v(outn) with a 1 V differential source."""
    data = read_columns(path, 6, points)
    freq = data[:, 0]
    s21 = 2.0 * ((data[:, 1] + 1j * data[:, 2]) - (data[:, 4] + 1j * data[:, 5]))
    return freq, s21


def read_tran(path, stop):
    data = read_columns(path, 4)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0) or abs(time[-1] - stop) > 1e-3 * stop:
        raise ValueError(f"{path} does not run monotonically to {stop:g} s")
    return time, data[:, 1] - data[:, 3]


def insertion_loss_db(freq, s21, at):
    """Insertion loss in dB at one frequency, interpolating |S21| in dB on the sweep."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz is outside the sweep")
    gain_db = 20.0 * np.log10(np.abs(np.asarray(s21)))
    return -float(np.interp(at, freq, gain_db))


def pulse_spectrum(freq, start, width, edge):
    """Fourier transform of a unit pulse with linear edges; width is taken at half height."""
    freq = np.asarray(freq, dtype=float)
    centre = start + edge / 2.0 + width / 2.0
    return width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)


def ifft_response(freq, transfer, spectrum):
    """Time response of transfer x spectrum, from samples on a uniform grid that starts at 0 Hz."""
    freq = np.asarray(freq, dtype=float)
    step = freq[1] - freq[0]
    if freq[0] != 0 or np.max(np.abs(np.diff(freq) - step)) > 1e-6 * step:
        raise ValueError("the sweep must be uniform and start at 0 Hz")
    product = np.asarray(transfer) * np.asarray(spectrum)
    points = 2 * (len(freq) - 1)
    dt = 1.0 / (points * step)
    return np.arange(points) * dt, np.fft.irfft(product, n=points) / dt


def pulse_error_pct(time, response, ref_time, ref_response):
    """Largest difference between two pulse responses over the first one's window, in % of the reference peak."""
    reference = np.interp(time, ref_time, ref_response)
    peak = np.max(np.abs(reference))
    if peak <= 0:
        raise ValueError("the reference pulse is empty")
    return float(100.0 * np.max(np.abs(np.asarray(response) - reference)) / peak)


def worst(values):
    return max(values)


def measure(name, folder):
    model = ROOT / "channel" / f"{name}.spice"
    if not model.is_file():
        raise ValueError(f"{model} is missing")
    for stale in ("ac.txt", "tran.txt"):
        (pathlib.Path(folder) / stale).unlink(missing_ok=True)
    run_ngspice(pulse_deck(name, model), folder, f"channel_{name}")
    points = int(round(AC_STOP / AC_STEP)) + 1
    freq, s21 = read_ac(pathlib.Path(folder) / "ac.txt", points)
    time, vout = read_tran(pathlib.Path(folder) / "tran.txt", TRAN_STOP)
    (pathlib.Path(folder) / "ac.txt").rename(pathlib.Path(folder) / f"{name}_ac.txt")
    (pathlib.Path(folder) / "tran.txt").rename(pathlib.Path(folder) / f"{name}_tran.txt")

    # the load sees half the source pulse through S21
    ref_time, ref = ifft_response(freq, s21 / 2.0, pulse_spectrum(freq, PULSE_START, PULSE_WIDTH, PULSE_EDGE))
    return insertion_loss_db(freq, s21, LOSS_FREQ), pulse_error_pct(time, vout, ref_time, ref)


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            results = {name: measure(name, os.environ["SIGNOFF_DIR"]) for name in CHANNELS}
        else:
            with tempfile.TemporaryDirectory(prefix="channel_bench_") as folder:
                results = {name: measure(name, folder) for name in CHANNELS}
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError) as problem:
        print(f"channel bench failed: {problem}", file=sys.stderr)
        return 1
    print(f"long_loss_db = {results['long'][0]:.3f}")
    print(f"short_loss_db = {results['short'][0]:.3f}")
    print(f"pulse_error_pct = {worst(error for _, error in results.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
