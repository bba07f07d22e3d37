#!/usr/bin/env python3
"""Transistor lane bench: clock run, front-end run, then the whole lane with PRBS7.

Usage: lane_bench.py lane|lane_short
Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD.
"""

import json
import os
import pathlib
import resource
import subprocess
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import align_delay, compare_bits, crossings, demux_decisions, energy_per_bit_pj, eye, mean_power  # noqa: E402
from signals import nrz_pwl, prbs7, pwl_text, read_wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

CHANNELS = {
    "lane": ("channel/long.spice", "channel_long"),
    "lane_short": ("channel/short.spice", "channel_short"),
}

SUPPLIES = ["term", "ctle", "slicer", "mon", "demux", "dco", "clk", "div", "bias"]

BIAS_UA = 20.0
NOMINAL_UI_PS = 1000.0
# the fine step is at most 0.1%, so a DCO further than two steps from 500 MHz is at a code that
# frequency acquisition would not end on
UI_TOLERANCE_PCT = 0.2
SETTLE_UI = 100
COMPARE_UI = 136
START_NS = 5.0
CLOCK_RUN_NS = 70.0
FRONT_RUN_UI = 200
TRAN_STEP_PS = 10.0
MAX_STEP_PS = 40.0


class BenchError(RuntimeError):
    pass


def environment():
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    bias_scale = float(os.environ.get("SIGNOFF_BIAS_SCALE", "1"))
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    return header, netlist, corner, vdd, bias_scale, work


def load_codes(bench, corner):
    path = ROOT / "runs" / "codes.toml"
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    codes = table.get(bench, {}).get(corner)
    if codes is None:
        raise BenchError(f"{path} has no codes for {bench} at {corner}")
    for key in ("boost", "band", "fine", "data_phase", "trim"):
        if key not in codes:
            raise BenchError(f"{path} [{bench}.{corner}] lacks {key}")
    return codes


def bits_of(value, width, signed=False):
    low, high = (-(1 << (width - 1)), (1 << (width - 1)) - 1) if signed else (0, (1 << width) - 1)
    if not low <= value <= high:
        raise BenchError(f"code {value} does not fit {width} bits")
    value &= (1 << width) - 1
    return [(value >> k) & 1 for k in reversed(range(width))]


def code_sources(codes, vdd, mon_en=0):
    """DC sources for every control pin of the lane, most significant bit first."""
    data_sel = codes["data_phase"] + 4
    if not 0 <= data_sel <= 7:
        raise BenchError(f"data phase code {codes['data_phase']} is outside -4 to +3")
    trims = codes["trim"]
    pins = {
        "boost": bits_of(codes["boost"], 2),
        "band": bits_of(codes["band"], 4),
        "fine": bits_of(codes["fine"], 8),
        "seld0": bits_of(data_sel, 4),
        "seld1": bits_of(data_sel, 4),
        "selm": bits_of(8, 4),
        "level": bits_of(8, 4),
        "trd0": bits_of(trims["d0"], 7, signed=True),
        "trd1": bits_of(trims["d1"], 7, signed=True),
        "tre0": bits_of(trims["e0"], 7, signed=True),
        "tre1": bits_of(trims["e1"], 7, signed=True),
        "trm": bits_of(trims["mon"], 7, signed=True),
    }
    lines = []
    for name, bits in pins.items():
        width = len(bits)
        for position, bit in enumerate(bits):
            index = width - 1 - position
            lines.append(f"v{name}{index} {name}[{index}] 0 {vdd if bit else 0}")
    for name, level in (("zero", 0), ("dco_en", 1), ("mon_en", mon_en), ("bias_en", 1), ("clk_en", 1)):
        lines.append(f"v{name} {name} 0 {vdd if level else 0}")
    return lines


