import pya

# layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal3.pin": (30, 2),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# routing grid
WIRE = 0.3          # metal3 columns and metal4 tracks
PAD = 0.4           # via landing, 0.16 um2 clears the 0.144 um2 minimum area
TRACK = 0.8         # track and column pitch
TRUNK = 1.2         # trunk pitch, wider to cut the coupling of the long runs
GAP = 3.2           # space between devices, room for three pin columns

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("luazero_opamp")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def stack(x, y, low, high):
    # vias from metal `low` to metal `high` (1 to 5), one landing each
    for level in range(low, high + 1):
        square(METALS[level - 1], x, y, PAD / 2)
    for level in range(low, high):
        square(VIAS[level - 1], x, y, 0.095)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("the kit has no PCell %s" % name)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def shapes_of(cell, layer):
    boxes = []
    iterator = cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))
    while not iterator.at_end():
        if not iterator.shape().is_text():
            boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return boxes


class Row:
    """devices side by side, their pins taken to the tracks of the channel above"""

    def __init__(self, name, y):
        self.name = name
        self.y = y
        self.pins = []      # (net, x, y, metal of the pin)
        self.top = y

    def pin(self, net, x, y, metal):
        self.pins.append((net, x, y, metal))


def mos(row, kind, x, w, l, ng, drain, gate, source, mirror=False):
    """one device of the row at x, its pins on the left (gate, source) and right (drain), or
    the other way round when mirrored; returns its right edge"""
    y = row.y
    cell = pcell(kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": ng}, x, y)
    finger = w / ng
    strips = sorted({(b.left, b.right) for b in shapes_of(cell, "Metal1") if b.height() > finger / 2})
    gates = sorted({(b.left, b.right) for b in shapes_of(cell, "GatPoly")})
    active = shapes_of(cell, "Activ")
    right = max(b.right for b in active) + x
    left = x

    # gate strap above the channel, one contact a finger; on a short finger the strap
    # moves up to clear the drain via
    via_y = y + finger - 0.25 if finger > 0.6 else y + finger / 2
    strap = max(y + finger + 0.18, via_y + 0.36)
    centres = [x + (g0 + g1) / 2 for g0, g1 in gates]
    for g0, g1 in gates:
        box("GatPoly", x + g0, y + finger, x + g1, strap)
    box("GatPoly", centres[0] - 0.15, strap, centres[-1] + 0.15, strap + 0.3)
    for c in centres:
        square("Cont", c, strap + 0.15, 0.08)
    gate_pin = right + 0.6 if mirror else left - 0.6
    box("Metal1", gate_pin, strap + 0.02, centres[0 if mirror else -1] + (-0.13 if mirror else 0.13),
        strap + 0.28)
    stack(gate_pin, strap + 0.15, 1, 3)
    row.pin(gate, gate_pin, strap + 0.15, 3)

    # source strips down to a bar under the device
    source_y = y - 0.62
    for i, (s0, s1) in enumerate(strips):
        if i % 2 == 0:
            box("Metal1", x + s0, source_y - 0.12, x + s1, y + 0.1)
    source_pin = right + 1.4 if mirror else left - 1.4
    far = x + strips[0][0] if mirror else x + strips[-1 if len(strips) % 2 else -2][1]
    box("Metal1", source_pin, source_y - 0.12, far, source_y + 0.12)
    stack(source_pin, source_y, 1, 3)
    row.pin(source, source_pin, source_y, 3)

    # drain strips up to a metal2 bar over the gate strap
    drain_y = strap + 0.75
    for i, (s0, s1) in enumerate(strips):
        if i % 2 == 1:
            c = x + (s0 + s1) / 2
            box("Metal1", c - 0.145, via_y - 0.19, c + 0.145, via_y + 0.19)
            square("Via1", c, via_y, 0.095)
            box("Metal2", c - 0.145, via_y - 0.19, c + 0.145, drain_y + 0.15)
    drain_pin = left - 0.6 if mirror else right + 0.6
    far = x + strips[-1 if len(strips) % 2 == 0 else -2][1] if mirror else x + strips[1][0]
    box("Metal2", far, drain_y - 0.15, drain_pin, drain_y + 0.15)
    stack(drain_pin, drain_y, 2, 3)
    row.pin(drain, drain_pin, drain_y, 3)

    row.top = max(row.top, drain_y + 0.3)
    return right


def tap(row, x0, x1, net, well):
    """substrate (well=False) or well tie strip under the row"""
    y0 = row.y - 1.6
    box("Activ", x0, y0, x1, y0 + 0.4)
    if not well:
        box("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y0 + 0.43)
    n = int((x1 - x0 - 0.46) / 0.5)
    for i in range(n + 1):
        square("Cont", x0 + 0.23 + i * 0.5, y0 + 0.2, 0.08)
    box("Metal1", x0 + 0.1, y0 + 0.07, x0 + 0.36 + n * 0.5, y0 + 0.33)
    stack(x0 + 0.6, y0 + 0.2, 1, 3)
    row.pin(net, x0 + 0.6, y0 + 0.2, 3)


def cap(row, x, size, plus, minus):
    """one cap_cmim unit: plus is the top plate (TopMetal1), minus the bottom (Metal5)"""
    y = row.y
    pcell("cmim", {"w": "%gu" % size, "l": "%gu" % size}, x, y)
    centre = x + size / 2

    # top plate out through TopMetal1 and TopVia1
    up = y + size + 1.4
    box("TopMetal1", centre - 1.0 - 0.82, y + size - 0.355 - 1.0, centre - 1.0 + 0.82, up + 0.82)
    square("TopVia1", centre - 1.0, up, 0.21)
    square("Metal5", centre - 1.0, up, 0.31)
    stack(centre - 1.0, up, 3, 5)
    row.pin(plus, centre - 1.0, up, 3)

    # bottom plate out through Metal5
    down = y - 1.4
    box("Metal5", centre + 1.0 - 0.31, down - 0.31, centre + 1.0 + 0.31, y)
    stack(centre + 1.0, down, 3, 5)
    row.pin(minus, centre + 1.0, down, 3)
    row.top = max(row.top, up + 0.82)


def well(x0, y0, x1, y1):
    box("NWell", x0, y0, x1, y1)


def width(l, ng):
    return ng * (l + 0.38) + 0.3


def place(row, devices, centre=0.0, axis=None, mirror=None):
    """devices left to right, centred on x = centre, or with the device named axis centred
    there; those right of centre are mirrored; returns the span with its pin columns"""
    sizes = [width(d[3], d[4]) for d in devices]
    if axis is None:
        x = centre - (sum(sizes) + GAP * (len(devices) - 1)) / 2
    else:
        k = [d[1] for d in devices].index(axis)
        x = centre - sum(sizes[:k]) - GAP * k - sizes[k] / 2
    first = x
    for (kind, name, w, l, ng, drain, gate, source), size in zip(devices, sizes):
        flip = x + size / 2 > centre + 0.01 if mirror is None else mirror
        x = mos(row, kind, x, w, l, ng, drain, gate, source, flip) + GAP
    return first - 2.8, x - GAP + (2.8 if flip else 1.0)


def route(rows, left_trunks, right_trunks, tracks):
    """each row's pins to its own channel of tracks, tracks to trunks at the sides"""
    edge = max(max(abs(p[1]) for p in r.pins) for r in rows) + 1.6
    trunk_x = {}
    for nets, sign in ((left_trunks, -1), (right_trunks, 1)):
        for i, net in enumerate(nets):
            trunk_x.setdefault(net, []).append(sign * (edge + i * TRUNK))
    spans = {}
    for row in rows:
        nets = [n for n in tracks if any(p[0] == n for p in row.pins)]
        for i, net in enumerate(nets):
            y = row.top + 1.0 + i * TRACK
            xs = [p[1] for p in row.pins if p[0] == net] + trunk_x[net]
            box("Metal4", min(xs) - PAD / 2, y - WIRE / 2, max(xs) + PAD / 2, y + WIRE / 2)
            for net_, x, y_pin, metal in row.pins:
                if net_ == net:
                    box("Metal3", x - WIRE / 2, min(y, y_pin), x + WIRE / 2, max(y, y_pin))
                    stack(x, y, 3, 4)
            for x in trunk_x[net]:
                stack(x, y, 3, 4)
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))
    for net, (low, high) in spans.items():
        for x in trunk_x[net]:
            box("Metal3", x - WIRE / 2, low - PAD / 2, x + WIRE / 2, high + PAD / 2)
    return trunk_x, spans


