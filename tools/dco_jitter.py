#!/usr/bin/env python3
"""Period jitter of the DCO's ring from a seeded transient-noise run sized by .noise of its stages.

Usage: dco_jitter.py CORNER OUTDIR
"""

import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import clock_char  # noqa: E402
import lane_bench  # noqa: E402
from measure import crossings  # noqa: E402
from signals import read_wrdata  # noqa: E402

# differential stage outputs of the ring, as the DCO's taps pair them
STAGES = ((0, 4), (1, 5), (2, 6), (3, 7))
# the ring's own nodes inside the dco cell, whose followers drive the taps ph[k]
RING_NODE = "r[{}]"
PROBE_CELL = "dco_ring"
# the stages' white noise, read at the ring's frequency and its second harmonic, far above the
# devices' flicker corner
NOISE_POINTS_HZ = (500e6, 1e9)
# one random value a step limit, so the sources are white to 12.5 GHz and add no time points
SOURCE_STEP_PS = lane_bench.MAX_STEP_PS
SETTLE_NS = 30.0
PERIODS = 100
MIN_PERIODS = 100
SEED = 7
# a ring whose period wanders by more than this share is no clock to take a jitter from
MAX_JITTER_SHARE = 0.01
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class JitterError(RuntimeError):
    pass


def probe_cell(netlist_text):
    """A copy of the dco cell named PROBE_CELL whose ring nodes r[0] to r[7] are ports after its own.

    The taps ph[k] are source followers of the ring nodes, so noise injected at the taps never enters the
    ring's loop and reads as white jitter on the measured edges instead of a walk of the ring's phase.
    """
    from characterise import CharacteriseError, joined_lines, subckt_with_ports

    cells = [line.split() for line in joined_lines(netlist_text) if line.lower().split()[:2] == [".subckt", "dco"]]
    if len(cells) != 1:
        raise JitterError(f"the netlist holds {len(cells)} dco cells, expected one")
    nodes = [RING_NODE.format(k) for k in range(8)]
    if any(node in cells[0][2:] for node in nodes):
        raise JitterError("the ring nodes are already ports of the dco cell")
    try:
        text = subckt_with_ports(netlist_text, "dco", PROBE_CELL, nodes)
    except CharacteriseError as error:
        raise JitterError(str(error)) from None
    body = text.split("\n", 1)[1]
    missing = [node for node in nodes if not re.search(rf"(?<![\w\[\]]){re.escape(node)}(?![\w\[\]])", body)]
    if missing:
        raise JitterError(f"the dco cell has no ring node {', '.join(missing)}")
    return text


def ring_body(band, fine, vdd, bias_scale, enabled=False):
    """The DCO alone at one code as the probe cell, with the ring nodes on top-level nets ring0 to ring7."""
    body = clock_char.dco_alone_body(band, fine, vdd, bias_scale)
    instances = [index for index, line in enumerate(body) if line.startswith("xdco ")]
    if len(instances) != 1 or not body[instances[0]].endswith(" dco"):
        raise JitterError("the DCO's body has no single dco instance")
    body[instances[0]] = (body[instances[0]][:-len(" dco")] + " "
                          + " ".join(f"ring{k}" for k in range(8)) + f" {PROBE_CELL}")
    if enabled:
        enables = [index for index, line in enumerate(body) if line.startswith("vdco_en ")]
        if len(enables) != 1:
            raise JitterError("the DCO's body has no single enable source")
        body[enables[0]] = f"vdco_en dco_en 0 {vdd}"
    return body


def write_probe(netlist, work):
    path = pathlib.Path(work) / f"{PROBE_CELL}.spice"
    path.write_text(probe_cell(pathlib.Path(netlist).read_text(errors="replace")))
    return path


