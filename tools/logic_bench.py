#!/usr/bin/env python3
"""Self-checking bench of rx_logic closed around the real-number model.

Prints every case, then `failures = N`, `cal_fail_caught = N` and `N passed, N failed`.
"""

import argparse
import math
import pathlib
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import model_run  # noqa: E402
from signals import read_par  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_PAR = ROOT / "tests" / "cases" / "model_tt" / "model.par"
WRAPPER = ROOT / "tb" / "logic_bench_top.sv"
BINARY = "logic_bench"

# rules the logic must hold, from doc/logic.rst
FREQ_BUDGET_US = 25.0
CDR_BUDGET_US = 10.0
TRIM_BUDGET_US = 100.0
TRAIN_BUDGET_MS = 1.0
BRINGUP_BUDGET_MS = 2.0
FINE_TOLERANCE_LSB = 2.0
AREA_FLOOR = 40
DATA_PHASE_RANGE = (-4, 3)
TRIM_RANGE = (-64, 63)
PRBS_BITS = 1000
FAIL_FINE_RAIL = 3
FAIL_TRIM_RAIL = 5
FAIL_LOCK_TIMEOUT = 6
FAIL_AREA_FLOOR = 8
# pulse scale that leaves the cdr a crossing on every boost code but almost no eye
SMALL_EYE = 0.02
# noise moves an area by a few pixels between runs of the same eye
AREA_MATCH = 6

# run lengths in reference cycles (8 ns)
LOCK_LIMIT_REF = 12500
TRAIN_LIMIT_REF = 400000
SWITCH_REF = 100000
RETRAIN_REF = (100100, 190000)
RETRAIN_LIMIT_REF = 290000
MAX_AGE_WRITES = ((5000, 1), (20000, 4), (40000, 8), (60000, 15))


class BenchError(RuntimeError):
    pass


def build(work):
    """Verilate the model with the logic under the bench's own top, which records each training."""
    try:
        return model_run.build(work, top="logic_bench_top", extra=[WRAPPER], binary_name=BINARY, optimise="-O2")
    except model_run.ModelError as error:
        raise BenchError(str(error)) from error


def read_trainings(path):
    """The lines of logic.txt as dicts of integers, one per finished training."""
    if not path.is_file():
        return []
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] != "training" or len(fields) != 29:
            raise BenchError(f"{path}: line {number} is not a training record")
        try:
            values = [int(field) for field in fields[1:2] + fields[3:7] + fields[8::2]]
        except ValueError:
            raise BenchError(f"{path}: line {number} holds a field that is not an integer") from None
        names = ["training", "area0", "area1", "area2", "area3"] + fields[7::2]
        rows.append(dict(zip(names, values)))
    return rows


def saturate(value, low, high):
    return max(low, min(high, value))


def expected_codes(row):
    """Boost, data phase and data trims that the training rules give for one training's results."""
    areas = [row[f"area{code}"] for code in range(4)]
    boost = areas.index(max(areas))
    phase = saturate(row["best_phase"] - 8, *DATA_PHASE_RANGE)
    shift = ((row["mid_half"] - 16) * row["ratio"] + 256) // 512
    trims = [saturate(row[f"offset_{slicer}"] + shift, *TRIM_RANGE) for slicer in ("d0", "d1")]
    return boost, phase, trims


def check_training(row, codes=None):
    """Problems with one training record against the rules, and against codes.toml when given."""
    problems = []
    boost, phase, trims = expected_codes(row)
    if row["boost"] != boost:
        problems.append(f"boost {row['boost']} kept, areas {[row[f'area{code}'] for code in range(4)]} give {boost}")
    if row["data_phase"] != phase:
        problems.append(f"data phase {row['data_phase']}, best phase {row['best_phase']} gives {phase}")
    if [row["trim_d0"], row["trim_d1"]] != trims:
        problems.append(f"data trims {row['trim_d0']} {row['trim_d1']}, expected {trims[0]} {trims[1]}")
    if codes is not None:
        written = (codes["boost"], codes["data_phase"], codes["trim"]["d0"], codes["trim"]["d1"])
        if written != (row["boost"], row["data_phase"], row["trim_d0"], row["trim_d1"]):
            problems.append(f"codes.toml {written} differs from the trainer")
    return problems


