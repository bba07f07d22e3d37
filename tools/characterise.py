#!/usr/bin/env python3
"""Parameters of the real-number model at one corner, measured in ngspice.

Usage: characterise.py CORNER OUTDIR
"""

import concurrent.futures
import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from lane_bench import (BIAS_UA, CHANNELS, MAX_STEP_PS, NOMINAL_UI_PS, TRAN_STEP_PS,  # noqa: E402
                        BenchError, bits_of, deck, front_body)
from signals import prbs7, read_wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
GRID = 64
PULSE_UI = 24
BOOST_CODES = (0, 1, 2, 3)
SLICERS = ("d0", "d1", "e0", "e1", "mon")
# the four data slicers are one cell on equal bias mirror outputs, clocks and demuxes in the lane, and
# gave equal thresholds to the bin wherever all four were searched, so the deck searches d0 for them
DECK_SLICERS = ("d0", "mon")
SAME_AS = {"d0": "d0", "d1": "d0", "e0": "d0", "e1": "d0", "mon": "mon"}
UI = NOMINAL_UI_PS * 1e-12
FRONT_VECTORS = ["v(vinp)", "v(vinn)"]

# front-end stimulus in UIs: a run of -1, one +1 symbol, then a step to +1
FIRST_BIT_NS = 1.0
# the transmitter holds the first bit from the operating point, but on the short channel the ctle
# comes out of zero mode and its boost capacitors take about 9 UI to settle at code 3
LEAD_UI = {"lane": 3, "lane_short": 12}
SETTLE_CHECK_UI = 2
SETTLE_LIMIT = 0.005
STEP_AFTER_UI = PULSE_UI + 3
STEP_WINDOW_UI = {"lane": 14, "lane_short": 8}
ZERO_PRBS_UI = 12
ONSET_FRACTION = 0.01
COARSE_ONSET_FRACTION = 0.1
MIN_PULSE_PEAK = 0.01

# slicer threshold searches: each slicer's window is centred on its expected threshold
SEARCH_HALF_WIDTH_V = 0.06
HALVINGS = 8
EXPECTED_TRIM_GAIN_V = 1.4e-3
EXPECTED_LADDER_V = {0: -0.19, 8: 0.0, 15: 0.155}
CLOCK_RISE_NS = 0.1
# the monitor's trim gain reads 12% low on the first evaluation from the precharged state, while
# the ladder settles against its kickback, so every search reads the second one
DECIDE_AT_NS = 3.05
# the slicer deck holds no oscillator, so its limit need not be the lane's; at 40 ps the monitor
# at ff gave bursts of wrong decisions that follow where the steps fall
SLICER_STEP_PS = 20
DECISION_RUN_NS = 3.08
# (data slicers' trim, monitor's trim, monitor's level) of each search
SLICER_CASES = ((0, 0, 8), (-64, 63, 8), (63, 0, 0), (32, 0, 15))
PROBE_DROP_V = 0.3
LATCH_DROP_V = 0.45
NOISE_FROM_HZ = 1e3

KEYS = (
    ["vdd", "ui_s"]
    + [f"pulse_{channel}_{code}" for channel in ("long", "short") for code in BOOST_CODES]
    + ["pulse_delay_long", "pulse_delay_short"]
    + [f"offset_{channel}_{code}" for channel in ("long", "short") for code in BOOST_CODES]
    + [f"swing_{channel}_{code}" for channel in ("long", "short") for code in BOOST_CODES]
    + ["slicer_offset", "trim_gain", "noise_rms", "ladder",
       "dco_freq", "dco_pull", "dco_jitter_ps", "phase_data", "phase_mon", "phase_edge", "clock_skew_ps",
       "zero_residual", "clock_high", "demux_retime", "demux_cq", "div_delay", "rank_delay", "rank_window"]
)
FIXED_COUNTS = {
    "vdd": 1, "ui_s": 1, "pulse_delay_long": 1, "pulse_delay_short": 1,
    "slicer_offset": 5, "trim_gain": 5, "noise_rms": len(BOOST_CODES), "ladder": 16,
    "dco_freq": 16 * 256, "dco_pull": 7, "dco_jitter_ps": 1, "phase_data": 8, "phase_mon": 16, "phase_edge": 1,
    "clock_skew_ps": len(SLICERS), "zero_residual": 1,
    "clock_high": 5, "demux_retime": 5, "demux_cq": 20, "div_delay": 4, "rank_delay": 1, "rank_window": 2,
}
FIXED_COUNTS.update({f"{kind}_{channel}_{code}": 1 for kind in ("offset", "swing")
                     for channel in ("long", "short") for code in BOOST_CODES})
CLOCK_KEYS = ("ui_s", "dco_freq", "dco_pull", "dco_jitter_ps", "phase_data", "phase_mon", "phase_edge",
              "clock_skew_ps", "clock_high", "demux_retime", "demux_cq", "div_delay", "rank_delay")


class CharacteriseError(BenchError):
    pass


# model.par

def check_parameters(params):
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise CharacteriseError(f"missing keys: {' '.join(missing)}")
    unknown = [key for key in params if key not in KEYS]
    if unknown:
        raise CharacteriseError(f"unknown keys: {' '.join(unknown)}")
    checked = {}
    pulse_length = None
    for key in KEYS:
        values = np.atleast_1d(np.asarray(params[key], dtype=float))
        if values.ndim != 1:
            raise CharacteriseError(f"{key} is not a flat list")
        if not np.all(np.isfinite(values)):
            raise CharacteriseError(f"{key} holds a value that is not finite")
        if key.startswith("pulse_") and not key.startswith("pulse_delay"):
            if values.size == 0 or values.size % GRID:
                raise CharacteriseError(f"{key} has {values.size} values, not a whole number of UIs of {GRID}")
            if pulse_length is None:
                pulse_length = values.size
            elif values.size != pulse_length:
                raise CharacteriseError(f"{key} has {values.size} values, the first pulse has {pulse_length}")
        elif values.size != FIXED_COUNTS[key]:
            raise CharacteriseError(f"{key} has {values.size} values, expected {FIXED_COUNTS[key]}")
        checked[key] = values
    for key in ("ui_s", "trim_gain", "noise_rms", "dco_freq", "dco_jitter_ps", "clock_high", "demux_retime",
                "demux_cq", "rank_delay") + tuple(key for key in KEYS if key.startswith("swing_")):
        if np.any(checked[key] <= 0):
            raise CharacteriseError(f"{key} holds a value that is not positive")
    if np.any(np.abs(checked["clock_skew_ps"]) * 1e-12 >= checked["ui_s"][0] / 4):
        raise CharacteriseError("a clock skew is a quarter UI or more")
    if np.any(np.diff(checked["ladder"]) <= 0):
        raise CharacteriseError("the ladder levels do not rise with the level code")
    return checked


