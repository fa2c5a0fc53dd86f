"""Regulator block of the Haaxo core (spice/haaxo_regulator.spice) and the bias and regulator region."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bias  # noqa: E402
import devices  # noqa: E402
from bias import Canvas, LogicBand, connect, join, via1  # noqa: E402


# Unit counts. The array maps below must hold exactly these numbers of each letter.
REFERENCE_UNITS = 10      # haaxo_bias xref (R)
MIRROR_UNITS = 10         # haaxo_bias xmirror (M)
FLAG_UNIT_UNITS = 1       # haaxo_bias xflag_unit (U)
REFERENCE_SINK_UNITS = 1  # xreference_sink (S)
THRESHOLD_UNITS = 2       # xthreshold (T)
FLAG_SINK_UNITS = 2       # xflag_sink (F)
HYSTERESIS_UNITS = 1      # xhysteresis_upper (H) and xhysteresis_lower (L), each
DUMMY_DIODE_UNITS = 10    # haaxo_bias xdummy, the row above the matched rows
DETECTOR_LOAD_UNITS = 1   # xdetector_load (L)
DETECTOR_COPY_UNITS = 4   # xdetector_copy (C)
FLAG_COPY_UNITS = 13      # xflag_copy (F)
CUT_DIODE_UNITS = 1       # xcut_diode (D)
CUT_UNITS = 6             # xcut (C)

# NBIAS array, W 1 L 4 units: rows A and B from the bottom. Each pair is point-symmetric
# about the array centre and the singles sit on the four centre units. A VSS dummy closes
# every row end.
NBIAS_ROWS = ["RMRMRTSUFMRMRM", "MRMRMFHLTRMRMR"]
NBIAS_COUNTS = {"R": REFERENCE_UNITS, "M": MIRROR_UNITS, "U": FLAG_UNIT_UNITS, "S": REFERENCE_SINK_UNITS,
                "T": THRESHOLD_UNITS, "F": FLAG_SINK_UNITS, "H": HYSTERESIS_UNITS, "L": HYSTERESIS_UNITS}
NBIAS_NETS = {"R": ("NBIAS", "VSS"), "M": ("CUT", "VSS"), "U": ("bflag", "VSS"), "S": ("reference_sink", "VSS"),
              "T": ("excess", "VSS"), "F": ("rflag", "VSS"), "H": ("hysteresis_top", "hysteresis_middle"),
              "L": ("hysteresis_middle", "VSS")}
# Row A's drains land below row B's in the shared channel, so the nets that both rows
# reach in different columns get a track on each side of NBIAS.
NBIAS_TRACKS = ["CUT_A", "excess_A", "rflag_A", "reference_sink", "bflag", "NBIAS", "hysteresis_middle",
                "hysteresis_top", "rflag_B", "excess_B", "CUT_B"]
SPLIT = ("CUT", "excess", "rflag")
# 5.35 um keeps every riser landing between a unit's stubs
UNIT_PITCH = 5.35

# Reference device (25 units of W 20, L 1) and detector (2 units) in one row, common centroid
DETECTOR_GROUPS = [("-", 1), ("R", 6), ("D", 1), ("R", 13), ("D", 1), ("R", 6), ("-", 1)]
DETECTOR_GAP = 0.4

# Cut mirror (W 4, L 4) and, flipped above it in the same channel, the reference mirror (W 2, L 4)
CUT_ROW = "-CCCDCCC-"
REFERENCE_ROW = "-DS-"
MIRROR_X = 46.4

# Detector load and its copies, W 1 L 8 low-Vt units, rows E to G from the bottom. Rows E and
# F share a channel and row G has its own. The copies are point-symmetric about the centre.
LOAD_ROWS = ["FFCCFF", "FFLFFF", "FFCCFF"]
LOAD_COUNTS = {"L": DETECTOR_LOAD_UNITS, "C": DETECTOR_COPY_UNITS, "F": FLAG_COPY_UNITS}
LOAD_NETS = {"L": ("detector_drain", "detector_drain"), "C": ("excess", "filtered"), "F": ("rflag", "filtered")}
LOAD_TRACKS = ["excess", "filtered", "rflag", "detector_drain"]
LOAD_PITCH = 9.2

# Resistors, drawn as equal segments in one row under the MIMs
SEGMENT = 50.0
BIAS_RESISTOR = 100       # xbias_resistor
FILTER_RESISTOR = 1000    # xfilter_resistor

# Attenuator: series units (XI) in the upper row, shunt units (VSS) in the lower one, all on one
# detector_gate bottom plate. The small shunt unit sits in the middle of its row.
SERIES_CAPS = [10, 10, 10]
SHUNT_CAPS = [10, 7.5, 10]
CAP_PITCH = 11.5
TOP = 151.0


def counted(rows, counts):
    text = "".join(rows)
    for letter, count in counts.items():
        if text.count(letter) != count:
            raise ValueError(f"array map holds {text.count(letter)} of {letter}, the schematic {count}")


NFET, PFET = bias.NFET, bias.PFET
PFET_LVT = "pfet_01v8_lvt"


def draw_logic(canvas, band, x0):
    """Place and wire the regulator's logic-band devices from x0, as bias.draw_logic does."""
    T = band.tracks

    def nmos(kind, w, l, x, nets, source="rail"):
        return band.nmos(canvas, kind, w, l, x0 + x, nets, source)

    def pmos(kind, w, l, x, nets, source="rail"):
        return band.pmos(canvas, kind, w, l, x0 + x, nets, source)

    def x(value):
        return x0 + value

    enable_n = nmos(NFET, 0.5, 0.15, 0.0, {"D": "enable_n", "G": "EN", "S": "VSS"})
    enable_p = pmos(PFET, 1, 0.15, 0.0, {"D": "enable_n", "G": "EN", "S": "VDD"})
    reference_off = nmos(NFET, 0.5, 0.5, 2.2, {"D": "reference", "G": "enable_n", "S": "VSS"})
    flag_off = nmos(NFET, 0.5, 0.5, 4.4, {"D": "rflag", "G": "enable_n", "S": "VSS"})
    reference_switch = nmos(NFET, 1, 0.5, 6.6, {"D": "reference_mirror", "G": "EN", "S": "reference_sink"}, "top")
    cut_off = pmos(PFET, 0.5, 0.5, 6.6, {"D": "cut_gate", "G": "EN", "S": "VDD"})
    excess_diode = nmos(NFET, 1, 2, 8.8, {"D": "excess", "G": "excess", "S": "VSS"})
    excess_copy = nmos(NFET, 1.5, 2, 11.8, {"D": "cut_gate", "G": "excess", "S": "VSS"})
    bias_ok_n = nmos(NFET, 0.5, 0.15, 16.0, {"D": "bias_ok_n", "G": "BIAS_OK", "S": "VSS"})
    bias_ok_p = pmos(PFET, 1, 0.15, 16.0, {"D": "bias_ok_n", "G": "BIAS_OK", "S": "VDD"})
    flag_clear = nmos(NFET, 0.5, 0.5, 18.2, {"D": "rflag", "G": "bias_ok_n", "S": "VSS"})
    hysteresis_switch = nmos(NFET, 1, 0.5, 20.4, {"D": "rflag", "G": "flag_n", "S": "hysteresis_top"}, "top")
    inverter_n = nmos(NFET, 1, 1, 22.6, {"D": "flag_n", "G": "rflag", "S": "VSS"})
    inverter_p = pmos(PFET_LVT, 1, 1, 22.6, {"D": "flag_n", "G": "rflag", "S": "VDD"})
    output_n = nmos(NFET, 1, 0.15, 26.0, {"D": "AMP_OK", "G": "flag_n", "S": "VSS"})
    output_p = pmos(PFET, 2, 0.15, 26.0, {"D": "AMP_OK", "G": "flag_n", "S": "VDD"})

    for lower, upper, terminals in [(enable_n, enable_p, "GD"), (reference_switch, cut_off, "G"),
                                    (bias_ok_n, bias_ok_p, "GD"), (inverter_n, inverter_p, "GD"),
                                    (output_n, output_p, "GD")]:
        for terminal in terminals:
            bias.tie(canvas, lower, upper, terminal)

    join(canvas, "enable_n", T[0], [via1(canvas, "enable_n", enable_n.drain_x, T[0]),
                                    reference_off.stub("G", T[0]), flag_off.stub("G", T[0])])
    connect(canvas, "excess", T[0], [(excess_diode, "G"), (excess_diode, "D"), (excess_copy, "G")], [x(17.475)])
    join(canvas, "AMP_OK", T[0], [via1(canvas, "AMP_OK", output_n.drain_x, T[0])], [x(27.3)])
    connect(canvas, "reference", T[1], [(reference_off, "D")], [x(3.85)])
    connect(canvas, "reference_mirror", T[1], [(reference_switch, "D")], [x(8.25)])
    join(canvas, "bias_ok_n", T[1], [via1(canvas, "bias_ok_n", bias_ok_n.drain_x, T[1]), flag_clear.stub("G", T[1])])
    connect(canvas, "hysteresis_top", T[1], [(hysteresis_switch, "S")], [x(19.85)])
    connect(canvas, "reference_sink", T[2], [(reference_switch, "S")], [x(6.05)])
    join(canvas, "flag_n", T[2], [via1(canvas, "flag_n", inverter_n.drain_x, T[2]), hysteresis_switch.stub("G", T[2]),
                                  via1(canvas, "flag_n", output_n.gate_x, T[2])])
    connect(canvas, "cut_gate", T[3], [(cut_off, "D"), (excess_copy, "D")], [x(14.9)])
    join(canvas, "rflag", T[4], [flag_off.stub("D", T[4]), flag_clear.stub("D", T[4]),
                                 hysteresis_switch.stub("D", T[4]), via1(canvas, "rflag", inverter_n.gate_x, T[4])],
         [x(22.05)])
    enable = [via1(canvas, "EN", lower.gate_x, T[6]) for lower in (enable_n, reference_switch)]
    bias_ok = via1(canvas, "BIAS_OK", bias_ok_n.gate_x, T[7])
    risers = [("reference", x(3.85), T[1]), ("reference_mirror", x(8.25), T[1]), ("hysteresis_top", x(19.85), T[1]),
              ("reference_sink", x(6.05), T[2]), ("cut_gate", x(14.9), T[3]), ("rflag", x(22.05), T[4]),
              ("excess", x(17.475), T[0])]
    return {"risers": risers, "ports": [("AMP_OK", x(27.3), T[0])], "enable": enable, "bias_ok": bias_ok,
            "right": x(28.0)}


