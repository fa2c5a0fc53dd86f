"""Layout of haaxo_core (spice/haaxo_core.spice)."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import amplifier  # noqa: E402
import capacitors  # noqa: E402
import devices as d  # noqa: E402
import regulator  # noqa: E402

# supply rings, from the core edge inwards
GUARD_W = 2.0
RING_GAP = 1.0
VDD_W = 3.0
MARGIN = GUARD_W + RING_GAP + VDD_W + RING_GAP

# The amplifier sits on the capacitors so that the XI and XO stubs and the VSS rails meet.
AMP_OVER_CAPS = (-37.975, 72.5)

# bias wiring, from the region's top edge to the amplifier's left edge
BIAS_NETS = ["PBIAS", "PRANGE", "CUT"] + [f"PBOOST{k}" for k in range(8)]
PITCH = 1.0
WIRE = 0.5
GAP = 2.0
LANDING = 0.8

# pins
BRANCH_W = 1.0
LOGIC_PINS = ["IBIAS", "EN", "RANGE"] + [f"BOOST{k}" for k in range(8)] + ["BIAS_OK", "AMP_OK"]
METALS = {label: metal for metal, label in d.LABELS.items()}


def um(value):
    return value * 0.001


def span(shape):
    return um(shape.left), um(shape.bottom), um(shape.right), um(shape.top)


def centre(shape):
    return um(shape.center().x), um(shape.center().y)


def via3(cell, x, y, size=WIRE):
    d.via_stack(cell, d.box(x - size / 2, y - size / 2, x + size / 2, y + size / 2), "met3", "met4")


def land(cell, pin, top, size):
    """Bring a met4 pin on the region's top edge down to met3 just above the edge."""
    x = um(pin.center().x)
    d.rect(cell, "met4", um(pin.left), um(pin.bottom), um(pin.right), top + LANDING + size / 2)
    via3(cell, x, top + LANDING, size)
    return top + LANDING


def ports_of(ports):
    """Return {net: (metal, box)}, from either of the blocks' port formats."""
    found = {}
    for net, (first, second) in ports.items():
        if isinstance(first, str):
            found[net] = (first, second)
        else:
            found[net] = (METALS[second], first)
    return found


def place(top, cell, ports, x, y):
    ports = ports_of(ports)
    moved = d.place(top, cell, {net: [shape] for net, (_, shape) in ports.items()}, x, y)
    return {net: (ports[net][0], moved[net][0]) for net in ports}