def write_par(path, params, comments=()):
    checked = check_parameters(params)
    lines = [f"# {line}" for line in comments]
    for key in KEYS:
        values = checked[key]
        lines.append(f"{key} {values.size} " + " ".join(f"{value:.9g}" for value in values))
    path = pathlib.Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_par(path):
    path = pathlib.Path(path)
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) < 2:
            raise CharacteriseError(f"{path}:{number}: no count after {fields[0]}")
        key = fields[0]
        if key in params:
            raise CharacteriseError(f"{path}:{number}: {key} appears twice")
        try:
            count = int(fields[1])
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: {key} holds a field that is not a number") from None
        if count != len(values):
            raise CharacteriseError(f"{path}:{number}: {key} says {count} values and has {len(values)}")
        params[key] = values
    return check_parameters(params)


# pulse responses

def front_schedule(channel):
    """Bits of the front-end run, the index of the +1 symbol, and how many leading bits are sent in zero mode."""
    zero_ui = ZERO_PRBS_UI if channel == "lane_short" else 0
    bits = prbs7(zero_ui) + [0] * LEAD_UI[channel] + [1] + [0] * (STEP_AFTER_UI - 1) + [1] * STEP_WINDOW_UI[channel]
    return bits, zero_ui + LEAD_UI[channel], zero_ui


def front_deck(channel, header, netlist, vdd, bias_scale):
    """The lane's front end behind the bench transmitter and a channel, one transient a boost code."""
    bits, _, zero_ui = front_schedule(channel)
    codes = {"boost": BOOST_CODES[0], "band": 0, "fine": 0, "data_phase": 0, "trim": {name: 0 for name in SLICERS}}
    body = front_body(codes, vdd, bias_scale, (UI, FIRST_BIT_NS * 1e-9, bits))
    if zero_ui:
        off = FIRST_BIT_NS + zero_ui * UI * 1e9
        body = [f"vzero zero 0 pwl(0 {vdd} {off:.4f}n {vdd} {off + 0.06:.4f}n 0)" if line.startswith("vzero ")
                else line for line in body]
    stop_ns = FIRST_BIT_NS + len(bits) * UI * 1e9
    title = f"{channel} front end at boost codes {BOOST_CODES[0]} to {BOOST_CODES[-1]}, one symbol and a step"
    text = deck(title, header, netlist, CHANNELS[channel], body, round(stop_ns, 3), FRONT_VECTORS, "front.txt")

    # the codes run one after another in the same ngspice process, so the kit expands once
    lines = text.splitlines()
    tran = [line for line in lines if line.startswith("tran ")]
    if len(tran) != 1 or lines.count(".control") != 1:
        raise CharacteriseError("the lane's deck has no single transient to repeat")
    control = lines[lines.index(".control"):lines.index(tran[0])]
    for code in BOOST_CODES:
        for position, bit in enumerate(bits_of(code, 2)):
            control.append(f"alter vboost{1 - position} dc={vdd if bit else 0}")
        control += [tran[0], f"linearize {' '.join(FRONT_VECTORS)}",
                    f"wrdata front_{code}.txt {' '.join(FRONT_VECTORS)}", "destroy all"]
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines[:lines.index(".control")] + control) + "\n"


def pulse_response(t, v, launch, ui, length_ui, delay_ui=0):
    """Half the output's change from its level just before launch + delay, on a 1/64 UI grid from there."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start = launch + delay_ui * ui
    before = (t >= start - 0.5 * ui) & (t <= start)
    if before.sum() < 2:
        raise CharacteriseError("too few samples before the symbol")
    if start + length_ui * ui > t[-1] + 1e-15:
        raise CharacteriseError(f"the run ends before {length_ui} UI after the symbol")
    grid = start + np.arange(length_ui * GRID) * ui / GRID
    baseline = float(np.mean(v[before]))
    return (np.interp(grid, t, v) - baseline) / 2, baseline


def onset_ui(pulse, fraction):
    """Whole UIs before the pulse first reaches a fraction of its peak."""
    pulse = np.asarray(pulse, dtype=float)
    peak = pulse.max()
    if peak < MIN_PULSE_PEAK:
        raise CharacteriseError(f"the pulse peaks at {peak * 1e3:.2f} mV, below {MIN_PULSE_PEAK * 1e3:.0f} mV"
                                " (dead front end or inverted polarity)")
    if abs(pulse.min()) > peak:
        raise CharacteriseError("the pulse is larger negative than positive (inverted polarity)")
    return int(np.argmax(np.abs(pulse) > fraction * peak)) // GRID


def bulk_delay_ui(t, v, launch, ui, window_ui):
    """Bulk delay in whole UIs: a coarse onset, then the fine one against the level just before it."""
    coarse, _ = pulse_response(t, v, launch, ui, window_ui)
    delay = onset_ui(coarse, COARSE_ONSET_FRACTION)
    while delay > 0:
        fine, _ = pulse_response(t, v, launch, ui, window_ui, delay - 1)
        if onset_ui(fine, ONSET_FRACTION) >= 1:
            break
        delay -= 1
    return delay


def front_results(waveforms, channel):
    """Pulses, swings and, in zero mode, the residual of each boost code from its (t, differential output)."""
    _, pulse_bit, zero_ui = front_schedule(channel)
    t0 = FIRST_BIT_NS * 1e-9
    launch = t0 + pulse_bit * UI
    # the step's response arrives a bulk delay after its launch, as the pulse's does
    window_ui = STEP_AFTER_UI - 1
    if PULSE_UI > window_ui:
        raise CharacteriseError(f"{PULSE_UI} UI of pulse do not fit before the step")
    delay = min(bulk_delay_ui(t, diff, launch, UI, window_ui) for t, diff in waveforms.values())
    zero_off = t0 + zero_ui * UI
    results = {"delay_ui": delay, "codes": {}}
    for code, (t, diff) in waveforms.items():
        full, baseline = pulse_response(t, diff, launch, UI, window_ui, delay)
        pulse = full[:PULSE_UI * GRID]
        _, earlier = pulse_response(t, diff, launch, UI, 1, delay - SETTLE_CHECK_UI)
        if abs(earlier - baseline) > SETTLE_LIMIT * 2 * pulse.max():
            raise CharacteriseError(f"boost code {code}: the -1 level moved by {(baseline - earlier) * 1e3:.2f} mV"
                                    f" in the {SETTLE_CHECK_UI} UI before the symbol arrived")
        normal = t >= zero_off + 2 * UI if zero_ui else t >= 0
        entry = {
            "pulse": pulse,
            "peak": float(pulse.max()),
            "tail": float(np.max(np.abs(full[PULSE_UI * GRID:]))) if full.size > pulse.size else 0.0,
            "baseline": baseline,
            "swing": float(np.max(np.abs(diff[normal]))),
            "sum_check": baseline + float(np.sum(pulse)) / GRID,
        }
        if zero_ui:
            zero = t < zero_off
            entry["zero_residual"] = float(np.max(np.abs(diff[zero])))
            # the isolated inputs carry no current, so the operating point in zero mode is the
            # output with no symbol whatever the transmitter holds
            entry["no_symbol"] = float(np.mean(diff[t <= t0]))
        results["codes"][code] = entry
    return results


def worst_zero_residual(short_front):
    return max(entry["zero_residual"] for entry in short_front["codes"].values())


# slicer thresholds, ladder and noise

def subckt_with_ports(netlist_text, name, new_name, ports):
    """A copy of one subcircuit with internal nodes brought out as extra ports."""
    lines = netlist_text.splitlines()
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            start = index
            break
    if start is None:
        raise CharacteriseError(f"the netlist has no subcircuit {name}")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    close = end
    while close < len(lines) and not lines[close].lower().startswith(".ends"):
        close += 1
    if close == len(lines):
        raise CharacteriseError(f"subcircuit {name} has no .ends")
    header = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:end]]).split()
    header[1] = new_name
    return "\n".join([" ".join(header + list(ports))] + lines[end:close] + [".ends"]) + "\n"


def trim_levels(code, vdd):
    if not -64 <= code <= 63:
        raise CharacteriseError(f"trim code {code} is outside -64 to 63")
    unsigned = code & 0x7F
    return [vdd if (unsigned >> bit) & 1 else 0.0 for bit in range(7)]


def slicer_cases():
    """Trim code of every slicer and the monitor's level, for each threshold search."""
    cases = []
    for data_trim, mon_trim, level in SLICER_CASES:
        cases.append({"trim": {"d0": data_trim, "mon": mon_trim}, "level": level})
    return cases