def acquisition_error_lsb(par, summary, ppm):
    """Frequency error after acquisition in fine steps of the code reached.

    The frequency is the model's own, selector pull included, which the bench's top writes as dco_hz.
    """
    table = par["dco_freq"]
    band = int(model_run.number(summary, "band_after_acq"))
    fine = int(model_run.number(summary, "fine_after_acq"))
    hertz = model_run.number(summary, "dco_hz")
    if not 0 <= band <= 15 or not 0 <= fine <= 255 or hertz <= 0.0:
        raise BenchError(f"acquisition result band {band} fine {fine} at {hertz} Hz is not usable")
    neighbour = fine + 1 if fine < 255 else fine - 1
    step = abs(table[256 * band + neighbour] / table[256 * band + fine] - 1.0)
    error = hertz / (500e6 * (1.0 + ppm * 1e-6)) - 1.0
    return error / step


def budget_problems(summary, trainings=1):
    problems = []
    limits = (("freq_time_us", FREQ_BUDGET_US), ("cdr_time_us", CDR_BUDGET_US), ("trim_time_us", TRIM_BUDGET_US))
    for name, limit in limits:
        value = model_run.number(summary, name)
        if not 0.0 < value <= limit:
            problems.append(f"{name} {value:.2f} outside (0, {limit}]")
    train = model_run.number(summary, "train_time_ms") / trainings
    if not 0.0 < train <= TRAIN_BUDGET_MS:
        problems.append(f"training {train:.3f} ms outside (0, {TRAIN_BUDGET_MS}]")
    bringup = model_run.number(summary, "bringup_ms")
    if not 0.0 < bringup <= BRINGUP_BUDGET_MS:
        problems.append(f"bring-up {bringup:.3f} ms outside (0, {BRINGUP_BUDGET_MS}]")
    return problems


