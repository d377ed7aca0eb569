# klayout -zz -rd out=build/gds/integrators.gds -r layout/integrators.py, with KLAYOUT_PATH on the kit's klayout folder
import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("integrators")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "tgo": (44, 0), "m4": (50, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "tm2": (134, 0),
    "m3_label": (30, 25), "m4_label": (50, 25),
}
L = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

TRACK = 0.26
TRACK_PITCH = 0.52
COLUMN_PITCH = 0.8
UNIT = 12.9
ARRAY_PITCH = 14.4
SHIELDED_PITCH = 17.8
ARM_PITCH = 15.0
SEGMENT = 50.0
SEGMENT_PITCH = 1.4


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(L[layer]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return cell


def stack(bottom, top_layer, x, y):
    pcell("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": 2, "vn_rows": 2,
                        "vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1}, x, y)


def via1(x, y, along_x=False):
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if along_x:
        box("m1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    else:
        box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(x, y):
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m2", x - 0.145, y - 0.13, x + 0.145, y + 0.13)
    box("m3", x - 0.15, y - 0.145, x + 0.15, y + 0.145)


# wiring, checked as it is drawn

class Wires:
    """Straight runs on one layer; two runs of different nets must keep the wide-line space."""

    def __init__(self, layer, width, space):
        self.layer, self.width, self.space, self.runs = layer, width, space, []

    def run(self, net, x1, y1, x2, y2):
        half = self.width / 2
        shape = pya.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        for other, other_net in self.runs:
            if other_net != net and shape.enlarged(pya.DVector(self.space, self.space)).overlaps(other):
                raise ValueError(f"{self.layer}: {net} at {shape} meets {other_net} at {other}")
        self.runs.append((shape, net))
        top.shapes(L[self.layer]).insert(shape)


M2 = Wires("m2", TRACK, 0.25)
M4 = Wires("m4", 0.5, 0.6)


class Channel:
    """One metal3 column a net left of the OTAs. Metal2 tracks end on it with a via2, metal4 runs with a via3."""

    def __init__(self, x, nets):
        self.x = {net: x - k * COLUMN_PITCH for k, net in enumerate(nets)}
        self.spans = {}
        self.vias = set()

    def reach(self, net, y):
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def connect(self, net, y, x_from):
        x = self.x[net]
        M2.run(net, x - 0.02, y, x_from, y)
        if (net, round(y, 3)) not in self.vias:
            via2(x, y)
            self.vias.add((net, round(y, 3)))
        self.reach(net, y)

    def leave(self, net, y, x_to):
        """A metal4 run from the column to x_to."""
        x = self.x[net]
        stack("Metal3", "Metal4", x, y)
        M4.run(net, x, y, x_to, y)
        self.reach(net, y)

    def draw(self, ports):
        for net, (low, high) in self.spans.items():
            x = self.x[net]
            box("m3", x - 0.15, low - 0.35, x + 0.15, high + 0.35)
            if net in ports:
                label("m3_label", net, x, low)


# devices

class Device:
    """A kit PCell with its gate bar, its strips and their nets."""

    def __init__(self, kind, w, l, ng, x, y, nets, gate_side="top"):
        cell = pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)
        self.x, self.y, self.height = x, y, w / ng
        self.strips = sorted({round(s.dbbox().center().x, 3) + x for s in cell.shapes(L["m1"]).each()})
        gates = sorted({(s.dbbox().left, s.dbbox().right) for s in cell.shapes(L["poly"]).each()})
        self.right = x + cell.dbbox().right
        drain, gate, source = nets
        self.nets = {strip: source if k % 2 == 0 else drain for k, strip in enumerate(self.strips)}

        # gate bar beyond the channel, with a contact on each finger
        g0, g1 = x + gates[0][0] - 0.1, x + gates[-1][1] + 0.1
        base, sign = (y + self.height, 1) if gate_side == "top" else (y, -1)
        box("poly", g0, base + sign * 0.15, g1, base + sign * 0.45)
        for a, b in gates:
            cx = x + (a + b) / 2
            box("cont", cx - 0.08, base + sign * 0.22, cx + 0.08, base + sign * 0.38)
        middle, half = (g0 + g1) / 2, max((g1 - g0) / 2, 0.25)
        box("m1", middle - half, base + sign * 0.18, middle + half, base + sign * 0.43)
        self.gate_y, self.gate_x = base + sign * 0.305, middle

    def tap(self, net, y):
        found = [strip for strip in self.strips if self.nets[strip] == net]
        for strip in found:
            via1(strip, y)
        return found


def row_tracks(devices, nets, y0, channel):
    # one metal2 track a net across the row's channels
    for k, net in enumerate(nets):
        y = y0 + 0.35 + k * TRACK_PITCH
        used = [x for device in devices for x in device.tap(net, y)]
        if used:
            channel.connect(net, y, max(used) + 0.145)


def gate_track(devices, net, channel):
    y = devices[0].gate_y
    for device in devices:
        via1(device.gate_x, y, along_x=True)
    channel.connect(net, y, max(device.gate_x for device in devices) + 0.145)


def small(kind, x, y, nets, channel):
    # a minimum switch between rows, its source strip led down to a track of its own
    device = Device(kind, 0.5, 0.13, 1, x, y, nets)
    drain, gate, source = nets
    source_x, drain_x = device.strips
    box("m1", source_x - 0.08, y - 0.55, source_x + 0.08, y)
    via1(source_x, y - 0.35)
    channel.connect(source, y - 0.35, source_x + 0.145)
    via1(drain_x, y + 0.25)
    channel.connect(drain, y + 0.25, drain_x + 0.145)
    via1(device.gate_x, device.gate_y, along_x=True)
    channel.connect(gate, device.gate_y, device.gate_x + 0.145)


def tie(kind, x, y, width, net, channel):
    if kind == "ptap1":
        pcell("ptap1", {"w": f"{width:g}u", "l": "0.5u"}, x, y)
        middle = y + 0.25
    else:
        pcell("ntap1", {"w": f"{width:g}u", "l": "1u"}, x, y)
        middle = y + 0.5
    for k in range(0, int(width) - 1, 4):
        via1(x + k + 0.6, middle, along_x=True)
    channel.connect(net, middle, x + width - 0.5)


def thick_oxide(devices):
    # one thick-oxide region over the rows, because separate ones would stand closer than their space
    box("tgo", min(device.x for device in devices) - 0.27, min(device.y for device in devices) - 0.52,
        max(device.right for device in devices), max(device.y + device.height for device in devices) + 0.75)


def neutralizing(pair, tail, track_y, top_net):
    """The tail's neutralizing capacitor right of the input pair, between the tail's gate bar and the mirror.

    The top plate takes the driven diode's pair track on a tab clear of the bottom plate, and the bottom plate
    reaches the tail's gate track beside the MIM, so no via lands under it.
    """
    side = 10.0
    x_tab = max(device.right for device in pair) + 1.5
    x, y = x_tab + 2.5, tail.gate_y + 0.1
    capacitor(x, y, side)

    # top plate to the driven diode's pair track, on one tab between the d1 and d2 tracks so both OTAs match
    tab_y = pair[0].y + 0.35 + 1.5 * TRACK_PITCH
    M2.run(top_net, pair[0].x, track_y, x_tab, track_y)
    stack("Metal2", "TopMetal1", x_tab, track_y)
    box("tm1", x_tab - 0.82, tab_y - 0.82, x + 1.0, tab_y + 0.82)

    # bottom plate down to the tail's gate track
    x_gate = x + side + 1.4
    stack("Metal2", "Metal5", x_gate, tail.gate_y)
    box("m5", x + side - 0.5, tail.gate_y - 0.45, x_gate + 0.45, y + 2.0)


def ota(x0, y0, net, driven, channel):
    """One integrator OTA, bottom to top; net maps its own names to the cell's nets, driven names its driven diode."""
    n = lambda *names: tuple(net[name] for name in names)
    x_small = x0 + 0.5
    tie("ptap1", x0, y0, 68, net["vssa"], channel)

    # tail, its bias diode and the tail switch
    y = y0 + 1.5
    switch = Device("nmos", 12, 0.13, 2, x0, y, n("t", "clampb", "vssa"))
    tail = Device("nmosHV", 240, 1, 30, switch.right + 1.5, y, n("s", "nbias", "t"))
    diode = Device("nmosHV", 48, 1, 6, tail.right + 1.0, y, n("nbias", "nbias", "vssa"))
    thick_oxide([tail, diode])
    row_tracks([switch, tail, diode], n("vssa", "t", "s", "nbias"), y, channel)
    gate_track([switch], net["clampb"], channel)
    gate_track([tail, diode], net["nbias"], channel)
    small("nmos", x_small, y0 + 11.0, n("nbias", "pd", "vssa"), channel)

    # input pair in common centroid, gates of xm1 above and of xm2 below
    y = y0 + 12.8
    pair, x = [], x0
    for name in "abba":
        nets = n("d1", "inn", "s") if name == "a" else n("d2", "inp", "s")
        pair.append(Device("nmos", 5.5, 4, 1, x, y, nets, "top" if name == "a" else "bottom"))
        x = pair[-1].right + 1.0
    row_tracks(pair, n("s", "d1", "d2"), y, channel)
    gate_track([pair[0], pair[3]], net["inn"], channel)
    gate_track([pair[1], pair[2]], net["inp"], channel)
    neutralizing(pair, tail, y + 0.35 + ("s", "d1", "d2").index(driven) * TRACK_PITCH, net[driven])
    small("nmos", x_small, y0 + 19.6, n("n3", "clamp", "vssa"), channel)

    # output mirror in quarters, common centroid over two rows
    mirror = []
    for y, names in ((y0 + 21.5, ("n3", "n4", "n4", "n3")), (y0 + 26.6, ("n4", "n3", "n3", "n4"))):
        row, x = [], x0
        for name in names:
            nets = n("n3", "n3", "vssa") if name == "n3" else n("out", "n3", "vssa")
            row.append(Device("nmosHV", 40, 1, 10, x, y, nets))
            x = row[-1].right + 1.0
        row_tracks(row, n("vssa", "n3", "out"), y, channel)
        gate_track(row, net["n3"], channel)
        mirror += row
    thick_oxide(mirror)
    tie("ptap1", x0, y0 + 31.7, 68, net["vssa"], channel)
    small("pmos", x_small, y0 + 33.1, n("d1", "clampb", "vdda"), channel)
    small("pmos", x_small, y0 + 34.9, n("d2", "clampb", "vdda"), channel)

    # loads and output mirrors in one well, gates of xp1 and xp3 above, of xp2 and xp4 below
    # xp1 and xp2 are split in halves, so that all four share the centre of the row
    y = y0 + 36.6
    loads, x = [], x0
    for name in ("p3", "p4", "p1", "p2", "p2", "p1", "p4", "p3"):
        w, ng = (24, 6) if name in ("p3", "p4") else (8, 2)
        nets = {"p1": n("d1", "d1", "vdda"), "p2": n("d2", "d2", "vdda"),
                "p3": n("n3", "d1", "vdda"), "p4": n("out", "d2", "vdda")}[name]
        loads.append(Device("pmos", w, 0.35, ng, x, y, nets, "top" if name in ("p1", "p3") else "bottom"))
        x = loads[-1].right + 1.0
    row_tracks(loads, n("vdda", "d1", "d2", "n3", "out"), y, channel)
    gate_track([device for device in loads if device.gate_y > y], net["d1"], channel)
    gate_track([device for device in loads if device.gate_y < y], net["d2"], channel)
    tie("ntap1", x0, y0 + 41.6, x - x0, net["vdda"], channel)
    box("nwell", x0 - 0.6, y0 + 32.6, x + 0.6, y0 + 42.9)


def clamps(x0, y0, channel):
    # wake clamps: outi to vclampi and outq to vcm, nmos row then pmos row in its well
    tie("ptap1", x0, y0, 14, "vssa", channel)
    y = y0 + 1.5
    first = Device("nmos", 4, 0.13, 1, x0, y, ("outi", "clamp", "vclampi"))
    second = Device("nmos", 4, 0.13, 1, first.right + 1.5, y, ("outq", "clamp", "vcm"))
    row_tracks([first, second], ("outi", "vclampi", "outq", "vcm"), y, channel)
    gate_track([first, second], "clamp", channel)
    y = y0 + 8.0
    first = Device("pmos", 4, 0.13, 1, x0, y, ("outi", "clampb", "vclampi"))
    second = Device("pmos", 4, 0.13, 1, first.right + 1.5, y, ("outq", "clampb", "vcm"))
    row_tracks([first, second], ("outi", "vclampi", "outq", "vcm"), y, channel)
    gate_track([first, second], "clampb", channel)
    tie("ntap1", x0, y0 + 13.0, 8, "vdda", channel)
    box("nwell", x0 - 0.6, y0 + 6.5, second.right + 0.6, y0 + 14.3)


# capacitors

def capacitor(x, y, side):
    return pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)


def integrating_array(x0, y0, channel):
    """32 units as I I Q Q Q Q I I columns in a ring of dummies, bottom plates on one vssa plane.

    Each run of columns of one node is one topmetal1 sheet, and a grounded topmetal1 line stands between
    the I and Q sheets, because two facing sheets alone coupled OUTI to OUTQ by about 4 fF each.
    """
    columns = "D" + "IIQQQQII" + "D"
    rows = 6
    xs = [x0]
    for c in range(1, len(columns)):
        boundary = columns[c] != columns[c - 1] and "D" not in (columns[c], columns[c - 1])
        xs.append(xs[-1] + (SHIELDED_PITCH if boundary else ARRAY_PITCH))
    ys = [y0 + r * ARRAY_PITCH for r in range(rows)]
    for x in xs:
        for y in ys:
            capacitor(x, y, UNIT)
    right, high = xs[-1] + UNIT, ys[-1] + UNIT
    box("m5", x0 - 2.2, y0 - 2.2, right + 2.2, high + 2.2)

    # one sheet a run of columns
    sheets = []
    start = 1
    for c in range(2, len(columns)):
        if columns[c] != columns[start]:
            sheets.append((columns[start], xs[start], xs[c - 1] + UNIT))
            start = c
    for kind, left, sheet_right in sheets:
        box("tm1", left + 0.15, ys[1] + 0.15, sheet_right - 0.15, ys[rows - 2] + UNIT - 0.15)

    # grounded lines between the sheets, landed on the plane between the dummies
    for (_, _, left_end), (_, right_start, _) in zip(sheets, sheets[1:]):
        middle = (left_end + right_start) / 2
        box("tm1", middle - 0.9, ys[0] + 2.0, middle + 0.9, ys[-1] + UNIT - 2.0)
        for y in (ys[0] + 6.45, ys[-1] + 6.45):
            stack("Metal5", "TopMetal1", middle, y)

    # dummies tied to the plane outside the array
    for c, kind in enumerate(columns):
        for r, y in enumerate(ys):
            if kind != "D" and r not in (0, rows - 1):
                continue
            x = xs[c]
            if r == 0:
                box("tm1", x + 4, y + 0.15, x + 7, y - 1.6)
                stack("Metal5", "TopMetal1", x + 5.5, y - 1.4)
            elif r == rows - 1:
                box("tm1", x + 4, y + UNIT - 0.15, x + 7, y + UNIT + 1.6)
                stack("Metal5", "TopMetal1", x + 5.5, y + UNIT + 1.4)
            elif c == 0:
                box("tm1", x + 0.15, y + 4, x - 1.6, y + 7)
                stack("Metal5", "TopMetal1", x - 1.4, y + 5.5)
            else:
                box("tm1", x + UNIT - 0.15, y + 4, x + UNIT + 1.6, y + 7)
                stack("Metal5", "TopMetal1", x + UNIT + 1.4, y + 5.5)

    # the two I sheets joined on topmetal2 over the top dummy row, so that no bus crosses the Q sheet
    (_, left_i, left_i_end), (_, q_start, q_end), (_, right_i, _) = sheets
    over = ys[-1] + 6.45
    for x in (left_i + UNIT / 2, right_i + UNIT / 2):
        stack("TopMetal1", "TopMetal2", x, ys[rows - 2] + 6.45)
        box("tm2", x - 1.0, ys[rows - 2] + 6.45, x + 1.0, over + 1.0)
    box("tm2", left_i + UNIT / 2 - 1.0, over - 1.0, right_i + UNIT / 2 + 1.0, over + 1.0)

    # outi leaves over its left sheet, outq down over the bottom dummy row, both beyond the plane
    y_i = ys[2] + 6.45
    stack("TopMetal1", "TopMetal2", left_i + UNIT / 2, y_i)
    box("tm2", x0 - 6.5, y_i - 1.0, left_i + UNIT / 2 + 1.0, y_i + 1.0)
    y_q = ys[0] + 6.45
    stack("TopMetal1", "TopMetal2", q_start + UNIT / 2, ys[1] + 6.45)
    box("tm2", q_start + UNIT / 2 - 1.0, y_q - 1.0, q_start + UNIT / 2 + 1.0, ys[1] + 6.45)
    box("tm2", x0 - 6.5, y_q - 1.0, q_start + UNIT / 2 + 1.0, y_q + 1.0)
    for net, y in (("outi", y_i), ("outq", y_q)):
        stack("Metal4", "TopMetal2", x0 - 5.5, y)
        channel.leave(net, y, x0 - 5.5)

    # plane down to vssa on metal4
    y = ys[1] + 6.45
    stack("Metal4", "Metal5", x0 - 1.4, y)
    channel.leave("vssa", y, x0 - 1.4)
    return right, high


def arm(x0, y0, gate, source, lane, channel):
    """Attenuator capacitors of one arm: every top plate on the gate node, c1 bottoms on the source, c2 on vssa."""
    capacitor(x0, y0, 25.3)
    left, right = x0 + 27.7, x0 + 27.7 + ARM_PITCH
    capacitor(left, y0, UNIT)
    capacitor(left, y0 + ARM_PITCH, UNIT)
    capacitor(right, y0 + ARM_PITCH, UNIT)
    capacitor(right, y0, UNIT)

    # top plates joined on topmetal1, a tab up to the gate node's via
    box("tm1", x0 + 0.15, y0 + 0.15, right + UNIT - 0.15, y0 + ARM_PITCH + UNIT - 0.15)
    gate_y = y0 + 30.0 + 1.4 * lane
    box("tm1", x0 + 2.0, y0 + 25.0, x0 + 6.0, gate_y + 0.82)
    stack("Metal5", "TopMetal1", x0 + 4.0, gate_y)
    stack("Metal4", "Metal5", x0 + 4.0, gate_y)
    channel.leave(gate, gate_y, x0 + 16.0)

    # c1 bottoms joined into the source plate
    box("m5", left - 0.6, y0 + UNIT, left + UNIT + 0.6, y0 + ARM_PITCH)
    box("m5", left + UNIT, y0 + ARM_PITCH - 0.6, right, y0 + ARM_PITCH + UNIT + 0.6)
    source_y = y0 + 26.0 - 1.4 * lane
    stack("Metal4", "Metal5", left + 6.0, source_y)
    channel.leave(source, source_y, left + 6.0)

    # c2 bottoms joined below the arm
    box("m5", x0 - 0.6, y0 - 3.0, right + UNIT + 0.6, y0 - 1.8)
    box("m5", x0 + 1.0, y0 - 1.8, x0 + 24.0, y0 - 0.6)
    box("m5", right + 1.0, y0 - 1.8, right + UNIT - 1.0, y0 - 0.6)
    stack("Metal4", "Metal5", x0 + 4.0, y0 - 2.4)
    channel.leave("vssa", y0 - 2.4, x0 + 4.0)
    return right + UNIT


def resistors(x0, y0, gate, source, channel):
    """R1 of ten and R2 of five straight rhigh segments in series; the gate node is the link between them."""
    segment = layout.create_cell("rhigh", "SG13_dev", {"w": "0.5u", "l": f"{SEGMENT:g}u", "b": "0"})
    pins = sorted((s.dbbox() for s in segment.shapes(L["m1"]).each()), key=lambda b: b.bottom)
    low, high = pins[0], pins[-1]
    xs = [x0 + k * SEGMENT_PITCH for k in range(15)]
    for x in xs:
        top.insert(pya.DCellInstArray(segment.cell_index(), pya.DTrans(pya.DVector(x, y0))))

    # links, alternately at the top and the bottom; 9 to 10 at the bottom is the gate node
    for k in range(14):
        pin = high if k % 2 == 0 else low
        box("m1", xs[k] + pin.left, y0 + pin.bottom, xs[k + 1] + pin.right, y0 + pin.top)

    # ends: the source under segment 0, the gate under the 9-10 link, vatt over segment 14
    ends = {source: (xs[0] + low.center().x, y0 + low.center().y),
            gate: ((xs[9] + xs[10]) / 2 + low.center().x, y0 + low.center().y),
            "vatt": (xs[14] + high.center().x, y0 + high.center().y)}
    return ends


# assembly

PORTS = ("vdda", "vssa", "outi", "outq", "gi", "gq", "grefi", "grefq", "vcm", "vatt", "vclampi",
         "itune_i", "itune_q", "pd", "clamp", "clampb")


def own_nets(suffix, inp, inn, out, nbias):
    net = {name: f"{name}_{suffix}" for name in ("t", "s", "d1", "d2", "n3")}
    net.update(vssa="vssa", vdda="vdda", clamp="clamp", clampb="clampb", pd="pd",
               inp=inp, inn=inn, out=out, nbias=nbias)
    return net


# ota1 integrates outq into outi, ota2 integrates -outi into outq
ota1 = own_nets("1", "gq", "grefq", "outi", "itune_i")
ota2 = own_nets("2", "grefi", "gi", "outq", "itune_q")

# the channel, with vssa columns between the attenuator nodes and the outputs
order = ["vdda", "clampb", "clamp", "pd", "vcm", "vclampi", "vatt",
         "outi", "vssa", "gq", "grefq", "itune_i", "t_1", "s_1", "d1_1", "d2_1", "n3_1",
         "gi", "grefi", "itune_q", "t_2", "s_2", "d1_2", "d2_2", "n3_2", "outq"]
channel = Channel(-1.0, order)

ota(0.0, 0.0, ota1, "d2", channel)
ota(0.0, 46.1, ota2, "d1", channel)
clamps(0.0, 91.2, channel)
integrating_array(76.0, 0.0, channel)

# attenuator arms above, signal beside reference
arms_y = 110.0
x = 0.0
ends = []
for lane, (gate, source) in enumerate((("gq", "outq"), ("grefq", "vcm"), ("gi", "outi"), ("grefi", "vcm"))):
    right = arm(x, arms_y, gate, source, lane, channel)
    ends = resistors(x + 2.0, arms_y + 40.0, gate, source, channel)

    # resistor ends down to the arm's own metal4 runs, vatt along the top to the channel
    for net, lane_y in ((source, arms_y + 26.0 - 1.4 * lane), (gate, arms_y + 30.0 + 1.4 * lane)):
        end_x, end_y = ends[net]
        via1(end_x, end_y, along_x=True)
        box("m2", end_x - 0.145, end_y - 0.25, end_x + 0.145, end_y + 0.25)
        via2(end_x, end_y)
        box("m3", end_x - 0.15, lane_y, end_x + 0.15, end_y)
        stack("Metal3", "Metal4", end_x, lane_y)
        M4.run(net, end_x, lane_y, end_x, lane_y)
    end_x, end_y = ends["vatt"]
    via1(end_x, end_y, along_x=True)
    channel.connect("vatt", end_y, end_x + 0.145)
    x = right + 4.0

channel.draw(PORTS)
top.flatten(True)
layout.write(out if "out" in globals() else "build/gds/integrators.gds")
