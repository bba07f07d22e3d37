#!/usr/bin/env python3
"""Merge the parallel devices of Magic's flat extraction into one device each, with m.

Usage: merge_parallel.py EXTRACTED OUT
"""

import pathlib
import sys

JUNCTION = ("ad", "as", "pd", "ps")
COUNTS = ("m", "mult")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined, each with the number of its first physical line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1].startswith(("*", ".")):
                raise NetlistError(f"line {number}: a continuation with no device before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:].strip()}")
        else:
            lines.append((number, stripped))
    return lines


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"{where}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise NetlistError(f"{where}: {text!r} is not a finite number")
    return value


def parse_device(line, where):
    """(name, nodes, model, parameters) of an X line of a kit device."""
    fields = line.split()
    positional, parameters = [], {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            if not key or key.lower() in parameters:
                raise NetlistError(f"{where}: bad or repeated parameter in {field!r}")
            parameters[key.lower()] = number(value, where)
        elif parameters:
            raise NetlistError(f"{where}: node {field!r} after the parameters")
        else:
            positional.append(field)
    if len(positional) < 3 or not positional[-1].startswith("sky130_"):
        raise NetlistError(f"{where}: no kit device in {line!r}")
    count = parameters.pop("m", 1.0)
    if parameters.pop("mult", count) != count or count < 1 or count != int(count):
        raise NetlistError(f"{where}: m and mult disagree or are not a whole count")
    return fields[0], positional[:-1], positional[-1], parameters, int(count)


def is_mos(model):
    return "fet" in model


def group_key(nodes, model, parameters):
    """Devices with equal keys are in parallel; a transistor's drain and source may come in either order."""
    sizes = tuple(sorted((k, v) for k, v in parameters.items() if k not in JUNCTION))
    if is_mos(model):
        if len(nodes) != 4:
            raise NetlistError(f"transistor {model} with {len(nodes)} nodes")
        drain, gate, source, bulk = nodes
        return model, tuple(sorted((drain, source))), gate, bulk, sizes
    return model, tuple(nodes), sizes


def orient(nodes, parameters, reference):
    """Junction values of a transistor put in the order of the group's first member."""
    if nodes[0] == reference[0]:
        return parameters
    turned = dict(parameters)
    for drain, source in (("ad", "as"), ("pd", "ps")):
        if drain in parameters or source in parameters:
            turned[drain], turned[source] = parameters.get(source, 0.0), parameters.get(drain, 0.0)
    return turned


def value_text(value):
    return f"{value:.10g}"


def merge(text):
    """The netlist with each parallel group as one device; junction values are averaged over the group so
    that their totals stay, because the kit's subcircuits take them per device and m repeats the device."""
    out = []
    groups = {}
    devices = 0
    capacitance = 0.0
    saw_subckt = saw_ends = False
    for line_number, line in logical_lines(text):
        where = f"line {line_number}"
        if not line or line.startswith("*"):
            out.append(line)
            continue
        head = line.split()[0].lower()
        if head == ".subckt":
            saw_subckt = True
            out.append(line)
        elif head in (".ends", ".end"):
            saw_ends = saw_ends or head == ".ends"
            out.append(line)
        elif head.startswith("c"):
            fields = line.split()
            if len(fields) != 4:
                raise NetlistError(f"{where}: a capacitor needs two nodes and a value: {line!r}")
            value = number(fields[3], where)
            if value < 0:
                raise NetlistError(f"{where}: negative capacitance {fields[3]}")
            capacitance += value
            out.append(line)
        elif head.startswith("x"):
            name, nodes, model, parameters, count = parse_device(line, where)
            key = group_key(nodes, model, parameters)
            devices += count
            if key not in groups:
                groups[key] = {"name": name, "nodes": nodes, "model": model, "count": 0,
                               "sums": {k: 0.0 for k in parameters if k in JUNCTION},
                               "sizes": {k: v for k, v in parameters.items() if k not in JUNCTION}}
                out.append(key)
            group = groups[key]
            if set(group["sums"]) != {k for k in parameters if k in JUNCTION}:
                raise NetlistError(f"{where}: {name} gives other junction values than {group['name']}")
            if is_mos(model):
                parameters = orient(nodes, parameters, group["nodes"])
            for k in group["sums"]:
                group["sums"][k] += parameters[k] * count
            group["count"] += count
        else:
            raise NetlistError(f"{where}: unexpected line {line!r}")
    if not saw_subckt or not saw_ends:
        raise NetlistError("no .subckt with its .ends")
    if not groups:
        raise NetlistError("no device")

    lines = []
    for entry in out:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        group = groups[entry]
        count = group["count"]
        fields = [group["name"], *group["nodes"], group["model"]]
        fields += [f"{k}={value_text(v / count)}" for k, v in group["sums"].items()]
        fields += [f"{k}={value_text(v)}" for k, v in group["sizes"].items()]
        if count > 1:
            fields += [f"mult={count}", f"m={count}"]
        lines.append(" ".join(fields))
    summary = {"devices": devices, "merged": len(groups), "capacitance": capacitance}
    return "\n".join(lines) + "\n", summary


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source, target = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    text, summary = merge(source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{source}: {summary['devices']} devices in {summary['merged']} groups,"
          f" {summary['capacitance'] * 1e15:.1f} fF kept, written to {target}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NetlistError, OSError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        sys.exit(1)
