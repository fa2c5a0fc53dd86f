"""Bias block of the Haaxo core (spice/haaxo_bias.spice) and the wiring helpers of its region."""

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
        self.cells = {}

    def cached(self, key, make):
        """Draw each primitive once per layout and reuse its cell."""
        if key not in self.cells:
            self.cells[key] = make()
        return self.cells[key]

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

    def vwire(self, name, x, y1, y2, net, width=TRACK):
        return self.rect(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2), net)

    def square(self, name, x, y, size, net):
        return self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def via(self, x, y, bottom, top, net):
        """Stack cuts from bottom to top at one point, each with its landing pads.

        A lone via1 gets a met1 pad that is long in x and a met2 pad that is long in y, to
        suit a vertical met2 stub landing on a horizontal met1 track.
        """
        order = ["met1", "met2", "met3", "met4"]
        lowest, highest = order.index(bottom), order.index(top)
        for index in range(lowest, highest):
            lower = order[index]
            if lower == "met1":
                self.rect("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13, net)
                devices.rect(self.cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                if highest > index + 1:
                    self.square("met2", x, y, PAD2, net)
                else:
                    self.rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)
            elif lower == "met2":
                self.square("met2", x, y, PAD2, net)
                devices.rect(self.cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                self.square("met3", x, y, PAD3, net)
            else:
                self.square("met3", x, y, PAD3, net)
                devices.rect(self.cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                self.square("met4", x, y, PAD3, net)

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
    """One placed MOSFET of layout/devices.py with its access points.

    Stubs leave the device on met2 towards its channel: upwards for a device drawn as
    devices.fet draws it, downwards for one flipped about the x axis. The gate is reached
    through a via on the gate bus or, where the bus is too short to keep clear of the drain
    column, on a met1 tab to the left of the diffusion.
    """

    def __init__(self, canvas, kind, w, l, x, y, nets, flip=False, source="rail", nf=1, gate_via=True):
        self.canvas, self.kind, self.w, self.l = canvas, kind, w, l
        self.x, self.y, self.flip, self.nets = x, y, flip, nets
        cell, pins = canvas.cached(("fet", kind, w, l, nf), lambda: devices.fet(canvas.layout, kind, w, l, nf))
        self.cell = cell
        canvas.place(cell, x, y, mirror_y=flip)
        pitch = l + devices.SD
        self.width = nf * pitch + devices.SD
        self.sign = -1 if flip else 1
        self.source_x = x + devices.SD / 2
        self.drain_x = x + pitch + devices.SD / 2
        self.top = self.at(w + 1.33)
        gate = pins["G"][0]
        gate_x1, gate_x2 = gate.left / 1000, gate.right / 1000
        self.gate_y = self.at(w + 0.515)
        middle = (gate_x1 + gate_x2) / 2
        if nf > 1:
            self.gate_x = x + pitch + devices.SD / 2 - 0.55
        elif 0.55 - 1e-6 <= middle <= pitch - 0.25 + 1e-6:
            self.gate_x = x + middle
        elif gate_via:
            self.gate_x = x - 0.425
            canvas.rect("met1", self.gate_x - PAD / 2, self.at(w + 0.4), x + gate_x1 + 0.1,
                        self.at(w + 0.63), nets["G"])
        if gate_via:
            canvas.via(self.gate_x, self.gate_y, "met1", "met2", nets["G"])
        self.local = pins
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

    def _local_rect(self, x1, y1, x2, y2, net):
        self.canvas.rect("met1", self.x + x1, self.at(y1), self.x + x2, self.at(y2), net)

    def tie_gate_to_drain(self):
        """Join the gate via to the drain strap in met2, for a multi-finger diode."""
        strap = self.local["D"][0]
        net = self.nets["D"]
        self.canvas.vwire("met2", self.gate_x, self.gate_y, self.at(self.w + 1.13), net)
        self.canvas.rect("met2", self.gate_x - 0.13, self.at(strap.bottom / 1000), self.x + strap.left / 1000 + 0.01,
                         self.at(strap.top / 1000), net)

    def short_drain(self):
        """Tie the drain column to the source strap in met1."""
        column = self.local["SD"][1]
        self._local_rect(column.left / 1000, -0.5, column.right / 1000, column.bottom / 1000 + 0.1, self.nets["S"])

    def short_gate(self, terminal):
        """Tie the gate bus to the source or drain column in met1."""
        gate = self.local["G"][0]
        if terminal == "S":
            column = self.local["SD"][0]
            self._local_rect(column.left / 1000, column.top / 1000 - 0.1, gate.left / 1000 + 0.065,
                             gate.top / 1000, self.nets["S"])
        else:
            column = self.local["SD"][1]
            self._local_rect(gate.right / 1000 - 0.065, column.top / 1000 - 0.1, column.right / 1000,
                             gate.top / 1000, self.nets["D"])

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
        reach = 0.16 if y > start else -0.16
        self.canvas.vwire("met2", x, start, y + reach, net)
        self.canvas.via(x, y, "met1", "met2", net)
        return x

    def column(self, terminal):
        return {"D": self.drain_x, "G": self.gate_x, "S": self.source_x}[terminal]


def join(canvas, net, y, points, extra=()):
    """Draw a met1 track at height y from the leftmost to the rightmost of the given x."""
    xs = list(points) + list(extra)
    canvas.rect("met1", min(xs) - 0.16, y - TRACK / 2, max(xs) + 0.16, y + TRACK / 2, net)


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
    w = grid(x2 - x1)
    cell, _ = canvas.cached(("tap", kind, w, 0.45), lambda: devices.tap(canvas.layout, kind, w, 0.45))
    canvas.place(cell, x1, y)
    return canvas.rect("met1", x1, y - 0.075, x2, y + 0.525, net)


def tap_column(canvas, kind, x, y1, y2, net):
    """A contacted tap 0.45 um wide from y1 to y2, abutting the strips at its ends."""
    h = grid(y2 - y1)
    cell, _ = canvas.cached(("tap", kind, 0.45, h), lambda: devices.tap(canvas.layout, kind, 0.45, h))
    canvas.place(cell, x, y1)
    return canvas.rect("met1", x, y1, x + 0.45, y2, net)


def via1(canvas, net, x, y):
    canvas.via(x, y, "met1", "met2", net)
    return x


class LogicBand:
    """Heights of the logic band: NMOS row on a VSS rail, met1 channel, flipped PMOS row under VDD."""

    vss = 1.0
    n = 2.6
    tracks = [grid(8.3 + PITCH * index) for index in range(12)]
    p = grid(tracks[-1] + 0.3 + 3.4)
    vdd = grid(p + 1.0)

    def nmos(self, canvas, kind, w, l, x, nets, source="rail"):
        return Fet(canvas, kind, w, l, x, self.n, nets, source=source)

    def pmos(self, canvas, kind, w, l, x, nets, source="rail"):
        return Fet(canvas, kind, w, l, x, self.p, nets, flip=True, source=source)

    def rails(self, canvas, x1, x2):
        tap_strip(canvas, "p", x1, x2, self.vss + 0.075, "VSS")
        tap_strip(canvas, "n", x1, x2, self.vdd + 0.075, "VDD")
        canvas.rect("nsdm", x1, self.n - 0.125, x2, self.n + 4.125)
        canvas.rect("psdm", x1, self.p - 2.125, x2, self.p + 0.125)
        canvas.rect("nwell", x1 - 0.2, self.p - 2.2, x2 + 0.2, self.vdd + 0.725)

    def power(self, canvas, net, x, y):
        """Drop a met2 strap from a channel track to the rail of the given net."""
        rail = self.vss + 0.3 if net == "VSS" else self.vdd + 0.3
        canvas.vwire("met2", x, y, rail, net)
        via1(canvas, net, x, y)
        via1(canvas, net, x, rail)


NFET, PFET = "nfet_01v8", "pfet_01v8"
NFET_LVT = "nfet_01v8_lvt"

SWITCHES = [("range_sel", "PRANGE")] + [(f"BOOST{k}", f"PBOOST{k}") for k in range(8)]
SWITCH_X = 36.4
SWITCH_PITCH = 2.2


def draw_logic(canvas, band, x0):
    """Place and wire the bias block's logic-band devices from x0.

    Returns the points where the region's met3 risers start: the net, x and track height
    of every riser, and the bottom-edge ports as (net, x, height).
    """
    T = band.tracks

    def nmos(kind, w, l, x, nets, source="rail"):
        return band.nmos(canvas, kind, w, l, x0 + x, nets, source)

    def pmos(kind, w, l, x, nets, source="rail"):
        return band.pmos(canvas, kind, w, l, x0 + x, nets, source)

    # reference steering and enable
    steer_on = nmos(NFET_LVT, 4, 0.15, 1.0, {"D": "IBIAS", "G": "EN", "S": "NBIAS"}, "top")
    steer_off = nmos(NFET_LVT, 4, 0.15, 3.2, {"D": "IBIAS", "G": "en_n", "S": "dummy"}, "top")
    nbias_off = nmos(NFET, 0.42, 0.15, 5.4, {"D": "NBIAS", "G": "en_n", "S": "VSS"})
    pbias_off = pmos(PFET, 1, 0.5, 7.6, {"D": "PBIAS", "G": "EN", "S": "VDD"})
    en_n = nmos(NFET, 0.42, 0.15, 9.8, {"D": "en_n", "G": "EN", "S": "VSS"})
    en_p = pmos(PFET, 1, 0.15, 9.8, {"D": "en_n", "G": "EN", "S": "VDD"})
    link = nmos(NFET, 4, 0.15, 12.0, {"D": "CUT", "G": "EN", "S": "PBIAS"}, "top")
    cut_off = pmos(PFET, 1, 0.5, 14.2, {"D": "CUT", "G": "EN", "S": "VDD"})

    # bias_ok delay and Schmitt trigger
    flag_reset = pmos(PFET, 1, 0.15, 16.6, {"D": "bflag", "G": "EN", "S": "VDD"})
    schmitt_n1 = nmos(NFET, 0.42, 0.15, 18.8, {"D": "schmitt_n", "G": "bflag", "S": "VSS"})
    schmitt_p1 = pmos(PFET, 1, 0.15, 18.8, {"D": "schmitt_p", "G": "bflag", "S": "VDD"})
    schmitt_n2 = nmos(NFET, 0.42, 0.15, 21.0, {"D": "schmitt", "G": "bflag", "S": "schmitt_n"}, "top")
    schmitt_p2 = pmos(PFET, 1, 0.15, 21.0, {"D": "schmitt", "G": "bflag", "S": "schmitt_p"}, "top")
    schmitt_nf = nmos(NFET, 0.42, 0.15, 23.2, {"D": "VDD", "G": "schmitt", "S": "schmitt_n"}, "top")
    schmitt_pf = pmos(PFET, 1, 0.15, 23.2, {"D": "VSS", "G": "schmitt", "S": "schmitt_p"}, "top")
    ok_n1 = nmos(NFET, 0.42, 0.15, 25.4, {"D": "ok_n", "G": "schmitt", "S": "VSS"})
    ok_p1 = pmos(PFET, 1, 0.15, 25.4, {"D": "ok_n", "G": "schmitt", "S": "VDD"})
    ok_n2 = nmos(NFET, 1, 0.15, 27.6, {"D": "BIAS_OK", "G": "ok_n", "S": "VSS"})
    ok_p2 = pmos(PFET, 2, 0.15, 27.6, {"D": "BIAS_OK", "G": "ok_n", "S": "VDD"})

    # RANGE gate
    nand_na = nmos(NFET, 0.84, 0.15, 29.8, {"D": "range_sel_n", "G": "RANGE", "S": "range_stack"}, "top")
    nand_pa = pmos(PFET, 1, 0.15, 29.8, {"D": "range_sel_n", "G": "RANGE", "S": "VDD"})
    nand_nb = nmos(NFET, 0.84, 0.15, 32.0, {"D": "range_stack", "G": "EN", "S": "VSS"})
    nand_pb = pmos(PFET, 1, 0.15, 32.0, {"D": "range_sel_n", "G": "EN", "S": "VDD"})
    inv_n = nmos(NFET, 0.42, 0.15, 34.2, {"D": "range_sel", "G": "range_sel_n", "S": "VSS"})
    inv_p = pmos(PFET, 1, 0.15, 34.2, {"D": "range_sel", "G": "range_sel_n", "S": "VDD"})

    # range and boost switches
    passes, offs = [], []
    for index, (gate, out) in enumerate(SWITCHES):
        x = SWITCH_X + SWITCH_PITCH * index
        passes.append(nmos(NFET, 2, 0.5, x, {"D": out, "G": gate, "S": "PBIAS"}, "top"))
        offs.append(pmos(PFET, 1, 0.5, x, {"D": out, "G": gate, "S": "VDD"}))

    pairs = [(en_n, en_p, "GD"), (schmitt_n1, schmitt_p1, "G"), (schmitt_n2, schmitt_p2, "GD"),
             (schmitt_nf, schmitt_pf, "G"), (ok_n1, ok_p1, "GD"), (ok_n2, ok_p2, "GD"),
             (nand_na, nand_pa, "GD"), (nand_nb, nand_pb, "G"), (inv_n, inv_p, "GD")]
    pairs += [(lower, upper, "GD") for lower, upper in zip(passes, offs)]
    for lower, upper, terminals in pairs:
        for terminal in terminals:
            tie(canvas, lower, upper, terminal)

    def x(value):
        return x0 + value

    risers, ports = [], []

    connect(canvas, "IBIAS", T[0], [(steer_on, "D"), (steer_off, "D")], [x(2.2)])
    ports.append(("IBIAS", x(2.2), T[0]))
    connect(canvas, "dummy", T[1], [(steer_off, "S")], [x(4.4)])
    risers.append(("dummy", x(4.4), T[1]))
    connect(canvas, "NBIAS", T[2], [(steer_on, "S"), (nbias_off, "D")], [x(6.6)])
    risers.append(("NBIAS", x(6.6), T[2]))
    connect(canvas, "en_n", T[3], [(steer_off, "G"), (nbias_off, "G")],
            [via1(canvas, "en_n", en_n.drain_x, T[3])])

    enable = [via1(canvas, "EN", lower.gate_x, T[6]) for lower in (en_n, nand_nb)]
    enable += [fet.stub("G", T[6]) for fet in (steer_on, pbias_off, link, cut_off, flag_reset)]
    ports.append(("EN", x(11.0), T[6]))

    pbias = [fet.stub("S", T[5]) for fet in passes] + [link.stub("S", T[5]), pbias_off.stub("D", T[5])]
    join(canvas, "PBIAS", T[5], pbias, [x(13.2)])
    risers.append(("PBIAS", x(13.2), T[5]))
    connect(canvas, "CUT", T[0], [(link, "D"), (cut_off, "D")], [x(15.67)])
    risers.append(("CUT", x(15.67), T[0]))

    flag = [flag_reset.stub("D", T[1])]
    flag += [via1(canvas, "bflag", lower.gate_x, T[1]) for lower in (schmitt_n1, schmitt_n2)]
    join(canvas, "bflag", T[1], flag, [x(17.8)])
    risers.append(("bflag", x(17.8), T[1]))

    connect(canvas, "schmitt_n", T[0], [(schmitt_n1, "D"), (schmitt_n2, "S"), (schmitt_nf, "S")])
    connect(canvas, "schmitt_p", T[4], [(schmitt_p1, "D"), (schmitt_p2, "S"), (schmitt_pf, "S")])
    join(canvas, "schmitt", T[2], [via1(canvas, "schmitt", fet.column(terminal), T[2])
                                   for fet, terminal in ((schmitt_n2, "D"), (schmitt_nf, "G"), (ok_n1, "G"))])
    connect(canvas, "VDD", T[1], [(schmitt_nf, "D")], [x(24.39)])
    band.power(canvas, "VDD", x(24.39), T[1])
    connect(canvas, "VSS", T[3], [(schmitt_pf, "D")], [x(22.19)])
    band.power(canvas, "VSS", x(22.19), T[3])
    join(canvas, "ok_n", T[1], [via1(canvas, "ok_n", ok_n1.drain_x, T[1]), via1(canvas, "ok_n", ok_n2.gate_x, T[1])])
    via1(canvas, "BIAS_OK", ok_n2.drain_x, T[7])
    ports.append(("BIAS_OK", x(28.8), T[7]))

    join(canvas, "RANGE", T[1], [via1(canvas, "RANGE", nand_na.gate_x, T[1])], [x(31.0)])
    ports.append(("RANGE", x(31.0), T[1]))
    join(canvas, "range_sel_n", T[3], [via1(canvas, "range_sel_n", nand_na.drain_x, T[3]),
                                       nand_pb.stub("D", T[3]), via1(canvas, "range_sel_n", inv_n.gate_x, T[3])])
    connect(canvas, "range_stack", T[0], [(nand_na, "S"), (nand_nb, "D")])
    join(canvas, "range_sel", T[4], [via1(canvas, "range_sel", inv_n.drain_x, T[4]),
                                     via1(canvas, "range_sel", passes[0].gate_x, T[4])])

    for index, (gate, out) in enumerate(SWITCHES):
        riser = x(SWITCH_X + SWITCH_PITCH * index + 1.6)
        if index:
            join(canvas, gate, T[0], [via1(canvas, gate, passes[index].gate_x, T[0])], [riser])
            ports.append((gate, riser, T[0]))
        join(canvas, out, T[3], [via1(canvas, out, passes[index].drain_x, T[3])], [riser])
        risers.append((out, riser, T[3]))

    return {"risers": risers, "ports": ports, "enable": enable, "bias_ok": ok_n2.drain_x,
            "right": x(SWITCH_X + SWITCH_PITCH * len(SWITCHES))}


# leak resistor, 20 segments of l 215 in the schematic
LEAK_LENGTH = 4300


def resistor_row(canvas, x0, y0, length, groups, pitch=0.6):
    """A row of equal res_high_po segments with their body from y0 to y0 + length.

    groups lists (first net, last net, segments) for each resistor; every group has a
    dummy segment at each end whose two pads are strapped in met2 and tied to VSS. Each
    resistor must have an even number of segments, so that both its ends are at the bottom.
    Returns the bottom pads' centres as (net, x, y) and the row's right edge.
    """
    cell, pins = canvas.cached(("resistor", length), lambda: devices.resistor(canvas.layout, length))
    pad_y = y0 - devices.RES_HEAD / 2
    top_y = y0 + length + devices.RES_HEAD / 2
    middle = devices.RES_WIDTH / 2
    ends = []
    index = 0
    for first, last, count in groups:
        if count % 2:
            raise ValueError("a resistor needs an even number of segments")
        for segment in range(count + 2):
            x = x0 + pitch * index
            canvas.place(cell, x, y0)
            if segment in (0, count + 1):
                canvas.vwire("met2", x + middle, pad_y, top_y, "VSS")
                via1(canvas, "VSS", x + middle, top_y)
                via1(canvas, "VSS", x + middle, pad_y)
                ends.append(("VSS", x + middle, pad_y))
            else:
                if segment == 1:
                    ends.append((first, x + middle, pad_y))
                if segment == count:
                    ends.append((last, x + middle, pad_y))
                if segment < count:
                    y = top_y if segment % 2 else pad_y
                    canvas.rect("met1", x + 0.35, y - 0.5, x + pitch, y + 0.5)
            index += 1
    x1 = x0 + pitch * index - pitch + devices.RES_WIDTH
    canvas.rect("psdm", x0 - 0.11, y0 - devices.RES_HEAD - 0.11, x1 + 0.11, y0 + length + devices.RES_HEAD + 0.11)
    canvas.rect("npc", x0 - 0.095, y0 - devices.RES_HEAD - 0.095, x1 + 0.095,
                y0 + length + devices.RES_HEAD + 0.095)
    return ends, x1


def mim(canvas, w, l, x, y, top, bottom):
    """Place a cap_mim_m3_1 with its capm corner at (x, y) and record its plates."""
    cell, pins = canvas.cached(("mim", w, l), lambda: devices.mim(canvas.layout, w, l))
    canvas.place(cell, x, y)
    offset = db.Vector(devices.um(x), devices.um(y))
    canvas.own("met4", pins["top"][0].moved(offset), top)
    canvas.own("met3", pins["bottom"][0].moved(offset), bottom)
    return pins["top"][0].moved(offset), pins["bottom"][0].moved(offset)


def draw_caps(canvas, risers, tracks, top):
    """PBIAS decoupling and the bias_ok hold capacitor, both with VDD bottom plates.

    They sit over the resistor row. Returns the PBIAS port shape on met4.
    """
    decouple, _ = mim(canvas, 31, 31, 3.5, 100.0, "PBIAS", "VDD")
    canvas.rect("met3", 1.0, 100.0, 3.5, 101.5, "VDD")
    canvas.via(1.4, 100.75, "met2", "met3", "VDD")
    net, x, ys = risers["PBIAS"]
    ys.append(98.3)
    canvas.via(x, 98.3, "met3", "met4", "PBIAS")
    canvas.vwire("met4", x, 98.3, 100.6, "PBIAS", PAD3)
    port = canvas.rect("met4", 15.0, decouple.top / 1000 - 0.5, 17.0, top, "PBIAS")

    _, hold_bottom = mim(canvas, 38, 38, 62.0, 88.0, "bflag", "VDD")
    canvas.rect("met3", 98.0, tracks["VDD"] - 0.25, 99.5, hold_bottom.bottom / 1000 + 0.1, "VDD")
    canvas.via(98.75, tracks["VDD"], "met1", "met3", "VDD")

    # bflag reaches the hold plate in met4, over the switch risers
    net, x, ys = risers["bflag"]
    canvas.via(x, tracks["mix"], "met3", "met4", "bflag")
    canvas.rect("met4", x - 0.25, tracks["mix"] - 0.25, 63.25, tracks["mix"] + 0.25, "bflag")
    canvas.rect("met4", 62.75, tracks["mix"] - 0.25, 63.25, 88.6, "bflag")
    return port
