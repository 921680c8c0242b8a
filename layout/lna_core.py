# bablna core layout

import os

import pya

# Device sizes in um. A resistor with `units` is that many equal units in
# parallel, side by side, and one with `segments` is a chain of units in
# series, so the schematic's l is segments x l. Each xrl1 unit is half of
# RL1: one sits above each Q1 half and the two are in parallel.
SIZES = {
    # stage 1
    "xq1a": dict(nx=9),
    "xq1b": dict(nx=9),
    "xrl1": dict(w=1.0, l=1.66),
    "xcf": dict(w=8.0, l=8.0),
    # stage 2
    "xcc2": dict(w=36.0, l=36.0),
    "xq2a": dict(nx=8),
    "xq2b": dict(nx=8),
    "xre2a": dict(w=46.0, l=2.03),
    "xre2b": dict(w=46.0, l=2.03),
    # follower
    "xcc3": dict(w=36.0, l=36.0),
    "xrb3": dict(w=2.0, l=11.27),
    "xq3": dict(nx=10),
    "xrpd": dict(w=6.0, l=4.69),
    "xcouta": dict(w=57.0, l=57.0),
    "xcoutb": dict(w=57.0, l=57.0),
    # bias, leg A
    "xqa": dict(nx=1),
    "xrs": dict(w=2.0, l=23.19),
    "xrf1": dict(w=1.0, l=4.09),
    # bias, leg B
    "xqb": dict(nx=1),
    "xqb2": dict(nx=1),
    "xreb": dict(w=2.0, l=16.5, units=2),
    "xreb2": dict(w=2.0, l=16.5, units=2),
    "xrc": dict(w=2.0, l=3.26, units=2),
    "xrbb": dict(w=1.0, l=23.455, segments=40),
    "xrf2": dict(w=1.0, l=11.4),
}

OUT = "build/gds/lna_core.gds"

LAYERS = {
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0),
    "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]

# Typical sheet (ohm/sq) and cut (ohm) resistance from the kit's
# libs.tech/parasitics/itf/sg13g2_typ.itf
SHEET = {"M1": 0.110, "M2": 0.088, "M3": 0.088, "M4": 0.088, "M5": 0.088,
         "TM1": 0.018, "TM2": 0.011}

# cut above each metal: name, size, space, enclosure, ohms. Via1 to Via4 use
# the array spacing of 0.29 um everywhere, which every array size allows.
CUTS = {
    "M1": ("V1", 0.19, 0.29, 0.06, 9.0),
    "M2": ("V2", 0.19, 0.29, 0.06, 9.0),
    "M3": ("V3", 0.19, 0.29, 0.06, 9.0),
    "M4": ("V4", 0.19, 0.29, 0.06, 9.0),
    "M5": ("TV1", 0.42, 0.42, 0.42, 2.2),
    "TM1": ("TV2", 0.90, 1.06, 0.50, 1.1),
}
CUT_OHMS = {cut[0]: cut[4] for cut in CUTS.values()}

GRID = 0.005
GAP = 1.0
BUS = 14.0

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("lna_core")
layer_index = {name: ly.layer(*spec) for name, spec in LAYERS.items()}


def dbu(value):
    return int(round(round(value / GRID) * GRID * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer_index[layer]).insert(
        pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))


def cuts(lower, x1, y1, x2, y2):
    # Fill the box with a centred cut array and return the count
    name, size, space, enclosure, _ = CUTS[lower]
    counts, starts = [], []
    for a, b in ((x1, x2), (y1, y2)):
        room = (b - a) - 2 * enclosure
        n = int((room - size) // (size + space)) + 1 if room >= size else 0
        used = n * size + (n - 1) * space
        counts.append(n)
        starts.append(round((a + (b - a - used) / 2) / GRID) * GRID)
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = starts[0] + i * (size + space)
            y = starts[1] + j * (size + space)
            rect(name, x, y, x + size, y + size)
    return counts[0] * counts[1]


def stack(x1, y1, x2, y2, lower, upper):
    # Draw every metal from lower to upper over the box, with cuts between
    first, last = METALS.index(lower), METALS.index(upper)
    counts = {}
    for k in range(first, last + 1):
        rect(METALS[k], x1, y1, x2, y2)
        if k < last:
            counts[CUTS[METALS[k]][0]] = cuts(METALS[k], x1, y1, x2, y2)
    return counts


def label(layer, text, x1, y1, x2, y2):
    number = LAYERS[layer][0]
    rect(layer, x1, y1, x2, y2)
    top.shapes(ly.layer(number, 2)).insert(pya.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))
    top.shapes(ly.layer(number, 25)).insert(
        pya.Text(text, pya.Trans(dbu((x1 + x2) / 2), dbu((y1 + y2) / 2))))


