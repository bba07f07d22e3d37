#!/usr/bin/env python3
"""The project's list of known misses (tests/misses), and the judgement of a unit bench's log against it.

    misses.py print
    misses.py judge BENCH LOG [--cases N]
"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIST = ROOT / "tests" / "misses"
KINDS = ("pytest", "rtl", "logic")

CASE_NAME = re.compile(r"^[A-Za-z0-9_.+\-]+$")
RESULT = re.compile(r"^(PASS|FAIL)\b(.*)$")
CASE = re.compile(r"^(PASS|FAIL) (\S+?)(?:: (.*))?$")
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


class MissesError(ValueError):
    pass


def parse(text, source="tests/misses"):
    """{(kind, name): reason} of every line; a garbled line raises."""
    misses = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split(None, 2)
        where = f"{source}:{number}"
        if fields[0] not in KINDS:
            raise MissesError(f"{where}: unknown kind {fields[0]!r}, expected one of {', '.join(KINDS)}")
        if len(fields) < 3:
            raise MissesError(f"{where}: {fields[0]} {fields[1] if len(fields) > 1 else ''} has no reason")
        kind, name, reason = fields
        if kind == "rtl":
            bench, _, case = name.partition(":")
            if not (CASE_NAME.match(bench) and CASE_NAME.match(case)):
                raise MissesError(f"{where}: rtl case {name!r} is not bench:case")
        elif kind == "logic" and not CASE_NAME.match(name):
            raise MissesError(f"{where}: logic case {name!r} is not a case name")
        elif kind == "pytest" and "::" not in name:
            raise MissesError(f"{where}: pytest case {name!r} is not a node id (tests/FILE.py::TEST)")
        if (kind, name) in misses:
            raise MissesError(f"{where}: {kind} {name} is listed twice")
        misses[(kind, name)] = reason
    return misses


def read(path=LIST):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MissesError(f"cannot read the list of known misses: {error}") from None
    return parse(text, str(path))


def listed(kind, path=LIST):
    """{name: reason} of one kind."""
    if kind not in KINDS:
        raise MissesError(f"unknown kind {kind!r}")
    return {name: reason for (entry_kind, name), reason in read(path).items() if entry_kind == kind}


def parse_results(text):
    """Cases as [(name, passed, reason)] and the summary (passed, failed) or None; a garbled result raises."""
    cases = []
    summaries = []
    for line in text.splitlines():
        line = line.rstrip()
        if SUMMARY.match(line):
            summaries.append(tuple(int(value) for value in SUMMARY.match(line).groups()))
            continue
        if not RESULT.match(line):
            continue
        match = CASE.match(line)
        if not match or not CASE_NAME.match(match.group(2)):
            raise MissesError(f"result line is not 'PASS name' or 'FAIL name: reason': {line}")
        verdict, name, reason = match.groups()
        if verdict == "FAIL" and not reason:
            raise MissesError(f"failed case {name} gives no reason")
        cases.append((name, verdict == "PASS", reason or ""))
    if len(summaries) > 1:
        raise MissesError(f"{len(summaries)} summary lines")
    return cases, (summaries[0] if summaries else None)


def judge(bench, text, misses, expected=None):
    """Lines to print and whether the bench passes, with `misses` as {case: reason} of this bench."""
    try:
        cases, summary = parse_results(text)
    except MissesError as error:
        return [f"{bench}: {error}"], False
    lines = []
    ok = True
    names = [name for name, _, _ in cases]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        lines.append(f"{bench}: case names used more than once: {', '.join(repeated)}")
        ok = False
    if summary is None:
        lines.append(f"{bench}: no summary line, the run did not finish")
        return lines, False
    passed = sum(1 for _, good, _ in cases if good)
    failed = len(cases) - passed
    if summary != (passed, failed):
        lines.append(f"{bench}: summary says {summary[0]} passed, {summary[1]} failed, "
                     f"but {passed} PASS and {failed} FAIL lines were printed")
        ok = False
    if expected is not None and len(cases) != expected:
        lines.append(f"{bench}: {len(cases)} cases ran, {expected} were given")
        ok = False

    known = 0
    for name, good, reason in cases:
        if name in misses:
            known += 1
            if good:
                lines.append(f"listed miss passes: {bench}:{name} (listed: {misses[name]})")
            else:
                lines.append(f"known miss: {bench}:{name}: {reason} (listed: {misses[name]})")
        elif not good:
            lines.append(f"FAIL {bench}:{name}: {reason}")
            ok = False
    for name in sorted(set(misses) - set(names)):
        lines.append(f"{bench}: listed case {name} did not run")
        ok = False
    lines.append(f"{bench}: {passed} passed, {failed} failed, {known} listed as known misses")
    return lines, ok


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--list", type=pathlib.Path, default=LIST, help="list of known misses")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("print", help="print the list")
    judging = commands.add_parser("judge", help="judge a unit bench's log")
    judging.add_argument("bench")
    judging.add_argument("log", type=pathlib.Path)
    judging.add_argument("--cases", type=int, help="number of cases the bench was given")
    args = parser.parse_args(argv)

    try:
        misses = read(args.list)
    except MissesError as error:
        print(error, file=sys.stderr)
        return 1

    if args.command == "print":
        print(f"known misses ({args.list.name}): {len(misses) or 'none'}")
        for (kind, name), reason in misses.items():
            print(f"  {kind} {name}: {reason}")
        return 0

    try:
        text = args.log.read_text()
    except OSError as error:
        print(f"{args.bench}: cannot read its log: {error}", file=sys.stderr)
        return 1
    prefix = args.bench + ":"
    bench_misses = {name[len(prefix):]: reason for (kind, name), reason in misses.items()
                    if kind == "rtl" and name.startswith(prefix)}
    lines, ok = judge(args.bench, text, bench_misses, args.cases)
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
