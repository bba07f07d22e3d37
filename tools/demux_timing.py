#!/usr/bin/env python3
"""Setup and hold of every demux at every data and monitor code, in one stepped run of the clock network
with its slicers, demuxes and dividers.

Usage: demux_timing.py CORNER [BAND FINE] [--reuse]  (writes runs/phases/demux_CORNER.txt; --reuse reads
the waveforms of the last run at the same codes instead of running ngspice again)
"""

import json
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import cellbench  # noqa: E402
import clock_char  # noqa: E402
from design_env import ROOT, write_inputs  # noqa: E402
from measure import crossings, sample  # noqa: E402

# the phase scan's codes (runs/phases/CORNER.txt)
DEFAULT_CODES = {"tt": (7, 112), "ss": (14, 70), "ff": (4, 79)}

SEGMENT_NS = 11.5
SKIP_NS = 7.0
TAIL_NS = 2.5
MARGIN_FLOOR_PS = 50.0
STEP_PS = 62.5
RETIME_GROWTH = 1.1

# slicer input: +-165 mV of data on a +-135 mV offset, so every slicer sees 300 mV one way and
# 30 mV (the slow corner's half eye) the other, and the offset changes sign between segments
DATA_MV = 165.0
OFFSET_MV = 135.0
SOURCE_OHM = 600.0

# the stimulus selector starts at the 45 degree tap; its crossing at code 0 falls this long after the
# d0 sampling edge (tap, cml2cmos, div2 clock to q from doc/cells/div2.rst, and the buffers)
STIMULUS_TAPS = "p0 p7 p6 p5 p4 p3 p2 p1"
STIMULUS_ZERO_NS = {"tt": 0.62, "ss": 0.72, "ff": 0.54}

DEMUXES = {
    "d0": {"data": "sd0p", "clock": "ckd0", "div": "diva", "cell": "xdd0"},
    "d1": {"data": "sd1p", "clock": "ckd1", "div": "divb", "cell": "xdd1"},
    "e0": {"data": "se0p", "clock": "cke0", "div": "diva", "cell": "xde0"},
    "e1": {"data": "se1p", "clock": "cke1", "div": "divb", "cell": "xde1"},
    "mon": {"data": "smp", "clock": "ckmon", "div": "diva", "cell": "xdm"},
}


class TimingError(RuntimeError):
    pass


