"""Drawn primitives for the Haaxo core (sky130A, klayout.db, coordinates in um)."""

import math
import klayout.db as db

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "rpm": (86, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}

LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

METALS = ["li", "met1", "met2", "met3", "met4"]

# cut between each metal and the one above: layer, size, spacing, enclosure below, enclosure above
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.2, 0.2, 0.085, 0.085),
    "met3": ("via3", 0.2, 0.2, 0.09, 0.09),
}

# FET layout constants
SD = 0.3        # source/drain stripe between gates
ENDCAP = 0.15   # poly past the diffusion at the bottom
BUS_GAP = 0.35  # diffusion to gate poly bus
STRAP_GAP = 0.3


def um(value):
    """Snap a length in um to the 5 nm grid and return it in database units."""
    return int(round(value * 200)) * 5


def box(x1, y1, x2, y2):
    """Return a db.Box from um corners."""
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def layer(layout, name):
    """Return the layer index of a named drawing layer."""
    return layout.layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    """Draw a rectangle in um on a named layer and return its db.Box."""
    shape = box(x1, y1, x2, y2)
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def fill(cell, name, shape):
    """Draw a db.Box on a named layer and return it."""
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def label(cell, metal, text, shape):
    """Put a port label on a metal's label datatype at the centre of a db.Box."""
    index = cell.layout().layer(*LABELS[metal])
    cell.shapes(index).insert(db.Text(text, db.Trans(shape.center())))


def new_cell(layout, name):
    """Return a new cell with a name that is unique in the layout."""
    if layout.has_cell(name):
        index = 1
        while layout.has_cell(f"{name}_{index}"):
            index += 1
        name = f"{name}_{index}"
    return layout.create_cell(name)


def cut_row(start, stop, size, space, margin):
    """Return the lower edges of cuts spread evenly between start and stop (um)."""
    span = stop - start - 2 * margin
    count = int((span + space) / (size + space) + 1e-6)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    # Centring can land on half a database unit, and the two edges then round apart to a
    # cut 1 nm under size; the slack is split on the 5 nm grid instead.
    first = start + margin + 0.005 * math.floor((span - used) / 2 / 0.005 + 1e-6)
    return [first + i * (size + space) for i in range(count)]


def cut_array(cell, name, x1, y1, x2, y2, size, space, margin):
    """Fill a rectangle (um) with square cuts at the given margin and return their number."""
    count = 0
    for x in cut_row(x1, x2, size, space, margin):
        for y in cut_row(y1, y2, size, space, margin):
            rect(cell, name, x, y, x + size, y + size)
            count += 1
    return count


def via_stack(cell, shape, bottom, top):
    """Draw metals from bottom to top over a db.Box, with a full cut array between each pair.

    Draws straight into cell. Each side must hold one cut and its enclosure, which takes
    0.32 um for via, 0.37 for via2 and 0.38 for via3; a smaller box raises ValueError.
    Returns a dict from metal name to the db.Box drawn on it.
    """
    dbu = 0.001
    x1, y1, x2, y2 = shape.left * dbu, shape.bottom * dbu, shape.right * dbu, shape.top * dbu
    low, high = METALS.index(bottom), METALS.index(top)
    drawn = {}
    for metal in METALS[low:high + 1]:
        drawn[metal] = fill(cell, metal, shape)
    for metal in METALS[low:high]:
        cut, size, space, below, above = CUTS[metal]
        margin = max(below, above)
        if cut_array(cell, cut, x1, y1, x2, y2, size, space, margin) == 0:
            raise ValueError(f"via_stack: {shape} too small for {cut}")
    return drawn