LANE_PORTS = (
    "padp padn ibias_in boost[1] boost[0] zero band[3] band[2] band[1] band[0] "
    + " ".join(f"fine[{k}]" for k in reversed(range(8)))
    + " dco_en "
    + " ".join(f"seld0[{k}]" for k in reversed(range(4))) + " "
    + " ".join(f"seld1[{k}]" for k in reversed(range(4))) + " "
    + " ".join(f"selm[{k}]" for k in reversed(range(4)))
    + " mon_en "
    + " ".join(f"level[{k}]" for k in reversed(range(4))) + " "
    + " ".join(f"{t}[{k}]" for t in ("trd0", "trd1", "tre0", "tre1", "trm") for k in reversed(range(7)))
    + " rst bias_en clk_en d0q0 d0q1 d1q0 d1q1 e0q0 e0q1 e1q0 e1q1 mq0 mq1 clk250 clk125 "
    + " ".join(f"vdd_{s}" for s in SUPPLIES)
    + " 0"
)


def transmitter_sources(vdd, pattern):
    common = 2.0 * vdd / 3.0
    if pattern is None:
        return [f"vdrvp drvp 0 {common:.4f}", f"vdrvn drvn 0 {common:.4f}"]
    ui, t0, bits = pattern
    plus = nrz_pwl(bits, ui, t0, 60e-12, common + 0.4, common - 0.4)
    minus = nrz_pwl(bits, ui, t0, 60e-12, common - 0.4, common + 0.4)
    return [f"vdrvp drvp 0 pwl({pwl_text(plus)})", f"vdrvn drvn 0 pwl({pwl_text(minus)})"]


