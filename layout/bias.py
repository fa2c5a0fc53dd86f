"""Bias block of the Haaxo core (spice/haaxo_bias.spice), drawn into the bias and regulator region.

The region itself is put together by layout/regulator.py. This file holds the wiring helpers
that both blocks use, and places the bias block's own devices: the enable and steering
switches, the range and boost switch bank, the bias_ok delay and its Schmitt trigger, the
PBIAS decoupling and flag MIMs and the leak resistor. The reference and mirror units sit in
the shared NBIAS array, which regulator.py draws.
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402

# wiring
TRACK = 0.26        # met1 channel track and met2 stub width
PAD = 0.32          # via1 landing on met1 and met2
PAD2 = 0.38         # met2 under a via2
PAD3 = 0.5          # met3 and met4 landing
RISER = 0.4         # met3 riser width
PITCH = 0.6         # channel track pitch

SPACING = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}


def grid(value):
    return round(value * 200) / 200


class Canvas:
    """A cell that is drawn in um and remembers which net every wire belongs to.

    check() compares the nets' metal shapes layer by layer and lists every pair of nets that
    touch or sit closer than the layer's spacing, so that a short is named before LVS runs.
    """

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = devices.new_cell(layout, name)
        self.shapes = {}
        self.pins = {}

    def rect(self, name, x1, y1, x2, y2, net=None):
        shape = devices.rect(self.cell, name, x1, y1, x2, y2)
        if net is not None and name in SPACING:
            self.shapes.setdefault((name, net), []).append(shape)
        return shape

    def own(self, name, shape, net):
        """Record a shape drawn inside a placed cell as part of a net."""
        if name in SPACING:
            self.shapes.setdefault((name, net), []).append(shape)

    def place(self, cell, x, y, mirror_x=False, mirror_y=False):
        return devices.place(self.cell, cell, {}, x, y, mirror_x, mirror_y)

    # plain wires, centred on a line
    def hwire(self, name, y, x1, x2, net, width=TRACK):
        return self.rect(name, min(x1, x2) - width / 2 if x1 == x2 else min(x1, x2), y - width / 2,
                         max(x1, x2) + (width / 2 if x1 == x2 else 0), y + width / 2, net)

    def vwire(self, name, x, y1, y2, net, width=TRACK):
        return self.rect(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2), net)

    def square(self, name, x, y, size, net):
        return self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def via(self, x, y, bottom, top, net):
        """Stack cuts from bottom to top at one point, each with its landing pads."""
        order = ["li", "met1", "met2", "met3", "met4"]
        for lower in order[order.index(bottom):order.index(top)]:
            if lower == "li":
                self.square("li", x, y, 0.17, net)
                devices.rect(self.cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                self.square("met1", x, y, PAD, net)
            elif lower == "met1":
                self.square("met1", x, y, PAD, net)
                devices.rect(self.cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                self.square("met2", x, y, PAD, net)
            elif lower == "met2":
                self.square("met2", x, y, PAD2, net)
                devices.rect(self.cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                self.square("met3", x, y, PAD3, net)
            else:
                self.square("met3", x, y, PAD3, net)
                devices.rect(self.cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                self.square("met4", x, y, PAD3, net)

    def riser(self, net, x, y1, y2):
        """A met3 column between two met1 points, with its via stacks."""
        self.via(x, y1, "met1", "met3", net)
        self.via(x, y2, "met1", "met3", net)
        self.vwire("met3", x, y1, y2, net, RISER)

    def pin(self, net, metal, shape):
        devices.label(self.cell, metal, net, shape)
        self.pins[net] = (shape, devices.LABELS[metal])

    def check(self):
        """Return the pairs of nets whose metal touches or breaks the layer's spacing."""
        found = []
        for name, spacing in SPACING.items():
            regions = {}
            for (layer_name, net), boxes in self.shapes.items():
                if layer_name == name:
                    region = db.Region()
                    for shape in boxes:
                        region.insert(shape)
                    regions[net] = region.merged()
            nets = sorted(regions)
            grow = devices.um(spacing) - 1
            for index, net in enumerate(nets):
                bigger = regions[net].sized(grow)
                for other in nets[index + 1:]:
                    hit = bigger & regions[other]
                    if not hit.is_empty():
                        box = hit.bbox()
                        found.append(f"{name}: {net} / {other} near ({box.center().x / 1000:.3f}, "
                                     f"{box.center().y / 1000:.3f})")
        return found