def stage_noise_deck(header, netlist, probe, vdd, bias_scale, band, fine):
    """.noise of the short-circuit current of each stage's differential output at the ring's balance point.

    Every ring node is held at its own operating point through a 0 V sense, so no stage drives the next,
    and each pair's output is half the difference of its two sense currents, as a current source across
    the pair would inject it. The followers stay on the ring nodes as their loads.
    """
    lines = [
        "* dco stage noise at the balance point",
        f".include {header}",
        f".include {netlist}",
        f".include {probe}",
        *ring_body(band, fine, vdd, bias_scale, enabled=True),
        "vdum dum 0 dc 0 ac 1",
        "rdum dum 0 1k",
    ]
    for tap in range(8):
        lines += [f"rhold{tap} ring{tap} h{tap} 1e15", f"vhold{tap} h{tap} 0 0", f"hsense{tap} s{tap} 0 vhold{tap} 500",
                  f"rsense{tap} s{tap} 0 1meg"]
    points = NOISE_POINTS_HZ
    control = [
        ".control",
        "set num_threads=1",
        "option numdgt=7",
        "op",
    ]
    for tap in range(8):
        control += [f"let hold = v(ring{tap})", f"alter vhold{tap} dc = $&hold", f"echo tap {tap} $&hold"]
    control += ["destroy all"]
    control += [f"alter rhold{tap} = 1e-3" for tap in range(8)]
    control += ["op"]
    for tap in range(8):
        control += [f"let moved = v(ring{tap})", f"echo held {tap} $&moved"]
    control += ["destroy all"]
    for index, (plus, minus) in enumerate(STAGES):
        control += [
            f"noise v(s{plus}, s{minus}) vdum lin {len(points)} {points[0]:g} {points[-1]:g}",
            "setplot noise1",
            "let density = mean(onoise_spectrum) / 1000",
            f"echo stage {index} $&density",
            "destroy all",
        ]
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def stage_noise_results(text):
    """Short-circuit noise current density (A/sqrt(Hz)) of each stage from the stage noise deck's log."""
    if re.search(r"using klu", text, re.IGNORECASE):
        raise JitterError("the stage noise deck ran under KLU, which gives wrong .noise results")
    taps, held, stages = {}, {}, {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] not in (["tap"], ["held"], ["stage"]):
            continue
        if len(fields) != 3 or not re.fullmatch(r"\d+", fields[1]) or not re.fullmatch(NUMBER, fields[2]):
            raise JitterError(f"garbled line: {line!r}")
        {"tap": taps, "held": held, "stage": stages}[fields[0]][int(fields[1])] = float(fields[2])
    if sorted(taps) != list(range(8)) or sorted(held) != list(range(8)):
        raise JitterError(f"the deck printed taps {sorted(taps)} and held taps {sorted(held)}, expected 0 to 7")
    # the holds must keep the operating point, or the noise is that of another bias
    moved = max(abs(held[tap] - taps[tap]) for tap in range(8))
    if moved > 1e-3:
        raise JitterError(f"holding the taps moved one by {moved * 1e3:.2f} mV")
    if sorted(stages) != list(range(len(STAGES))):
        raise JitterError(f"the deck printed stages {sorted(stages)}, expected 0 to {len(STAGES) - 1}")
    densities = [stages[index] for index in range(len(STAGES))]
    if not all(0 < value < 1e-9 for value in densities):
        raise JitterError(f"stage noise densities {densities} A/sqrt(Hz)")
    return {"taps": [taps[tap] for tap in range(8)], "density": densities}


def source_sigma(density, step_s):
    """Standard deviation of a random value held for step_s whose low-frequency one-sided density is density**2."""
    if not (density > 0 and step_s > 0):
        raise JitterError("a noise source needs a positive density and step")
    return float(density / np.sqrt(2.0 * step_s))


def noise_source(name, plus, minus, density, step_s=SOURCE_STEP_PS * 1e-12):
    """A current source from plus to minus whose seeded random value changes every step_s, with a
    low-frequency one-sided density of density**2 (A^2/Hz)."""
    return f"{name} {plus} {minus} dc 0 trrandom(2 {step_s:.6g} 0 {source_sigma(density, step_s):.6g} 0)"


