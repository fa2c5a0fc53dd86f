"""Layout of haaxo_amplifier (spice/haaxo_amplifier.spice)."""

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as d  # noqa: E402

# load array
UNIT_FINGER_W, UNIT_L, UNIT_NF = 4, 2, 4
SLOT_PITCH = 14.5
ROW_PITCH = 13.5
ARRAY_X, ARRAY_Y = 10.0, 31.0

# Slot plan, one string per row from the bottom. B base, R range, D diode, 0-7 boost
# units, and x dummies. Rows 0 and 2 are the same palindrome and row 1 pairs its units
# about the diode, so the base and range centroids sit within 0.1 slot of the diode
# and the boost group centroid on it.
ROWS = [
    "xRB3RBR5RBR1BRx",
    "xx6RBRRDBRBR7xx",
    "xRB0RBR4RBR2BRx",
]

# channel tracks above each row, met3, numbered up from the drain strap
TRACK_Y0, TRACK_PITCH, TRACK_W = 6.1, 0.9, 0.5
# A VDD track shields the bias gates from XO, which would otherwise couple about 65 fF
# onto PBIAS along the rows.
ROW_TRACKS = [
    ["XO", "VDD", "PBIAS", "PRANGE", "PBOOST1", "PBOOST3", "PBOOST5"],
    ["XO", "VDD", "PBIAS", "PRANGE", "CUT", "PBOOST6", "PBOOST7"],
    ["XO", "VDD", "PBIAS", "PRANGE", "PBOOST0", "PBOOST2", "PBOOST4"],
]
TRUNK_X = {"PBIAS": 4.0, "PRANGE": 5.5}
GATE_STUB_X, DRAIN_STUB_X = 1.0, 4.75

# self-bias resistor
RES_L = 26.75
RES_SEGMENTS = 4
RES_X, RES_Y, RES_PITCH = 12.0, 2.55, 1.0

# transconductor
GM_W, GM_L, GM_NF = 5, 0.5, 48
GM_Y = 19.0

TRUNK_W = 2.0


def unit_kind(symbol):
    if symbol == "x":
        return "dummy", None
    if symbol == "B":
        return "base", "PBIAS"
    if symbol == "R":
        return "range", "PRANGE"
    if symbol == "D":
        return "diode", "PBIAS"
    return "boost", f"PBOOST{symbol}"


def track_box(row, name, x1, x2):
    index = ROW_TRACKS[row].index(name)
    y = ARRAY_Y + row * ROW_PITCH + TRACK_Y0 + index * TRACK_PITCH
    return d.box(x1, y - TRACK_W / 2, x2, y + TRACK_W / 2)


def pad(x, y, size=0.5):
    return d.box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def tie_dummy(cell, pins):
    """Tie gate and drain of a load unit to its source strap on the left."""
    source, gate, drain = pins["S"][0], pins["G"][0], pins["D"][0]
    x0 = source.left * 0.001 + 0.03
    wall = (x0 - 0.55, x0 - 0.25)
    d.rect(cell, "met1", wall[0], source.bottom * 0.001, wall[1], drain.top * 0.001)
    d.rect(cell, "met1", wall[0], gate.bottom * 0.001, gate.left * 0.001 + 0.1, gate.top * 0.001)
    d.rect(cell, "met1", wall[0], drain.bottom * 0.001, drain.left * 0.001 + 0.43, drain.top * 0.001)
    via_x = drain.left * 0.001 + 0.13
    via_y = (drain.bottom + drain.top) * 0.0005
    d.rect(cell, "via", via_x, via_y - 0.075, via_x + 0.15, via_y + 0.075)