def channel_top(row, count):
    return row.top + 1.0 + (count - 1) * TRACK


def nets_in(row):
    return len({p[0] for p in row.pins})


PORTS = ["inp", "inn", "outp", "outn", "senp", "senn", "cmc", "vcm", "phs", "phsb", "phi", "phib",
         "rst", "rstb", "vbp", "vbnc", "vdd", "vss"]

# trunks from the devices outwards, the p-side nets on the left and the n-side nets on the
# right at equal places, so that partners see equal wiring; cmc, vbnc and the tail have one
# each side, and the clocks run outermost, behind the static reset lines
LEFT = ["vss", "outp", "vcm", "o1p", "cmc", "xp", "vbnc", "ap", "inp", "senp", "ap2", "bp2",
        "tail", "rst", "phs", "phi"]
RIGHT = ["vdd", "outn", "vbp", "o1n", "cmc", "xn", "vbnc", "an", "inn", "senn", "an2", "bn2",
         "tail", "rstb", "phsb", "phib"]

# track order in every channel: the clocks first, next to the row, so that their columns are
# the shortest and run beside no other column for long, then the static reset lines; the two
# nets of a differential pair side by side, or either side of the net that they share (tail
# between ap and an, cmc between senp and senn), with quiet nets between pairs
TRACKS = ["phs", "phsb", "phi", "phib", "rst", "rstb", "vss", "outp", "outn", "vcm", "o1p", "o1n",
          "vbnc", "xp", "xn", "vdd", "ap", "tail", "an", "vbp", "inp", "inn", "senp", "cmc", "senn",
          "ap2", "bp2", "bn2", "an2"]

