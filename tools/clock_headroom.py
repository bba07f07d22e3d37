#!/usr/bin/env python3
"""Headroom of every CML tail of the clock network and the phase selectors' output swing per code.

Usage: clock_headroom.py CORNER BAND FINE  (CORNER a locked corner or a crossing of crossed_corners.py)
"""

import pathlib
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

# least vds - vdsat that a tail must keep, and the largest swing spread of a selector over its codes
HEADROOM_LIMIT_MV = 50.0
SWING_SPREAD_LIMIT_PCT = 10.0

# the stages of a phase selector, counted from its tap inputs
SELECTOR_STAGES = ("mux", "replica", "limiter", "output")


class HeadroomError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str


@dataclass(frozen=True)
class Tail:
    instance: str
    cell: str
    device: str
    model: str
    role: str

    @property
    def path(self):
        """ngspice's name of the BSIM4 instance inside the kit's subcircuit."""
        return f"m.{self.instance}.{self.device}.m{self.model}".lower()

    @property
    def vds(self):
        return f"@{self.path}[vds]"

    @property
    def vdsat(self):
        return f"@{self.path}[vdsat]"

    @property
    def label(self):
        return f"{self.instance}.{self.device}"

    @property
    def group(self):
        return f"{self.cell} {self.role}"


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise HeadroomError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subckts(text):
    """{cell: (ports, [Device], [capacitor nets])} with every kit MOSFET and capacitor of each .subckt,
    names in lower case."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise HeadroomError(f".subckt {words[1]} opens inside .subckt {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            cells[current] = (tuple(ports), [], [])
        elif words[0] == ".ends":
            if current is None:
                raise HeadroomError(".ends without .subckt")
            current = None
        elif current is not None and words[0].startswith("x"):
            models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if models and models[0] == 5 and "fet_" in words[5]:
                cells[current][1].append(Device(words[0], tuple(words[1:5]), words[5]))
            elif models and models[0] == 3 and "cap_" in words[3]:
                cells[current][2].append((words[1], words[2]))
    if current is not None:
        raise HeadroomError(f".subckt {current} has no .ends")
    return cells


def _stages(devices, rails):
    """Differential pairs, keyed by their common source: (gate nets, drain nets)."""
    by_source = {}
    for device in devices:
        if "nfet" in device.model and device.nodes[2] not in rails:
            by_source.setdefault(device.nodes[2], []).append(device)
    pairs = {}
    for source, members in by_source.items():
        gates = {device.nodes[1] for device in members}
        drains = {device.nodes[0] for device in members}
        # switches that steer a tail between pairs share a source too, but their drains are sources
        if drains & set(by_source):
            continue
        if len(members) >= 2 and len(gates) >= 2 and len(drains) >= 2:
            pairs[source] = (gates, drains)
    return pairs


def _stage_depths(inputs, pairs, capacitors=()):
    """Each pair's place in the signal path: 0 for a pair on the cell's inputs, directly or through a
    coupling capacitor, then 1, 2 and so on. A pair that no input reaches (a ring) gets none."""
    depths = {}
    driven = set(inputs)
    driven |= {b for a, b in capacitors if a in inputs} | {a for a, b in capacitors if b in inputs}
    for depth in range(len(pairs) + 1):
        found = [source for source, (gates, _) in pairs.items() if source not in depths and gates <= driven]
        if not found:
            break
        for source in found:
            depths[source] = depth
        driven |= set().union(*(pairs[source][1] for source in found))
    return depths


def _role(depth):
    if depth is None:
        return "ring"
    return SELECTOR_STAGES[depth] if depth < len(SELECTOR_STAGES) else f"stage{depth}"


def cell_tails(cells, cell, bias="vbn", ground="vss", supply="vdd"):
    """(device, model, role) of every tail in one cell: an nfet with its gate on the bias net and its source
    on ground, found by connectivity so that an extracted netlist with numbered devices serves too.

    Roles: follower (the current source of a source follower), ring (a pair that no input reaches),
    the selector's stages by their depth from its inputs (mux, replica, limiter, output), and replica for a
    chain that ends in one device with its gate on the supply (the dco's swing replica).
    """
    if cell not in cells:
        raise HeadroomError(f"no .subckt {cell}")
    ports, devices, capacitors = cells[cell]
    rails = {ground, supply}
    pairs = _stages(devices, rails)
    depths = _stage_depths([port for port in ports if port not in rails | {bias}], pairs, capacitors)
    found = []
    for tail in devices:
        drain, gate, source, _ = tail.nodes
        if "nfet" not in tail.model or gate != bias or source != ground or drain == bias:
            continue
        others = [device for device in devices if device is not tail]
        if any(device.nodes[2] == drain and device.nodes[0] == supply for device in others):
            found.append((tail.name, tail.model, "follower"))
            continue
        # up through the series switches to the pair or pairs that the tail feeds
        roles, frontier, seen = set(), [drain], {drain}
        while frontier:
            net = frontier.pop()
            if net in pairs:
                roles.add(_role(depths.get(net)))
                continue
            above = [device for device in others if device.nodes[2] == net]
            if not above:
                raise HeadroomError(f"{cell}: tail {tail.name} ends at {net} without a pair")
            for device in above:
                if len(above) == 1 and device.nodes[1] == supply and device.nodes[0] not in pairs:
                    roles.add("replica")
                    continue
                upper = device.nodes[0]
                if upper in rails:
                    raise HeadroomError(f"{cell}: tail {tail.name} reaches {upper} through {device.name}")
                if upper not in seen:
                    seen.add(upper)
                    frontier.append(upper)
        if len(roles) != 1:
            raise HeadroomError(f"{cell}: tail {tail.name} feeds stages {sorted(roles)}")
        found.append((tail.name, tail.model, roles.pop()))
    if not found:
        raise HeadroomError(f"{cell}: no nfet with its gate on {bias} and its source on {ground}")
    return found


def tails(netlist_text, instances, bias="vbn", ground="vss", supply="vdd"):
    """Every CML tail under the given instances, {instance path in the deck: cell name}."""
    if not instances:
        raise HeadroomError("no instances given")
    cells = parse_subckts(netlist_text)
    result = []
    for instance, cell in instances.items():
        for device, model, role in cell_tails(cells, cell.lower(), bias, ground, supply):
            result.append(Tail(instance.lower(), cell.lower(), device, model, role))
    return result


def vectors(found):
    return [name for tail in found for name in (tail.vds, tail.vdsat)]


def save_lines(found, per_line=8):
    """.save cards for the vds and vdsat of every tail."""
    names = vectors(found)
    if not names:
        raise HeadroomError("no tails to save")
    return [".save " + " ".join(names[k:k + per_line]) for k in range(0, len(names), per_line)]


def _window_mask(time, windows):
    time = np.asarray(time, dtype=float)
    mask = np.zeros(time.shape, dtype=bool)
    for begin, end in windows:
        if not begin < end:
            raise HeadroomError(f"window {begin} to {end} is empty")
        mask |= (time >= begin) & (time <= end)
    if mask.sum() < 2:
        raise HeadroomError("fewer than two samples inside the windows")
    return mask


def tail_headroom(time, data, found, windows):
    """{tail label: least vds - vdsat in mV within the windows}.

    The least value over the settled windows is taken, not a mean, because a tail that leaves
    saturation for part of each cycle already loses current and swing in that part.
    """
    if not found:
        raise HeadroomError("no tails")
    mask = _window_mask(time, windows)
    margins = {}
    for tail in found:
        try:
            vds, vdsat = (np.asarray(data[name], dtype=float) for name in (tail.vds, tail.vdsat))
        except KeyError as missing:
            raise HeadroomError(f"no vector {missing} for tail {tail.label}") from None
        if vds.shape != mask.shape or vdsat.shape != mask.shape:
            raise HeadroomError(f"vectors of {tail.label} do not match the time axis")
        margin = (vds - vdsat)[mask]
        if not np.all(np.isfinite(margin)):
            raise HeadroomError(f"{tail.label} has non-finite vds or vdsat")
        margins[tail.label] = float(margin.min() * 1e3)
    return margins


def least(margins, found):
    """(margin in mV, tail label) of the least headroom over every tail."""
    labels = [tail.label for tail in found]
    if not labels:
        raise HeadroomError("no tails")
    missing = [label for label in labels if label not in margins]
    if missing:
        raise HeadroomError(f"no margin for {', '.join(missing)}")
    label = min(labels, key=lambda name: margins[name])
    return margins[label], label


def by_group(margins, found):
    """{cell and role: (least margin in mV, tail label)} in the order the groups first appear."""
    groups = list(dict.fromkeys(tail.group for tail in found))
    return {group: least(margins, [tail for tail in found if tail.group == group]) for group in groups}


def swing(time, positive, negative, begin, end):
    """Half the peak-to-peak differential voltage within one window, in mV: the single-ended swing of a
    balanced pair. A window without both crossings of the differential is no clock and fails."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    if difference.shape != time.shape:
        raise HeadroomError("outputs do not match the time axis")
    inside = difference[(time >= begin) & (time <= end)]
    if inside.size < 2 or not np.all(np.isfinite(inside)):
        raise HeadroomError(f"no samples between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    signs = np.sign(inside - np.median(inside))
    if not (np.any(np.diff(signs) > 0) and np.any(np.diff(signs) < 0)):
        raise HeadroomError(f"the output does not toggle between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    return float((inside.max() - inside.min()) / 2 * 1e3)


def spread(swings):
    """Spread of swings over codes: (largest - smallest) / mean, in %."""
    values = np.asarray(list(swings), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise HeadroomError("need at least two finite swings")
    mean = float(values.mean())
    if mean <= 0:
        raise HeadroomError("the mean swing is not positive")
    return float((values.max() - values.min()) / mean * 100)


# the network's run: each setting holds one code on every selector (d0 and d1 at the code modulo 8)
FIRST_NS = 20.0
SETTING_NS = 6.0
WINDOW_NS = 3.0
CODES = 16


def plan():
    """Per selector, its code in each setting."""
    import clock_char

    return [{name: code % (clock_char.SELECTOR_TOP[name] + 1) for name in clock_char.CONTROLS}
            for code in range(CODES)]


def windows():
    """Reading window of each setting, in seconds; the first setting also takes the settling."""
    result = []
    end = FIRST_NS
    for _ in range(CODES):
        result.append(((end - WINDOW_NS) * 1e-9, end * 1e-9))
        end += SETTING_NS
    return result


def network_tails(netlist_text):
    import clock_char

    instances = {"xdco": "dco"}
    instances.update({f"xp{name}": "phase_sel" for name in clock_char.SELECTORS})
    return tails(netlist_text, instances)


def run(header, netlist, work, vdd, bias_scale, band, fine, max_step_ps=None):
    """The dco with the lane's six selectors and cml2cmos stepped through every code; tail margins and
    each selector's swing per code."""
    import clock_char

    max_step_ps = clock_char.LANE_STEP_PS if max_step_ps is None else max_step_ps
    found = network_tails(pathlib.Path(netlist).read_text())
    settings = plan()
    reading = windows()
    schedules = {name: [(0.0 if k == 0 else reading[k - 1][1], codes[name]) for k, codes in enumerate(settings)]
                 for name in clock_char.CONTROLS}
    body = clock_char.clock_body(band, fine, schedules, vdd, bias_scale)
    outputs = [f"v(c{name}{side})" for name in clock_char.SELECTORS for side in "pn"]
    names = ["v(p0)", "v(p4)"] + outputs + vectors(found)
    stop_ns = reading[-1][1] * 1e9
    text = clock_char.clock_deck(f"clock network, every selector code, {len(found)} tails", header, netlist, body,
                                 round(stop_ns, 4), names, "headroom.txt", max_step_ps)
    cpu = clock_char.run_deck(text, work, "headroom")
    time, data = clock_char.read_run(work, "headroom", names)
    margins = tail_headroom(time, data, found, reading)
    swings = {}
    for name in clock_char.SELECTORS:
        per_code = {}
        for (begin, end), codes in zip(reading, settings):
            per_code.setdefault(codes[name], []).append(
                swing(time, data[f"v(c{name}p)"], data[f"v(c{name}n)"], begin, end))
        swings[name] = {code: float(np.mean(values)) for code, values in sorted(per_code.items())}
    tap = data["v(p0)"] - data["v(p4)"]
    period = clock_char.ring_period(time, tap, reading[0][0], reading[-1][1])
    return {"tails": found, "margins": margins, "swings": swings, "period": period, "cpu": cpu}


def report(result):
    """Lines of figures, and whether every tail and selector is within its limit."""
    found, margins, swings = result["tails"], result["margins"], result["swings"]
    lines = [f"ring_period_ps = {result['period'] * 1e12:.2f}"]
    for group, (margin, label) in by_group(margins, found).items():
        lines.append(f"headroom_mv {group} = {margin:.1f} ({label})")
    worst, label = least(margins, found)
    lines.append(f"tail_headroom_mv = {worst:.1f} ({label}, limit {HEADROOM_LIMIT_MV:g})")
    spreads = {}
    for name, per_code in swings.items():
        spreads[name] = spread(per_code.values())
        lines.append(f"swing_mv {name} = " + " ".join(f"{value:.0f}" for value in per_code.values())
                     + f" (spread {spreads[name]:.1f}%)")
    name = max(spreads, key=spreads.get)
    lines.append(f"selector_swing_spread_pct = {spreads[name]:.1f} ({name}, limit {SWING_SPREAD_LIMIT_PCT:g})")
    lines.append(f"cpu_s = {result['cpu']:.0f}")
    within = worst >= HEADROOM_LIMIT_MV and spreads[name] <= SWING_SPREAD_LIMIT_PCT
    return lines, within


def main():
    import crossed_corners

    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    corner_name, band, fine = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
    work = pathlib.Path(__file__).resolve().parent.parent / "build" / "headroom" / corner_name
    header, netlist, corner = crossed_corners.write_inputs(corner_name, work)
    result = run(header, netlist, work, corner["vdd"], corner["params"]["bias_scale"], band, fine)
    lines, within = report(result)
    print(f"clock network at {corner_name}, band {band} fine {fine}, extracted dco, schematic selectors")
    print("\n".join(lines))
    return 0 if within else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (HeadroomError, RuntimeError, ValueError, OSError) as error:
        print(f"clock_headroom: {error}", file=sys.stderr)
        sys.exit(1)