def window_rows(text):
    """{rising: [(delta_ps, rclk_delay_ps)]} from the demux_window table, each row with one clean rclk edge."""
    rows = {True: [], False: []}
    pattern = re.compile(r"^\s*([01])\s+(-?\d+(?:\.\d+)?)p\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        try:
            delta, delay, high, low = (float(match.group(k)) for k in range(2, 6))
        except ValueError:
            raise TimingError(f"unreadable window line: {line.strip()}") from None
        if high != 1 or low != 1:
            raise TimingError(f"rclk does not make exactly one clean edge at delta {delta:g} ps")
        rows[match.group(1) == "1"].append((delta, delay))
    for rising, found in rows.items():
        if len(found) < 4:
            raise TimingError(f"the window table has {len(found)} rows for a {'rising' if rising else 'falling'} div edge")
    return rows


def window_limits(rows, period_ps=2000.0):
    """Setup and hold of the flop (ps) from (div edge - clk falling edge, rclk delay) rows.

    Setup is how early the edge must come so that rclk keeps its delay within 10%; hold is the
    position from which the edge waits cleanly for the next falling edge.
    """
    rows = sorted(rows)
    deltas = np.array([row[0] for row in rows])
    delays = np.array([row[1] for row in rows])
    if np.any(np.diff(deltas) <= 0):
        raise TimingError("repeated div edge position in the window table")
    nominal = delays[0]
    if not 0 < nominal < period_ps / 2:
        raise TimingError(f"the earliest div edge gives an rclk delay of {nominal:g} ps")
    waits = delays > period_ps / 2
    if not waits.any():
        raise TimingError("no div edge in the table waits for the next falling edge")
    first_wait = int(np.argmax(waits))
    if not waits[first_wait:].all():
        raise TimingError("rclk goes back to the earlier falling edge after waiting for the next")
    late = np.nonzero(delays[:first_wait] > RETIME_GROWTH * nominal)[0]
    setup = -deltas[late[0]] if late.size else -deltas[first_wait]
    hold = deltas[first_wait]
    return float(setup), float(hold)


def stimulus_code(mon_code, data_code, zero_ns):
    """Stimulus selector code whose data crossing lies farthest from every slicer's sampling edge.

    Times are in ns after the d0 sampling edge at data code 0, data_code is the selector code (0 to 7).
    """
    d0 = (data_code - 4) * STEP_PS * 1e-3
    monitor = -0.5 + mon_code * STEP_PS * 1e-3
    instants = np.array([d0, d0 + 1.0, 0.5, 1.5, monitor])
    distances = []
    for code in range(16):
        crossing = zero_ns + code * STEP_PS * 1e-3
        distances.append(np.min(np.abs((instants - crossing + 1.0) % 2.0 - 1.0)))
    return int(np.argmax(distances))


def offset_sign(index):
    """Offset polarity of a segment; the two segments of each data code get opposite ones."""
    return 1 if (index + index // 8) % 2 == 0 else -1


def segments():
    """Selector codes of each segment: the monitor at every code, both data selectors at every code twice."""
    return [{"mon": code, "d0": code % 8, "d1": code % 8} for code in range(16)]


def stimulus_lines(vdd, corner_name, plan, start_s, length_s):
    """A seventh selector, cml2cmos and div2 make the data, synchronous with the ring."""
    zero = STIMULUS_ZERO_NS[corner_name]
    schedule = [(0.0, 0)] + [(start_s + k * length_s, stimulus_code(s["mon"], s["d0"], zero))
                             for k, s in enumerate(plan)]
    lines = [f"vdd_stim vdd_stim 0 {vdd}"]
    for bit in range(4):
        lines.append(f"vsel_st{bit} sel_st[{bit}] 0 {clock_char.level_text(clock_char.bit_schedule(schedule, bit), vdd)}")
    pins = " ".join(f"sel_st[{k}]" for k in reversed(range(4)))
    lines += [
        f"xpst {STIMULUS_TAPS} {pins} clk_en cstp cstn vbn vbp vdd_stim 0 phase_sel",
        "xcst cstp cstn ckst vdd_stim 0 cml2cmos",
        "xdst ckst rst stq stqb stqh vdd_stim 0 div2",
        "xbst stq drvp vdd_stim 0 stimulus_buffer",
        "xbsn stqb drvn vdd_stim 0 stimulus_buffer",
    ]

    # resistive legs from q and qb, with the offset from bench sources
    share = DATA_MV * 1e-3 / vdd
    r_data = SOURCE_OHM / share
    r_bias = SOURCE_OHM / (1 - share)
    common = vdd - 0.45
    base = (common - share * vdd / 2) / (1 - share)
    swing = OFFSET_MV * 1e-3 / 2 / (1 - share)
    plus, minus = [], []
    level = None
    for k in range(len(plan)):
        sign = offset_sign(k)
        instant = start_s + k * length_s
        if level is None:
            plus.append(f"0 {base + sign * swing:.5f}")
            minus.append(f"0 {base - sign * swing:.5f}")
        elif sign != level:
            for points, polarity in ((plus, 1), (minus, -1)):
                points += [f"{instant * 1e9:.4f}n {base + polarity * level * swing:.5f}",
                           f"{instant * 1e9 + 0.1:.4f}n {base + polarity * sign * swing:.5f}"]
        level = sign
    lines += [
        f"vstim_p bias_p 0 pwl({' '.join(plus)})",
        f"vstim_n bias_n 0 pwl({' '.join(minus)})",
        f"rdp drvp vinp {r_data:.1f}",
        f"rbp bias_p vinp {r_bias:.1f}",
        f"rdn drvn vinn {r_data:.1f}",
        f"rbn bias_n vinn {r_bias:.1f}",
    ]
    return lines


# the div2 outputs sag by up to 0.2 V into the 6.5 kohm legs, which took 25 mV off the small input, so
# each leg is driven through two inverters whose last stage is ten times the div2 output
BUFFER_CELL = """.subckt stimulus_buffer in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.8 nf=1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=48 nf=8
.ends"""


def receiver_lines(vdd):
    """Slicers, monitor with its ladder at level 8, demuxes and both dividers, connected as in the lane."""
    return clock_char.receiver_cells(vdd, "level[3]", [f"vlevel3 level[3] 0 {vdd}"])


def vectors():
    names = ["v(p0)", "v(p4)", "v(vinp)", "v(vinn)", "v(refp)", "v(refn)", "v(diva)", "v(divb)"]
    for demux in DEMUXES.values():
        names += [f"v({demux['clock']})", f"v({demux['data']})", f"v({demux['cell']}.rclk)"]
    return names


def build_deck(header, netlist, corner_name, vdd, bias_scale, band, fine, plan):
    start = clock_char.SETTLE_NS * 1e-9
    length = SEGMENT_NS * 1e-9
    schedules = clock_char.segment_schedule(plan, start, length)
    # the slicers and demuxes below stand in for the 30 fF clock loads of the clock run
    body = [line for line in clock_char.clock_body(band, fine, schedules, vdd, bias_scale)
            if not line.startswith("cl")]
    body += receiver_lines(vdd)
    body += stimulus_lines(vdd, corner_name, plan, start, length)
    body += BUFFER_CELL.splitlines()
    # a short tail gives the last capture its following clock edge
    stop_ns = clock_char.SETTLE_NS + len(plan) * SEGMENT_NS + TAIL_NS
    return clock_char.clock_deck(f"demux timing, {len(plan)} selector settings", header, netlist, body, stop_ns,
                                 vectors(), "demux.txt", clock_char.LANE_STEP_PS)


def capture_timing(rise, fall, data_edges, rclk_edges, div_edges, begin, end, steady_until=np.inf):
    """Timing of every rclk edge between begin and end (s).

    Each rclk edge belongs to the last falling clock edge before it, and so to the rising
    (deciding) edge before that one. Returns dicts with the deciding and the following rising edge,
    the first and last data edge between them (None when the bit did not change), the rclk edge,
    its falling clock edge, the previous falling edge and the div edge that it retimed. A following
    edge after steady_until, where the next codes move the clock, is given as None.
    """
    rise, fall, data_edges, rclk_edges, div_edges = (np.sort(np.asarray(a, dtype=float))
                                                     for a in (rise, fall, data_edges, rclk_edges, div_edges))
    captures = []
    for edge in rclk_edges[(rclk_edges >= begin) & (rclk_edges <= end)]:
        falls = fall[fall <= edge]
        if len(falls) < 2:
            raise TimingError(f"no two falling clock edges before the rclk edge at {edge * 1e9:.3f} ns")
        capture_fall, previous_fall = falls[-1], falls[-2]
        rises = rise[rise <= capture_fall]
        later = rise[rise > capture_fall]
        if len(rises) == 0 or len(later) == 0:
            raise TimingError(f"no deciding clock edge around the rclk edge at {edge * 1e9:.3f} ns")
        deciding, following = rises[-1], later[0]
        settle = data_edges[(data_edges > deciding) & (data_edges < following)]
        divs = div_edges[div_edges < capture_fall]
        if len(divs) == 0:
            raise TimingError(f"no div edge before the falling clock edge at {capture_fall * 1e9:.3f} ns")
        captures.append({
            "deciding": float(deciding),
            "following": float(following) if following <= steady_until else None,
            "first": float(settle[0]) if len(settle) else None,
            "settle": float(settle[-1]) if len(settle) else None,
            "rclk": float(edge),
            "fall": float(capture_fall),
            "previous_fall": float(previous_fall),
            "div": float(divs[-1]),
        })
    return captures


def margins(captures, settle_min, settle_max, retime_setup, retime_hold, data_setup, data_hold):
    """Margins (s) of every capture. The data flop is judged with the slowest and the fastest settling
    of its slicer over the whole run, because a code moves the clock and not the slicer's delay."""
    rows = []
    for capture in captures:
        rclk = capture["rclk"] - capture["deciding"]
        hold = None
        if capture["following"] is not None:
            hold = capture["following"] - capture["rclk"] + settle_min - data_hold
        rows.append({
            "rclk_delay": rclk,
            "data_setup": rclk - settle_max - data_setup,
            "data_hold": hold,
            "retime_setup": capture["fall"] - capture["div"] - retime_setup,
            "retime_hold": capture["div"] - capture["previous_fall"] - retime_hold,
        })
    return rows


def settle_times(captures):
    """Delays from the deciding edge to the data edge, over the captures whose bit changed."""
    changed = [capture for capture in captures if capture["settle"] is not None]
    if not changed:
        raise TimingError("the slicer output never changed")
    return (min(capture["first"] - capture["deciding"] for capture in changed),
            max(capture["settle"] - capture["deciding"] for capture in changed))


def summary(rows):
    """Worst figures over the rows of one demux and code."""
    figures = {}
    for key in ("data_setup", "data_hold", "retime_setup", "retime_hold"):
        values = [row[key] for row in rows if row[key] is not None]
        if not values:
            raise TimingError(f"no capture at this code gives a {key.replace('_', ' ')} figure")
        figures[key] = min(values)
    figures["rclk_min"] = min(row["rclk_delay"] for row in rows)
    figures["rclk_max"] = max(row["rclk_delay"] for row in rows)
    figures["captures"] = len(rows)
    return figures


def worst(table, key):
    """(value, demux, code) of the smallest figure under key."""
    if not table:
        raise TimingError("no demux figures")
    name, code, figures = min(table, key=lambda entry: entry[2][key])
    return figures[key], name, code


def analyse(t, data, plan, vdd, window, segment_ns=SEGMENT_NS):
    """Per demux and code figures, each slicer's settling range, the inputs at the deciding edges, the
    nearest data crossing to one and the ring period, from the waveforms of the stepped run.

    window maps a rising (True) or falling (False) div edge to the flop's setup and hold in s. The
    retiming flop takes the window of its own div edge, the data flops the worse of the two.
    """
    data_setup = max(setup for setup, _ in window.values())
    data_hold = max(hold for _, hold in window.values())
    level = vdd / 2
    start = clock_char.SETTLE_NS * 1e-9
    length = segment_ns * 1e-9
    windows = [(start + k * length + SKIP_NS * 1e-9, start + (k + 1) * length) for k in range(len(plan))]
    tap = data["v(p0)"] - data["v(p4)"]
    period = clock_char.ring_period(t, tap, windows[0][0], windows[-1][1])
    vin = data["v(vinp)"] - data["v(vinn)"]
    reference = data["v(refp)"] - data["v(refn)"]

    table, inputs, settling, clearance = [], [], {}, []
    for name, demux in DEMUXES.items():
        clock = data[f"v({demux['clock']})"]
        rise, fall = crossings(t, clock, level), crossings(t, clock, level, rising=False)
        edges = {}
        for key, node in (("data", demux["data"]), ("rclk", f"{demux['cell']}.rclk"), ("div", demux["div"])):
            wave = data[f"v({node})"]
            edges[key] = {True: crossings(t, wave, level), False: crossings(t, wave, level, rising=False)}
        changes = np.sort(np.concatenate(list(edges["data"].values())))
        captured = {rising: [capture_timing(rise, fall, changes, edges["rclk"][rising], edges["div"][rising],
                                            begin, end, end) for begin, end in windows]
                    for rising in (True, False)}
        every = [capture for segments_seen in captured.values() for captures in segments_seen for capture in captures]
        settle_min, settle_max = settle_times(every)
        settling[name] = (settle_min, settle_max)
        seen = vin - reference if name == "mon" else vin
        deciding = np.array([capture["deciding"] for capture in every])
        inputs += list(np.abs(sample(t, seen, deciding)))
        zeros = np.sort(np.concatenate([crossings(t, seen, 0.0), crossings(t, seen, 0.0, rising=False)]))
        if len(zeros) == 0:
            raise TimingError("the slicer input never changes sign")
        nearest = np.abs(zeros[np.clip(np.searchsorted(zeros, deciding), 1, len(zeros) - 1)[:, None]
                               - np.array([1, 0])] - deciding[:, None]).min(axis=1)
        clearance.append((float(nearest.min()), name))
        groups = {}
        for rising, segments_seen in captured.items():
            for segment, captures in zip(plan, segments_seen):
                groups.setdefault(code_label(name, segment), []).extend(
                    margins(captures, settle_min, settle_max, *window[rising], data_setup, data_hold))
        for code, rows in groups.items():
            table.append((name, code, summary(rows)))

    return table, settling, inputs, min(clearance), period


def run_window(corner_name):
    """Setup and hold (ps) of the demux flop for a rising (True) and a falling (False) div edge."""
    deck = ROOT / "bench" / "demux_window.spice"
    _, verdict, passed = cellbench.run(deck, corner_name)
    if not passed:
        raise TimingError(verdict)
    log = ROOT / "build" / "bench" / "demux_window" / corner_name / "demux_window.log"
    return {rising: window_limits(rows) for rising, rows in window_rows(log.read_text(errors="replace")).items()}


def code_label(name, segment):
    if name == "mon":
        return f"{segment['mon']}"
    if name in ("d0", "d1"):
        return f"{segment[name] - 4:+d}"
    return "-"


def main():
    arguments = [argument for argument in sys.argv[1:] if argument != "--reuse"]
    reuse = len(arguments) < len(sys.argv) - 1
    if len(arguments) not in (1, 3):
        print(__doc__, file=sys.stderr)
        return 2
    corner_name = arguments[0]
    if corner_name not in STIMULUS_ZERO_NS:
        raise TimingError(f"no stimulus timing for corner {corner_name}")
    band, fine = (int(arguments[1]), int(arguments[2])) if len(arguments) == 3 else DEFAULT_CODES[corner_name]

    window_ps = run_window(corner_name)
    window = {rising: (setup * 1e-12, hold * 1e-12) for rising, (setup, hold) in window_ps.items()}

    work = ROOT / "build" / "demux_timing" / corner_name
    header, netlist, corner = write_inputs(corner_name, work)
    vdd, bias_scale = corner["vdd"], corner["params"]["bias_scale"]
    plan = segments()
    text = build_deck(header, netlist, corner_name, vdd, bias_scale, band, fine, plan)
    record = work / "demux.json"
    if reuse:
        if not record.is_file() or (work / "demux.spice").read_text() != text:
            raise TimingError(f"no earlier run of this deck in {work}")
        cpu = json.loads(record.read_text())["cpu"]
    else:
        record.unlink(missing_ok=True)
        cpu = clock_char.run_deck(text, work, "demux")
        record.write_text(json.dumps({"cpu": cpu}))
    t, data = clock_char.read_run(work, "demux", vectors())

    table, settling, inputs, clearance, period = analyse(t, data, plan, vdd, window)

    made = f"python3 tools/demux_timing.py {corner_name} {band} {fine}"
    lines = [
        f"# demux timing at {corner_name}, schematic, made by: {made}",
        f"# one run of the dco, six selectors, five slicers, five demuxes and both dividers, codes stepped every"
        f" {SEGMENT_NS:g} ns, limit {clock_char.LANE_STEP_PS:g} ps; dco period {period * 1e12:.2f} ps; ngspice"
        f" {cpu:.0f} CPU s",
        f"# slicer input {OFFSET_MV + DATA_MV:.0f} and {DATA_MV - OFFSET_MV:.0f} mV through {SOURCE_OHM:g} ohm;"
        f" {min(inputs) * 1e3:.1f} to {max(inputs) * 1e3:.1f} mV at the deciding edges, the nearest data crossing"
        f" {clearance[0] * 1e12:.0f} ps from one ({clearance[1]})",
        f"# flop window from bench/demux_window.spice: setup {window_ps[True][0]:.0f} ps, hold"
        f" {window_ps[True][1]:.0f} ps for a rising div edge, {window_ps[False][0]:.0f} and {window_ps[False][1]:.0f} ps"
        " for a falling one; the data flops are the same flop and take the worse of each",
        "# times in ps after the deciding (rising) clock edge at vdd/2; margins in ps",
        "# slicer output at the demux input, over the run: "
        + ", ".join(f"{name} {low * 1e12:.0f} to {high * 1e12:.0f}" for name, (low, high) in settling.items()),
        "# demux code  captures  rclk_min rclk_max  data_setup data_hold  retime_setup retime_hold",
    ]
    for name, code, figures in table:
        lines.append(
            f"{name:>4} {code:>4}  {figures['captures']:8d}"
            f"  {figures['rclk_min'] * 1e12:8.1f} {figures['rclk_max'] * 1e12:8.1f}"
            f"  {figures['data_setup'] * 1e12:10.1f} {figures['data_hold'] * 1e12:9.1f}"
            f"  {figures['retime_setup'] * 1e12:12.1f} {figures['retime_hold'] * 1e12:11.1f}")
    passed = True
    for key in ("data_setup", "data_hold", "retime_setup", "retime_hold"):
        value, name, code = worst(table, key)
        lines.append(f"{key}_min_ps = {value * 1e12:.1f} ({name} at code {code})")
        passed = passed and value * 1e12 >= MARGIN_FLOOR_PS
    setup = min(worst(table, "data_setup")[0], worst(table, "retime_setup")[0])
    hold = min(worst(table, "data_hold")[0], worst(table, "retime_hold")[0])
    lines += [f"setup_margin_min_ps = {setup * 1e12:.1f}", f"hold_margin_min_ps = {hold * 1e12:.1f}",
              f"margin_floor_ps = {MARGIN_FLOOR_PS:g}"]

    out = ROOT / "runs" / "phases" / f"demux_{corner_name}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TimingError, clock_char.ClockError, ValueError, OSError) as error:
        print(f"demux timing: {error}", file=sys.stderr)
        sys.exit(1)