def place(parent, cell, pins, x, y, mirror_x=False, mirror_y=False, rotate=0):
    """Insert cell into parent with its origin at (x, y) um and return its pins there.

    mirror_x flips x (about the cell's own y axis), mirror_y flips y, and rotate turns
    the cell counter-clockwise by 0, 90, 180 or 270 degrees after the mirroring.
    Returns the pins dict mapped into parent coordinates.
    """
    trans = db.Trans(db.Trans.M90 if mirror_x else db.Trans.R0)
    if mirror_y:
        trans = db.Trans(db.Trans.M0) * trans
    trans = db.Trans(rotate // 90, False, 0, 0) * trans
    trans = db.Trans(um(x), um(y)) * trans
    parent.insert(db.CellInstArray(cell.cell_index(), trans))
    return {name: [shape.transformed(trans) for shape in boxes] for name, boxes in pins.items()}


def fet(layout, kind, w, l, nf=1, strap=0.4, name=None):
    """Draw a MOSFET of nf fingers, each w um wide and l um long, and return (cell, pins).

    kind is "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8" or "pfet_01v8_lvt". Gates run
    vertically. The diffusion spans x from 0 to nf * (l + 0.3) + 0.3 and y from 0 to w;
    stripe 0 (leftmost) is a source, and sources and drains alternate. strap is the
    width of the source and drain straps.
    pins:
      "S": [met1 strap below the diffusion], joined to every source stripe
      "G": [met1 bus above the diffusion], on the poly bus that joins every gate
      "D": [met2 strap above the gate bus], joined to every drain stripe by met2 columns
      "SD": [met1 column of each stripe, left to right]
    The body is not tied here: a PMOS brings its own nwell (0.2 um round the diffusion),
    and the block draws the taps.
    """
    cell = new_cell(layout, name or f"{kind}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p"))
    pitch = l + SD
    width = nf * pitch + SD
    rect(cell, "diff", 0, 0, width, w)

    # implants and wells
    implant = "nsdm" if kind.startswith("nfet") else "psdm"
    rect(cell, implant, -0.125, -0.125, width + 0.125, w + 0.125)
    if kind.startswith("pfet"):
        grow = max(0.2, (0.84 - w) / 2)
        rect(cell, "nwell", -0.2, -grow, width + 0.2, w + grow)
    if kind.endswith("lvt"):
        rect(cell, "lvtn", -0.18, -ENDCAP - 0.18, width + 0.18, w + 0.18)

    # gates and poly bus
    bus_y = w + BUS_GAP
    for finger in range(nf):
        x = SD + finger * pitch
        rect(cell, "poly", x, -ENDCAP, x + l, bus_y)
    bus_x1, bus_x2 = SD, width - SD
    if bus_x2 - bus_x1 < 0.41:
        middle = width / 2
        bus_x1, bus_x2 = middle - 0.205, middle + 0.205
    rect(cell, "poly", bus_x1, bus_y, bus_x2, bus_y + 0.33)
    licons = cut_row(bus_x1, bus_x2, 0.17, 0.17, 0.08)
    for x in licons:
        rect(cell, "licon", x, bus_y + 0.08, x + 0.17, bus_y + 0.25)
    rect(cell, "npc", bus_x1 - 0.1, bus_y - 0.02, bus_x2 + 0.1, bus_y + 0.35)
    li_x1, li_x2 = licons[0] - 0.08, licons[-1] + 0.25
    rect(cell, "li", li_x1, bus_y + 0.08, li_x2, bus_y + 0.25)
    mcons = cut_row(li_x1, li_x2, 0.17, 0.19, 0.0)
    for x in mcons:
        rect(cell, "mcon", x, bus_y + 0.08, x + 0.17, bus_y + 0.25)
    gate_x1, gate_x2 = mcons[0] - 0.06, mcons[-1] + 0.23
    if gate_x2 - gate_x1 < 0.4:
        middle = (gate_x1 + gate_x2) / 2
        gate_x1, gate_x2 = middle - 0.2, middle + 0.2
    gate = rect(cell, "met1", gate_x1, bus_y + 0.05, gate_x2, bus_y + 0.28)

    # source and drain stripes
    licon_rows = cut_row(0, w, 0.17, 0.17, 0.06)
    li_y1, li_y2 = licon_rows[0] - 0.08, licon_rows[-1] + 0.25
    if li_y2 - li_y1 < 0.4:
        middle = w / 2
        li_y1, li_y2 = middle - 0.2, middle + 0.2
    mcon_rows = cut_row(li_y1, li_y2, 0.17, 0.19, 0.0)
    m1_y1, m1_y2 = mcon_rows[0] - 0.06, mcon_rows[-1] + 0.23
    if m1_y2 - m1_y1 < 0.36:
        middle = (m1_y1 + m1_y2) / 2
        m1_y1, m1_y2 = middle - 0.18, middle + 0.18
    source_y = -ENDCAP - STRAP_GAP
    drain_y = bus_y + 0.28 + STRAP_GAP
    columns = []
    for stripe in range(nf + 1):
        x = stripe * pitch + SD / 2
        for y in licon_rows:
            rect(cell, "licon", x - 0.085, y, x + 0.085, y + 0.17)
        rect(cell, "li", x - 0.085, li_y1, x + 0.085, li_y2)
        for y in mcon_rows:
            rect(cell, "mcon", x - 0.085, y, x + 0.085, y + 0.17)
        if stripe % 2 == 0:
            columns.append(rect(cell, "met1", x - 0.13, source_y, x + 0.13, m1_y2))
        else:
            columns.append(rect(cell, "met1", x - 0.13, m1_y1, x + 0.13, m1_y2))
            for y in cut_row(m1_y1, m1_y2, 0.15, 0.17, 0.085):
                rect(cell, "via", x - 0.075, y, x + 0.075, y + 0.15)
            rect(cell, "met2", x - 0.13, m1_y1, x + 0.13, drain_y)
    source = rect(cell, "met1", -0.03, source_y - strap, width + 0.03, source_y)
    drain_x2 = width - SD / 2 + 0.13 if nf % 2 else width - SD / 2 - pitch + 0.13
    drain = rect(cell, "met2", SD / 2 + pitch - 0.13, drain_y, drain_x2, drain_y + strap)
    return cell, {"S": [source], "G": [gate], "D": [drain], "SD": columns}