def net_name(layer, text, x, y):
    top.shapes(ly.layer(LAYERS[layer][0], 25)).insert(pya.Text(text, pya.Trans(dbu(x), dbu(y))))


# A path's resistance is summed in series: metal as sheet x length / width
# along the current, a cut array as one cut's resistance over the count.
PATHS = {}


def wire(path, layers, length, width):
    sheet = 1.0 / sum(1.0 / SHEET[m] for m in layers)
    PATHS.setdefault(path, []).append(sheet * length / width)


def through(path, counts):
    PATHS.setdefault(path, []).append(sum(CUT_OHMS[c] / n for c, n in counts.items()))


def pcell(kind, params):
    cell = ly.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("SG13_dev has no PCell " + kind)
    return cell


def um_box(box, dx, dy):
    return (box.left / 1000 + dx, box.bottom / 1000 + dy,
            box.right / 1000 + dx, box.top / 1000 + dy)


def layer_box(cell, layer):
    return cell.bbox_per_layer(ly.find_layer(LAYERS[layer][0], 0))


def pins(cell, layer):
    index = ly.find_layer(LAYERS[layer][0], 2)
    boxes = [it.shape().box.transformed(it.trans()) for it in cell.begin_shapes_rec(index)]
    return sorted(boxes, key=lambda b: b.bottom)


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(dbu(x), dbu(y))))


class Npn:
    def __init__(self, name, x, y):
        cell = pcell("npn13G2", {"Nx": SIZES[name]["nx"]})
        place(cell, x, y)
        metal1 = pins(cell, "M1")
        self.base = um_box(metal1[0], x, y)
        self.collector = um_box(metal1[-1], x, y)
        self.emitter = um_box(layer_box(cell, "M2"), x, y)
        self.box = um_box(cell.bbox(), x, y)
        self.centre = (self.emitter[0] + self.emitter[2]) / 2

    def strap_down(self, y_end):
        e = self.emitter
        rect("M2", e[0], y_end, e[2], e[1])

    def base_pad(self, upper):
        # Take the base out on the left, beside the emitter metal
        b, e = self.base, self.emitter
        pad = (e[0] - 2.1, b[1] - 0.8, e[0] - 0.5, b[3])
        rect("M1", pad[0], b[1], b[0] + 0.3, b[3])
        stack(*pad, "M1", upper)
        return pad

    def collector_plate(self, height, upper):
        # Raise the collector and stack it. Metal2 starts 0.6 um above the
        # emitter's Metal2 because both are wide and run side by side (M2.f).
        c = self.collector
        rect("M1", c[0], c[1], c[2], c[1] + height)
        plate = (c[0], c[1] + 0.35, c[2], c[1] + height)
        return plate, stack(*plate, "M1", upper)


def npn_left(name, left, y):
    cell = pcell("npn13G2", {"Nx": SIZES[name]["nx"]})
    return Npn(name, left - cell.bbox().left / 1000, y)


def npn_centred(name, centre, y):
    bbox = pcell("npn13G2", {"Nx": SIZES[name]["nx"]}).bbox()
    return Npn(name, centre - (bbox.left + bbox.right) / 2000, y)


class Res:
    # One rppd unit, its body's lower left corner at (x, y)
    def __init__(self, w, l, x, y):
        cell = pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"})
        place(cell, x, y)
        ends = pins(cell, "M1")
        self.bottom = um_box(ends[0], x, y)
        self.top = um_box(ends[1], x, y)
        self.box = um_box(cell.bbox(), x, y)
        self.x, self.w = x, w
        self.centre = x + w / 2