def draw_nbias_array(canvas, x0, y0):
    """The shared W 1 L 4 array: two matched rows and the dummy-diode row above them.

    Row A has its pins up and row B is flipped with its pins down into the same channel.
    Returns the track landings keyed by (track, net, height) and the array's extent.
    """
    counted(NBIAS_ROWS, NBIAS_COUNTS)
    columns = len(NBIAS_ROWS[0]) + 2
    if DUMMY_DIODE_UNITS > columns:
        raise ValueError("the dummy-diode row is longer than the array")
    y_a = y0 + 1.6
    tracks = {name: bias.grid(y_a + 2.8 + bias.PITCH * index) for index, name in enumerate(NBIAS_TRACKS)}
    y_b = bias.grid(max(tracks.values()) + 2.63)
    y_c = bias.grid(y_b + 2.6)
    dummy_track = bias.grid(y_c + 2.8)
    top_rail = bias.grid(dummy_track + 0.6)
    width = (columns - 1) * UNIT_PITCH + 4.6
    for rail in (y0, y_b + 1.0, top_rail):
        bias.tap_strip(canvas, "p", x0 - 1.0, x0 + width + 1.0, rail + 0.075, "VSS")
    for x in (x0 - 1.0, x0 + width + 0.55):
        for low, high in ((y0, y_b + 1.0), (y_b + 1.0, top_rail)):
            bias.tap_column(canvas, "p", x, low + 0.525, high + 0.075, "VSS")
    for y in (y_a, y_c):
        canvas.rect("nsdm", x0 - 0.125, y - 0.125, x0 + width + 0.125, y + 1.125)
    canvas.rect("nsdm", x0 - 0.125, y_b - 1.125, x0 + width + 0.125, y_b + 0.125)
    points = {}

    def land(name, net, x):
        points.setdefault((name, net, tracks.get(name, dummy_track)), []).append(x)

    for row, (y, flip) in enumerate([(y_a, False), (y_b, True)]):
        side = "AB"[row]
        for column, letter in enumerate("-" + NBIAS_ROWS[row] + "-"):
            x = x0 + UNIT_PITCH * column
            if letter == "-":
                fet = bias.Fet(canvas, NFET, 1, 4, x, y, {"D": "VSS", "G": "VSS", "S": "VSS"}, flip, gate_via=False)
                fet.short_drain()
                fet.short_gate("S")
                continue
            drain, source = NBIAS_NETS[letter]
            fet = bias.Fet(canvas, NFET, 1, 4, x, y, {"D": drain, "G": "NBIAS", "S": source}, flip,
                           "rail" if source == "VSS" else "top")
            name = f"{drain}_{side}" if drain in SPLIT else drain
            land(name, drain, fet.stub("D", tracks[name]))
            land("NBIAS", "NBIAS", fet.stub("G", tracks["NBIAS"]))
            if fet.source == "top":
                land(source, source, fet.stub("S", tracks[source]))

    first = (columns - DUMMY_DIODE_UNITS) // 2
    for column in range(first, first + DUMMY_DIODE_UNITS):
        fet = bias.Fet(canvas, NFET, 1, 4, x0 + UNIT_PITCH * column, y_c, {"D": "dummy", "G": "dummy", "S": "VSS"})
        fet.short_gate("D")
        land("dummy", "dummy", fet.stub("D", dummy_track))
    return points, {"top": top_rail + 0.6, "right": x0 + width, "rails": [y0, y_b + 1.0, top_rail]}


