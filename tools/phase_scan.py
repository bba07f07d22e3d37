#!/usr/bin/env python3
"""Every data and monitor phase code at the cml2cmos outputs, in one stepped run of the clock network, and the
headroom of its CML tails and the selectors' swings in a second run.

Usage: phase_scan.py CORNER [BAND FINE]  (writes runs/phases/CORNER.txt, or runs/crossed/CORNER_phases.txt for a
crossing of crossed_corners.py; the code defaults to runs/codes.toml)
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import clock_char  # noqa: E402
import clock_headroom  # noqa: E402
import crossed_corners  # noqa: E402
import lane_bench  # noqa: E402
from design_env import ROOT  # noqa: E402

STEP_PS = 62.5
STEP_TOLERANCE_PS = 20.0


def step_figures(phases):
    """Smallest and largest step, and whether every step is positive."""
    steps = np.diff(np.asarray(phases, dtype=float))
    if steps.size == 0 or not np.all(np.isfinite(steps)):
        raise ValueError("need at least two finite phases")
    return float(steps.min()), float(steps.max()), bool(np.all(steps > 0))


def main():
    if len(sys.argv) not in (2, 4):
        print(__doc__, file=sys.stderr)
        return 2
    corner_name = sys.argv[1]
    if len(sys.argv) == 4:
        band, fine = int(sys.argv[2]), int(sys.argv[3])
    else:
        codes = lane_bench.load_codes("lane", corner_name)
        band, fine = codes["band"], codes["fine"]
    work = ROOT / "build" / "phase_scan" / corner_name
    header, netlist, corner = crossed_corners.write_inputs(corner_name, work)
    vdd, bias_scale = corner["vdd"], corner["params"]["bias_scale"]
    tables = clock_char.phase_tables(header, netlist, work, vdd, bias_scale, band, fine)
    headroom = clock_headroom.run(header, netlist, work, vdd, bias_scale, band, fine)
    headroom_lines, headroom_within = clock_headroom.report(headroom)

    period = tables["period"]
    monitor = tables["phase_mon"] * 1e12
    data = tables["phase_data"] * 1e12
    lines = [
        f"# phase scan at {corner_name}, extracted dco and schematic cells, made by:"
        f" python3 tools/phase_scan.py {corner_name} {band} {fine}",
        f"# one run of the dco with its six selectors, cml2cmos and the lane's slicers, demuxes and dividers,"
        f" codes stepped as in clock_char.phase_plan(), limit {clock_char.LANE_STEP_PS:g} ps;"
        f" dco period {period * 1e12:.2f} ps, cpu {tables['cpu']:.0f} s",
        "# phases at the cml2cmos outputs in ps; the monitor against d0 at data code 0, data against data code 0",
        "# code  monitor  step  data_code  data  step",
    ]
    for code in range(16):
        step = "-" if code == 0 else f"{monitor[code] - monitor[code - 1]:.1f}"
        line = f"{code:4d} {monitor[code]:8.1f} {step:>6}"
        if code < 8:
            data_step = "-" if code == 0 else f"{data[code] - data[code - 1]:.1f}"
            line += f" {code - 4:4d} {data[code]:8.1f} {data_step:>6}"
        lines.append(line)
    monitor_min, monitor_max, monitor_rising = step_figures(monitor)
    data_min, data_max, data_rising = step_figures(data)
    worst = max(abs(value - STEP_PS) for value in (monitor_min, monitor_max, data_min, data_max))
    lines += [
        f"edge_phase_ps = {tables['phase_edge'] * 1e12:.1f}",
        f"monitor_step_min_ps = {monitor_min:.1f}",
        f"monitor_step_max_ps = {monitor_max:.1f}",
        f"monitor_monotonic = {int(monitor_rising)}",
        f"data_step_min_ps = {data_min:.1f}",
        f"data_step_max_ps = {data_max:.1f}",
        f"data_monotonic = {int(data_rising)}",
        f"step_error_max_ps = {worst:.1f} (tolerance {STEP_TOLERANCE_PS:g})",
        "dco_pull_pct (d0 d1 e0 e1 mon div mon_en) = "
        + " ".join(f"{value * 100:.4f}" for value in tables["dco_pull"]),
        f"# tails and swings: a second run of the dco, six selectors and cml2cmos (30 fF loads), every selector"
        f" through every code, {clock_headroom.SETTING_NS:g} ns a code read over its last"
        f" {clock_headroom.WINDOW_NS:g} ns; least vds - vdsat over the reading windows by cell and stage, and"
        f" the selectors' swing (half the differential peak-to-peak) per code",
        *headroom_lines,
    ]
    if corner_name in crossed_corners.CROSSINGS:
        out = ROOT / "runs" / "crossed" / f"{corner_name}_phases.txt"
    else:
        out = ROOT / "runs" / "phases" / f"{corner_name}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if worst <= STEP_TOLERANCE_PS and monitor_rising and data_rising and headroom_within else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (clock_char.ClockError, clock_headroom.HeadroomError, lane_bench.BenchError, ValueError, OSError) as error:
        print(f"phase scan: {error}", file=sys.stderr)
        sys.exit(1)
