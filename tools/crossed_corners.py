#!/usr/bin/env python3
"""The model and dco benches at the crossings of the supply and temperature ranges, once, outside CI.

Usage: crossed_corners.py [BENCH:CROSSING ...]   (writes runs/crossed/CROSSING_BENCH.txt)
"""

import json
import os
import pathlib
import resource
import shlex
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

WORK = pathlib.Path("build") / "crossed"
RECORDS = ROOT / "runs" / "crossed"
CONFIG = WORK / "eyemap_crossed.toml"

CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high", "bias_scale": 0.85},
    "ff_hot_low": {"process": "ff", "vdd": 1.71, "temp": 105, "res": "low", "cap": "low", "bias_scale": 1.15},
    "ss_passive_low": {"process": "ss", "vdd": 1.71, "temp": 105, "res": "low", "cap": "low", "bias_scale": 1.15},
    "ff_passive_high": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high", "bias_scale": 0.85},
}

ORDER = ["model:ss_cold", "model:ff_hot_low", "dco:ss_cold", "dco:ff_hot_low",
         "model:ss_passive_low", "model:ff_passive_high", "dco:ss_passive_low", "dco:ff_passive_high"]


def write_inputs(name, work):
    """design_env.write_inputs for a locked corner or a crossing."""
    import design_env

    if name not in CROSSINGS:
        return design_env.write_inputs(name, work)
    crossing = CROSSINGS[name]
    entry = {key: crossing[key] for key in ("process", "vdd", "temp", "res", "cap")}
    entry.update(name=name, params={"bias_scale": crossing["bias_scale"]})
    locked = design_env.corner_table
    table = dict(locked(), **{name: entry})
    # write_inputs looks its corner up in the locked table, which holds no crossing
    design_env.corner_table = lambda: table
    try:
        return design_env.write_inputs(name, work)
    finally:
        design_env.corner_table = locked


def corner_block(name, corner):
    return "\n".join([
        "[[corner]]",
        f'name = "{name}"',
        f'process = "{corner["process"]}"',
        f'vdd = {corner["vdd"]}',
        f'temp = {corner["temp"]}',
        f'res = "{corner["res"]}"',
        f'cap = "{corner["cap"]}"',
        f'params = {{bias_scale = {corner["bias_scale"]}}}',
    ])


def write_config():
    """A copy of the configuration with the crossings added beside the locked corners."""
    (ROOT / WORK).mkdir(parents=True, exist_ok=True)
    text = (ROOT / "signoff" / "eyemap.toml").read_text().rstrip("\n")
    blocks = [corner_block(name, corner) for name, corner in CROSSINGS.items()]
    (ROOT / CONFIG).write_text(text + "\n\n" + "\n\n".join(blocks) + "\n")


def describe(name):
    corner = CROSSINGS[name]
    return (f"process {corner['process']}, {corner['vdd']:g} V, {corner['temp']} C, res {corner['res']},"
            f" cap {corner['cap']}, bias_scale {corner['bias_scale']:g}")


def characterisation_lines(folder):
    """The characterisation's own figures, which the model bench keeps in char/measured.json."""
    import characterise

    path = folder / "char" / "measured.json"
    if not path.is_file():
        return [f"no characterisation record ({path.name} is missing)"]
    try:
        rows = characterise.figures(json.loads(path.read_text()))
    except (KeyError, TypeError, ValueError) as error:
        return [f"characterisation record unreadable: {error!r}"]
    return [f"{name} = {value}" for name, value in rows]


def stopped_lines(folder):
    """Error lines of a bench that stopped, from its own log."""
    log = folder / "command.log"
    if not log.is_file():
        return []
    lines = log.read_text(errors="replace").splitlines()
    return [line for line in lines if "error" in line.lower() or "bench:" in line or "failed" in line.lower()][-20:]


def source():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "not a git checkout"


def record(bench, crossing, command, output, returncode, cpu_s, wall_s, out):
    folder = ROOT / out / "spec" / bench / crossing
    lines = [
        f"# {bench} bench at crossing {crossing}: {describe(crossing)}, extracted dco and schematic cells",
        f"# made by: python3 tools/crossed_corners.py {bench}:{crossing} (make crossed)",
        f"source: {source()}",
        f"command: {command}",
        f"exit: {returncode}",
        f"cpu_s: {cpu_s:.0f}",
        f"wall_s: {wall_s:.0f}",
        "",
        "signoff sim output:",
        *output.rstrip("\n").splitlines(),
    ]
    if bench == "model":
        lines += ["", "characterisation figures:", *characterisation_lines(folder)]
    stopped = stopped_lines(folder) if returncode else []
    if stopped:
        lines += ["", "bench log, error lines:", *stopped]
    RECORDS.mkdir(parents=True, exist_ok=True)
    path = RECORDS / f"{crossing}_{bench}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(bench, crossing):
    out = WORK / f"{bench}_{crossing}"
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", crossing, "-j", "1", "--out", str(out)]
    # one ngspice at a time: both benches take their pool size from WORKERS
    environment = dict(os.environ, WORKERS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    wall_s = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    text = "WORKERS=1 " + shlex.join(command)
    return record(bench, crossing, text, result.stdout, result.returncode, cpu_s, wall_s, out), result.returncode


def main():
    jobs = sys.argv[1:] or ORDER
    for job in jobs:
        bench, _, crossing = job.partition(":")
        if bench not in ("model", "dco") or crossing not in CROSSINGS:
            print(f"usage: crossed_corners.py [BENCH:CROSSING ...] with BENCH model or dco and CROSSING one of"
                  f" {', '.join(CROSSINGS)}", file=sys.stderr)
            return 2
    write_config()
    status = 0
    for job in jobs:
        bench, _, crossing = job.partition(":")
        path, returncode = run(bench, crossing)
        print(f"{job}: exit {returncode}, {path.relative_to(ROOT)}", flush=True)
        status = status or returncode
    return 1 if status else 0


if __name__ == "__main__":
    sys.exit(main())