def search_window(case, name):
    """Bisection window (low, high) of one slicer in one search, about its expected threshold."""
    centre = EXPECTED_TRIM_GAIN_V * case["trim"][name]
    if name == "mon":
        centre += EXPECTED_LADDER_V[case["level"]]
    return centre - SEARCH_HALF_WIDTH_V, centre + SEARCH_HALF_WIDTH_V


def demux_loads(vdd, pairs, clock_source):
    """A demux on each of the given (output, clock) nodes, all retimed by one div2 on its own clock."""
    lines = [
        f"vckdiv sckdiv 0 {clock_source}",
        "rckdiv sckdiv ckdiv 100",
        # the divider starts from reset, between the first two clock edges
        f"vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)",
        "xdiv ckdiv rst div divb divh vdd 0 div2",
    ]
    for output, clock in pairs:
        lines.append(f"xq{output} {output} {clock} div {output}_q0 {output}_q1 vdd 0 demux")
    return lines


def slicer_deck(header, netlist, vdd, bias_scale, step_ps=SLICER_STEP_PS):
    vcm = vdd - 0.45
    clock_source = f"pulse(0 {vdd} {CLOCK_RISE_NS}n 60p 60p 0.94n 2n)"
    lines = [
        "* slicer thresholds by bisection and ladder levels",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"ibias_in ibias_in 0 {BIAS_UA * bias_scale}u",
        f"vbias_en bias_en 0 {vdd}",
        "xbias ibias_in ib6 ib5 ib4 ib3 ib2 ib1 ib0 bias_en vdd 0 bias",
        # the ctle, dco and d1 to e1 mirror outputs have no cell here
        *[f"rib{index} ib{index} 0 10k" for index in range(6) if index != 2],
    ]
    # each slicer has its own clock buffer in the lane, and one shared source moved the
    # thresholds at the trim code ends by 6 to 9%
    for index in range(len(DECK_SLICERS)):
        lines += [f"vck{index} sck{index} 0 {clock_source}",
                  f"rck{index} sck{index} clk{index} 100"]
    for bit in range(4):
        lines.append(f"vl{bit} lv{bit} 0 {vdd if (8 >> bit) & 1 else 0}")
    lines.append("xlad refp refn lv3 lv2 lv1 lv0 vdd vdd 0 ladder")
    for index, name in enumerate(DECK_SLICERS):
        trims = " ".join(f"t{index}_{bit}" for bit in reversed(range(7)))
        lines += [
            f"vp{index} sp{index} 0 {vcm}",
            f"vn{index} sn{index} 0 {vcm}",
            f"rp{index} sp{index} in{index}p 50",
            f"rn{index} sn{index} in{index}n 50",
            *[f"vt{index}{bit} t{index}_{bit} 0 0" for bit in range(7)],
        ]
        if name == "mon":
            lines.append(f"x{index} in{index}p in{index}n refp refn clk{index} vdd o{index}p o{index}n {trims} ib6 vdd 0 mon_slicer")
        else:
            lines.append(f"x{index} in{index}p in{index}n clk{index} o{index}p o{index}n {trims} ib2 vdd 0 slicer")
    # outp drives its demux as in the lane, where outn drives nothing
    lines += demux_loads(vdd, [(f"o{index}p", f"clk{index}") for index in range(len(DECK_SLICERS))], clock_source)

    half = vdd / 2
    control = [
        # klu suits the transients and operating points here, never the noise deck
        ".option klu",
        ".control",
        "set num_threads=1",
        "option numdgt=7",
        # every tran starts from an operating point with metastable latches, which plain newton
        # iteration rarely finds, so go straight to gmin stepping
        "option noopiter",
        "save " + " ".join(f"v(o{index}p)" for index in range(len(DECK_SLICERS))),
    ]
    for case_index, case in enumerate(slicer_cases()):
        for index, name in enumerate(DECK_SLICERS):
            for bit, level in enumerate(trim_levels(case["trim"][name], vdd)):
                control.append(f"alter vt{index}{bit} dc = {level}")
        for bit in range(4):
            control.append(f"alter vl{bit} dc = {vdd if (case['level'] >> bit) & 1 else 0}")
        for index, name in enumerate(DECK_SLICERS):
            low, high = search_window(case, name)
            control += [f"let low{index} = {low:.6g}", f"let high{index} = {high:.6g}"]
        control += ["let step = 0", f"while step < {HALVINGS}"]
        for index in range(len(DECK_SLICERS)):
            control += [
                f"  let mid{index} = (low{index} + high{index}) / 2",
                f"  let vin = {vcm} + mid{index} / 2",
                f"  alter vp{index} dc = $&vin",
                f"  let vin = {vcm} - mid{index} / 2",
                f"  alter vn{index} dc = $&vin",
            ]
        control.append(f"  tran {min(TRAN_STEP_PS, step_ps)}p {DECISION_RUN_NS}n 0 {step_ps}p")
        for index in range(len(DECK_SLICERS)):
            control += [
                f"  meas tran vout{index} find v(o{index}p) at={DECIDE_AT_NS}n",
                f"  let decision = vout{index} gt {half}",
                f"  set one{index} = $&decision",
            ]
        # vectors made after tran belong to its plot, so decisions leave it as variables
        control += ["  setplot const", "  destroy all"]
        for index in range(len(DECK_SLICERS)):
            control += [
                f"  echo bisect {case_index} {index} $&step $&mid{index} $one{index}",
                f"  if $one{index} > 0",
                f"    let high{index} = mid{index}",
                "  else",
                f"    let low{index} = mid{index}",
                "  end",
            ]
        control += ["  let step = step + 1", "end"]

    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def noise_lines(output, source, stop, label):
    """Control lines of one .noise run from NOISE_FROM_HZ to stop, echoing its input-referred total as label."""
    return [
        f"noise {output} {source} dec 10 {NOISE_FROM_HZ:g} {stop}",
        "setplot noise2",
        f"echo result {label} $&inoise_total",
        "destroy all",
    ]


