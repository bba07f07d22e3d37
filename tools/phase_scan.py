#!/usr/bin/env python3
"""Every data and monitor phase code through selector, cml2cmos, slicer and demux.

Usage: phase_scan.py CORNER [CODE ...] [--reuse]  (all 16 codes write runs/phases/CORNER.txt)
"""

import concurrent.futures
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import lane_bench  # noqa: E402
from design_env import ROOT, write_inputs  # noqa: E402
from measure import crossings  # noqa: E402
from signals import read_wrdata  # noqa: E402

RUN_NS = 40.0
STEP_TOLERANCE_PS = 20.0
WORKERS = int(os.environ.get("WORKERS", "4"))


def scan_one(header, netlist, codes, corner, code, work, reuse=False):
    """One run: monitor at code, both data selectors at code % 8 - 4."""
    data_code = code % 8 - 4
    vdd = corner["vdd"]
    trial = dict(codes, data_phase=data_code)
    body = lane_bench.lane_body(trial, vdd, corner["params"]["bias_scale"], None)
    body = [line.replace("vmon_en mon_en 0 0", f"vmon_en mon_en 0 {vdd}") for line in body]
    body = [line for line in body if not line.startswith("vselm")]
    for position, bit in enumerate(lane_bench.bits_of(code, 4)):
        body.append(f"vselm{3 - position} selm[{3 - position}] 0 {vdd if bit else 0}")
    vectors = ["v(xlane.p0)", "v(xlane.p4)", "v(xlane.ckm)", "v(xlane.ckd0)", "v(xlane.ckd1)",
               "v(xlane.xdd0.rclk)", "v(xlane.xdd1.rclk)", "v(xlane.xdm.rclk)"]
    folder = work / f"code{code:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    text = lane_bench.deck(f"phase scan, code {code}", header, netlist, lane_bench.CHANNELS["lane"], body,
                           RUN_NS, vectors, "scan.txt")
    path = folder / "scan.spice"
    # with --reuse, a finished run of the same deck is read again instead of simulated
    if not (reuse and path.is_file() and path.read_text() == text and (folder / "scan.txt").is_file()):
        path.write_text(text)
        lane_bench.run_ngspice(path, folder / "scan.log")
    t, data = read_wrdata(folder / "scan.txt", vectors)
    tap = crossings(t, data["v(xlane.p0)"] - data["v(xlane.p4)"], 0.0)
    tap = [edge for edge in tap if edge > RUN_NS * 1e-9 / 2]
    if len(tap) < 3:
        raise lane_bench.BenchError(f"code {code}: the ring did not run")
    period = (tap[-1] - tap[0]) / (len(tap) - 1)
    result = {"code": code, "data_code": data_code, "period": period}
    for name, clock in (("mon", "ckm"), ("d0", "ckd0"), ("d1", "ckd1")):
        edges = [e for e in crossings(t, data[f"v(xlane.{clock})"], vdd / 2) if e > tap[0]]
        if not edges:
            raise lane_bench.BenchError(f"code {code}: no {clock} edge")
        result[name] = (edges[0] - tap[0]) % period
        falls = [e for e in crossings(t, data[f"v(xlane.{clock})"], vdd / 2, rising=False) if e > tap[0]]
        demux = {"mon": "xdm", "d0": "xdd0", "d1": "xdd1"}[name]
        retimed = crossings(t, data[f"v(xlane.{demux}.rclk)"], vdd / 2)
        retimed = [e for e in retimed if e > tap[0]]
        if len(retimed) < 2 or not falls:
            raise lane_bench.BenchError(f"code {code}: the {name} demux clock did not run")
        spacing = retimed[1] - retimed[0]
        lead = min((r - f for r in retimed for f in falls if r > f), default=None)
        result[f"{name}_rclk_period"] = spacing
        result[f"{name}_capture"] = lead
    return result


def main():
    corner_name = sys.argv[1] if len(sys.argv) > 1 else "tt"
    reuse = "--reuse" in sys.argv
    codes_run = [int(code) for code in sys.argv[2:] if code != "--reuse"] or list(range(16))
    work = ROOT / "build" / "phase_scan" / corner_name
    header, netlist, corner = write_inputs(corner_name, work)
    codes = lane_bench.load_codes("lane", corner_name)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda code: scan_one(header, netlist, codes, corner, code, work, reuse), codes_run))

    period = sum(r["period"] for r in results) / len(results)
    lines = [f"# phase scan at {corner_name}, schematic, tools/phase_scan.py; times in ps, period {period * 1e12:.2f}"]
    lines.append("# code  monitor  step  data_code  d0  d1  mon_capture  d0_capture  d1_capture  rclk_period")
    ordered = sorted(results, key=lambda r: r["code"])
    # unwrap the monitor phase so that code 0 is near -0.5 UI
    previous = None
    steps = []
    for r in ordered:
        phase = r["mon"] * 1e12
        if previous is not None:
            while phase < previous - period * 1e12 / 2:
                phase += period * 1e12
            steps.append(phase - previous)
        step_text = f"{steps[-1]:6.1f}" if previous is not None else "     -"
        previous = phase
        lines.append(f"{r['code']:4d} {phase:8.1f} {step_text} {r['data_code']:4d} {r['d0'] * 1e12:8.1f}"
                     f" {r['d1'] * 1e12:8.1f} {r['mon_capture'] * 1e12:8.1f} {r['d0_capture'] * 1e12:8.1f}"
                     f" {r['d1_capture'] * 1e12:8.1f} {r['mon_rclk_period'] * 1e12:8.1f}")
    by_code = {}
    for r in ordered:
        by_code.setdefault(r["data_code"], []).append(r["d0"])
    data_phases = [sum(by_code[c]) / len(by_code[c]) for c in sorted(by_code)]
    data_steps = [(b - a) * 1e12 for a, b in zip(data_phases, data_phases[1:])]
    worst = max(abs(s - 62.5) for s in steps + data_steps)
    lines.append(f"monitor_step_min_ps = {min(steps):.1f}")
    lines.append(f"monitor_step_max_ps = {max(steps):.1f}")
    lines.append(f"monitor_monotonic = {int(all(s > 0 for s in steps))}")
    lines.append(f"data_step_min_ps = {min(data_steps):.1f}")
    lines.append(f"data_step_max_ps = {max(data_steps):.1f}")
    lines.append(f"step_error_max_ps = {worst:.1f} (tolerance {STEP_TOLERANCE_PS})")
    if len(codes_run) < 16:
        print("\n".join(lines))
        return 0
    out = ROOT / "runs" / "phases" / f"{corner_name}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if worst <= STEP_TOLERANCE_PS and all(s > 0 for s in steps + data_steps) else 1


if __name__ == "__main__":
    sys.exit(main())