class Fet:
    """One placed single-finger MOSFET of layout/devices.py with its access points.

    Stubs leave the device on met2 towards its channel: upwards for a device drawn as
    devices.fet draws it, downwards for one flipped about the x axis. The gate is reached
    through a via on the gate bus or, where the bus is too short to keep clear of the drain
    column, on a met1 tab to the left of the diffusion.
    """

    def __init__(self, canvas, kind, w, l, x, y, nets, flip=False, source="rail", name=None):
        self.canvas, self.kind, self.w, self.l = canvas, kind, w, l
        self.x, self.y, self.flip, self.nets = x, y, flip, nets
        cell, pins = devices.fet(canvas.layout, kind, w, l, 1, name=name)
        self.cell = cell
        mapped = canvas.place(cell, x, y, mirror_y=flip)
        del mapped
        pitch = l + devices.SD
        self.width = pitch + devices.SD
        self.sign = -1 if flip else 1
        self.source_x = x + devices.SD / 2
        self.drain_x = x + pitch + devices.SD / 2
        self.top = self.at(w + 1.33)
        gate = pins["G"][0]
        gate_x1, gate_x2 = gate.left / 1000, gate.right / 1000
        self.gate_y = self.at(w + 0.515)
        middle = (gate_x1 + gate_x2) / 2
        if middle + PAD / 2 + 0.14 <= pitch + devices.SD / 2 - 0.13 and middle - PAD / 2 - 0.14 >= 0.28:
            self.gate_x = x + middle
            canvas.square("met1", self.gate_x, self.gate_y, PAD, nets["G"])
        else:
            self.gate_x = x - 0.425
            canvas.rect("met1", self.gate_x - PAD / 2, self.at(w + 0.4), x + gate_x1 + 0.1,
                        self.at(w + 0.63), nets["G"])
        canvas.via(self.gate_x, self.gate_y, "met1", "met2", nets["G"])
        self.record(pins)
        self.source = source
        if source == "rail":
            rail_y = self.at(-1.0)
            canvas.rect("met1", x - 0.03, rail_y, x + self.width + 0.03, self.at(-0.85), nets["S"])
        elif source == "top":
            self.source_y = self.at(w / 2)
            canvas.via(self.source_x, self.source_y, "met1", "met2", nets["S"])

    def at(self, local_y):
        return self.y + self.sign * local_y

    def record(self, pins):
        canvas, nets = self.canvas, self.nets
        trans = db.Trans(db.Trans.M0 if self.flip else db.Trans.R0, devices.um(self.x), devices.um(self.y))
        for shape in pins["S"]:
            canvas.own("met1", shape.transformed(trans), nets["S"])
        for shape in pins["G"]:
            canvas.own("met1", shape.transformed(trans), nets["G"])
        for shape in pins["D"]:
            canvas.own("met2", shape.transformed(trans), nets["D"])
        for index, shape in enumerate(pins["SD"]):
            net = nets["S"] if index % 2 == 0 else nets["D"]
            canvas.own("met1", shape.transformed(trans), net)
            if index % 2:
                column = db.Box(shape.left, shape.bottom, shape.right, devices.um(self.w + 1.33))
                canvas.own("met2", column.transformed(trans), net)

    def stub(self, terminal, y):
        """Run a met2 stub from a terminal to height y and land it on met1 there."""
        net = self.nets[terminal]
        if terminal == "D":
            x, start = self.drain_x, self.top
        elif terminal == "G":
            x, start = self.gate_x, self.gate_y
        else:
            x, start = self.source_x, self.source_y
        self.canvas.vwire("met2", x, start, y, net)
        self.canvas.via(x, y, "met1", "met2", net)
        return x

    def column(self, terminal):
        return {"D": self.drain_x, "G": self.gate_x, "S": self.source_x}[terminal]


def join(canvas, net, y, points, extra=()):
    """Draw a met1 track at height y from the leftmost to the rightmost of the given x."""
    xs = list(points) + list(extra)
    canvas.rect("met1", min(xs) - TRACK / 2, y - TRACK / 2, max(xs) + TRACK / 2, y + TRACK / 2, net)


def connect(canvas, net, y, terminals, extra=()):
    """Stub each (fet, terminal) to a met1 track at y and draw the track."""
    xs = [fet.stub(terminal, y) for fet, terminal in terminals]
    join(canvas, net, y, xs, extra)
    return xs


def tie(canvas, lower, upper, terminal):
    """Join the same terminal of two aligned devices across their channel with one stub."""
    x = lower.column(terminal)
    net = lower.nets[terminal]
    start = {"D": lower.top, "G": lower.gate_y, "S": getattr(lower, "source_y", None)}[terminal]
    stop = {"D": upper.top, "G": upper.gate_y, "S": getattr(upper, "source_y", None)}[terminal]
    canvas.vwire("met2", x, start, stop, net)
    return x


def tap_strip(canvas, kind, x1, x2, y, net):
    """A contacted tap strip 0.45 um tall with its low edge at y, under a 0.6 um met1 rail."""
    cell, _ = devices.tap(canvas.layout, kind, grid(x2 - x1), 0.45)
    canvas.place(cell, x1, y)
    return canvas.rect("met1", x1, y - 0.075, x2, y + 0.525, net)
