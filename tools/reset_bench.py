#!/usr/bin/env python3
"""Reset test of rx_logic in Icarus: unknown inputs and flops before reset, then START and a whole
bring-up and training, with every output bit checked for X or Z in every cycle from reset on."""

import argparse
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESULT = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)
END = re.compile(r"^end state (\w+) after (\d+) clk_ref cycles, trainings (\d+)", re.MULTILINE)


def sources(root):
    listing = root / "rtl" / "rx_logic.f"
    files = [root / line.strip() for line in listing.read_text().splitlines() if line.strip()]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise FileNotFoundError("missing sources: " + ", ".join(missing))
    return files + [root / "tb" / "reset_tb.sv"]


def run(root, work):
    image = work / "reset_tb.vvp"
    # icarus prints a 'sorry' note for every constant select in always_comb,
    # so its messages are kept only when the build fails
    build = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image)]
                           + [str(path) for path in sources(root)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        errors = [line for line in build.stderr.splitlines() if "sorry" not in line]
        raise RuntimeError("iverilog failed:\n" + "\n".join(errors))
    simulation = subprocess.run(["vvp", "-n", str(image)], check=True,
                                capture_output=True, text=True)
    (work / "reset_tb.log").write_text(simulation.stdout)
    found = RESULT.findall(simulation.stdout)
    if len(found) != 1:
        raise RuntimeError("reset testbench printed no unknown_outputs line")
    ending = END.findall(simulation.stdout)
    if len(ending) != 1:
        raise RuntimeError("reset testbench printed no end state line")
    state, cycles, trainings = ending[0]
    unknown = int(found[0])
    # with nothing unknown the figure must cover a finished training, or it proves nothing
    if unknown == 0 and (state != "RUN" or int(trainings) < 1):
        raise RuntimeError(f"the bring-up ended in {state} after {cycles} clk_ref cycles with "
                           f"{trainings} trainings, so the check did not cover a training")
    return unknown, simulation.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=pathlib.Path, default=ROOT,
                        help="project folder holding rtl/ and tb/")
    parser.add_argument("--work", type=pathlib.Path,
                        help="folder for the build and log (a temporary one if omitted)")
    args = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="reset_bench_") as scratch:
        work = args.work or pathlib.Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        try:
            unknown, log = run(args.root.resolve(), work)
        except (OSError, subprocess.CalledProcessError, RuntimeError) as error:
            print(f"reset bench failed: {error}", file=sys.stderr)
            return 1

    for line in log.splitlines():
        if line.startswith(("unknown:", "end state ")):
            print(line)
    print(f"unknown_outputs = {unknown}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