def deck(title, header, netlist, channel, body, stop_ns, vectors, out):
    channel_file, channel_name = channel
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'rx_lane.spice'}",
        f".include {ROOT / 'bench' / 'tx.spice'}",
        f".include {ROOT / channel_file}",
        "xtx drvp drvn txp txn tx_bench",
        f"xch txp txn padp padn {channel_name}",
        *body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran {TRAN_STEP_PS}p {stop_ns}n 0 {MAX_STEP_PS}p",
        f"linearize {' '.join(vectors)}",
        f"wrdata {out} {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(path, log):
    """Runs one deck and returns the CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], stdout=handle, stderr=subprocess.STDOUT, cwd=path.parent)
    text = pathlib.Path(log).read_text(errors="replace")
    bad = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "doAnalyses" in line]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {path.name} (exit {result.returncode}): {' | '.join(bad[:3])}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def lane_body(codes, vdd, bias_scale, pattern, rst_until_ns=5.0):
    body = [f"vdd_{s} vdd_{s} 0 {vdd}" for s in SUPPLIES]
    body += [f"ibias ibias_in 0 {BIAS_UA * bias_scale}u"]
    body += [f"vrst rst 0 pwl(0 {vdd} {rst_until_ns}n {vdd} {rst_until_ns + 0.05}n 0)"]
    body += code_sources(codes, vdd)
    body += transmitter_sources(vdd, pattern)
    body += [f"xlane {LANE_PORTS} rx_lane"]
    return body


def clock_run(header, netlist, channel, codes, vdd, bias_scale, work):
    vectors = ["v(xlane.ckd0)", "v(xlane.cke0)"]
    text = deck("lane clock run, transmitter idle", header, netlist, channel,
                lane_body(codes, vdd, bias_scale, None), CLOCK_RUN_NS, vectors, "clock.txt")
    path = work / "clock.spice"
    path.write_text(text)
    run_ngspice(path, work / "clock.log")
    t, data = read_wrdata(work / "clock.txt", vectors)
    d0 = crossings(t, data["v(xlane.ckd0)"], vdd / 2)
    e0 = crossings(t, data["v(xlane.cke0)"], vdd / 2)
    late = [e for e in e0 if e > CLOCK_RUN_NS * 1e-9 / 2]
    if len(late) < 4 or len(d0) < 4:
        raise BenchError("the DCO did not run: too few slicer clock edges in the clock run")
    # the slicer clocks run at half the bit rate
    period = (late[-1] - late[0]) / (len(late) - 1) / 2
    return period, late[-1]


def front_body(codes, vdd, bias_scale, pattern):
    body = [f"vdd_{s} vdd_{s} 0 {vdd}" for s in ("term", "ctle", "slicer", "bias")]
    body += [f"ibias ibias_in 0 {BIAS_UA * bias_scale}u"]
    body += [line for line in code_sources(codes, vdd) if line.split()[1].startswith(("boost", "zero", "bias_en", "trd0"))]
    body += transmitter_sources(vdd, pattern)
    body += [
        "xbias ibias_in ib6 ib5 ib4 ib3 ib2 ib1 ib0 bias_en vdd_bias 0 bias",
        "xterm padp padn vcm vdd_term 0 rx_term",
        "xctle padp padn vcm vinp vinn boost[1] boost[0] zero ib0 vdd_ctle 0 ctle",
    ]
    # four data and edge slicers and the monitor's input pair load the ctle; clocks held low
    trims = " ".join(f"trd0[{k}]" for k in reversed(range(7)))
    for index, name in enumerate(("d0", "d1", "e0", "e1")):
        body.append(f"xs{name} vinp vinn 0 s{name}p s{name}n {trims} ib{index + 2} vdd_slicer 0 slicer")
    body.append(f"xsm vinp vinn vcm vcm 0 0 smp smn {trims} ib6 vdd_slicer 0 mon_slicer")
    return body


def front_eye(header, netlist, channel, codes, vdd, bias_scale, work, period):
    """Delay from the transmitter's first bit to the ctle eye, and that eye."""
    bits = prbs7(FRONT_RUN_UI)
    t0 = START_NS * 1e-9
    vectors = ["v(vinp)", "v(vinn)"]
    stop_ns = (t0 + (FRONT_RUN_UI + 10) * period) * 1e9
    text = deck("lane front-end run", header, netlist, channel,
                front_body(codes, vdd, bias_scale, (period, t0, bits)), stop_ns, vectors, "front.txt")
    path = work / "front.spice"
    path.write_text(text)
    run_ngspice(path, work / "front.log")
    t, data = read_wrdata(work / "front.txt", vectors)
    diff = data["v(vinp)"] - data["v(vinn)"]
    delay = align_delay(t, diff, bits, period, t0)
    return delay, eye(t, diff, bits, period, t0 + delay, phases=64, skip=SETTLE_UI // 2)


def front_run(header, netlist, channel, codes, vdd, bias_scale, work, period):
    """Eye centre at the ctle output, as a delay from the transmitter's first bit."""
    delay, result = front_eye(header, netlist, channel, codes, vdd, bias_scale, work, period)
    if result["height"] <= 0:
        raise BenchError(f"the ctle eye is closed in the front-end run ({result['height'] * 1e3:.1f} mV)")
    return delay + result["best_offset"] * period


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in CHANNELS:
        print("usage: lane_bench.py lane|lane_short", file=sys.stderr)
        return 2
    bench = sys.argv[1]
    header, netlist, corner, vdd, bias_scale, work = environment()
    codes = load_codes(bench, corner)
    channel = CHANNELS[bench]
    work.mkdir(parents=True, exist_ok=True)

    period, e0_edge = clock_run(header, netlist, channel, codes, vdd, bias_scale, work)
    print(f"ui_ps = {period * 1e12:.3f}")
    if abs(period * 1e12 / NOMINAL_UI_PS - 1) * 100 > UI_TOLERANCE_PCT:
        raise BenchError(f"the DCO runs at {0.5e-6 / period:.1f} MHz with these codes, more than"
                         f" {UI_TOLERANCE_PCT}% from 500 MHz, so the lane would not run at 1 GBd")

    centre = front_run(header, netlist, channel, codes, vdd, bias_scale, work, period)
    print(f"front_centre_ps = {centre * 1e12:.1f}")

    # lock point: data crossings on the edge slicers' clocks, as the bang-bang loop holds them
    t_tx0 = e0_edge - centre + period / 2
    t_tx0 -= period * ((t_tx0 - START_NS * 1e-9) // period)
    t_first = t_tx0 + centre - period / 2
    nbits = SETTLE_UI + COMPARE_UI + 8
    bits = prbs7(nbits)
    stop = t_first + (nbits + 2) * period
    vectors = ["v(xlane.vinp)", "v(xlane.vinn)"]
    for name in ("d0", "d1"):
        vectors += [f"v(xlane.ck{name})", f"v(xlane.xd{name}.rclk)", f"v({name}q0)", f"v({name}q1)"]
    vectors += [f"i(vdd_{s})" for s in SUPPLIES]
    text = deck(f"{bench}: transistor lane, PRBS7", header, netlist, channel,
                lane_body(codes, vdd, bias_scale, (period, t_tx0, bits)), stop * 1e9, vectors, "lane.txt")
    path = work / "lane.spice"
    path.write_text(text)
    cpu = run_ngspice(path, work / "lane.log")
    t, data = read_wrdata(work / "lane.txt", vectors)
    meta = {"bench": bench, "corner": corner, "period": period, "t_first": t_first, "bits": bits}
    (work / "lane.json").write_text(json.dumps(meta))

    # received bits in UI order
    decisions = []
    for name in ("d0", "d1"):
        decisions += demux_decisions(t, data[f"v(xlane.ck{name})"], data[f"v(xlane.xd{name}.rclk)"],
                                     data[f"v({name}q0)"], data[f"v({name}q1)"], vdd / 2, hold=1e-9, lead=0.3e-9)
    first_ui = SETTLE_UI
    received = {}
    for instant, bit in decisions:
        index = int((instant - t_first) // period)
        if index >= first_ui - 2:
            received[index] = bit
    indices = [k for k in sorted(received) if k + 2 < len(bits)]
    if not indices:
        raise BenchError("no decisions after settling")
    start = indices[0]
    # a missing decision counts as an error
    stream = [received.get(k, 1 - bits[k]) for k in range(start, indices[-1] + 1)]
    errors, checked, lag = compare_bits(bits[start + 2:], stream, settle=4, max_lag=4)
    print(f"bit_errors = {errors}")
    print(f"bits_checked = {checked}")
    print(f"bit_lag_ui = {lag - 2}")

    # where the d0 clock landed in its bit, against the centre the bench aimed at
    window_edges = [e for e in crossings(t, data["v(xlane.ckd0)"], vdd / 2)
                    if t_first + SETTLE_UI * period < e < t_first + (SETTLE_UI + COMPARE_UI) * period]
    if window_edges:
        offsets = [(((e - t_first) / period) % 1.0 - 0.5) * period for e in window_edges]
        print(f"d0_clock_offset_ps = {sum(offsets) / len(offsets) * 1e12:.1f}")

    diff = data["v(xlane.vinp)"] - data["v(xlane.vinn)"]
    result = eye(t, diff, bits, period, t_first, phases=64, skip=SETTLE_UI)
    print(f"ctle_eye_height_mv = {result['height'] * 1e3:.2f}")
    print(f"ctle_eye_width_ui = {result['width']:.4f}")

    window = (t_first + SETTLE_UI * period, t_first + (SETTLE_UI + COMPARE_UI) * period)
    total = 0.0
    for supply in SUPPLIES:
        power = mean_power(t, -data[f"i(vdd_{supply})"], vdd, *window)
        energy = energy_per_bit_pj(power, 1.0 / period)
        total += energy
        print(f"energy_{supply}_pj = {energy:.3f}")
    print(f"energy_pj_per_bit = {total:.3f}")
    print(f"lane_ui_simulated = {stop / period:.0f}")
    print(f"lane_cpu_s_per_ui = {cpu / (stop / period):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"lane bench: {error}", file=sys.stderr)
        sys.exit(1)