def noise_deck(header, netlist, vdd, bias_scale, probe_path):
    """Integration time of a data slicer, then .noise of the front end and a slicer copy held in its
    integrating state, referred to the slicer's input, at every boost code."""
    half = vdd / 2
    zeros = " ".join("0" for _ in range(7))
    common = round(2.0 * vdd / 3.0, 4)
    clock_source = f"pulse(0 {vdd} {CLOCK_RISE_NS}n 60p 60p 0.94n 2n)"
    lines = [
        "* front end and slicer noise at the slicer input, and the slicer's integration time",
        f".include {header}",
        f".include {netlist}",
        f".include {probe_path}",
        f".include {ROOT / 'bench' / 'tx.spice'}",
        f"vdd vdd 0 {vdd}",
        f"ibias_in ibias_in 0 {BIAS_UA * bias_scale}u",
        f"vbias_en bias_en 0 {vdd}",
        "xbias ibias_in ib6 ib5 ib4 ib3 ib2 ib1 ib0 bias_en vdd 0 bias",
        "rib1 ib1 0 10k",

        # the transmitter idles at its common mode behind its legs and pads
        f"vdrvp drvp 0 {common}",
        f"vdrvn drvn 0 {common}",
        "xtx drvp drvn padp padn tx_bench",
        "xterm padp padn vcm vdd 0 rx_term",
        "vboost1 boost1 0 0",
        "vboost0 boost0 0 0",
        "vzero zero 0 0",
        "xctle padp padn vcm vinp vinn boost1 boost0 zero ib0 vdd 0 ctle",

        # d0's place: the probe behind the source that the noise is referred to, its tail on and its
        # pair's drains held part way down, as while it integrates
        "vinj vinp zinp dc 0 ac 1",
        f"vzck zclk 0 {vdd}",
        f"xz zinp vinn zclk zop zon {zeros} ib2 vdd 0 zxp zxn slicer_probe",
        f"vzhold zhold 0 {vdd - PROBE_DROP_V}",
        "vzsp zhold zxp 0",
        "vzsn zhold zxn 0",
        "hzp zcp 0 vzsp 1k",
        "hzn zcn 0 vzsn 1k",
        "rzcp zcp 0 1meg",
        "rzcn zcn 0 1meg",

        # d1 clocked for its integration time, e0, e1 and the gated monitor as loads
        f"vck sck 0 {clock_source}",
        "rck sck clk 100",
        f"xsd1 vinp vinn clk sd1p sd1n {zeros} ib3 vdd 0 slicer",
        f"xse0 vinp vinn 0 se0p se0n {zeros} ib4 vdd 0 slicer",
        f"xse1 vinp vinn 0 se1p se1n {zeros} ib5 vdd 0 slicer",
        f"vl3 lv3 0 {vdd}",
        "xlad refp refn lv3 0 0 0 0 vdd 0 ladder",
        f"xsmon vinp vinn refp refn 0 0 smp smn {zeros} ib6 vdd 0 mon_slicer",
        *demux_loads(vdd, [("sd1p", "clk"), ("zop", "zclk")], clock_source),
        ".control",
        "set num_threads=1",
        "option numdgt=7",
        f"tran {TRAN_STEP_PS}p {DECISION_RUN_NS}n 0 {MAX_STEP_PS}p",
        "let latch = (v(xsd1.sp) + v(xsd1.sn)) / 2",
        f"meas tran tclock when v(clk)={half} rise=1",
        f"meas tran tlatch when latch={vdd - LATCH_DROP_V} fall=1",
        "let tint = tlatch - tclock",
        "let fnoise = 1 / (2 * tint)",
        "echo result integration_time $&tint",
        "set fnoise = $&fnoise",
        "echo result noise_to_hz $fnoise",
        "setplot const",
        "destroy all",
    ]
    for code in BOOST_CODES:
        lines += [f"alter vboost{1 - position} dc = {vdd if bit else 0}" for position, bit in enumerate(bits_of(code, 2))]
        lines += noise_lines("v(zcp, zcn)", "vinj", "$fnoise", f"noise_rms_{code}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ladder_deck(header, netlist, vdd):
    """The ladder's 16 levels by operating point; the monitor's reference pair draws no current at dc,
    so the ladder alone gives the levels it holds in the lane."""
    lines = [
        "* ladder levels",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        *[f"vl{bit} lv{bit} 0 0" for bit in range(4)],
        "xlad refp refn lv3 lv2 lv1 lv0 vdd vdd 0 ladder",
        ".control",
        "set num_threads=1",
        "option numdgt=7",
    ]
    for level in range(16):
        lines += [f"alter vl{bit} dc = {vdd if (level >> bit) & 1 else 0}" for bit in range(4)]
        lines += ["op", "let diff = v(refp) - v(refn)", f"echo ladder {level} $&diff", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# first rank: setup and hold of its flip-flops behind the clock tree, by bisection on four of them
RANK_FIRST_NS = 0.3
RANK_PERIOD_NS = 1.6
RANK_STOP_NS = 3.9
RANK_STEP_PS = 10
RANK_HALVINGS = 6
RANK_EARLY_NS = 1.65
RANK_PUSHOUT = 1.1
RANK_GLITCH = 0.1
RANK_HOLD_WATCH_NS = 0.8
# (pin, check, data edge, search window in s after the leaf edge for hold and before it for setup)
RANK_SEARCHES = (
    ("d0q0", "setup", "rise", (-0.1e-9, 0.3e-9)),
    ("d0q1", "setup", "fall", (-0.1e-9, 0.3e-9)),
    ("d1q0", "hold", "rise", (-0.25e-9, 0.15e-9)),
    ("d1q1", "hold", "fall", (-0.25e-9, 0.15e-9)),
)
RANK_REFERENCES = (("e0q0", "rise"), ("e0q1", "fall"))


def rank_deck(header, netlist, vdd, kit):
    """Setup and hold of the first rank's flip-flops at their clock leaf.

    Setup is the latest data edge before the leaf's rising edge that the flop takes with its clock to q
    within 10% of that of an early edge. Hold is the earliest data edge after it that leaves the output
    within 10% of vdd of its old level.
    """
    import clock_char

    half = vdd / 2
    period = RANK_PERIOD_NS * 1e-9
    second = (RANK_FIRST_NS + RANK_PERIOD_NS) * 1e-9
    lines = [
        "* setup and hold of the first rank",
        f".include {header}",
        f".include {netlist}",
        *kit,
        *clock_char.first_rank_lines(vdd, "clk250")[:2],
        # the rank takes the falling edge of clk250
        f"vck sck 0 pulse({vdd} 0 {RANK_FIRST_NS}n 80p 80p {RANK_PERIOD_NS / 2 - 0.08:.3f}n {RANK_PERIOD_NS}n)",
        "rck sck clk250 100",
    ]
    edges = {pin: edge for pin, _, edge, _ in RANK_SEARCHES}
    edges.update(dict(RANK_REFERENCES))
    for pin in clock_char.RANK_OUTPUTS:
        edge = edges.get(pin)
        if edge is None:
            lines.append(f"vd_{pin} s_{pin} 0 0")
        else:
            low, high = (0, vdd) if edge == "rise" else (vdd, 0)
            lines.append(f"vd_{pin} s_{pin} 0 pulse({low} {high} {RANK_EARLY_NS}n 60p 60p 20n 40n)")
        lines.append(f"rd_{pin} s_{pin} {pin} 500")
    outputs = " ".join(clock_char.RANK_OUTPUTS)
    captured = " ".join(f"r_{name}" for name in clock_char.RANK_OUTPUTS)
    lines.append(f"xrank {outputs} clk250 {captured} clk_leaf vdd_rank 0 first_rank")

    tran = f"tran {RANK_STEP_PS}p {RANK_STOP_NS}n 0 {RANK_STEP_PS}p"
    control = [
        ".control",
        "set num_threads=1",
        "option numdgt=7",
        "save v(clk_leaf) " + " ".join(f"v({pin}) v(r_{pin})" for pin in clock_char.RANK_OUTPUTS),
        tran,
        f"meas tran tleaf when v(clk_leaf)={half} rise=1 from={second * 1e9:.3f}n",
    ]
    for pin, edge in RANK_REFERENCES:
        control.append(f"meas tran tq_{pin} when v(r_{pin})={half} {edge}=1 from={second * 1e9:.3f}n")
    control += ["set leaf = $&tleaf"]
    for pin, edge in RANK_REFERENCES:
        control += [f"let cq_{edge} = tq_{pin} - tleaf", f"set cq_{edge} = $&cq_{edge}"]
    control += ["echo rank leaf $leaf", "echo rank cq_rise $cq_rise", "echo rank cq_fall $cq_fall",
                "setplot const", "destroy all"]
    for index, (_, _, _, (low, high)) in enumerate(RANK_SEARCHES):
        control += [f"let low{index} = {low:.6g}", f"let high{index} = {high:.6g}"]
    control += ["let step = 0", f"while step < {RANK_HALVINGS}"]
    for index, (pin, check, edge, _) in enumerate(RANK_SEARCHES):
        low, high = (0, vdd) if edge == "rise" else (vdd, 0)
        sign = "-" if check == "setup" else "+"
        control += [
            f"  let mid{index} = (low{index} + high{index}) / 2",
            # the source's ramp is centred on the wanted instant
            f"  let td = $leaf {sign} mid{index} - 30p",
            f"  alter @vd_{pin}[pulse] = [ {low} {high} $&td 60p 60p 20n 40n ]",
        ]
    control.append(f"  {tran}")
    for index, (pin, check, edge, _) in enumerate(RANK_SEARCHES):
        if check == "setup":
            control += [
                f"  let at = $leaf + {RANK_PUSHOUT} * $cq_{edge}",
                f"  meas tran vq{index} find v(r_{pin}) at=$&at",
                f"  let ok = vq{index} {'gt' if edge == 'rise' else 'lt'} {half}",
            ]
        else:
            control += [
                f"  let until = $leaf + {RANK_HOLD_WATCH_NS}n",
                f"  meas tran vq{index} {'max' if edge == 'rise' else 'min'} v(r_{pin}) from=$leaf to=$&until",
                f"  let ok = vq{index} {'lt' if edge == 'rise' else 'gt'} "
                f"{RANK_GLITCH * vdd if edge == 'rise' else (1 - RANK_GLITCH) * vdd:.4g}",
            ]
        control += [f"  meas tran td{index} when v({pin})={half} cross=1", f"  let offset = td{index} - $leaf",
                    f"  set ok{index} = $&ok", f"  set offset{index} = $&offset"]
    control += ["  setplot const", "  destroy all"]
    for index in range(len(RANK_SEARCHES)):
        control += [
            f"  echo bisect rank {index} $&step $&mid{index} $ok{index} $offset{index}",
            f"  if $ok{index} > 0",
            f"    let high{index} = mid{index}",
            "  else",
            f"    let low{index} = mid{index}",
            "  end",
        ]
    control += ["  let step = step + 1", "end", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def rank_results(text):
    """Setup and hold (s) of the first rank and its clock to q, from the rank deck's log.

    Each search's boundary is the data pin's crossing midway between its last passing and last failing
    trial, counted before the leaf edge for setup and after it for hold; the worse edge of each is kept.
    """
    values = {}
    records = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["bisect"] and fields[:1] != ["rank"]:
            continue
        if fields[0] == "rank":
            if len(fields) != 3 or not re.fullmatch(NUMBER, fields[2]):
                raise CharacteriseError(f"garbled rank line: {line!r}")
            values[fields[1]] = float(fields[2])
            continue
        if len(fields) != 7 or fields[1] != "rank" or not all(re.fullmatch(NUMBER, f) for f in fields[2:]):
            continue
        index, step = int(float(fields[2])), int(float(fields[3]))
        records.setdefault(index, []).append((step, float(fields[4]), int(float(fields[5])), float(fields[6])))
    for name in ("leaf", "cq_rise", "cq_fall"):
        if name not in values:
            raise CharacteriseError(f"the rank deck printed no {name}")
    for name in ("cq_rise", "cq_fall"):
        if not 0 < values[name] < 1e-9:
            raise CharacteriseError(f"the first rank's {name} is {values[name] * 1e12:.1f} ps")
    limits = {"setup": [], "hold": []}
    for index, (pin, check, edge, (low, high)) in enumerate(RANK_SEARCHES):
        trials = sorted(records.get(index, []))
        if [trial[0] for trial in trials] != list(range(RANK_HALVINGS)):
            raise CharacteriseError(f"rank {check} search on {pin}: steps {[trial[0] for trial in trials]}")
        replay_bisection([(step, mid, ok) for step, mid, ok, _ in trials], low, high, RANK_HALVINGS)
        passing = [offset for _, _, ok, offset in trials if ok]
        failing = [offset for _, _, ok, offset in trials if not ok]
        if not passing or not failing:
            raise CharacteriseError(f"rank {check} search on {pin} never {'failed' if passing else 'passed'}")
        # the last trial of each kind is the nearest to the boundary
        boundary = (passing[-1] + failing[-1]) / 2
        limits[check].append(-boundary if check == "setup" else boundary)
    return {"rank_window": [max(limits["setup"]), max(limits["hold"])],
            "rank_setup_each": limits["setup"], "rank_hold_each": limits["hold"],
            "rank_cq": [values["cq_rise"], values["cq_fall"]]}


def replay_bisection(records, low, high, steps):
    """Threshold from logged (step, mid, decision) records; a decision of 1 puts the threshold below mid."""
    start_low, start_high = low, high
    records = sorted(records)
    if [record[0] for record in records] != list(range(steps)):
        raise CharacteriseError(f"bisection steps {[record[0] for record in records]}, expected 0 to {steps - 1}")
    # the deck prints each midpoint to six or seven significant digits
    tolerance = 2e-6
    for step, mid, one in records:
        if abs(mid - (low + high) / 2) > tolerance:
            raise CharacteriseError(f"step {step} tried {mid:.6g} V, the interval was {low:.6g} to {high:.6g} V")
        if one not in (0, 1):
            raise CharacteriseError(f"step {step} has decision {one}")
        if one:
            high = mid
        else:
            low = mid
    if low == start_low or high == start_high:
        raise CharacteriseError(f"the threshold is outside {start_low:.3g} to {start_high:.3g} V")
    return (low + high) / 2


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_slicer_log(text):
    """Bisection records, ladder levels and results printed by the slicer deck."""
    bisections = {}
    ladder = {}
    results = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "bisect":
            if len(fields) != 6 or not all(re.fullmatch(NUMBER, field) for field in fields[1:]):
                raise CharacteriseError(f"garbled bisection line: {line!r}")
            case, slicer, step = (int(float(field)) for field in fields[1:4])
            record = (step, float(fields[4]), int(float(fields[5])))
            bisections.setdefault((case, slicer), []).append(record)
        elif fields[0] == "ladder":
            if len(fields) != 3 or not re.fullmatch(NUMBER, fields[2]):
                raise CharacteriseError(f"garbled ladder line: {line!r}")
            ladder[int(fields[1])] = float(fields[2])
        elif fields[0] == "result":
            if len(fields) != 3 or not re.fullmatch(NUMBER, fields[2]):
                raise CharacteriseError(f"garbled result line: {line!r}")
            results[fields[1]] = float(fields[2])
    return bisections, ladder, results


def noise_results(text):
    """Integration time, noise bandwidth and the rms noise at the slicer input of each boost code."""
    if re.search(r"using klu", text, re.IGNORECASE):
        raise CharacteriseError("the noise deck ran under KLU, which gives wrong .noise results")
    _, _, results = parse_slicer_log(text)
    names = ["integration_time", "noise_to_hz"] + [f"noise_rms_{code}" for code in BOOST_CODES]
    for name in names:
        if name not in results:
            raise CharacteriseError(f"the noise deck printed no {name}")
    if not 10e-12 < results["integration_time"] < 1e-9:
        raise CharacteriseError(f"the slicer integrates for {results['integration_time'] * 1e12:.3g} ps")
    noise = [results[f"noise_rms_{code}"] for code in BOOST_CODES]
    for code, value in zip(BOOST_CODES, noise):
        if not 0 < value < 0.02:
            raise CharacteriseError(f"boost code {code}: noise of {value * 1e3:.3g} mV rms at the slicer input")
    return {"integration_time": results["integration_time"], "noise_to_hz": results["noise_to_hz"],
            "noise_rms": noise}


def slicer_results(text):
    bisections, ladder, _ = parse_slicer_log(text)
    cases = slicer_cases()
    thresholds = {}
    for case_index in range(len(cases)):
        for slicer, name in enumerate(DECK_SLICERS):
            records = bisections.get((case_index, slicer))
            if not records:
                raise CharacteriseError(f"no bisection of slicer {name} in case {case_index}")
            try:
                low, high = search_window(cases[case_index], name)
                thresholds[case_index, slicer] = replay_bisection(records, low, high, HALVINGS)
            except CharacteriseError as error:
                raise CharacteriseError(f"slicer {name}, case {case_index}: {error}") from None
    if sorted(ladder) != list(range(16)):
        raise CharacteriseError(f"ladder levels {sorted(ladder)}, expected 0 to 15")

    offset, gain = {}, {}
    for slicer, name in enumerate(DECK_SLICERS):
        points = [(case["trim"][name], thresholds[index, slicer]) for index, case in enumerate(cases)
                  if name != "mon" or case["level"] == 8]
        offset[name] = thresholds[[index for index, case in enumerate(cases)
                                   if case["trim"][name] == 0 and (name != "mon" or case["level"] == 8)][0], slicer]
        gain[name] = trim_gain(*zip(*points))
    offsets = [offset[SAME_AS[name]] for name in SLICERS]
    gains = [gain[SAME_AS[name]] for name in SLICERS]
    levels = np.array([ladder[level] for level in range(16)])
    mon = DECK_SLICERS.index("mon")
    by_level = {case["level"]: index for index, case in enumerate(cases) if case["trim"]["mon"] == 0}
    mon_offset = thresholds[by_level[8], mon]

    # each half of the ladder gets its own gain, because at ff the monitor follows the upper
    # levels less closely than the lower ones
    gains_by_half = []
    for end in (0, 15):
        gain = (thresholds[by_level[end], mon] - mon_offset) / levels[end]
        if not 0.5 < gain < 1.5:
            raise CharacteriseError(f"the monitor follows ladder level {end} with a gain of {gain:.3f}")
        gains_by_half.append(gain)
    scaled = np.where(np.arange(16) < 8, gains_by_half[0], gains_by_half[1]) * levels
    return {
        "slicer_offset": offsets,
        "trim_gain": gains,
        "ladder_dc": levels.tolist(),
        "ladder": scaled.tolist(),
        "reference_gain": gains_by_half,
    }


def trim_gain(codes, thresholds):
    """Least-squares threshold change per trim LSB."""
    codes = np.asarray(codes, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if codes.size < 2 or codes.size != thresholds.size or np.ptp(codes) == 0:
        raise CharacteriseError("a trim gain needs thresholds at two or more codes")
    slope = float(np.polyfit(codes, thresholds, 1)[0])
    if slope <= 0:
        raise CharacteriseError(f"the threshold falls as the trim code rises ({slope * 1e3:.3f} mV an LSB)")
    return slope


# clock network

def clock_tables_not_built(header, netlist, corner, vdd, bias_scale, work):
    raise CharacteriseError("tools/clock_char.py has no dco_table and phase_tables, so ui_s, dco_freq,"
                            " dco_pull, phase_data, phase_mon and phase_edge cannot be measured")


def nominal_code(table):
    """Band and fine code whose frequency is nearest the lane's 500 MHz clock."""
    table = np.asarray(table, dtype=float)
    if table.shape != (16, 256):
        raise CharacteriseError(f"the DCO table has shape {table.shape}, expected 16 x 256")
    band, fine = np.unravel_index(np.argmin(np.abs(table - 0.5 / UI)), table.shape)
    return int(band), int(fine)


def clock_tables():
    try:
        import clock_char
    except ImportError:
        return clock_tables_not_built
    if not (hasattr(clock_char, "dco_table") and hasattr(clock_char, "phase_tables")):
        return clock_tables_not_built

    def measure(header, netlist, corner, vdd, bias_scale, work):
        # the phase run at the DCO-alone table's nominal code also gives the loaded ring's frequency
        # there, which scales the table; the loaded ring ran 0.04% fast at 720 MHz and 0.2% at 500 MHz (ff)
        cpu = {}
        try:
            alone = np.asarray(clock_char.dco_table(header, netlist, work / "dco", vdd, bias_scale, cpu=cpu))
            measured_at = nominal_code(alone)
            phases = clock_char.phase_tables(header, netlist, work / "phases", vdd, bias_scale, *measured_at, rank=True)
        except clock_char.ClockError as error:
            raise CharacteriseError(f"clock network: {error}") from None
        cpu["phases"] = phases.get("cpu", 0.0)
        jitter = ring_jitter(header, netlist, vdd, bias_scale, measured_at, 1.0 / alone[measured_at], work / "jitter",
                             cpu)
        ratio = phases["loaded_frequency"] / alone[measured_at]
        table = alone * ratio
        band, fine = nominal_code(table)
        return {
            "ui_s": 0.5 / table[band, fine],
            "dco_freq": table.reshape(-1),
            **{key: phases[key] for key in ("dco_pull", "phase_data", "phase_mon", "phase_edge", "clock_high",
                                            "demux_retime", "demux_cq", "div_delay", "rank_delay")},
            "clock_skew_ps": phases["clock_skew"] * 1e12,
            "dco_jitter_ps": jitter["jitter"] * 1e12,
            "jitter": jitter,
            "nominal_code": (band, fine),
            "phase_code": measured_at,
            "loaded_ratio": ratio,
            "fit_residual": phases.get("fit_residual"),
            "cpu": cpu,
        }

    return measure


def ring_jitter(header, netlist, vdd, bias_scale, code, period, work, cpu):
    import dco_jitter

    try:
        return dco_jitter.measure(header, netlist, vdd, bias_scale, *code, work, period, cpu)
    except (dco_jitter.JitterError, dco_jitter.clock_char.ClockError) as error:
        raise CharacteriseError(f"ring jitter: {error}") from None


# runs

def run_deck(path):
    """Runs one deck and returns its own CPU seconds."""
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path.name], stdout=handle, stderr=subprocess.STDOUT, cwd=path.parent)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(error|fatal)|doAnalyses|no such vector|simulation\(s\) aborted|timestep too small",
                        line, re.IGNORECASE)]
    if process.returncode != 0 or bad:
        raise CharacteriseError(f"ngspice failed on {path.name} (exit {process.returncode}): {' | '.join(bad[:3])}")
    return text, usage.ru_utime + usage.ru_stime


