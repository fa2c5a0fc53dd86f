"""Merges the parallel fingers of an extracted netlist into one multiplied device each."""

import os
import re
import sys
from collections import OrderedDict

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)

# Magic's terminal order for the kit's MOS subcircuits
MOS_TERMINALS = 4
JUNCTIONS = {"ad": "as", "pd": "ps"}


class NetlistError(Exception):
    pass


def number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    value = float(found.group(1))
    suffix = (found.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def logical_lines(text):
    """The netlist's lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_mos(model):
    return model.startswith("sky130_fd_pr__nfet") or model.startswith("sky130_fd_pr__pfet")


def parse_instance(line):
    words = line.split()
    parameters = OrderedDict()
    nodes = []
    for word in words[1:]:
        if "=" in word:
            name, value = word.split("=", 1)
            parameters[name.lower()] = number(value)
        else:
            nodes.append(word)
    if len(nodes) < 2:
        raise NetlistError(f"an instance without a model: {line!r}")
    return words[0], nodes[:-1], nodes[-1], parameters


def oriented(nodes, parameters):
    """Drain and source put in a fixed order, with their junctions swapped to follow."""
    drain, gate, source, body = nodes
    if drain <= source:
        return (drain, gate, source, body), dict(parameters)
    swapped = dict(parameters)
    for drain_key, source_key in JUNCTIONS.items():
        swapped[drain_key] = parameters.get(source_key, 0.0)
        swapped[source_key] = parameters.get(drain_key, 0.0)
    return (source, gate, drain, body), swapped


def merge(text):
    """The netlist with each group of parallel MOS fingers (same nets, model, W and L) as one device of m fingers.

    Junction areas and perimeters are averaged over the group, so that their sum is kept. A device
    whose four terminals are one net is dropped, since it carries no current and no charge.
    """
    output, groups, order = [], {}, []
    inside = False
    for line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise NetlistError("a subcircuit opens inside another")
            inside = True
            output.append(line)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            for key in order:
                output.append(render(key, groups[key]))
            groups, order = {}, []
            inside = False
            output.append(line)
            continue
        if not lowered.startswith("x"):
            output.append(line)
            continue
        name, nodes, model, parameters = parse_instance(line)
        if not is_mos(model):
            output.append(line)
            continue
        if len(nodes) != MOS_TERMINALS:
            raise NetlistError(f"{name} has {len(nodes)} terminals, not {MOS_TERMINALS}")
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"{name} has no w or l")
        if len(set(nodes)) == 1:
            continue
        terminals, values = oriented(nodes, parameters)
        multiple = parameters.get("m", 1.0)
        if multiple != 1.0:
            raise NetlistError(f"{name} is already multiplied (m={multiple:g})")
        key = (terminals, model, round(values["w"], 6), round(values["l"], 6))
        if key not in groups:
            groups[key] = {"name": name, "fingers": []}
            order.append(key)
        groups[key]["fingers"].append(values)
    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    return "\n".join(output) + "\n"


def render(key, group):
    terminals, model, width, length = key
    fingers = group["fingers"]
    count = len(fingers)
    junctions = []
    for name in ("ad", "pd", "as", "ps"):
        average = sum(finger.get(name, 0.0) for finger in fingers) / count
        junctions.append(f"{name}={average:.6g}")
    words = [group["name"], *terminals, model, *junctions, f"w={width:.6g}", f"l={length:.6g}"]
    if count > 1:
        words += [f"mult={count}", f"m={count}"]
    return " ".join(words)


def main(arguments):
    if len(arguments) != 2:
        raise NetlistError("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = arguments
    with open(source) as handle:
        text = handle.read()
    merged = merge(text)
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    with open(target, "w") as handle:
        handle.write("* Written by layout/merge_fingers.py from " + os.path.basename(source) + "\n")
        handle.write(merged)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