def resistor(name, x, y):
    return Res(SIZES[name]["w"], SIZES[name]["l"], x, y)


def bank(name, x, y, pitch):
    # Place the parallel units left to right and join their ends on Metal1
    size = SIZES[name]
    units = [Res(size["w"], size["l"], x + k * pitch, y) for k in range(size["units"])]
    ends = []
    for side in ("bottom", "top"):
        first, last = getattr(units[0], side), getattr(units[-1], side)
        joint = (first[0], first[1], last[2], last[3])
        rect("M1", *joint)
        ends.append(joint)
    return units, ends[0], ends[1]


def chain(name, x, y, pitch, keep_out=None):
    # Place the units left to right, joined alternately at top and bottom,
    # and step over the keep-out span
    size = SIZES[name]
    units = []
    for k in range(size["segments"]):
        if keep_out and x + size["w"] > keep_out[0] and x < keep_out[1]:
            x = keep_out[1]
        units.append(Res(size["w"], size["l"], x, y))
        x += pitch
    for k in range(len(units) - 1):
        a, b = units[k], units[k + 1]
        pin_a, pin_b = (a.top, b.top) if k % 2 == 0 else (a.bottom, b.bottom)
        rect("M1", pin_a[0], pin_a[1], pin_b[2], pin_b[3])
    end = units[-1].bottom if len(units) % 2 == 0 else units[-1].top
    return units, units[0].bottom, end


def drop(pin, y_end, upper):
    # Extend a resistor end down to y_end on Metal1 and stack it
    box = (pin[0], y_end, pin[2], pin[3])
    rect("M1", *box)
    stack(*box, "M1", upper)
    return box