def draw_load_array(layout, cell, ports):
    unit, unit_pins = d.fet(layout, "pfet_01v8", UNIT_FINGER_W, UNIT_L, UNIT_NF,
                            name="haaxo_load_unit")
    top_track = ARRAY_Y + 2 * ROW_PITCH + TRACK_Y0 + 6 * TRACK_PITCH + TRACK_W / 2
    unit_width = UNIT_NF * (UNIT_L + d.SD) + d.SD
    inner = (ARRAY_X - 1.5, ARRAY_Y - 1.0,
             ARRAY_X + (len(ROWS[0]) - 1) * SLOT_PITCH + unit_width + 1.5, top_track + 0.6)
    ring, ring_pins = d.guard_ring(layout, "n", inner[2] - inner[0], inner[3] - inner[1],
                                   width=1.0, name="haaxo_load_ring")
    d.place(cell, ring, ring_pins, inner[0], inner[1])
    d.rect(cell, "nwell", inner[0] - 1.18, inner[1] - 1.18, inner[2] + 1.18, inner[3] + 1.18)

    # Rows above the first get a tap strip under their source rail, because the middle row
    # would otherwise sit more than 15 um from the ring (LU.3).
    strip, strip_pins = d.tap(layout, "n", inner[2] - inner[0], 0.85, name="haaxo_load_strip")
    spans = {}
    for row, plan in enumerate(ROWS):
        y = ARRAY_Y + row * ROW_PITCH
        if row == 0:
            d.rect(cell, "met1", inner[0], inner[1], inner[2], y - 0.45)
        else:
            d.place(cell, strip, strip_pins, inner[0], y - 1.3)
        for slot, symbol in enumerate(plan):
            x = ARRAY_X + slot * SLOT_PITCH
            pins = d.place(cell, unit, unit_pins, x, y)
            kind, gate_net = unit_kind(symbol)
            if kind == "dummy":
                tie_dummy(cell, pins)
                continue
            drain_net = "CUT" if kind == "diode" else "XO"
            gate = track_box(row, gate_net, x + GATE_STUB_X - 0.25, x + GATE_STUB_X + 0.25)
            d.rect(cell, "met1", x + GATE_STUB_X - 0.15, pins["G"][0].bottom * 0.001,
                   x + GATE_STUB_X + 0.15, gate.top * 0.001)
            d.via_stack(cell, gate, "met1", "met3")
            drain = track_box(row, drain_net, x + DRAIN_STUB_X - 0.25, x + DRAIN_STUB_X + 0.25)
            d.rect(cell, "met2", x + DRAIN_STUB_X - 0.15, pins["D"][0].bottom * 0.001,
                   x + DRAIN_STUB_X + 0.15, drain.top * 0.001)
            d.via_stack(cell, drain, "met2", "met3")
            for net, stub in ((gate_net, GATE_STUB_X), (drain_net, DRAIN_STUB_X)):
                low, high = spans.get((row, net), (1e9, -1e9))
                spans[(row, net)] = (min(low, x + stub - 0.25), max(high, x + stub + 0.25))

    # channel tracks and the left-hand trunks
    for row in range(3):
        d.fill(cell, "met3", track_box(row, "VDD", inner[0] - 1.0, inner[2] + 1.0))
        for x in (inner[0] - 1.0, inner[2]):
            d.via_stack(cell, track_box(row, "VDD", x, x + 1.0), "met1", "met3")
    for (row, net), (low, high) in spans.items():
        if net in TRUNK_X:
            low = TRUNK_X[net] - 0.25
        elif net != "XO":
            low = 0
        if row == 1 and net in TRUNK_X:
            low = 0
        d.fill(cell, "met3", track_box(row, net, low, high))
    for net, x in TRUNK_X.items():
        boxes = [track_box(row, net, x - 0.25, x + 0.25) for row in range(3)]
        d.rect(cell, "met2", x - 0.25, boxes[0].bottom * 0.001, x + 0.25, boxes[2].top * 0.001)
        for shape in boxes:
            d.via_stack(cell, shape, "met2", "met3")
    for net in ("PBIAS", "PRANGE", "CUT", "PBOOST6", "PBOOST7"):
        ports[net] = ("met3", track_box(1, net, 0, 1.0))
    for row in (0, 2):
        for net in ROW_TRACKS[row][4:]:
            ports[net] = ("met3", track_box(row, net, 0, 1.0))
    return inner


def draw_resistor(layout, cell, right):
    segment, segment_pins = d.resistor(layout, RES_L, name="haaxo_bias_segment")
    pads = []
    for index in range(RES_SEGMENTS + 2):
        pins = d.place(cell, segment, segment_pins, RES_X, RES_Y + index * RES_PITCH, rotate=270)
        pads.append((pins["A"][0], pins["B"][0]))
    head = d.RES_HEAD
    # The ring runs the cell's width, as the VSS tap row that the transconductor's ring stands on.
    inner = (RES_X - head - 1.2, 1.0, max(RES_X + RES_L + head + 1.2, right),
             RES_Y + (RES_SEGMENTS + 1) * RES_PITCH + 1.2)
    ring, ring_pins = d.guard_ring(layout, "p", inner[2] - inner[0], inner[3] - inner[1],
                                   width=1.0, name="haaxo_bias_ring")
    ring_pins = d.place(cell, ring, ring_pins, inner[0], inner[1])

    # series joints, alternating ends
    for index in range(1, RES_SEGMENTS):
        side = 1 if index % 2 else 0
        lower, upper = pads[index][side], pads[index + 1][side]
        d.fill(cell, "met1", db.Box(lower.left, lower.bottom, lower.right, upper.top))

    # end dummies on VSS
    for index in (0, RES_SEGMENTS + 1):
        left, right = pads[index]
        d.fill(cell, "met1", db.Box(d.um(inner[0]), left.bottom, left.right, left.top))
        d.fill(cell, "met1", db.Box(right.left, right.bottom, d.um(inner[2]), right.top))
    return inner, pads[1][0], pads[RES_SEGMENTS][0]


