#!/usr/bin/env python3
"""Run a cell testbench at one or more corners.

Usage: cellbench.py bench/NAME.spice [CORNER ...] [-j N]
Each run goes to build/bench/NAME/CORNER/ with the corner's models (corner.spice) and the
cell netlists (cells.spice) beside a copy of the deck.
"""

import argparse
import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from design_env import ROOT, write_inputs  # noqa: E402

INPUTS = ("corner.spice", "cells.spice")
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"?)([^\s\"]+)(\"?)(.*)$", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.()\[\]]*)\s*=\s*({NUMBER})(?:\s|$)")
ERROR = re.compile(r"\berror\b|\bfatal\b|aborted|timestep too small|simulation interrupted|no such vector"
                   r"|unknown (?:subckt|model|parameter)|could not find", re.IGNORECASE)


def control_blocks(text):
    return re.findall(r"^\s*\.control\b(.*?)^\s*\.endc\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)


def check_deck(text, deck):
    blocks = control_blocks(text)
    for block in blocks:
        if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", block, re.MULTILINE):
            raise SystemExit(f"{deck}: a .control block has no 'set num_threads=1'")


def local_deck(text, deck):
    """The deck as it runs in its corner folder."""
    lines = text.splitlines()
    present = set()
    for number, line in enumerate(lines):
        match = INCLUDE.match(line)
        if not match:
            continue
        target = match.group(3)
        if target in INPUTS:
            present.add(target)
            continue
        path = pathlib.Path(target)
        if path.is_absolute():
            continue

        # includes are written from the repository root, as the decks are run from there
        for base in (ROOT, deck.parent):
            if (base / path).is_file():
                lines[number] = f"{match.group(1)}{match.group(2)}{(base / path).resolve()}{match.group(4)}{match.group(5)}"
                break

    # decks shared with signoff leave the models and cells to whoever runs them
    missing = [f".include {name}" for name in INPUTS if name not in present]
    lines[1:1] = missing
    return "\n".join(lines) + "\n"


def prepare(deck, corner_name):
    folder = ROOT / "build" / "bench" / deck.stem / corner_name
    if folder.exists():
        shutil.rmtree(folder)
    header, _, corner = write_inputs(corner_name, folder)
    values = {"vdd": corner["vdd"], **corner.get("params", {})}
    text = header.read_text() + "".join(f".csparam {key}={value}\n" for key, value in values.items())
    (folder / "corner.spice").write_text(text)
    header.unlink()
    (folder / deck.name).write_text(local_deck(deck.read_text(), deck))
    return folder


def run(deck, corner_name):
    folder = prepare(deck, corner_name)
    log = folder / f"{deck.stem}.log"
    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start
    text = log.read_text(errors="replace").splitlines()
    figures = []
    errors = []
    for line in text:
        match = FIGURE.match(line)
        if match:
            figures.append(f"{match.group(1)} = {match.group(2)}")
        elif ERROR.search(line):
            errors.append(line.strip())
    if result.returncode != 0:
        verdict = f"fail, ngspice exit code {result.returncode}"
    elif errors:
        verdict = f"fail, {errors[0]}"
    else:
        verdict = "pass"
    return figures, f"{deck.stem} {corner_name}: {verdict} ({len(figures)} figures, {seconds:.0f} s, {log.relative_to(ROOT)})", verdict == "pass"


def main():
    parser = argparse.ArgumentParser(description="run a cell testbench at the given corners")
    parser.add_argument("deck", type=pathlib.Path)
    parser.add_argument("corners", nargs="*", default=["tt"])
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args()

    deck = args.deck.resolve()
    if not deck.is_file():
        raise SystemExit(f"{args.deck}: no such deck")
    check_deck(deck.read_text(), args.deck)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda name: run(deck, name), args.corners))

    passed = True
    for figures, verdict, ok in results:
        for line in figures:
            print(line)
        print(verdict)
        passed = passed and ok
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