class Cap:
    # One cmim, its MIM's lower left corner at (x, y)
    def __init__(self, name, x, y):
        size = SIZES[name]
        cell = pcell("cmim", {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u"})
        place(cell, x, y)
        self.bottom = um_box(layer_box(cell, "M5"), x, y)
        self.top = um_box(layer_box(cell, "TM1"), x, y)


# Place the Q1 halves on both sides of xqa
y1 = BUS + 4.0
q1a = npn_left("xq1a", 3.4, y1)
qa = npn_left("xqa", q1a.box[2] + GAP, y1)
q1b = npn_left("xq1b", qa.box[2] + GAP, y1)

# Strap the emitters down into the ground bus
for q in (q1a, qa, q1b):
    q.strap_down(BUS - 1.0)
for name, q in (("xq1a", q1a), ("xq1b", q1b)):
    wire(name + " emitter to vss", ["M2"], q.emitter[1] - BUS, q.emitter[2] - q.emitter[0])

# Tap each Q1 collector at its centre and bridge the taps over xqa on Metal3.
# The taps stay small because every um2 on c1 costs gain.
for q in (q1a, q1b):
    c = q.collector
    q.tap = (q.centre - 1.5, c[1], q.centre + 1.5, c[1] + 1.2)
    rect("M1", *q.tap)
    stack(q.tap[0], c[1] + 0.35, q.tap[2], q.tap[3], "M1", "M3")
plate_a, _ = qa.collector_plate(1.2, "M2")
c1_stack = (q1b.box[2] + 1.0, q1b.tap[1] - 0.3, q1b.box[2] + 2.8, q1b.tap[3] + 1.3)
c1_bridge = (q1a.tap[0], q1a.tap[3] - 0.4, c1_stack[2], q1a.tap[3])
rect("M3", *c1_bridge)
stack(*c1_stack, "M3", "M5")

# Place CF beside Q1, its bottom plate on c1, and CC2 against it, so the two
# bottom plates are one piece of Metal5
cf = Cap("xcf", c1_stack[2] + 0.5, BUS + 5.5)
cc2 = Cap("xcc2", cf.bottom[2] + 0.6, BUS + 3.0)

# Join b1 from the left edge along the bases to CF's top plate, which is
# reached from under CF
pad1a = q1a.base_pad("M3")
qa_base = qa.base_pad("M2")
pad1b = q1b.base_pad("M3")
b1_y = (pad1a[1], pad1a[1] + 0.3)
b1_cf = (cf.top[0], BUS + 1.7, cf.top[0] + 2.5, BUS + 3.4)
rect("M3", 0.0, b1_y[0], b1_cf[2], b1_y[1])
stack(*b1_cf, "M3", "TM1")
rect("TM1", b1_cf[0], b1_cf[1], b1_cf[2], cf.top[1] + 1.0)
b1_edge = (0.0, b1_y[0], 2.4, b1_y[0] + 1.7)
stack(*b1_edge, "M3", "TM1")
label("TM1", "b1", 0.0, b1_edge[1], 1.0, b1_edge[3])

# Place an RL1 unit over each Q1 half and stack its top end to TopMetal1
rl1_y = q1a.box[3] + 1.0
rl1_units = []
for name, q in (("xq1a", q1a), ("xq1b", q1b)):
    unit = resistor("xrl1", q.centre - SIZES["xrl1"]["w"] / 2, rl1_y)
    rect("M1", q.centre - 1.0, q.tap[3] - 0.1, q.centre + 1.0, unit.bottom[3])
    unit.feed = (q.centre - 7.0, unit.top[1], q.centre + 7.0, unit.top[1] + 10.0)
    unit.path = "xrl1 (%s side) to vcc" % name
    through(unit.path, stack(*unit.feed, "M1", "TM1"))
    rl1_units.append(unit)

# Place leg A over xqa: xrs, then xrf1
leg_a_y = q1a.box[3] + 1.0
pitch_a = SIZES["xrs"]["w"] + 1.2
leg_a_x = qa.centre - (pitch_a + SIZES["xrf1"]["w"]) / 2
rs = resistor("xrs", leg_a_x, leg_a_y)
rf1 = resistor("xrf1", leg_a_x + pitch_a, leg_a_y)

# Join na: xqa's collector and base, and the bottoms of xrs and xrf1
joint_a = leg_a_y - 1.0
na_top = rf1.bottom[3]
rect("M1", rs.bottom[0], joint_a, rf1.bottom[2], na_top)
cuts("M1", rs.bottom[0], joint_a, rf1.bottom[2], na_top)
rect("M2", plate_a[0], plate_a[1], plate_a[2], na_top)
rect("M2", qa_base[0], qa_base[1], qa_base[0] + 0.8, na_top)
rect("M2", qa_base[0], joint_a, rf1.bottom[2], na_top)

# Take bias1 from xrf1's top to the left edge, above the RL1 stacks
bias1_y = rl1_units[0].feed[3] + 0.5
pin = rf1.top
rect("M1", pin[0], pin[1], pin[2], pin[3] + 0.5)
cuts("M1", pin[0], pin[1], pin[2], pin[3] + 0.5)
rect("M2", pin[0], pin[1], pin[2], bias1_y + 0.5)
rect("M3", 0.0, bias1_y, pin[2], bias1_y + 0.5)
cuts("M2", pin[0], bias1_y, pin[2], bias1_y + 0.5)
label("M3", "bias1", 0.0, bias1_y, 1.0, bias1_y + 0.5)

# Place stage 2 on one line of resistor tops: the RE2 halves, and between
# them the two leg-B cells' emitter resistors, which set the height
r_top = BUS + 1.6 + SIZES["xreb"]["l"]
y2 = r_top + 4.4
x2 = cc2.bottom[2] + 3.0
re2a = resistor("xre2a", x2, r_top - SIZES["xre2a"]["l"])
pitch_eb = SIZES["xreb"]["w"] + 1.2
reb_x = re2a.box[2] + 1.5
reb_units, reb_bottom, reb_top = bank("xreb", reb_x, BUS + 1.6, pitch_eb)
reb2_x = reb_units[-1].box[2] + 2.1
reb2_units, reb2_bottom, reb2_top = bank("xreb2", reb2_x, BUS + 1.6, pitch_eb)
re2b = resistor("xre2b", reb2_units[-1].box[2] + 1.5, r_top - SIZES["xre2b"]["l"])
q2a = npn_centred("xq2a", re2a.centre, y2)
qb = npn_centred("xqb", (reb_top[0] + reb_top[2]) / 2, y2)
qb2 = npn_centred("xqb2", (reb2_top[0] + reb2_top[2]) / 2, y2)
q2b = npn_centred("xq2b", re2b.centre, y2)
centre2 = (qb.centre + qb2.centre) / 2

# Spread each emitter over its resistor's top end
sheet_top = y2 - 2.36
for name, t, q in (("xq2a", re2a.top, q2a), ("xqb", reb_top, qb),
                   ("xqb2", reb2_top, qb2), ("xq2b", re2b.top, q2b)):
    pad = (t[0], t[1], t[2], sheet_top)
    rect("M1", *pad)
    counts = {"V1": cuts("M1", *pad)}
    rect("M2", min(t[0], q.emitter[0]), t[1], max(t[2], q.emitter[2]), sheet_top)
    q.strap_down(sheet_top - 0.1)
    if q in (q2a, q2b):
        e = q.emitter
        path = "%s emitter to %s" % (name, "xre2a" if q is q2a else "xre2b")
        wire(path, ["M2"], e[1] - t[1], e[2] - e[0])
        through(path, counts)

# Name the emitter nets of the mirrored pairs, which the extraction cannot
# tell apart by their wiring, so the testbenches' probes find them
net_name("M2", "e2a", re2a.centre, re2a.top[1] + 0.5)
net_name("M2", "e2b", re2b.centre, re2b.top[1] + 0.5)
net_name("M2", "neb", (reb_top[0] + reb_top[2]) / 2, reb_top[1] + 0.5)
net_name("M2", "neb2", (reb2_top[0] + reb2_top[2]) / 2, reb2_top[1] + 0.5)

# Ground the leg-B emitter resistors at the bus
for b in (reb_bottom, reb2_bottom):
    ground = (b[0], BUS - 4.0, b[2], b[3])
    rect("M1", *ground)
    rect("M2", b[0], BUS - 1.0, b[2], b[3])
    cuts("M1", *ground)

# Drop each RE2 half's bottom end to the bus on a stack of Metal1 to Metal5
for r in (re2a, re2b):
    b = r.bottom
    r.path = "%s to vss" % ("xre2a" if r is re2a else "xre2b")
    strap = (b[0], BUS, b[2], b[3])
    counts = stack(*strap, "M1", "M5")
    through(r.path, {"V1": counts["V1"]})
    wire(r.path, ["M1", "M2", "M3", "M4", "M5"], b[1] - BUS, b[2] - b[0])

# Join b2 on Metal4 from CC2's top plate to the Q2 bases
pad2a = q2a.base_pad("M4")
pad2b = q2b.base_pad("M4")
b2_y = (pad2a[1], pad2a[1] + 0.3)
b2_cc2 = (cc2.bottom[2] + 0.3, b2_y[0], cc2.bottom[2] + 2.8, b2_y[0] + 2.5)
stack(*b2_cc2, "M4", "TM1")
rect("TM1", cc2.top[2] - 1.0, b2_cc2[1], b2_cc2[2], b2_cc2[3])
rect("M4", b2_cc2[0], b2_y[0], pad2b[2], b2_y[1])

# Stand xrf2 between Q2's first half and xqb, its bottom end on b2
rf2 = resistor("xrf2", (q2a.box[2] + qb.box[0] - SIZES["xrf2"]["w"]) / 2, b2_y[0] + 1.36)
pin = rf2.bottom
rf2_pad = (pin[0] - 0.3, b2_y[0], pin[2] + 0.3, pin[3])
rect("M1", *rf2_pad)
stack(*rf2_pad, "M1", "M4")

# Join the leg-B bases on Metal1 and take nbb out beside xqb
rect("M1", qb.base[0], qb.base[1], qb2.base[2], qb.base[3])
qb_base = qb.base_pad("M2")

# Bridge the Q2 collectors on TopMetal1 alone, which keeps Metal4 away from
# the b2 line (Miller capacitance) and leaves the lower metals to nb and nbb.
# Carry Metal4 and Metal5 on from the second half into xcc3's bottom plate.
hc2 = 10.0
plate2a, counts2a = q2a.collector_plate(hc2, "TM1")
plate2b, counts2b = q2b.collector_plate(hc2, "TM1")
c2_bridge = (plate2a[0], plate2a[1], plate2b[2], plate2a[3])
rect("TM1", *c2_bridge)
cc3 = Cap("xcc3", re2b.box[2] + 3.6, BUS + 3.0)
for m in ("M4", "M5"):
    rect(m, plate2b[0], c2_bridge[1], cc3.bottom[0] + 1.0, c2_bridge[3])
riser_x = (centre2 - 7.0, centre2 + 7.0)
bridge_h = c2_bridge[3] - c2_bridge[1]
for name, counts, q in (("xq2a", counts2a, q2a), ("xq2b", counts2b, q2b)):
    through(name + " collector to c2", counts)
    inner = (q.collector[2] - q.centre) if q is q2a else (q.centre - q.collector[0])
    wire(name + " collector to c2", METALS[:6], inner, bridge_h)
    wire(name + " collector to c2", ["TM1"], abs(q.centre - centre2) - inner, bridge_h)

# Join the leg-B collectors
collector_nb = (qb.collector[0], qb.collector[1], qb2.collector[2], qb.collector[1] + 1.2)
rect("M1", *collector_nb)
nb_plate = (collector_nb[0], collector_nb[1] + 0.35, collector_nb[2], collector_nb[3])
rect("M2", *nb_plate)
cuts("M1", *nb_plate)

# Join xrf2's top and the leg-B collectors on a Metal3 line just above the
# bridge, the collectors through a Metal2 riser between the two cells
pin = rf2.top
rf2_top = (pin[0] - 0.3, pin[1], pin[2] + 0.3, pin[3] + 0.17)
rect("M1", *rf2_top)
cuts("M1", *rf2_top)
nb_y = (max(c2_bridge[3], rf2_top[3]) + 0.4, max(c2_bridge[3], rf2_top[3]) + 0.9)
rect("M2", rf2_top[0], rf2_top[1], rf2_top[2], nb_y[1])
nb_riser = (centre2 - 0.4, nb_plate[1], centre2 + 0.4, nb_y[1])
rect("M2", *nb_riser)
cuts("M2", rf2_top[0], nb_y[0], rf2_top[2], nb_y[1])
cuts("M2", nb_riser[0], nb_y[0], nb_riser[2], nb_y[1])

# Place leg B above the bridge, on both sides of c2's riser: xrbb's units, then xrc
nbb_y = (nb_y[1] + 0.5, nb_y[1] + 1.0)
leg_b_y = nbb_y[1] + 1.6
pitch_bb = SIZES["xrbb"]["w"] + 1.2
rbb_units, nbb_pin, nb_pin = chain("xrbb", x2 - 1.0, leg_b_y, pitch_bb,
                                   (riser_x[0] - 1.0, riser_x[1] + 1.0))
rc_units, rc_bottom, rc_top = bank("xrc", rbb_units[-1].box[2] + 1.5, leg_b_y, pitch_eb)

# Run the nb line on to xrbb's end and xrc
rect("M3", rf2_top[0], nb_y[0], rc_bottom[2], nb_y[1])
for pin in (nb_pin, rc_bottom):
    drop(pin, nb_y[0], "M3")

# Run nbb up beside xqb and along under the row to xrbb's first unit
rect("M2", qb_base[0], qb_base[1], qb_base[0] + 0.8, nbb_y[1])
rect("M2", nbb_pin[0], nbb_y[0], qb_base[0] + 0.8, nbb_y[1])
drop(nbb_pin, nbb_y[0], "M2")

# Place the follower: xrb3 beside xcc3, Q3 with xrpd under it
r3 = SIZES["xrpd"]
y3 = BUS + 1.6 + r3["l"] + 4.4
b3_y = (y3 - 2.06, y3 - 1.02)
b3_stack = (cc3.bottom[2] + 0.3, b3_y[1] - 1.8, cc3.bottom[2] + 2.8, b3_y[1])
rb3 = resistor("xrb3", b3_stack[2] + 0.8, b3_y[1] + 0.02)
q3 = npn_left("xq3", rb3.box[2] + 1.0, y3)
rpd = resistor("xrpd", q3.centre - r3["w"] / 2, BUS + 1.6)

# Feed b3 from xcc3's top plate to xrb3's bottom end and Q3's base
pad3 = q3.base_pad("M1")
stack(*b3_stack, "M1", "TM1")
rect("TM1", cc3.top[2] - 1.0, b3_stack[1], b3_stack[2], b3_stack[3])
rect("M1", b3_stack[0], b3_y[0], pad3[0], b3_y[1])

# Strap e3 onto xrpd's top end and stack it for the output capacitors
e, t, b = q3.emitter, rpd.top, rpd.bottom
e3_top = y3 - 2.36
pad = (e[0], t[1], e[2], y3 - 1.56)
rect("M1", *pad)
through("xq3 emitter to xrpd", {"V1": cuts("M1", *pad)})
wire("xq3 emitter to xrpd", ["M2"], e[1] - t[1], e[2] - e[0])
e3_stack = (e[2] + 0.6, BUS + 1.8, e[2] + 6.6, e3_top)
rect("M2", e[0], t[1], e3_stack[2], e3_top)
q3.strap_down(e3_top - 0.1)
stack(*e3_stack, "M2", "TM1")

# Ground xrpd's bottom end
rpd_ground = (b[0] - 5.0, BUS - 4.0, b[2] + 5.0, b[3])
rect("M1", *rpd_ground)
rect("M2", rpd_ground[0], BUS - 1.0, rpd_ground[2], b[3])
through("xrpd to vss", {"V1": cuts("M1", *rpd_ground)})
wire("xrpd to vss", ["M2"], b[1] - BUS, rpd_ground[2] - rpd_ground[0])

# Stack Q3's collector to TopMetal1 and join xrb3's top end to it
plate3, counts3 = q3.collector_plate(rb3.top[3] - q3.collector[1], "TM1")
through("xq3 collector from vcc", counts3)
rect("M1", rb3.top[0], rb3.top[1], plate3[0], rb3.top[3])

# Place the C_out halves side by side, their bottom plates merged into rf_out
couta = Cap("xcouta", e3_stack[2] + 2.0, 1.0)
coutb = Cap("xcoutb", couta.top[2] + 1.92, 1.0)
mid = (couta.top[1] + couta.top[3]) / 2
rect("TM1", e3_stack[0], e3_stack[1], couta.top[0] + 1.0, e3_stack[3])
rect("TM1", couta.top[2] - 1.0, mid - 10.0, coutb.top[0] + 1.0, mid + 10.0)
rect("M5", couta.bottom[2] - 0.1, couta.bottom[1], coutb.bottom[0] + 0.1, coutb.bottom[3])
label("M5", "rf_out", coutb.bottom[2] - 0.6, mid - 5.0, coutb.bottom[2], mid + 5.0)

# Name the inner nets that the model testbench probes, so they keep their names
# when a layout slip breaks the match with the schematic
net_name("M3", "c1", (c1_bridge[0] + c1_bridge[2]) / 2, (c1_bridge[1] + c1_bridge[3]) / 2)
net_name("M4", "b2", (b2_cc2[0] + b2_cc2[2]) / 2, (b2_cc2[1] + b2_cc2[3]) / 2)
net_name("M1", "b3", (b3_stack[0] + b3_stack[2]) / 2, (b3_stack[1] + b3_stack[3]) / 2)
net_name("M2", "e3", (e3_stack[0] + e3_stack[2]) / 2, (e3_stack[1] + e3_stack[3]) / 2)
net_name("M3", "nb", rf2_top[0] + 0.4, (nb_y[0] + nb_y[1]) / 2)

# Take iref from xrs and xrc to the left edge, above both legs
iref_y = max(u.top[3] for u in rbb_units + [rs]) + 1.0
for pin in (rs.top, rc_top):
    rect("M1", pin[0], pin[1], pin[2], pin[3] + 0.5)
    cuts("M1", pin[0], pin[1], pin[2], pin[3] + 0.5)
    rect("M2", pin[0], pin[1], pin[2], iref_y + 0.5)
    cuts("M2", pin[0], iref_y, pin[2], iref_y + 0.5)
rect("M3", 0.0, iref_y, rc_top[2], iref_y + 0.5)
label("M3", "iref", 0.0, iref_y, 1.0, iref_y + 0.5)

# Lay the ground bus along the bottom edge, every metal from Metal2 up
stack(0.0, 0.0, e3_stack[2], BUS, "M2", "TM2")
vss_x = centre2
label("TM2", "vss", vss_x - 5.0, 0.0, vss_x + 5.0, 1.0)

# Tie the substrate to vss with taps under the bus
for x in (q1a.centre, qa.centre, q1b.centre, q2a.centre, centre2, q2b.centre, q3.centre):
    place(pcell("ptap1", {"w": "8u", "l": "1u"}), x - 4.0, 6.0)
    cuts("M1", x - 3.84, 6.03, x + 3.84, 6.97)

# Sum the ground returns. The current is taken to climb every cut level
# under its own footprint and then to run in TopMetal1 and TopMetal2 only.
returns = [("xq1a emitter to vss", q1a.emitter, q1a.centre),
           ("xq1b emitter to vss", q1b.emitter, q1b.centre),
           (re2a.path, re2a.bottom, re2a.centre),
           (re2b.path, re2b.bottom, re2b.centre),
           ("xrpd to vss", rpd_ground, rpd.centre)]
for path, footprint, x in returns:
    box = pya.Box(dbu(footprint[0]), 0, dbu(footprint[2]), dbu(BUS))
    counts = {}
    for lower in ("M2", "M3", "M4", "M5", "TM1"):
        name = CUTS[lower][0]
        counts[name] = sum(1 for c in top.shapes(layer_index[name]).each_overlapping(box)
                           if box.contains(c.bbox().center()))
    through(path, counts)
    wire(path, ["TM1", "TM2"], abs(x - vss_x), BUS)

# Lay the supply band along the top edge, leaving TopMetal1 to c2's riser
band_h = 14.0
band_y = iref_y + 2.0
height = band_y + band_h
band = (rl1_units[0].feed[0], band_y, plate3[2], height)
rect("TM2", *band)
c2_riser = (riser_x[0], c2_bridge[1], riser_x[1], height)
rect("TM1", *c2_riser)
label("TM1", "c2", c2_riser[0], height - 1.0, c2_riser[2], height)
for left, right in ((band[0], c2_riser[0] - 1.7), (c2_riser[2] + 1.7, band[2])):
    stack(left, band_y, right, height, "TM1", "TM2")
for name in ("xq2a", "xq2b"):
    wire(name + " collector to c2", ["TM1"], height - c2_bridge[3], c2_riser[2] - c2_riser[0])

# Raise the RL1 and Q3 feeds to the band. Their TopVia2 arrays stop 0.1 um
# short of the band, so they keep TV2.b spacing to the band's own array.
riser_gap = (c2_riser[0] - 1.7, c2_riser[2] + 1.7)
vcc_x = riser_gap[0] - 6.0
label("TM2", "vcc", vcc_x - 5.0, height - 1.0, vcc_x + 5.0, height)
feeds = [(unit.path, unit.feed, unit.centre) for unit in rl1_units]
feeds.append(("xq3 collector from vcc", plate3, q3.centre))
for path, f, x in feeds:
    stack(f[0], f[1], f[2], band_y - 0.1, "TM1", "TM2")
    for m in ("TM1", "TM2"):
        rect(m, f[0], band_y - 0.2, f[2], band_y + 1.0)
    wire(path, ["TM1", "TM2"], band_y - f[3], f[2] - f[0])
    low, high = min(x, vcc_x), max(x, vcc_x)
    alone = max(0.0, min(high, riser_gap[1]) - max(low, riser_gap[0]))
    wire(path, ["TM1", "TM2"], high - low - alone, band_h)
    wire(path, ["TM2"], alone, band_h)

# Write the layout and report the paths
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
bbox = top.bbox()
print("wrote %s, %.1f x %.1f um" % (OUT, bbox.width() / 1000, bbox.height() / 1000))
print("path resistance, typical metal and cuts (sg13g2_typ.itf):")
for name in sorted(PATHS):
    print("  %-28s %6.3f ohm" % (name, sum(PATHS[name])))