def draw_transconductor(layout, cell, xo_x):
    gm, gm_pins = d.fet(layout, "nfet_01v8", GM_W, GM_L, GM_NF, strap=1.0, name="haaxo_gm")
    width = GM_NF * (GM_L + d.SD) + d.SD
    gm_x = round(xo_x - width / 2, 2)
    pins = d.place(cell, gm, gm_pins, gm_x, GM_Y)
    return gm_x, width, pins


def draw(layout):
    """Draw haaxo_amplifier into layout and return (cell, ports).

    ports maps each port name to (metal, db.Box of its label).
    """
    cell = layout.create_cell("haaxo_amplifier")
    ports = {}
    array_inner = draw_load_array(layout, cell, ports)
    res_inner, xo_pad, xi_pad = draw_resistor(layout, cell, array_inner[2] + 5.0)

    xo_x = ARRAY_X + 7 * SLOT_PITCH + DRAIN_STUB_X
    gm_x, gm_width, gm = draw_transconductor(layout, cell, xo_x)
    xi_x = gm_x - 3.0

    # ring round the transconductor and the clamps
    clamp_y = GM_Y + GM_W - 1.2
    clamp_xi_x = xi_x - 4.9
    clamp_xo_x = gm_x + gm_width + 1.4
    gm_inner = (clamp_xi_x - 3.0, 17.16, clamp_xo_x + 3.5, GM_Y + GM_W + 2.5)
    ring, ring_pins = d.guard_ring(layout, "p", gm_inner[2] - gm_inner[0],
                                   gm_inner[3] - gm_inner[1], name="haaxo_gm_ring")
    d.place(cell, ring, ring_pins, gm_inner[0], gm_inner[1])
    d.rect(cell, "met1", gm_x - 0.03, gm_inner[1], gm_x + gm_width + 0.03, GM_Y - 1.45)
    d.rect(cell, "met1", gm_inner[0], res_inner[3], gm_inner[0] + 2.0, gm_inner[1])
    d.rect(cell, "met1", gm_inner[2] - 2.0, res_inner[3], gm_inner[2], gm_inner[1])

    # XO trunk: load tracks, transconductor drain, resistor
    xo_top = track_box(2, "XO", 0, 1).top * 0.001
    d.rect(cell, "met4", xo_x - TRUNK_W / 2, 0, xo_x + TRUNK_W / 2, xo_top)
    for row in range(3):
        d.via_stack(cell, track_box(row, "XO", xo_x - TRUNK_W / 2, xo_x + TRUNK_W / 2),
                    "met3", "met4")
    drain = gm["D"][0]
    d.via_stack(cell, db.Box(d.um(xo_x - TRUNK_W / 2), drain.bottom, d.um(xo_x + TRUNK_W / 2),
                             drain.top), "met2", "met4")

    # XI trunk: transconductor gate
    gate = gm["G"][0]
    xi_pad_box = d.box(xi_x - TRUNK_W / 2, gate.bottom * 0.001 - 0.8, xi_x + TRUNK_W / 2,
                       gate.bottom * 0.001 + 1.2)
    d.fill(cell, "met1", db.Box(xi_pad_box.left, gate.bottom, gate.left + 100, gate.top))
    d.via_stack(cell, xi_pad_box, "met1", "met4")
    d.rect(cell, "met4", xi_x - TRUNK_W / 2, 0, xi_x + TRUNK_W / 2, xi_pad_box.top * 0.001)

    # resistor ends
    for net, end, x in (("XO", xo_pad, xo_x), ("XI", xi_pad, xi_x)):
        d.via_stack(cell, end, "met1", "met3")
        line = db.Box(end.left, end.bottom, d.um(x + TRUNK_W / 2), end.top)
        d.fill(cell, "met3", line)
        d.via_stack(cell, db.Box(d.um(x - TRUNK_W / 2), end.bottom, d.um(x + TRUNK_W / 2),
                                 end.top), "met3", "met4")
    ports["XI"] = ("met4", d.box(xi_x - TRUNK_W / 2, 0, xi_x + TRUNK_W / 2, 1.0))
    ports["XO"] = ("met4", d.box(xo_x - TRUNK_W / 2, 0, xo_x + TRUNK_W / 2, 1.0))

    # pin clamps
    clamp, clamp_pins = d.fet(layout, "nfet_01v8", 0.42, 0.15, 1, name="haaxo_clamp")
    en_n_y = gm_inner[3] + 0.9
    en_n_pads = []
    for x, target in ((clamp_xi_x, "XI"), (clamp_xo_x, "XO")):
        pins = d.place(cell, clamp, clamp_pins, x, clamp_y)
        source, gate_box, drain_box = pins["S"][0], pins["G"][0], pins["D"][0]
        d.fill(cell, "met1", db.Box(source.left, d.um(gm_inner[1]), source.left + 430, source.top))
        if target == "XI":
            d.fill(cell, "met2", db.Box(drain_box.left, drain_box.bottom, xi_pad_box.left + 600,
                                        drain_box.top))
            gate_pad = pad(x - 1.25, gate_box.center().y * 0.001)
        else:
            d.fill(cell, "met2", db.Box(drain.right - 300, drain_box.bottom, drain_box.right,
                                        drain_box.top))
            gate_pad = pad(x + 2.0, gate_box.center().y * 0.001)
        d.fill(cell, "met1", db.Box(min(gate_pad.left, gate_box.left), gate_box.bottom,
                                    max(gate_pad.right, gate_box.right), gate_box.top))
        d.via_stack(cell, gate_pad, "met1", "met3")
        d.fill(cell, "met3", db.Box(gate_pad.left, gate_pad.bottom, gate_pad.right,
                                    d.um(en_n_y + 0.2)))
        en_n_pads.append(gate_pad)

    # enable inverter
    inv_x = 30.0
    inv_n, inv_n_pins = d.fet(layout, "nfet_01v8", 0.42, 0.15, 1, name="haaxo_enable_n")
    inv_p, inv_p_pins = d.fet(layout, "pfet_01v8", 1, 0.15, 1, name="haaxo_enable_p")
    n = d.place(cell, inv_n, inv_n_pins, inv_x, 18.0)
    p = d.place(cell, inv_p, inv_p_pins, inv_x, 24.0, mirror_y=True)
    source = n["S"][0]
    d.fill(cell, "met1", db.Box(source.left, d.um(res_inner[3]), source.left + 530, source.top))
    d.rect(cell, "nwell", inv_x - 1.0, 22.3, inv_x + 2.0, 26.0)
    tap, tap_pins = d.tap(layout, "n", 1.53, 0.41, name="haaxo_enable_tap")
    d.place(cell, tap, tap_pins, inv_x - 0.03, 25.0)
    d.rect(cell, "met1", inv_x - 0.03, 24.45, inv_x + 0.78, 25.41)
    d.rect(cell, "met1", inv_x, 25.41, inv_x + 0.5, array_inner[1])
    gate_n, gate_p = n["G"][0], p["G"][0]
    d.rect(cell, "met1", inv_x - 1.2, gate_n.bottom * 0.001, inv_x - 0.9, gate_p.top * 0.001)
    d.fill(cell, "met1", db.Box(d.um(inv_x - 1.2), gate_n.bottom, gate_n.right, gate_n.top))
    d.fill(cell, "met1", db.Box(d.um(inv_x - 1.2), gate_p.bottom, gate_p.right, gate_p.top))
    en_pad = pad(inv_x - 1.05, 20.25)
    d.via_stack(cell, en_pad, "met1", "met3")
    d.fill(cell, "met3", db.Box(0, en_pad.bottom, en_pad.right, en_pad.top))
    ports["EN"] = ("met3", db.Box(0, en_pad.bottom, d.um(1.0), en_pad.top))
    drain_n, drain_p = n["D"][0], p["D"][0]
    d.fill(cell, "met2", db.Box(drain_n.left, drain_n.bottom, drain_n.right, drain_p.top))
    out_pad = pad(inv_x + 0.6, 21.15)
    d.via_stack(cell, out_pad, "met2", "met3")
    d.fill(cell, "met3", db.Box(out_pad.left, out_pad.bottom, out_pad.right, d.um(en_n_y + 0.2)))
    d.fill(cell, "met3", db.Box(out_pad.left, d.um(en_n_y - 0.2), en_n_pads[1].right,
                                d.um(en_n_y + 0.2)))

    # supply rails on the cell edges
    cell_w = math.ceil(res_inner[2] + 1.0)
    d.via_stack(cell, d.box(res_inner[0] - 1.0, 0, res_inner[2] + 1.0, 1.0), "met1", "met2")
    d.rect(cell, "met2", 0, 0, cell_w, 1.0)
    top = array_inner[3]
    d.via_stack(cell, d.box(array_inner[0] - 1.0, top, array_inner[2] + 1.0, top + 1.0),
                "met1", "met2")
    d.rect(cell, "met2", 0, top, cell_w, top + 1.0)
    ports["VSS"] = ("met2", d.box(0, 0, 1.0, 1.0))
    ports["VDD"] = ("met2", d.box(0, top, 1.0, top + 1.0))

    for name, (metal, shape) in ports.items():
        d.label(cell, metal, name, shape)
    return cell, ports


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    layout.write(os.path.join(root, "build", "gds", "haaxo_amplifier.gds"))


if __name__ == "__main__":
    main()