N, P = "nmos", "pmos"
rows = []

# nmos row: loads, cascodes and output drivers mirrored about x = 0, reset switch on the axis
row = Row("nmos", 0.0)
x0, x1 = place(row, [
    (N, "xvp1", 0.3, 0.13, 1, "ap2", "phi", "vcm"),       # switches at the ends, away from the matched devices
    (N, "xfp1", 0.3, 0.13, 1, "ap2", "phs", "senp"),
    (N, "xdp", 15.5, 0.5, 4, "outp", "o1p", "vss"),
    (N, "xcnp", 32, 1, 4, "o1p", "vbnc", "xp"),
    (N, "xlpp", 4, 1, 1, "xp", "o1p", "vss"),           # the four loads side by side at the centre
    (N, "xlpn", 4, 1, 1, "xp", "o1n", "vss"),
    (N, "xro1", 2, 0.13, 1, "o1p", "rst", "o1n"),       # on the axis, it joins the two sides
    (N, "xlnp", 4, 1, 1, "xn", "o1p", "vss"),
    (N, "xlnn", 4, 1, 1, "xn", "o1n", "vss"),
    (N, "xcnn", 32, 1, 4, "o1n", "vbnc", "xn"),
    (N, "xdn", 15.5, 0.5, 4, "outn", "o1n", "vss"),
    (N, "xfn1", 0.3, 0.13, 1, "an2", "phs", "senn"),
    (N, "xvn1", 0.3, 0.13, 1, "an2", "phi", "vcm"),
])
tap(row, x0, x1, "vss", False)
rows.append(row)

# input pair, ABBA over BAAB in the tail well with a dummy at each end, and the pmos
# cascodes in wells of their own (bulk on source) either side
dummy = (P, "dummy", 10, 1, 2, "tail", "tail", "tail")


def pair_unit(name):
    side = name[-1]
    if side == "p":
        return (P, name, 10, 1, 2, "ap", "inp", "tail")
    return (P, name, 10, 1, 2, "an", "inn", "tail")