def draw_detector(canvas, x0, y0):
    """Reference device and detector, W 20 fingers on the VSS rail below y0."""
    for letter, count in (("R", 25), ("D", 2)):
        if sum(n for group, n in DETECTOR_GROUPS if group == letter) != count:
            raise ValueError(f"detector row holds the wrong number of {letter} fingers")
    # reference runs between the detector's gate and drain tracks to keep them apart
    tracks = {"detector_drain": bias.grid(y0 + 21.9), "reference": bias.grid(y0 + 22.5),
              "detector_gate": bias.grid(y0 + 23.1)}
    points = {}
    x = x0
    for group, count in DETECTOR_GROUPS:
        if group == "-":
            fet = bias.Fet(canvas, NFET, 20, 1, x, y0, {"D": "VSS", "G": "VSS", "S": "VSS"}, gate_via=False)
            fet.short_drain()
            fet.short_gate("S")
        elif group == "R":
            fet = bias.Fet(canvas, NFET, 20, 1, x, y0, {"D": "reference", "G": "reference", "S": "VSS"}, nf=count)
            fet.tie_gate_to_drain()
            points.setdefault("reference", []).append(fet.stub("D", tracks["reference"]))
        else:
            fet = bias.Fet(canvas, NFET, 20, 1, x, y0, {"D": "detector_drain", "G": "detector_gate", "S": "VSS"})
            points.setdefault("detector_drain", []).append(fet.stub("D", tracks["detector_drain"]))
            points.setdefault("detector_gate", []).append(fet.stub("G", tracks["detector_gate"]))
        x = bias.grid(x + fet.width + DETECTOR_GAP)
    canvas.rect("nsdm", x0 - 0.125, y0 - 0.125, x - DETECTOR_GAP + 0.125, y0 + 20.125)
    # the fingers are taller than the latch-up distance, so a second tap row runs above the channel
    top = bias.grid(y0 + 23.7)
    bias.tap_strip(canvas, "p", 1.0, x - DETECTOR_GAP + 0.5, top, "VSS")
    tracks["top"] = top + 0.525
    return {(net, net, tracks[net]): xs for net, xs in points.items() if net != "top"}, tracks


