"""Layout of haaxo_capacitors (spice/haaxo_capacitors.spice)."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as d  # noqa: E402

# bank contents, re-centred after extraction
# The MIM pitch stays fixed while the unit side is re-centred, so the outline and the ports
# do not move.
MIM_SIDE = 18.6
MIM_PITCH = 21.1
MIM_COLUMNS, MIM_ROWS = 3, 3
GATE_W, GATE_L = 5, 2
C3_GATE_FINGERS = [20] * 5
C2_GATE_FINGERS = [20] * 5 + [10]

MIM_GAP = 1.2
GATE_PITCH = 9.0
GATE_ROWS = max(len(C3_GATE_FINGERS), len(C2_GATE_FINGERS))
BANK_GAP = 6.0
PORT_W = 2.0

# port stubs sit 11.175 um either side of the centre line, as XI and XO do on the amplifier
PORT_OFFSET = 11.175


def finger_width(fingers):
    return fingers * (GATE_L + d.SD) + d.SD


def draw_bank(layout, name, fingers_per_device):
    """Draw one bank with its MIM array from the origin; return (cell, pins, width, height).

    pins: "pin" met4 sheet, "VSS" met2/met3 strip on top, "VDD" met2 stubs at the bottom.
    width and height are those of the MIM array.
    """
    cell = layout.create_cell(name)
    array_w = MIM_COLUMNS * MIM_PITCH - MIM_GAP
    array_h = MIM_ROWS * MIM_PITCH - MIM_GAP
    inset = (MIM_PITCH - MIM_GAP - MIM_SIDE) / 2
    unit, unit_pins = d.mim(layout, MIM_SIDE, MIM_SIDE, name=f"{name}_mim")
    for column in range(MIM_COLUMNS):
        for row in range(MIM_ROWS):
            d.place(cell, unit, unit_pins, column * MIM_PITCH + inset, row * MIM_PITCH + inset)

    # gate devices in the isolated p-well, centred under the MIM array
    widest = finger_width(max(max(C3_GATE_FINGERS), max(C2_GATE_FINGERS)))
    stack_h = (GATE_ROWS - 1) * GATE_PITCH + 6.33
    well = [-4.6, -4.7, widest + 5.0, stack_h + 3.1]
    dx = (array_w - (well[2] - well[0]) - 4.0) / 2 + 2.0 - well[0]
    dy = (array_h - (well[3] - well[1]) - 4.0) / 2 + 2.0 - well[1]
    well = [well[0] + dx, well[1] + dy, well[2] + dx, well[3] + dy]
    x0, y0 = dx, dy
    d.rect(cell, "dnwell", *well)
    d.rect(cell, "nwell", well[0] - 0.5, well[1] - 0.5, well[2] + 0.5, well[1] + 1.5)
    d.rect(cell, "nwell", well[0] - 0.5, well[3] - 1.5, well[2] + 0.5, well[3] + 0.5)
    d.rect(cell, "nwell", well[0] - 0.5, well[1] - 0.5, well[0] + 1.5, well[3] + 0.5)
    d.rect(cell, "nwell", well[2] - 1.5, well[1] - 0.5, well[2] + 0.5, well[3] + 0.5)
    ntap_inner = [well[0] + 1.1, well[1] + 1.1, well[2] - 1.1, well[3] - 1.1]
    ring, ring_pins = d.guard_ring(layout, "n", ntap_inner[2] - ntap_inner[0],
                                   ntap_inner[3] - ntap_inner[1], width=0.6, name=f"{name}_nring")
    d.place(cell, ring, ring_pins, ntap_inner[0], ntap_inner[1])
    ptap_inner = [well[0] + 2.6, well[1] + 2.6, well[2] - 2.6, well[3] - 2.6]
    ring, ring_pins = d.guard_ring(layout, "p", ptap_inner[2] - ptap_inner[0],
                                   ptap_inner[3] - ptap_inner[1], name=f"{name}_pring")
    d.place(cell, ring, ring_pins, ptap_inner[0], ptap_inner[1])

    bus_x = x0 + widest + 0.8
    strip, strip_pins = d.tap(layout, "p", ptap_inner[2] - ptap_inner[0], 0.85, name=f"{name}_strip")
    for row in range(GATE_ROWS):
        y = y0 + row * GATE_PITCH
        d.place(cell, strip, strip_pins, ptap_inner[0], y - 1.3)
        d.via_stack(cell, d.box(bus_x, y - 1.3, bus_x + 1.0, y - 0.45), "met1", "met2")
        if row >= len(fingers_per_device):
            continue
        device, device_pins = d.fet(layout, "nfet_01v8", GATE_W, GATE_L, fingers_per_device[row],
                                    name=f"{name}_gate{row}")
        pins = d.place(cell, device, device_pins, x0, y)
        drain, gate = pins["D"][0], pins["G"][0]
        d.fill(cell, "met2", db.Box(drain.left, drain.bottom, d.um(bus_x + 1.0), drain.top))
        gate_y = gate.center().y * 0.001
        d.fill(cell, "met1", db.Box(d.um(x0 - 1.6), gate.bottom, gate.left + 100, gate.top))
        d.rect(cell, "met1", x0 - 1.6, gate_y - 0.25, x0 - 1.1, gate_y + 0.25)
        d.rect(cell, "via", x0 - 1.425, gate_y - 0.075, x0 - 1.275, gate_y + 0.075)
        d.rect(cell, "met2", ntap_inner[0] - 0.6, gate_y - 0.25, x0 - 1.1, gate_y + 0.25)
        d.rect(cell, "via", ntap_inner[0] - 0.375, gate_y - 0.075, ntap_inner[0] - 0.225,
               gate_y + 0.075)

    # pin bus down and out of the bottom plate, up to the top plates
    landing = d.box(bus_x - 0.5, -3.8, bus_x + 1.5, -1.8)
    top_row = y0 + (GATE_ROWS - 1) * GATE_PITCH + 6.33
    d.rect(cell, "met2", bus_x, landing.top * 0.001, bus_x + 1.0, top_row)
    d.via_stack(cell, landing, "met2", "met4")

    # plates
    top_edge = array_h + 3.4
    d.rect(cell, "met3", -0.5, -0.5, array_w + 0.5, top_edge)
    vss = d.box(-0.5, array_h + 1.9, array_w + 0.5, top_edge)
    d.via_stack(cell, vss, "met2", "met3")

    # VSS ring outside the well
    # It reaches the VSS strip on met2, because a via2 near the capm breaks capm.8.
    vss_inner = [well[0] - 2.0, well[1] - 2.0, well[2] + 2.0, well[3] + 2.0]
    ring, ring_pins = d.guard_ring(layout, "p", vss_inner[2] - vss_inner[0],
                                   vss_inner[3] - vss_inner[1], width=0.5, name=f"{name}_vss_ring")
    ring_pins = d.place(cell, ring, ring_pins, vss_inner[0], vss_inner[1])
    top_side = ring_pins["B"][1]
    side_y = top_side.center().y * 0.001
    for index in range(4):
        x = vss_inner[0] + 2.0 + index * (vss_inner[2] - vss_inner[0] - 4.0) / 3
        d.rect(cell, "met2", x - 0.5, side_y - 0.25, x + 0.5, array_h + 2.5)
        d.rect(cell, "via", x - 0.075, side_y - 0.075, x + 0.075, side_y + 0.075)
    d.rect(cell, "met4", 0, landing.bottom * 0.001, array_w, array_h)
    pin = d.box(0, landing.bottom * 0.001, array_w, array_h)

    # VDD from the n-tap ring down to the bottom edge
    vdd = []
    ntap_bottom = ntap_inner[1] - 0.6
    for x in (well[0] + 5.0, well[0] + 21.0):
        d.rect(cell, "met2", x, -7.0, x + 1.0, ntap_inner[1])
        d.rect(cell, "via", x + 0.425, ntap_bottom + 0.225, x + 0.575, ntap_bottom + 0.375)
        vdd.append(d.box(x, -7.0, x + 1.0, -5.5))
    return cell, {"pin": [pin], "VSS": [vss], "VDD": vdd}, array_w, array_h


def draw(layout):
    """Draw haaxo_capacitors into layout and return (cell, ports).

    ports maps each port name to (metal, db.Box of its label).
    """
    cell = layout.create_cell("haaxo_capacitors")
    c3, c3_pins, width, height = draw_bank(layout, "haaxo_c3_bank", C3_GATE_FINGERS)
    c2, c2_pins, _, _ = draw_bank(layout, "haaxo_c2_bank", C2_GATE_FINGERS)
    bank_x, bank_y = 2.0, 7.0
    centre = bank_x + width + BANK_GAP / 2
    cell_w = 2 * centre
    xi = d.place(cell, c3, c3_pins, bank_x, bank_y)
    xo = d.place(cell, c2, c2_pins, cell_w - bank_x, bank_y, mirror_x=True)

    top = bank_y + height + 3.4
    ports = {}
    for name, pins, x in (("XI", xi, centre - PORT_OFFSET), ("XO", xo, centre + PORT_OFFSET)):
        sheet = pins["pin"][0]
        d.rect(cell, "met4", x - PORT_W / 2, sheet.top * 0.001 - 1.0, x + PORT_W / 2, top)
        ports[name] = ("met4", d.box(x - PORT_W / 2, top - 1.0, x + PORT_W / 2, top))

    # supply rails
    d.rect(cell, "met2", 0, top - 1.5, cell_w, top)
    d.rect(cell, "met2", 0, 0, cell_w, 1.5)
    ports["VSS"] = ("met2", d.box(0, top - 1.5, 1.0, top))
    ports["VDD"] = ("met2", d.box(0, 0, 1.0, 1.5))
    for name, (metal, shape) in ports.items():
        d.label(cell, metal, name, shape)
    return cell, ports


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    layout.write(os.path.join(root, "build", "gds", "haaxo_capacitors.gds"))


if __name__ == "__main__":
    main()