class Bench:
    def __init__(self, binary, par, work):
        self.binary = binary
        self.par_path = par
        self.par = read_par(par)
        self.work = work
        self.results = []
        self.cal_fail_caught = 0
        self.reference = {}

    def run(self, name, **plusargs):
        """One model run; returns (summary, trainings, codes), with codes None when none were written."""
        folder = self.work / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        command = [str(self.binary), "+verilator+rand+reset+1", f"+par={self.par_path}", f"+out={folder}",
                   f"+seed={model_run.SEED}"]
        for key, value in plusargs.items():
            command.append(f"+{key}" if value is True else f"+{key}={value}")
        with open(folder / "run.log", "w") as handle:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        summary = model_run.read_summary(folder / "summary.txt")
        summary["exit"] = str(result.returncode)
        if (folder / "acquisition.txt").is_file():
            summary.update(model_run.read_summary(folder / "acquisition.txt"))
        codes = model_run.read_codes(folder / "codes.toml") if (folder / "codes.toml").is_file() else None
        return summary, read_trainings(folder / "logic.txt"), codes

    def record(self, name, problems, detail):
        self.results.append((name, not problems, "; ".join(problems) if problems else detail))

    def case(self, name, check, **plusargs):
        """Runs one case; a crash or a bad output counts as that case failing."""
        try:
            summary, trainings, codes = self.run(name, **plusargs)
            problems, detail = check(summary, trainings, codes)
        except (OSError, ValueError, model_run.ModelError, BenchError) as error:
            problems, detail = [f"could not run: {error}"], ""
        self.record(name, problems, detail)

    # checks

    def trained(self, channel, trainings_expected=1, same_as=None, ppm=0.0, eye=None):
        def check(summary, trainings, codes):
            problems = []
            outcome = summary.get("outcome", "")
            if summary["exit"] != "0" or outcome not in ("done", "time limit"):
                return [f"outcome {outcome!r}, exit {summary['exit']}"], ""
            if int(model_run.number(summary, "done_count")) != trainings_expected:
                problems.append(f"{summary['done_count']} dones, expected {trainings_expected}")
            if len(trainings) != trainings_expected:
                problems.append(f"{len(trainings)} training records, expected {trainings_expected}")
            if not trainings or codes is None:
                return problems + ["no training result"], ""
            for row in trainings:
                problems += [f"training {row['training']}: {text}" for text in check_training(row)]
            last = trainings[-1]
            problems += check_training(last, codes)
            if max(last[f"area{code}"] for code in range(4)) < AREA_FLOOR:
                problems.append("kept area below the floor")
            problems += budget_problems(summary, trainings_expected)
            bits = model_run.number(summary, "prbs_bits")
            errors = model_run.number(summary, "prbs_errors")
            if bits < PRBS_BITS or errors != 0:
                problems.append(f"prbs checker counted {errors:.0f} errors in {bits:.0f} bits")
            error = acquisition_error_lsb(self.par, summary, ppm)
            if abs(error) > FINE_TOLERANCE_LSB:
                problems.append(f"acquisition ends {error:+.2f} fine steps off")
            if eye in ("symmetric", "saturated") and (last["best_phase"], last["mid_half"]) != (8, 16):
                problems.append(f"best phase {last['best_phase']} mid {last['mid_half']}, expected 8 and 16")
            if eye == "flat" and (abs(last["best_phase"] - 8) > 1 or last["mid_half"] != 16):
                problems.append(f"best phase {last['best_phase']} mid {last['mid_half']}, expected 8 +/- 1 and 16")
            if eye == "saturated" and last["max_run"] != 15:
                problems.append(f"max run {last['max_run']} on a saturated eye")
            if same_as is not None:
                # each training must have measured its own channel's eye, not a stale one
                for index, reference in same_as:
                    if reference not in self.reference or index >= len(trainings):
                        problems.append(f"no {reference} reference for training {index + 1}")
                        continue
                    want = [self.reference[reference][f"area{code}"] for code in range(4)]
                    got = [trainings[index][f"area{code}"] for code in range(4)]
                    if any(abs(a - b) > AREA_MATCH for a, b in zip(got, want)):
                        problems.append(f"training {index + 1} areas {got}, {reference} alone gave {want}")
            if channel is not None:
                self.reference.setdefault(channel, last)
            detail = (f"boost {last['boost']} areas {[last[f'area{code}'] for code in range(4)]} phase"
                      f" {last['data_phase']} mid {last['mid_half']} trims {last['trim_d0']} {last['trim_d1']},"
                      f" acquisition {error:+.2f} lsb, bring-up {model_run.number(summary, 'bringup_ms'):.3f} ms,"
                      f" prbs {errors:.0f} errors in {bits:.0f} bits")
            return problems, detail
        return check

    def locked(self, ppm):
        def check(summary, trainings, codes):
            outcome = summary.get("outcome", "")
            if summary["exit"] != "0" or outcome != "locked":
                return [f"outcome {outcome!r}, exit {summary['exit']}"], ""
            problems = []
            freq = model_run.number(summary, "freq_time_us")
            cdr = model_run.number(summary, "cdr_time_us")
            if not 0.0 < freq <= FREQ_BUDGET_US:
                problems.append(f"acquisition {freq:.2f} us")
            if not 0.0 < cdr <= CDR_BUDGET_US:
                problems.append(f"cdr lock {cdr:.2f} us")
            error = acquisition_error_lsb(self.par, summary, ppm)
            if abs(error) > FINE_TOLERANCE_LSB:
                problems.append(f"acquisition ends {error:+.2f} fine steps off")
            detail = (f"band {summary['band_after_acq']} fine {summary['fine_after_acq']} ({error:+.2f} lsb),"
                      f" acquisition {freq:.2f} us, cdr {cdr:.2f} us")
            return problems, detail
        return check

    def failed(self, *allowed):
        def check(summary, trainings, codes):
            outcome = summary.get("outcome", "")
            got = int(model_run.number(summary, "fail_code"))
            problems = []
            if summary["exit"] != "0" or got not in allowed:
                problems.append(f"outcome {outcome!r}, fail code {got}, expected {' or '.join(map(str, allowed))}")
            if got == FAIL_AREA_FLOOR and (not trainings or not trainings[-1]["floor_fail"]):
                problems.append("the trainer did not flag the area floor")
            if not problems:
                self.cal_fail_caught += 1
            return problems, f"FAIL code {got} as expected"
        return check


def write_script(folder, name, writes):
    path = folder / f"{name}.regs"
    path.write_text("".join(f"{cycle} {address:02x} {data:04x}\n" for cycle, address, data in writes))
    return path