def ring_noise_deck(header, netlist, probe, vdd, bias_scale, band, fine, densities, seed=SEED, periods=PERIODS,
                    period_s=2e-9):
    """The DCO alone from its enable step, each stage's ring nodes driven by a seeded random current across
    the pair, and the period read at the taps."""
    if len(densities) != len(STAGES):
        raise JitterError(f"{len(densities)} stage densities, expected {len(STAGES)}")
    step = SOURCE_STEP_PS * 1e-12
    stop_ns = SETTLE_NS + (periods + 2) * period_s * 1e9
    lines = [
        "* dco period jitter, seeded transient noise",
        f".include {header}",
        f".include {netlist}",
        f".include {probe}",
        *ring_body(band, fine, vdd, bias_scale),
    ]
    for index, ((plus, minus), density) in enumerate(zip(STAGES, densities)):
        lines.append(noise_source(f"inoise{index}", f"ring{plus}", f"ring{minus}", density, step))
    vectors = "v(p0) v(p4)"
    lines += [
        clock_char.SOLVER,
        ".control",
        "set num_threads=1",
        f"set rndseed={int(seed)}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"save {vectors}",
        f"tran {lane_bench.TRAN_STEP_PS}p {stop_ns:.3f}n 0 {lane_bench.MAX_STEP_PS}p",
        f"wrdata ring.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def period_jitter(t, tap, start_s, min_periods=MIN_PERIODS):
    """Mean period and rms period jitter (s) of a clock from its rising zero crossings after start_s.

    A straight line through the periods is taken out first, so the ring's last settling does not count.
    """
    t = np.asarray(t, dtype=float)
    tap = np.asarray(tap, dtype=float)
    if t.ndim != 1 or t.shape != tap.shape or t.size < 3:
        raise JitterError("the clock record must be two equal one-dimensional arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(tap))) or np.any(np.diff(t) <= 0):
        raise JitterError("the clock record's time does not rise or a value is not finite")
    edges = crossings(t, tap, 0.0, rising=True)
    edges = edges[edges >= start_s]
    periods = np.diff(edges)
    if periods.size < min_periods:
        raise JitterError(f"{periods.size} periods after {start_s * 1e9:.1f} ns, at least {min_periods} needed")
    mean = float(np.mean(periods))
    if np.any(np.abs(periods - mean) > 0.25 * mean):
        raise JitterError("a period differs from the mean by more than a quarter, so the record is no clock")
    index = np.arange(periods.size)
    residual = periods - np.polyval(np.polyfit(index, periods, 1), index)
    jitter = float(np.sqrt(np.sum(residual ** 2) / (periods.size - 2)))
    if jitter > MAX_JITTER_SHARE * mean:
        raise JitterError(f"period jitter of {jitter * 1e12:.2f} ps on a {mean * 1e12:.1f} ps period")
    return mean, jitter


def record_jitter(path, start_s=SETTLE_NS * 1e-9):
    """Mean period and rms period jitter (s) of the ring run's record, from v(p0) - v(p4)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise JitterError(f"{path} was not written")
    try:
        t, data = read_wrdata(path, ["v(p0)", "v(p4)"])
    except (ValueError, KeyError) as error:
        raise JitterError(f"{path}: {error}") from None
    return period_jitter(t, data["v(p0)"] - data["v(p4)"], start_s)


def measure(header, netlist, vdd, bias_scale, band, fine, work, period_s=2e-9, cpu=None):
    """Stage noise, the seeded ring run and its period jitter at one code; cpu, a dict, gets each deck's seconds."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    cpu = {} if cpu is None else cpu
    probe = write_probe(netlist, work)
    cpu["jitter_noise"] = clock_char.run_deck(stage_noise_deck(header, netlist, probe, vdd, bias_scale, band, fine),
                                              work, "stages")
    stages = stage_noise_results((work / "stages.log").read_text(errors="replace"))
    cpu["jitter_ring"] = clock_char.run_deck(
        ring_noise_deck(header, netlist, probe, vdd, bias_scale, band, fine, stages["density"], period_s=period_s),
        work, "ring")
    period, jitter = record_jitter(work / "ring.txt")
    return {"code": (band, fine), "stage_density": stages["density"], "period": period, "jitter": jitter,
            "periods": PERIODS, "seed": SEED}


def main():
    import design_env

    if len(sys.argv) != 3:
        print("usage: dco_jitter.py CORNER OUTDIR", file=sys.stderr)
        return 2
    corner_name, outdir = sys.argv[1], pathlib.Path(sys.argv[2]).resolve()
    header, netlist, corner = design_env.write_inputs(corner_name, outdir / "inputs")
    vdd, bias_scale = float(corner["vdd"]), float(corner.get("params", {}).get("bias_scale", 1.0))
    alone = clock_char.dco_table(header, netlist, outdir / "dco", vdd, bias_scale)
    band, fine = clock_char.nearest(alone)
    cpu = {}
    result = measure(header, netlist, vdd, bias_scale, band, fine, outdir / "jitter", 1.0 / alone[band, fine], cpu)
    print(f"code = band {band}, fine {fine}")
    print("stage_noise_pa = " + " ".join(f"{value * 1e12:.3f}" for value in result["stage_density"]))
    print(f"period_ps = {result['period'] * 1e12:.3f}")
    print(f"dco_jitter_ps = {result['jitter'] * 1e12:.4f}")
    for name, value in cpu.items():
        print(f"cpu_s_{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (JitterError, clock_char.ClockError, lane_bench.BenchError, ValueError, OSError) as error:
        print(f"dco_jitter: {error}", file=sys.stderr)
        sys.exit(1)