def draw_mirrors(canvas, x0, y0):
    """Cut mirror on a VDD rail at y0, and the reference mirror flipped above the shared channel."""
    counted([CUT_ROW], {"D": CUT_DIODE_UNITS, "C": CUT_UNITS})
    y_cut = y0 + 1.6
    tracks = {"CUT": bias.grid(y_cut + 5.8), "cut_gate": bias.grid(y_cut + 6.4),
              "reference_mirror": bias.grid(y_cut + 7.0), "reference": bias.grid(y_cut + 7.6)}
    y_reference = bias.grid(tracks["reference"] + 0.3 + 3.33)
    width = (len(CUT_ROW) - 1) * UNIT_PITCH + 4.6
    bias.tap_strip(canvas, "n", x0 - 0.5, x0 + width + 0.5, y0 + 0.075, "VDD")
    bias.tap_strip(canvas, "n", x0 - 0.5, x0 + width + 0.5, y_reference + 1.075, "VDD")
    canvas.rect("nwell", x0 - 0.7, y0 - 0.2, x0 + width + 0.7, y_reference + 1.8)
    canvas.rect("lvtn", x0 - 0.18, y_cut - 0.33, x0 + width + 0.18, y_cut + 4.18)
    points = {}
    for column, letter in enumerate(CUT_ROW):
        x = x0 + UNIT_PITCH * column
        if letter == "-":
            fet = bias.Fet(canvas, PFET_LVT, 4, 4, x, y_cut, {"D": "VDD", "G": "VDD", "S": "VDD"}, gate_via=False)
            fet.short_drain()
            fet.short_gate("S")
            continue
        drain = "cut_gate" if letter == "D" else "CUT"
        fet = bias.Fet(canvas, PFET_LVT, 4, 4, x, y_cut, {"D": drain, "G": "cut_gate", "S": "VDD"})
        points.setdefault(drain, []).append(fet.stub("D", tracks[drain]))
        points.setdefault("cut_gate", []).append(fet.stub("G", tracks["cut_gate"]))
    first = len(CUT_ROW) - len(REFERENCE_ROW)
    canvas.rect("lvtn", x0 + UNIT_PITCH * first - 0.18, y_reference - 2.18,
                x0 + width + 0.18, y_reference + 0.33)
    for column, letter in enumerate(REFERENCE_ROW, first):
        x = x0 + UNIT_PITCH * column
        if letter == "-":
            fet = bias.Fet(canvas, PFET_LVT, 2, 4, x, y_reference, {"D": "VDD", "G": "VDD", "S": "VDD"}, True, gate_via=False)
            fet.short_drain()
            fet.short_gate("S")
            continue
        drain = "reference_mirror" if letter == "D" else "reference"
        fet = bias.Fet(canvas, PFET_LVT, 2, 4, x, y_reference, {"D": drain, "G": "reference_mirror", "S": "VDD"}, True)
        points.setdefault(drain, []).append(fet.stub("D", tracks[drain]))
        points.setdefault("reference_mirror", []).append(fet.stub("G", tracks["reference_mirror"]))
    return {(net, net, tracks[net]): xs for net, xs in points.items()}, y_reference + 1.6