def characterise(header, netlist, corner, vdd, bias_scale, work):
    header = pathlib.Path(header).resolve()
    netlist = pathlib.Path(netlist).resolve()
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not path.is_file():
            raise CharacteriseError(f"{path} does not exist")

    probe = work / "slicer_probe.spice"
    probe.write_text(subckt_with_ports(netlist.read_text(), "slicer", "slicer_probe", ["xp", "xn"]))
    decks = {}
    for channel in CHANNELS:
        folder = work / f"front_{channel}"
        folder.mkdir(exist_ok=True)
        decks[channel] = folder / "front.spice"
        decks[channel].write_text(front_deck(channel, header, netlist, vdd, bias_scale))
    folder = work / "slicers"
    folder.mkdir(exist_ok=True)
    decks["slicers"] = folder / "slicers.spice"
    decks["slicers"].write_text(slicer_deck(header, netlist, vdd, bias_scale))
    decks["noise"] = folder / "noise.spice"
    decks["noise"].write_text(noise_deck(header, netlist, vdd, bias_scale, probe))
    decks["ladder"] = folder / "ladder.spice"
    decks["ladder"].write_text(ladder_deck(header, netlist, vdd))
    import clock_char

    folder = work / "rank"
    folder.mkdir(exist_ok=True)
    decks["rank"] = folder / "rank.spice"
    decks["rank"].write_text(rank_deck(header, netlist, vdd, clock_char.kit_include(netlist, folder)))

    # the clock network and the slicer deck take longest, so they start first
    order = ["slicers"] + [name for name in decks if name != "slicers"]
    clock_measure = clock_tables()
    cpu = {}
    before = os.times()
    cpu_before = before.children_user + before.children_system
    with concurrent.futures.ThreadPoolExecutor(max_workers=int(os.environ.get("WORKERS", "2"))) as pool:
        clock_future = pool.submit(clock_measure, header, netlist, corner, vdd, bias_scale, work / "clock")
        futures = {name: pool.submit(run_deck, decks[name]) for name in order}
        logs = {}
        try:
            for name, future in futures.items():
                logs[name], cpu[name] = future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
        front = {}
        for channel in CHANNELS:
            waveforms = {}
            for code in BOOST_CODES:
                t, data = read_wrdata(decks[channel].parent / f"front_{code}.txt", FRONT_VECTORS)
                waveforms[code] = (t, data["v(vinp)"] - data["v(vinn)"])
            front[channel] = front_results(waveforms, channel)
        slicers = slicer_results(logs["slicers"] + "\n" + logs["ladder"])
        slicers.update(noise_results(logs["noise"]))
        rank = rank_results(logs["rank"])
        names = {name: f"front_{name}" if name in CHANNELS else name for name in cpu}
        measured = {"corner": corner, "cpu_s": {names[name]: value for name, value in cpu.items()},
                    "front": front, "slicers": slicers, "rank": rank}
        (work / "measured.json").write_text(json.dumps(measured, default=_plain, indent=1))
        clock = clock_future.result()
    after = os.times()
    measured["cpu_s"]["total"] = (after.children_user + after.children_system) - cpu_before
    measured["cpu_s"]["clock"] = measured["cpu_s"]["total"] - sum(cpu.values())
    for name, value in clock.get("cpu", {}).items():
        measured["cpu_s"][f"clock_{name}"] = value
    measured["clock"] = {key: clock.get(key) for key in ("nominal_code", "ui_s", "phase_code", "loaded_ratio",
                                                         "fit_residual", "clock_high", "demux_retime", "demux_cq",
                                                         "div_delay", "rank_delay", "clock_skew_ps", "dco_jitter_ps",
                                                         "jitter")}
    (work / "measured.json").write_text(json.dumps(measured, default=_plain, indent=1))

    params = {"vdd": vdd}
    for channel, short in (("lane", "long"), ("lane_short", "short")):
        params[f"pulse_delay_{short}"] = front[channel]["delay_ui"] * UI
        for code, entry in front[channel]["codes"].items():
            params[f"pulse_{short}_{code}"] = entry["pulse"]
            # the output with no symbol is a dc state, the same behind either channel
            params[f"offset_{short}_{code}"] = front["lane_short"]["codes"][code]["no_symbol"]
            params[f"swing_{short}_{code}"] = entry["swing"]
    params["zero_residual"] = worst_zero_residual(front["lane_short"])
    params["rank_window"] = rank["rank_window"]
    for key in ("slicer_offset", "trim_gain", "ladder"):
        params[key] = slicers[key]
    params["noise_rms"] = slicers["noise_rms"]
    for key in CLOCK_KEYS:
        if key not in clock:
            raise CharacteriseError(f"the clock tables have no {key}")
        params[key] = clock[key]
    comments = [f"model parameters at {corner}, vdd {vdd:g} V, bias_scale {bias_scale:g}",
                f"from ngspice through {header.name} and {netlist.name}, tools/characterise.py"]
    return write_par(work / "model.par", params, comments)