def build(layout):
    top = layout.create_cell("haaxo_core")
    amp, amp_ports = amplifier.draw(layout)
    caps, caps_ports = capacitors.draw(layout)
    region, region_ports = regulator.draw(layout)
    region_box = region.dbbox()

    # floorplan
    channel_x = MARGIN + region_box.width() + GAP
    amp_x = channel_x + len(BIAS_NETS) * PITCH + GAP
    caps_x, caps_y = amp_x - AMP_OVER_CAPS[0], MARGIN
    amp_y = caps_y + AMP_OVER_CAPS[1]
    region_at = place(top, region, region_ports, MARGIN - region_box.left, MARGIN - region_box.bottom)
    caps_at = place(top, caps, caps_ports, caps_x, caps_y)
    amp_at = place(top, amp, amp_ports, amp_x, amp_y)
    region_top = MARGIN + region_box.height()
    track_y = region_top + GAP
    xi_y = track_y + (len(BIAS_NETS) + 1) * PITCH
    blocks = top.dbbox()
    x1, y1 = blocks.left - MARGIN, blocks.bottom - MARGIN
    x2, y2 = blocks.right + MARGIN, max(blocks.top, xi_y + BRANCH_W / 2) + MARGIN

    # bias nets
    # Risers go up on met3, tracks run over the region on met4 and drop down the channel on
    # met4, and met3 stubs enter the amplifier. The tracks nest, with the leftmost riser on
    # the highest track and the drop nearest the amplifier, so met4 never crosses met4.
    order = sorted(BIAS_NETS, key=lambda net: centre(region_at[net][1])[0])
    for index, net in enumerate(order):
        metal, pin = region_at[net]
        x, _ = centre(pin)
        y = track_y + (len(order) - 1 - index) * PITCH
        drop = channel_x + (len(order) - index) * PITCH
        _, end_y = centre(amp_at[net][1])
        start = land(top, pin, region_top, WIRE) if metal == "met4" else um(pin.top) - 0.1
        d.rect(top, "met3", x - 0.2, start, x + 0.2, y)
        via3(top, x, y)
        d.rect(top, "met4", x, y - WIRE / 2, drop, y + WIRE / 2)
        via3(top, drop, y)
        d.rect(top, "met4", drop - WIRE / 2, end_y, drop + WIRE / 2, y)
        via3(top, drop, end_y)
        _, stub_y1, stub_x2, stub_y2 = span(amp_at[net][1])
        d.rect(top, "met3", drop, stub_y1, stub_x2, stub_y2)

    # EN, under the region and up the channel
    x, _ = centre(region_at["EN"][1])
    y = y1 + MARGIN / 2
    drop = channel_x
    _, end_y = centre(amp_at["EN"][1])
    via3(top, x, y)
    d.rect(top, "met4", x, y - WIRE / 2, drop, y + WIRE / 2)
    d.rect(top, "met4", drop - WIRE / 2, y - WIRE / 2, drop + WIRE / 2, end_y)
    via3(top, drop, end_y)
    _, stub_y1, stub_x2, stub_y2 = span(amp_at["EN"][1])
    d.rect(top, "met3", drop, stub_y1, stub_x2, stub_y2)

    # crystal pins, met4 up through the amplifier to the top edge
    pins = {}
    for net in ("XI", "XO"):
        pin_x1, pin_y1, pin_x2, _ = span(amp_at[net][1])
        d.rect(top, "met4", pin_x1, pin_y1, pin_x2, y2)
        pins[net] = ("met4", d.box(pin_x1, y2 - 1.0, pin_x2, y2))

    # XI to the regulator, over the bias tracks
    _, pin = region_at["XI"]
    x, _ = centre(pin)
    start = land(top, pin, region_top, BRANCH_W)
    d.rect(top, "met3", x - BRANCH_W / 2, start, x + BRANCH_W / 2, xi_y)
    via3(top, x, xi_y, BRANCH_W)
    d.rect(top, "met4", x, xi_y - BRANCH_W / 2, centre(amp_at["XI"][1])[0], xi_y + BRANCH_W / 2)

    # logic pins, met3 down to the bottom edge
    for net in LOGIC_PINS:
        pin_x1, pin_y1, pin_x2, _ = span(region_at[net][1])
        d.rect(top, "met3", pin_x1, y1, pin_x2, pin_y1 + 0.1)
        pins[net] = ("met3", d.box(pin_x1, y1, pin_x2, y1 + 1.0))

    # guard ring, VSS on met1 and met2
    ring, ring_pins = d.guard_ring(layout, "p", x2 - x1 - 2 * GUARD_W, y2 - y1 - 2 * GUARD_W,
                                   width=GUARD_W, name="haaxo_core_guard")
    for side in d.place(top, ring, ring_pins, x1 + GUARD_W, y1 + GUARD_W)["B"]:
        d.via_stack(top, side, "met1", "met2")
    pins["VSS"] = ("met2", d.box(x1, y1, x1 + GUARD_W, y1 + GUARD_W))

    # VDD ring, met2
    outer = (x1 + GUARD_W + RING_GAP, y1 + GUARD_W + RING_GAP,
             x2 - GUARD_W - RING_GAP, y2 - GUARD_W - RING_GAP)
    inner = (outer[0] + VDD_W, outer[1] + VDD_W, outer[2] - VDD_W, outer[3] - VDD_W)
    d.rect(top, "met2", outer[0], outer[1], outer[2], inner[1])
    d.rect(top, "met2", outer[0], inner[3], outer[2], outer[3])
    d.rect(top, "met2", outer[0], outer[1], inner[0], outer[3])
    d.rect(top, "met2", inner[2], outer[1], outer[2], outer[3])
    pins["VDD"] = ("met2", d.box(outer[0], outer[1], outer[0] + VDD_W, inner[1]))

    # block supplies
    amp_right = amp_x + um(amp.bbox().right)
    _, rail_y1, _, rail_y2 = span(amp_at["VDD"][1])
    d.rect(top, "met2", amp_right - 1.0, rail_y1, inner[2], rail_y2)
    _, rail_y1, _, rail_y2 = span(caps_at["VDD"][1])
    d.rect(top, "met2", caps_x, inner[1], caps_x + um(caps.bbox().right), rail_y2)
    # The amplifier's VSS rail has met1 under its met2, so a met1 spoke from its end
    # passes under the VDD ring to the guard ring. The region's VSS strap leaves the same way.
    _, rail_y1, _, rail_y2 = span(amp_at["VSS"][1])
    d.rect(top, "met1", amp_right - 2.0, rail_y1, x2 - GUARD_W, rail_y2)
    strap_x1, strap_y1, strap_x2, strap_y2 = span(region_at["VSS"][1])
    d.via_stack(top, d.box(strap_x1, strap_y1, strap_x2, strap_y2), "met1", "met2")
    d.rect(top, "met1", strap_x1, y1 + GUARD_W, strap_x2, strap_y2)
    strap_x1, _, strap_x2, _ = span(region_at["VDD"][1])
    d.rect(top, "met2", strap_x1, inner[1], strap_x2, inner[3])

    # labels
    for net, (metal, shape) in pins.items():
        d.label(top, metal, net, shape)
    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    layout.write(os.path.join(root, "build", "gds", "haaxo_core.gds"))


if __name__ == "__main__":
    main()