def draw_loads(canvas, x0, y0):
    """The load and copy array on the VDD rail at y0. Returns landings and the band's top."""
    counted(LOAD_ROWS, LOAD_COUNTS)
    y_e = y0 + 1.6
    shared = {name: bias.grid(y_e + 2.8 + bias.PITCH * index) for index, name in enumerate(LOAD_TRACKS)}
    y_f = bias.grid(max(shared.values()) + 2.63)
    y_g = bias.grid(y_f + 2.6)
    upper = {name: bias.grid(y_g + 2.8 + bias.PITCH * index) for index, name in enumerate(LOAD_TRACKS[:3])}
    columns = len(LOAD_ROWS[0]) + 2
    width = (columns - 1) * LOAD_PITCH + 8.6
    bias.tap_strip(canvas, "n", x0 - 0.5, x0 + width + 0.5, y0 + 0.075, "VDD")
    bias.tap_strip(canvas, "n", x0 - 0.5, x0 + width + 0.5, y_f + 1.075, "VDD")
    canvas.rect("nwell", x0 - 0.7, y0 - 0.2, x0 + width + 0.7, y_g + 1.2)
    for y in (y_e, y_g):
        canvas.rect("lvtn", x0 - 0.18, y - 0.33, x0 + width + 0.18, y + 1.18)
        canvas.rect("psdm", x0 - 0.125, y - 0.125, x0 + width + 0.125, y + 1.125)
    canvas.rect("lvtn", x0 - 0.18, y_f - 1.18, x0 + width + 0.18, y_f + 0.33)
    canvas.rect("psdm", x0 - 0.125, y_f - 1.125, x0 + width + 0.125, y_f + 0.125)
    points = {}
    for row, (y, flip, tracks) in enumerate([(y_e, False, shared), (y_f, True, shared), (y_g, False, upper)]):
        for column, letter in enumerate("-" + LOAD_ROWS[row] + "-"):
            x = x0 + LOAD_PITCH * column
            if letter == "-":
                fet = bias.Fet(canvas, PFET_LVT, 1, 8, x, y, {"D": "VDD", "G": "VDD", "S": "VDD"}, flip, gate_via=False)
                fet.short_drain()
                fet.short_gate("S")
                continue
            drain, gate = LOAD_NETS[letter]
            fet = bias.Fet(canvas, PFET_LVT, 1, 8, x, y, {"D": drain, "G": gate, "S": "VDD"}, flip)
            points.setdefault((drain, tracks[drain]), []).append(fet.stub("D", tracks[drain]))
            points.setdefault((gate, tracks[gate]), []).append(fet.stub("G", tracks[gate]))
    return {(net, net, y): xs for (net, y), xs in points.items()}, y_g + 2.8 + bias.PITCH * 2 + 0.13, [y0, y_f + 1.0]