def figures(measured):
    """Printed figures of one characterisation, from its measured.json."""
    rows = []
    for channel, short in (("lane", "long"), ("lane_short", "short")):
        front = measured["front"][channel]
        rows.append((f"pulse_delay_{short}_ui", front["delay_ui"]))
        for code, entry in sorted(front["codes"].items()):
            rows.append((f"pulse_peak_{short}_{code}_mv", f"{entry['peak'] * 1e3:.1f}"))
            rows.append((f"swing_{short}_{code}_mv", f"{entry['swing'] * 1e3:.1f}"))
    short_codes = measured["front"]["lane_short"]["codes"].values()
    rows.append(("zero_residual_uv", f"{max(entry['zero_residual'] for entry in short_codes) * 1e6:.1f}"))
    slicers = measured["slicers"]
    for name, offset, gain in zip(SLICERS, slicers["slicer_offset"], slicers["trim_gain"]):
        rows.append((f"slicer_offset_{name}_mv", f"{offset * 1e3:.3f}"))
        rows.append((f"trim_gain_{name}_mv", f"{gain * 1e3:.4f}"))
    rows.append(("ladder_gain_low", f"{slicers['reference_gain'][0]:.4f}"))
    rows.append(("ladder_gain_high", f"{slicers['reference_gain'][1]:.4f}"))
    for code, value in zip(BOOST_CODES, slicers["noise_rms"]):
        rows.append((f"noise_rms_{code}_uv", f"{value * 1e6:.1f}"))
    rows.append(("integration_time_ps", f"{slicers['integration_time'] * 1e12:.1f}"))
    clock = measured.get("clock", {})
    if clock.get("ui_s"):
        rows.append(("ui_ps", f"{clock['ui_s'] * 1e12:.3f}"))
        rows.append(("nominal_band", clock["nominal_code"][0]))
        rows.append(("nominal_fine", clock["nominal_code"][1]))
        if clock.get("phase_code"):
            rows.append(("phase_band", clock["phase_code"][0]))
            rows.append(("phase_fine", clock["phase_code"][1]))
            rows.append(("loaded_ratio", f"{clock['loaded_ratio']:.6f}"))
    if clock.get("demux_cq") is not None:
        rows.append(("rank_delay_ps", f"{clock['rank_delay'] * 1e12:.1f}"))
        rows.append(("div_delay_ps", " ".join(f"{value * 1e12:.1f}" for value in clock["div_delay"])))
        rows.append(("clock_high_ps", " ".join(f"{value * 1e12:.1f}" for value in clock["clock_high"])))
        rows.append(("demux_retime_ps", " ".join(f"{value * 1e12:.1f}" for value in clock["demux_retime"])))
        rows.append(("demux_cq_ps", " ".join(f"{value * 1e12:.1f}" for value in clock["demux_cq"])))
    if clock.get("jitter") is not None:
        jitter = clock["jitter"]
        rows.append(("dco_jitter_ps", f"{clock['dco_jitter_ps']:.4f}"))
        rows.append(("dco_jitter_code", f"band {jitter['code'][0]}, fine {jitter['code'][1]}"))
        rows.append(("dco_stage_noise_pa", " ".join(f"{value * 1e12:.3f}" for value in jitter["stage_density"])))
    if clock.get("clock_skew_ps") is not None:
        rows.append(("clock_skew_ps", " ".join(f"{value:.1f}" for value in clock["clock_skew_ps"])))
    if "rank" in measured:
        rows.append(("rank_setup_ps", f"{measured['rank']['rank_window'][0] * 1e12:.1f}"))
        rows.append(("rank_hold_ps", f"{measured['rank']['rank_window'][1] * 1e12:.1f}"))
    for name, value in sorted(measured["cpu_s"].items()):
        rows.append((f"cpu_s_{re.sub(r'[^a-z0-9]+', '_', name.lower()).strip('_')}", f"{value:.1f}"))
    return rows


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not serialisable")