def run_cases(bench):
    work = bench.work
    top = max(bench.par["dco_freq"])

    # both channels
    bench.case("long", bench.trained("long"), channel="long", limit_ref=TRAIN_LIMIT_REF)
    bench.case("short", bench.trained("short"), channel="short", limit_ref=TRAIN_LIMIT_REF)
    bench.case("long_+300ppm", bench.trained(None, ppm=300.0), channel="long", ppm=300, limit_ref=TRAIN_LIMIT_REF)
    bench.case("short_-300ppm", bench.trained(None, ppm=-300.0), channel="short", ppm=-300,
               limit_ref=TRAIN_LIMIT_REF)

    # acquisition from the end bands, and to targets across the fine range
    for band in (0, 15):
        for ppm in (-300, 0, 300):
            bench.case(f"band{band}_{ppm:+d}ppm", bench.locked(ppm), start_band=band, ppm=ppm, stop_at="lock",
                       limit_ref=LOCK_LIMIT_REF)
    for fine in (32, 64, 96, 128, 160, 192, 224):
        for ppm in (-300, 300):
            bench.case(f"target{fine}_{ppm:+d}ppm", bench.locked(ppm), target_band=6, target_fine=fine, ppm=ppm,
                       stop_at="lock", limit_ref=LOCK_LIMIT_REF)

    # long channel, then the short one, then the short one again
    script = write_script(work, "retrain", [(cycle, 0x00, 0x0002) for cycle in RETRAIN_REF])
    bench.case("retrain_long_short_short", bench.trained(None, 3, [(0, "long"), (1, "short"), (2, "short")]),
               channel="long", switch_channel="short", switch_ref=SWITCH_REF, reg_script=script,
               stop_at="none", limit_ref=RETRAIN_LIMIT_REF)

    # max_age moved through 1 to 15 while training runs
    script = write_script(work, "max_age", [(cycle, 0x01, age) for cycle, age in MAX_AGE_WRITES])
    bench.case("max_age_1_to_15", bench.trained(None, 1, [(0, "long")]), channel="long", reg_script=script,
               limit_ref=TRAIN_LIMIT_REF)

    # synthetic eyes
    for eye in ("symmetric", "flat", "saturated"):
        bench.case(f"eye_{eye}", bench.trained(None, eye=eye), channel="long", eye=eye, limit_ref=TRAIN_LIMIT_REF)

    # calibrations that cannot succeed
    bench.case("offset_beyond_trim", bench.failed(FAIL_TRIM_RAIL), channel="long", offset_slicer="d1",
               offset_mv=120, expect_fail=True, limit_ref=TRAIN_LIMIT_REF)
    bench.case("dco_below_500mhz", bench.failed(FAIL_FINE_RAIL), channel="long",
               dco_scale=f"{0.98 * 500e6 / top:.6f}", expect_fail=True, limit_ref=TRAIN_LIMIT_REF)
    # with no signal the cdr locks only if noise gives it crossings, and then the area floor fails
    bench.case("closed_eye", bench.failed(FAIL_LOCK_TIMEOUT, FAIL_AREA_FLOOR), channel="long", closed=True,
               expect_fail=True, limit_ref=TRAIN_LIMIT_REF)
    bench.case("small_eye", bench.failed(FAIL_AREA_FLOOR), channel="long", eye_scale=SMALL_EYE,
               expect_fail=True, limit_ref=TRAIN_LIMIT_REF)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--par", type=pathlib.Path, default=DEFAULT_PAR, help="model parameter file")
    parser.add_argument("--work", type=pathlib.Path, help="run folder (a temporary one if omitted)")
    args = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="logic_bench_") as scratch:
        work = (args.work or pathlib.Path(scratch)).resolve()
        work.mkdir(parents=True, exist_ok=True)
        try:
            if not args.par.is_file():
                raise BenchError(f"{args.par} is missing")
            binary = build(work)
            bench = Bench(binary, args.par.resolve(), work)
        except (OSError, ValueError, model_run.ModelError, BenchError) as error:
            print(f"logic bench failed: {error}", file=sys.stderr)
            return 1
        run_cases(bench)

    passed = sum(1 for _, ok, _ in bench.results if ok)
    failed = len(bench.results) - passed
    for name, ok, detail in bench.results:
        print(f"{'PASS' if ok else 'FAIL'} {name}: {detail}")
    misses = [name for name, ok, _ in bench.results if not ok]
    if misses:
        print("misses: " + ", ".join(misses))
    print(f"failures = {failed}")
    print(f"cal_fail_caught = {bench.cal_fail_caught}")
    print(f"{passed} passed, {failed} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
