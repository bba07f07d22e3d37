#!/usr/bin/env python3
"""Eye diagram at the ctle output from a lane run folder.

Usage: plot_eye.py RUN_FOLDER OUT.png
"""

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from lane_bench import COMPARE_UI, SETTLE_UI  # noqa: E402
from measure import eye  # noqa: E402
from signals import read_wrdata  # noqa: E402


def main():
    folder = pathlib.Path(sys.argv[1])
    out = pathlib.Path(sys.argv[2])
    meta = json.loads((folder / "lane.json").read_text())
    vectors = ["v(xlane.vinp)", "v(xlane.vinn)"]
    with open(folder / "lane.txt") as handle:
        names = handle.readline().split()[1:]
    t, data = read_wrdata(folder / "lane.txt", names)
    diff = (data[vectors[0]] - data[vectors[1]]) * 1e3
    period, t_first, bits = meta["period"], meta["t_first"], meta["bits"]
    compared = bits[:SETTLE_UI + COMPARE_UI]
    result = eye(t, diff / 1e3, compared, period, t_first, phases=64, skip=SETTLE_UI)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    grid = numpy.linspace(-0.5, 1.5, 201)
    for k in range(SETTLE_UI, len(compared)):
        start = t_first + (k - 0.5) * period
        instants = start + (grid + 0.5) * period
        if instants[-1] > t[-1]:
            break
        axis.plot(grid, numpy.interp(instants, t, diff), color="tab:blue", alpha=0.25, linewidth=0.8)
    axis.axhline(0, color="grey", linewidth=0.6)
    for key, label, colour in (("d0_landing", "d0", "tab:red"), ("e0_landing", "e0", "tab:green")):
        if key in meta:
            for position in (meta[key] / period) % 1.0 + numpy.array([-1.0, 0.0, 1.0]):
                if -0.5 <= position <= 1.5:
                    axis.axvline(position, color=colour, linewidth=0.8, linestyle="--")
            axis.plot([], [], color=colour, linewidth=0.8, linestyle="--", label=f"{label} clock")
    if "d0_landing" in meta:
        axis.legend(loc="upper right", fontsize=8)
    axis.set_xlabel("time from the median data crossing (UI)")
    axis.set_ylabel("ctle output, differential (mV)")
    axis.set_title(f"{meta['bench']} at {meta['corner']}, transistor lane (schematic): "
                   f"{result['height'] * 1e3:.0f} mV, {result['width']:.2f} UI", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