def tap(layout, kind, w, h, name=None):
    """Draw a contacted substrate or well tap of w x h um (at least 0.41 on a side) at the origin.

    kind is "p" (p+ tap, psdm, for the p-substrate or an isolated p-well) or "n" (n+ tap,
    nsdm, with nwell round it). Returns (cell, {"B": [met1 box over the tap]}).
    """
    cell = new_cell(layout, name or f"tap{kind}_{w:g}x{h:g}".replace(".", "p"))
    _tap_body(cell, kind, 0, 0, w, h)
    met1 = box(0, 0, w, h)
    return cell, {"B": [met1]}


def _tap_body(cell, kind, x1, y1, x2, y2):
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "n":
        grow = max(0.18, (0.84 - min(x2 - x1, y2 - y1)) / 2)
        rect(cell, "nwell", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    cut_array(cell, "licon", x1, y1, x2, y2, 0.17, 0.17, 0.12)
    rect(cell, "li", x1, y1, x2, y2)
    cut_array(cell, "mcon", x1, y1, x2, y2, 0.17, 0.19, 0.12)
    rect(cell, "met1", x1, y1, x2, y2)


def guard_ring(layout, kind, w, h, width=0.41, name=None):
    """Draw a tap ring whose inner edge is a w x h um rectangle with its corner at the origin.

    kind is "p" or "n" as for tap(); an n ring brings its own nwell strip only.
    Returns (cell, {"B": [bottom, top, left, right met1 boxes]}).
    """
    cell = new_cell(layout, name or f"ring{kind}_{w:g}x{h:g}".replace(".", "p"))
    sides = [
        (-width, -width, w + width, 0),
        (-width, h, w + width, h + width),
        (-width, 0, 0, h),
        (w, 0, w + width, h),
    ]
    for x1, y1, x2, y2 in sides:
        _tap_body(cell, kind, x1, y1, x2, y2)
    return cell, {"B": [box(*side) for side in sides]}


def mim(layout, w, l, name=None):
    """Draw a cap_mim_m3_1 of w x l um, capm from the origin, and return (cell, pins).

    pins:
      "top": [met4 plate, the capm shrunk by 0.1 um] (first terminal in the netlist)
      "bottom": [met3 plate, the capm grown by 0.14 um]
    Other met3 must keep 1.34 um from the capm (Magic's capm.11) and 1.2 um from the
    bottom plate, and a via2 must keep 0.1 um from the capm (capm.8). Units may share
    one met3 bottom plate.
    """
    cell = new_cell(layout, name or f"mim_{w:g}x{l:g}".replace(".", "p"))
    rect(cell, "capm", 0, 0, w, l)
    bottom = rect(cell, "met3", -0.14, -0.14, w + 0.14, l + 0.14)
    cut_array(cell, "via3", 0, 0, w, l, 0.2, 0.2, 0.2)
    top = rect(cell, "met4", 0.1, 0.1, w - 0.1, l - 0.1)
    return cell, {"top": [top], "bottom": [bottom]}


RES_WIDTH = 0.35
RES_HEAD = 2.16   # licon 2.0 plus 0.08 on each side


def resistor(layout, l, name=None):
    """Draw a res_high_po of w 0.35 and length l um, its body along y from 0 to l.

    The 66/13 marker spans the body, so the extracted l is exactly l. The poly spans
    x from 0 to 0.35 and each head reaches 2.16 um past the body. rpm is 1.27 um wide
    and centred, so segments in one row can share it. Returns (cell, pins) with
      "A": [met1 pad on the lower head], "B": [met1 pad on the upper head].
    """
    cell = new_cell(layout, name or f"res_l{l:g}".replace(".", "p"))
    middle = RES_WIDTH / 2
    rect(cell, "poly", 0, -RES_HEAD, RES_WIDTH, l + RES_HEAD)
    rect(cell, "polyres", 0, 0, RES_WIDTH, l)
    rect(cell, "psdm", -0.11, -RES_HEAD - 0.11, RES_WIDTH + 0.11, l + RES_HEAD + 0.11)
    rect(cell, "npc", -0.095, -RES_HEAD - 0.095, RES_WIDTH + 0.095, l + RES_HEAD + 0.095)
    rect(cell, "rpm", middle - 0.635, -RES_HEAD - 0.2, middle + 0.635, l + RES_HEAD + 0.2)
    pads = []
    for y1 in (-RES_HEAD, l):
        rect(cell, "licon", 0.08, y1 + 0.08, 0.27, y1 + 2.08)
        rect(cell, "li", 0, y1, RES_WIDTH, y1 + RES_HEAD)
        for y in cut_row(y1, y1 + RES_HEAD, 0.17, 0.19, 0.08):
            rect(cell, "mcon", middle - 0.085, y, middle + 0.085, y + 0.17)
        pads.append(rect(cell, "met1", -0.03, y1, RES_WIDTH + 0.03, y1 + RES_HEAD))
    return cell, {"A": [pads[0]], "B": [pads[1]]}