def draw_moscaps(canvas, y0):
    """Averaging and filter capacitors, low-Vt PMOS on the VDD rail at y0, gates up."""
    bias.tap_strip(canvas, "n", MIRROR_X + (len(CUT_ROW) - 1) * UNIT_PITCH + 5.1, 112.0, y0 + 0.075, "VDD")
    canvas.rect("nwell", 94.0, y0 - 0.2, 112.3, y0 + 12.0)
    points = {}
    for x, l, gate in ((96.0, 10, "detector_drain"), (107.6, 3, "filtered")):
        fet = bias.Fet(canvas, PFET_LVT, 10, l, x, y0 + 1.6, {"D": "VDD", "G": gate, "S": "VDD"})
        fet.short_drain()
        points[gate] = fet
    return points


def draw_top(canvas, risers, base):
    """Resistor row, MIMs and attenuator above the load array, with the channel under them."""
    names = ["VSS", "VDD", "mix", "detector_drain", "filtered"]
    tracks = {name: bias.grid(base + 0.65 + bias.PITCH * index) for index, name in enumerate(names)}
    y0 = bias.grid(tracks["filtered"] + 0.43 + devices.RES_HEAD)
    groups = [("VDD", "bflag", int(bias.LEAK_LENGTH / SEGMENT)),
              ("detector_drain", "filtered", int(FILTER_RESISTOR / SEGMENT)),
              ("reference", "detector_gate", int(BIAS_RESISTOR / SEGMENT))]
    ends, _ = bias.resistor_row(canvas, 3.0, y0, SEGMENT, groups)
    spans = {}
    for net, x, y in ends:
        track = tracks.get(net, tracks["mix"])
        canvas.vwire("met2", x, y, track - 0.16, net)
        via1(canvas, net, x, y)
        via1(canvas, net, x, track)
        spans.setdefault(net, []).append(x)
    join(canvas, "VSS", tracks["VSS"], spans["VSS"], [0.4, 104.25])
    join(canvas, "VDD", tracks["VDD"], spans["VDD"], [1.4, 98.75])
    for net in ("bflag", "reference", "detector_gate", "detector_drain", "filtered"):
        riser = risers[net]
        join(canvas, net, tracks.get(net, tracks["mix"]), spans[net], [riser[1]])
        riser[2].append(tracks.get(net, tracks["mix"]))
    via1(canvas, "VSS", 0.4, tracks["VSS"])
    via1(canvas, "VDD", 1.4, tracks["VDD"])

    pbias = bias.draw_caps(canvas, risers, tracks, TOP)

    # attenuator
    bottom_row, top_row = 127.8, 139.3
    units = []
    for index, (series, shunt) in enumerate(zip(SERIES_CAPS, SHUNT_CAPS)):
        x = 63.0 + CAP_PITCH * index
        inset = (10 - shunt) / 2
        units.append((bias.mim(canvas, shunt, shunt, x + inset, bottom_row + inset, "VSS", "detector_gate")[0],
                      bias.mim(canvas, series, series, x, top_row, "XI", "detector_gate")[0]))
    canvas.rect("met3", 62.86, bottom_row - 0.14, 63.0 + CAP_PITCH * 2 + 10.14, top_row + 10.14, "detector_gate")
    canvas.rect("met3", 95.0, bottom_row - 0.14, 102.2, bottom_row + 0.7, "detector_gate")
    risers["detector_gate"][2].append(bottom_row + 0.3)
    for (shunt, series), (next_shunt, next_series) in zip(units, units[1:]):
        canvas.rect("met4", shunt.right / 1000 - 0.1, bottom_row + 4.0, next_shunt.left / 1000 + 0.1, bottom_row + 6.0, "VSS")
        canvas.rect("met4", series.right / 1000 - 0.1, top_row + 4.0, next_series.left / 1000 + 0.1, top_row + 6.0, "XI")
    canvas.rect("met4", units[-1][0].right / 1000 - 0.1, bottom_row + 4.0, 104.5, bottom_row + 6.0, "VSS")
    canvas.via(104.25, bottom_row + 5.0, "met3", "met4", "VSS")
    canvas.vwire("met3", 104.25, tracks["VSS"], bottom_row + 5.0, "VSS", bias.RISER)
    canvas.via(104.25, tracks["VSS"], "met1", "met3", "VSS")
    xi = canvas.rect("met4", 79.0, units[1][1].top / 1000 - 0.5, 81.0, TOP, "XI")
    return {"PBIAS": pbias, "XI": xi}


