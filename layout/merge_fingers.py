"""Merges the parallel fingers of an extracted netlist, and joins its series resistor segments, for simulation."""

import os
import re
import sys
from collections import OrderedDict

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)

# Magic's terminal order for the kit's MOS subcircuits
MOS_TERMINALS = 4
JUNCTIONS = {"ad": "as", "pd": "ps"}

# Kit resistors whose series segments are joined, with the width that their subcircuit passes to
# sky130_fd_pr__res_high_po. That model (libs.tech/combined, which the benches simulate) has a head
# of HEAD_OHM_SQUARE over weff + HEAD_WIDTH_UM at r0, a body of BODY_OHM_SQUARE over
# l + BODY_EXTRA_UM, and half of (l + CAP_EXTRA_UM) * weff of poly capacitance at each end. The
# figures are those of the nominal corner.
JOINED_RESISTORS = {"sky130_fd_pr__res_high_po_0p35": 0.35}
RESISTOR_TERMINALS = 3
HEAD_OHM_SQUARE = 345.8312
HEAD_WIDTH_UM = 0.1558
BODY_OHM_SQUARE = 325.0
BODY_EXTRA_UM = 0.247
CAP_EXTRA_UM = 2.08
POLY_FARAD_UM2 = 1.06e-16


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
    """The netlist with each group of parallel MOS fingers (same nets, model, W and L) as one device of m fingers,
    and each series chain of kit resistor segments as one segment.

    Junction areas and perimeters are averaged over the group, so that their sum is kept. A device
    whose terminals are all one net is dropped, since it carries no current and no charge.
    """
    output, body, ports = [], [], []
    inside = False
    for line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise NetlistError("a subcircuit opens inside another")
            inside = True
            ports = line.split()[2:]
            output.append(line)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            output += merge_body(body, ports)
            body = []
            inside = False
            output.append(line)
            continue
        if inside:
            body.append(line)
        else:
            output.append(line)
    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    return "\n".join(output) + "\n"


def merge_body(lines, ports):
    kept, groups, order, segments, capacitors = [], {}, [], [], []
    for line in lines:
        lowered = line.lower()
        if lowered.startswith("c"):
            capacitors.append(parse_capacitor(line))
            kept.append(line)
            continue
        if not lowered.startswith("x"):
            kept.append(line)
            continue
        name, nodes, model, parameters = parse_instance(line)
        if model in JOINED_RESISTORS:
            if len(nodes) != RESISTOR_TERMINALS:
                raise NetlistError(f"{name} has {len(nodes)} terminals, not {RESISTOR_TERMINALS}")
            if "l" not in parameters:
                raise NetlistError(f"{name} has no l")
            if len(set(nodes)) == 1:
                continue
            segments.append({"name": name, "nodes": nodes, "model": model, "parameters": parameters, "line": line})
            kept.append(line)
            continue
        if not is_mos(model):
            kept.append(line)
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

    chains = series_chains(segments, lines, ports)
    dropped = {segment["line"] for chain in chains for segment in chain["segments"]}
    moved = {capacitor["line"] for capacitor in capacitors if capacitor["nodes"] & set(chains_inner(chains))}
    output = [line for line in kept if line not in dropped and line not in moved]
    output += [render(key, groups[key]) for key in order]
    output += joined(chains, capacitors, {line.split()[0].lower() for line in lines})
    return output


def parse_capacitor(line):
    words = line.split()
    if len(words) != 4:
        raise NetlistError(f"a capacitor is not NAME NODE NODE VALUE: {line!r}")
    return {"name": words[0], "nodes": set(words[1:3]), "ends": words[1:3], "value": number(words[3]), "line": line}


def chains_inner(chains):
    return [node for chain in chains for node in chain["starts"][1:]]


def series_chains(segments, lines, ports):
    """Chains of two or more segments whose inner nodes touch only the two segments and capacitors.

    Each chain gives its segments in order from its first end, the node at which each segment is
    entered, and its two end nodes."""
    uses = {}
    for line in lines:
        if line.lower().startswith("c"):
            continue
        for node in line.split()[1:]:
            if "=" not in node:
                uses[node] = uses.get(node, 0) + 1
    touching = {}
    for segment in segments:
        for node in segment["nodes"][:2]:
            touching.setdefault(node, []).append(segment)

    def joinable(segment):
        extra = {name: value for name, value in segment["parameters"].items() if name != "l"}
        return all(name in ("m", "mult") and value == 1.0 for name, value in extra.items())

    def inner(node):
        pair = touching.get(node, [])
        # An inner node's only words outside capacitors are its two segments' terminals
        return (node not in ports and len(pair) == 2 and pair[0] is not pair[1] and uses.get(node, 0) == 2
                and pair[0]["model"] == pair[1]["model"] and pair[0]["nodes"][2] == pair[1]["nodes"][2]
                and joinable(pair[0]) and joinable(pair[1]))

    chains, used = [], set()
    for segment in segments:
        ends = [node for node in segment["nodes"][:2] if not inner(node)]
        if id(segment) in used or len(ends) != 1:
            continue
        order, node, current = [], ends[0], segment
        while True:
            order.append((current, node))
            used.add(id(current))
            first, second = current["nodes"][:2]
            node = second if first == node else first
            if not inner(node):
                break
            current = next(one for one in touching[node] if one is not current)
        chains.append({"segments": [one for one, _ in order], "starts": [start for _, start in order],
                       "ends": (ends[0], node)})
    return chains