def clock_summary(outdir):
    """Phase tables, pull and CPU seconds of one characterisation, from its model.par and measured.json."""
    outdir = pathlib.Path(outdir)
    params = read_par(outdir / "model.par")
    measured = json.loads((outdir / "measured.json").read_text())
    clock = measured.get("clock", {})
    lines = [f"ui_ps = {params['ui_s'][0] * 1e12:.3f}"]
    if clock.get("phase_code"):
        lines.append(f"phase_run_code = band {clock['phase_code'][0]}, fine {clock['phase_code'][1]}")
    lines += [
        "phase_data_ps = " + " ".join(f"{value * 1e12:.1f}" for value in params["phase_data"]),
        "phase_mon_ps = " + " ".join(f"{value * 1e12:.1f}" for value in params["phase_mon"]),
        f"phase_edge_ps = {params['phase_edge'][0] * 1e12:.1f}",
        "clock_skew_ps (d0 d1 e0 e1 mon) = " + " ".join(f"{value:.1f}" for value in params["clock_skew_ps"]),
        f"dco_jitter_ps = {params['dco_jitter_ps'][0]:.4f}",
        "dco_pull_pct (d0 d1 e0 e1 mon div mon_en) = " + " ".join(f"{value * 100:.4f}" for value in params["dco_pull"]),
    ]
    if clock.get("fit_residual") is not None:
        lines.append(f"phase_fit_residual_ps = {clock['fit_residual'] * 1e12:.2f}")
    lines += [f"cpu_s_{name} = {value:.1f}" for name, value in sorted(measured["cpu_s"].items())]
    return lines


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--summary":
        print("\n".join(clock_summary(sys.argv[2])))
        return 0
    if len(sys.argv) != 3:
        print("usage: characterise.py CORNER OUTDIR, or characterise.py --summary OUTDIR", file=sys.stderr)
        return 2
    from design_env import write_inputs

    corner_name, outdir = sys.argv[1], pathlib.Path(sys.argv[2]).resolve()
    header, netlist, corner = write_inputs(corner_name, outdir / "inputs")
    vdd = float(corner["vdd"])
    bias_scale = float(corner.get("params", {}).get("bias_scale", 1.0))
    path = characterise(header, netlist, corner_name, vdd, bias_scale, outdir)
    for name, value in figures(json.loads((outdir / "measured.json").read_text())):
        print(f"{name} = {value}")
    print(f"model_par = {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