def draw_flag_hold(canvas, band):
    """The regulator's flag hold capacitor, right of the logic band, VSS on its top plate."""
    bias.mim(canvas, 5, 5, 91.0, 8.0, "VSS", "rflag")
    canvas.rect("met3", 89.0, band.tracks[4] - 0.5, 91.0, band.tracks[4] + 0.5, "rflag")
    canvas.via(89.5, band.tracks[4], "met1", "met3", "rflag")
    canvas.rect("met1", 88.0, band.vss, 96.0, band.vss + 0.6, "VSS")
    canvas.rect("met4", 93.0, band.vss + 0.3, 93.5, 8.6, "VSS")
    canvas.via(93.25, band.vss + 0.3, "met1", "met4", "VSS")
    return 89.5


def draw(layout, check=False):
    """Draw the bias and regulator region into layout and return (cell, ports).

    ports maps each port name to its label box and label layer. With check set, shorts and
    spacing breaks between nets found by Canvas.check are raised before anything is returned.
    """
    canvas = Canvas(layout, "bias_regulator")
    band = LogicBand()
    logic = bias.draw_logic(canvas, band, 2.0)
    regulation = draw_logic(canvas, band, 59.2)
    band.rails(canvas, 1.0, regulation["right"] + 1.0)
    ports = logic["ports"] + regulation["ports"]
    join(canvas, "EN", band.tracks[6], logic["enable"] + regulation["enable"], [x for net, x, y in ports if net == "EN"])
    join(canvas, "BIAS_OK", band.tracks[7], [logic["bias_ok"], regulation["bias_ok"]],
         [x for net, x, y in ports if net == "BIAS_OK"])
    for net, x, y in ports:
        canvas.via(x, y, "met1", "met3", net)
        canvas.vwire("met3", x, 0, y, net, bias.RISER)
    risers = {net: (net, x, [y]) for net, x, y in logic["risers"] + regulation["risers"]}

    landings, array = draw_nbias_array(canvas, 3.35, 21.0)
    land(canvas, risers, landings)

    # risers that start above the logic band; the second CUT one runs from the array to the port
    risers["CUT_top"] = ("CUT", 60.3, [y for (name, net, y) in landings if net == "CUT"])
    risers["detector_drain"] = ("detector_drain", 78.9, [])
    risers["filtered"] = ("filtered", 83.2, [])
    risers["detector_gate"] = ("detector_gate", 102.0, [])
    landings, detector = draw_detector(canvas, 3.0, array["top"] + 1.0)
    mirror_rail = array["top"] + 0.8
    for gate, fet in draw_moscaps(canvas, mirror_rail).items():
        y = detector.get(gate, bias.grid(detector["detector_gate"] + 0.6))
        landings.setdefault((gate, gate, y), []).append(fet.stub("G", y))
    land(canvas, risers, landings)
    landings, mirrors_top = draw_mirrors(canvas, MIRROR_X, mirror_rail)
    land(canvas, risers, landings, {"CUT": "CUT_top"})
    landings, loads_top, loads_rails = draw_loads(canvas, 3.0, 66.6)
    land(canvas, risers, landings)
    plates = draw_top(canvas, risers, loads_top)
    rflag = draw_flag_hold(canvas, band)
    join(canvas, "rflag", band.tracks[4], [risers["rflag"][1], rflag])

    for net, x, ys in risers.values():
        for y in ys:
            canvas.via(x, y, "met1", "met3", net)
        canvas.vwire("met3", x, min(ys), max(ys), net, bias.RISER)

    # amplifier side, along the top edge
    for net, x, ys in risers.values():
        if net.startswith(("PRANGE", "PBOOST")) or (net == "CUT" and x > 50):
            canvas.vwire("met3", x, max(ys), TOP, net, bias.RISER)
            canvas.pin(net, "met3", devices.box(x - 0.2, TOP - 0.4, x + 0.2, TOP))
    for net, shape in plates.items():
        canvas.pin(net, "met4", db.Box(shape.left, shape.top - 400, shape.right, shape.top))

    # logic side, along the bottom edge
    for net, x, y in ports:
        canvas.pin(net, "met3", devices.box(x - 0.2, 0.0, x + 0.2, 0.4))

    # supply straps on the left edge, and the rails that reach them
    canvas.vwire("met2", 0.4, 0.0, TOP, "VSS", 0.8)
    canvas.vwire("met2", 1.4, 0.0, TOP, "VDD", 0.8)
    canvas.pin("VSS", "met2", devices.box(0.0, 0.0, 0.8, 0.8))
    canvas.pin("VDD", "met2", devices.box(1.0, 0.0, 1.8, 0.8))
    for y in [band.vss] + array["rails"] + [detector["top"] - 0.6]:
        canvas.rect("met1", 0.0, y, 3.0, y + 0.6, "VSS")
        via1(canvas, "VSS", 0.4, y + 0.3)
    for y in [band.vdd] + loads_rails:
        canvas.rect("met1", 1.0, y, 3.0, y + 0.6, "VDD")
        via1(canvas, "VDD", 1.4, y + 0.3)
    canvas.vwire("met2", 46.0, mirror_rail + 0.3, loads_rails[0] + 0.3, "VDD")
    via1(canvas, "VDD", 46.0, mirror_rail + 0.3)
    via1(canvas, "VDD", 46.0, loads_rails[0] + 0.3)
    via1(canvas, "VDD", 46.0, mirrors_top - 0.3)
    if check and (found := canvas.check()):
        raise ValueError("\n".join(found))
    return canvas.cell, canvas.pins


def land(canvas, risers, landings, use=None):
    """Draw the tracks of a channel and put the risers of their nets onto them.

    A riser is found under its net's name unless use names another for the net.
    """
    for (key, net, y), xs in landings.items():
        extra = []
        name = (use or {}).get(net, net)
        if name in risers:
            extra = [risers[name][1]]
            risers[name][2].append(y)
        join(canvas, net, y, xs, extra)


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = draw(layout, check=True)
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
    os.makedirs(root, exist_ok=True)
    layout.write(os.path.join(root, "bias_regulator.gds"))