def effective_width(width):
    return width - 0.001 - 0.0672 * max(0.69 - width, 0.0)


def head_ohm(width):
    return HEAD_OHM_SQUARE / (effective_width(width) + HEAD_WIDTH_UM)


def segment_ohm(width, length):
    """DC resistance of one kit segment at the nominal corner."""
    return head_ohm(width) + BODY_OHM_SQUARE * (length + BODY_EXTRA_UM) / effective_width(width)


def end_farad(width, length):
    """Poly capacitance that the kit puts at each end of a segment, at the nominal corner."""
    return 0.5 * (length + CAP_EXTRA_UM) * effective_width(width) * POLY_FARAD_UM2


def joined(chains, capacitors, names):
    """Each chain as one segment, and the capacitors of its inner nodes moved to its ends.

    The joined segment keeps the chain's l, which the sign-off compares with the schematic, and a
    plain resistor into a piece of the far end's net carries the inner heads, so that the DC
    resistance is kept. An inner
    node's capacitance goes to the two ends in proportion to its place along the chain, by
    resistance, and so does the kit's own capacitance at every node of the chain: what the joined
    segment does not hold itself is written at each end as a capacitor of the nominal corner."""
    lines, places = [], {}
    for chain in chains:
        first = chain["segments"][0]
        width = JOINED_RESISTORS[first["model"]]
        lengths = [segment["parameters"]["l"] for segment in chain["segments"]]
        resistances = [segment_ohm(width, length) for length in lengths]
        total = sum(resistances)
        length = sum(lengths)
        start, end = chain["ends"]
        body = first["nodes"][2]

        # Kit capacitance at every node, moved to the ends by place
        kept = [0.0, 0.0]
        reached = 0.0
        for index, (resistance, segment_length) in enumerate(zip(resistances, lengths)):
            share_before = reached / total
            reached += resistance
            share_after = reached / total
            if index + 1 < len(lengths):
                places[chain["starts"][index + 1]] = ((start, 1 - share_after), (end, share_after))
            for share in (share_before, share_after):
                kept[0] += end_farad(width, segment_length) * (1 - share)
                kept[1] += end_farad(width, segment_length) * share
        # The inner heads as a plain resistor into a piece of the far end's net
        piece = unique(f"{end}__{first['name']}", names)
        lines.append(f"{first['name']} {start} {piece} {body} {first['model']} l={length:.9g}")
        lines.append(f"{unique('R' + first['name'] + '_heads', names)} {piece} {end} {total - segment_ohm(width, length):.6g}")
        for side, node in enumerate((start, end)):
            extra = kept[side] - end_farad(width, length)
            if extra < 0:
                raise NetlistError(f"the chain from {start} to {end} would need a negative capacitance")
            name = unique(f"Chead_{first['name']}_{side}", names)
            lines.append(f"{name} {node} {body} {extra:.6g}")

    # Capacitors of inner nodes, split over the ends and summed for each pair of nets
    sums, pairs = {}, []
    for capacitor in capacitors:
        if not any(node in places for node in capacitor["ends"]):
            continue
        sides = [places.get(node, ((node, 1.0),)) for node in capacitor["ends"]]
        for one, weight_one in sides[0]:
            for other, weight_other in sides[1]:
                if one == other:
                    continue
                pair = tuple(sorted((one, other)))
                if pair not in sums:
                    sums[pair] = 0.0
                    pairs.append(pair)
                sums[pair] += capacitor["value"] * weight_one * weight_other
    for number, pair in enumerate(pairs):
        lines.append(f"{unique(f'Cjoined{number}', names)} {pair[0]} {pair[1]} {sums[pair]:.6g}")
    return lines


def unique(name, names):
    if name.lower() in names:
        raise NetlistError(f"{name} is already in the netlist")
    names.add(name.lower())
    return name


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