row = Row("pair_low", channel_top(rows[-1], nets_in(rows[-1])) + 3.2)
t0, t1 = place(row, [dummy, pair_unit("a_p"), pair_unit("b_n"), pair_unit("c_n"), pair_unit("d_p"), dummy])
tap(row, t0, t1, "tail", True)
ap0, ap1 = place(row, [(P, "xcpp", 10, 0.5, 2, "o1p", "vss", "ap")], t0 - 3.4 - 0.5 - 5.0)
tap(row, ap0, ap1, "ap", True)
an0, an1 = place(row, [(P, "xcpn", 10, 0.5, 2, "o1n", "vss", "an")], t1 + 3.4 + 0.5 + 5.0, mirror=True)
tap(row, an0, an1, "an", True)
well(ap0 - 0.3, row.y - 1.9, ap1 + 0.5, row.top)
well(an0 - 0.3, row.y - 1.9, an1 + 0.5, row.top)
pair_bottom = row.y - 1.9
rows.append(row)

row = Row("pair_high", channel_top(rows[-1], nets_in(rows[-1])) + 3.2)
place(row, [dummy, pair_unit("e_n"), pair_unit("f_p"), pair_unit("g_p"), pair_unit("h_n"), dummy])
tap(row, t0, t1, "tail", True)
well(t0 - 0.3, pair_bottom, t1 + 0.5, row.top)
rows.append(row)

# vdd well: output sources, tail source, cmfb switches
row = Row("pmos", channel_top(rows[-1], nets_in(rows[-1])) + 3.2)
v0, v1 = place(row, [
    (P, "xbp", 0.3, 0.13, 1, "bp2", "phib", "vbp"),      # switches at the ends, as in the nmos row
    (P, "xvp2", 0.3, 0.13, 1, "ap2", "phib", "vcm"),
    (P, "xgp", 0.3, 0.13, 1, "bp2", "phsb", "cmc"),
    (P, "xfp2", 0.3, 0.13, 1, "ap2", "phsb", "senp"),
    (P, "xsp", 120, 0.13, 12, "outp", "cmc", "vdd"),
    (P, "xtail", 92, 0.13, 10, "tail", "vbp", "vdd"),   # on the axis, over the pair's centroid
    (P, "xsn", 120, 0.13, 12, "outn", "cmc", "vdd"),
    (P, "xfn2", 0.3, 0.13, 1, "an2", "phsb", "senn"),
    (P, "xgn", 0.3, 0.13, 1, "bn2", "phsb", "cmc"),
    (P, "xvn2", 0.3, 0.13, 1, "an2", "phib", "vcm"),
    (P, "xbn", 0.3, 0.13, 1, "bn2", "phib", "vbp"),
    (P, "xrcm", 1, 0.13, 1, "cmc", "rstb", "vbp"),      # one of a kind, past the right end
], axis="xtail")
tap(row, v0, v1, "vdd", True)
well(v0 - 0.3, row.y - 1.9, v1 + 0.5, row.top)
rows.append(row)


def cap_row(name, units, size, below):
    row = Row(name, channel_top(below, nets_in(below)) + 2.4)
    pitch = size + 2.4
    x = -(len(units) * pitch - 2.4) / 2
    for plus, minus in units:
        cap(row, x, size, plus, minus)
        x += pitch
    return row


# compensation capacitors, four 9 um units a side in common centroid, dummies at the ends
A, B, D = ("outp", "xp"), ("outn", "xn"), ("vss", "vss")
rows.append(cap_row("comp_low", [D, A, B, B, A, D], 9.0, rows[-1]))
rows.append(cap_row("comp_high", [D, B, A, A, B, D], 9.0, rows[-1]))

# cmfb sense (four units a side) and refresh (one unit) capacitors, 5.75 um units
S, T, R, Q = ("senp", "cmc"), ("senn", "cmc"), ("ap2", "bp2"), ("an2", "bn2")
rows.append(cap_row("cmfb_low", [D, R, S, T, T, S, D], 5.75, rows[-1]))
rows.append(cap_row("cmfb_high", [D, T, S, S, T, Q, D], 5.75, rows[-1]))

trunk_x, spans = route(rows, LEFT, RIGHT, TRACKS)

# port labels on the trunks
pin_layer = layout.layer(*LAYERS["Metal3.pin"])
for net in PORTS:
    x = trunk_x[net][0]
    low, high = spans[net]
    box("Metal3.pin", x - WIRE / 2, low, x + WIRE / 2, high)
    top.shapes(pin_layer).insert(pya.DText(net, pya.DTrans(x, (low + high) / 2)))

layout.write(out)
