#!/usr/bin/env python3
"""Differential insertion loss of both channel models.

Usage: plot_channel.py [OUT.png], doc/img/channel_loss.png by default
"""

import pathlib
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import channel_bench as bench  # noqa: E402

POINTS_PER_DECADE = 50
START = 10e6
STOP = 2e9


def sweep(name, folder):
    model = bench.ROOT / "channel" / f"{name}.spice"
    analyses = f"ac dec {POINTS_PER_DECADE} {START:g} {STOP:g}\nwrdata ac_{name}.txt v(outp) v(outn)"
    deck = bench.DECK.format(name=name, model=model, start="1n", edge="60p", flat="940p", analyses=analyses)
    bench.run_ngspice(deck, folder, f"plot_{name}")
    data = bench.read_columns(pathlib.Path(folder) / f"ac_{name}.txt", 6)
    s21 = 2.0 * ((data[:, 1] + 1j * data[:, 2]) - (data[:, 4] + 1j * data[:, 5]))
    return data[:, 0], -20.0 * np.log10(np.abs(s21))


def main():
    output = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else bench.ROOT / "doc" / "img" / "channel_loss.png"
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    with tempfile.TemporaryDirectory(prefix="plot_channel_") as folder:
        for name in bench.CHANNELS:
            freq, loss = sweep(name, folder)
            at_ref = np.interp(bench.LOSS_FREQ, freq, loss)
            axis.plot(freq / 1e9, loss, label=f"{name} ({at_ref:.1f} dB at 500 MHz)")
    axis.axvline(bench.LOSS_FREQ / 1e9, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xscale("log")
    axis.set_xlim(START / 1e9, STOP / 1e9)
    ticks = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1, 2]
    axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.minorticks_off()
    axis.invert_yaxis()
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("differential insertion loss (dB)")
    axis.set_title("Insertion loss of the channel ladder models (ngspice .ac, 100 ohm differential)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower left", fontsize=9)
    fig.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(output, dpi=100)
    print(output)


if __name__ == "__main__":
    main()
