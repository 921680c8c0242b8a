# bablna core layout

import os

import pya

# Device sizes in um. xrba and xrbb are chains of `segments` units of w x l
# joined in series, so the schematic's l is segments x l. Each xrl1 unit is
# half of RL1: one sits above each Q1 half and the two are in parallel.
SIZES = {
    # stage 1
    "xq1a": dict(nx=9),
    "xq1b": dict(nx=9),
    "xrl1": dict(w=1.0, l=1.66),
    "xcf": dict(w=8.0, l=8.0),
    # stage 2
    "xcc2": dict(w=36.0, l=36.0),
    "xq2a": dict(nx=6),
    "xq2b": dict(nx=6),
    "xre2a": dict(w=46.0, l=1.0),
    "xre2b": dict(w=46.0, l=1.0),
    # follower
    "xq3": dict(nx=10),
    "xrpd": dict(w=6.0, l=2.45),
    "xcouta": dict(w=57.0, l=57.0),
    "xcoutb": dict(w=57.0, l=57.0),
    # bias, leg A
    "xqa": dict(nx=1),
    "xrs": dict(w=1.0, l=10.43),
    "xrba": dict(w=1.0, l=24.455, segments=4),
    "xrf1": dict(w=1.0, l=5.18),
    # bias, leg B
    "xqb": dict(nx=1),
    "xrc": dict(w=1.0, l=0.9),
    "xrbb": dict(w=1.0, l=25.98, segments=20),
    "xreb": dict(w=1.0, l=0.77),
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


def chain(name, x, y, pitch):
    # Place the units left to right, joined alternately at top and bottom
    size = SIZES[name]
    units = [Res(size["w"], size["l"], x + k * pitch, y) for k in range(size["segments"])]
    for k in range(len(units) - 1):
        a, b = units[k], units[k + 1]
        pin_a, pin_b = (a.top, b.top) if k % 2 == 0 else (a.bottom, b.bottom)
        rect("M1", pin_a[0], pin_a[1], pin_b[2], pin_b[3])
    end = units[-1].bottom if len(units) % 2 == 0 else units[-1].top
    return units, units[0].bottom, end


def drop_top_end(unit, y_end):
    # Bring an odd chain's top end down beside its last unit on Metal2
    t = unit.top
    pad = (t[0], t[1], t[2], t[3] + 0.6)
    rect("M1", *pad)
    cuts("M1", *pad)
    rect("M2", t[0], t[1], unit.box[2] + 0.5, pad[3])
    rect("M2", unit.box[2] - 0.1, y_end, unit.box[2] + 0.5, pad[3])


class Cap:
    # One cmim, its MIM's lower left corner at (x, y)
    def __init__(self, name, x, y):
        size = SIZES[name]
        cell = pcell("cmim", {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u"})
        place(cell, x, y)
        self.bottom = um_box(layer_box(cell, "M5"), x, y)
        self.top = um_box(layer_box(cell, "TM1"), x, y)


# Place CF and the Q1 halves on both sides of xqa
cf = Cap("xcf", 3.6, BUS + 2.6)
y1 = BUS + 4.0
q1a = npn_left("xq1a", cf.bottom[2] + GAP, y1)
qa = npn_left("xqa", q1a.box[2] + GAP, y1)
q1b = npn_left("xq1b", qa.box[2] + GAP, y1)

# Strap the emitters down into the ground bus
for q in (q1a, qa, q1b):
    q.strap_down(BUS - 1.0)
for name, q in (("xq1a", q1a), ("xq1b", q1b)):
    wire(name + " emitter to gnd", ["M2"], q.emitter[1] - BUS, q.emitter[2] - q.emitter[0])

# Join b1 from the left edge to CF and both bases
pad1a = q1a.base_pad("M3")
qa_base = qa.base_pad("M2")
pad1b = q1b.base_pad("M3")
b1_y = (pad1a[1], pad1a[1] + 0.3)
rect("M3", 0.0, b1_y[0], pad1b[2], b1_y[1])
b1_stack = (0.0, b1_y[0], 2.4, cf.top[1] + 1.9)
stack(*b1_stack, "M3", "TM1")
rect("TM1", 0.0, cf.top[1], cf.top[0] + 1.0, b1_stack[3])
label("TM1", "b1", 0.0, b1_stack[1], 1.0, b1_stack[3])

# Bridge the Q1 collectors over xqa and drop c1 into CF's bottom plate
plate1a, _ = q1a.collector_plate(1.2, "M3")
plate1b, _ = q1b.collector_plate(1.2, "M3")
plate_a, _ = qa.collector_plate(1.2, "M2")
c1_bridge = (cf.bottom[2] - 2.0, plate1a[3] - 0.6, q1b.box[2] + 2.8, plate1a[3])
rect("M3", *c1_bridge)
stack(cf.bottom[2] - 2.0, c1_bridge[1], cf.bottom[2] - 0.3, c1_bridge[3], "M3", "M5")

# Place an RL1 unit over each Q1 half and stack its top end to TopMetal1
rl1_y = q1a.box[3] + 1.0
rl1_units = []
for name, q in (("xq1a", q1a), ("xq1b", q1b)):
    unit = resistor("xrl1", q.centre - SIZES["xrl1"]["w"] / 2, rl1_y)
    rect("M1", q.centre - 1.0, plate1a[3] - 0.1, q.centre + 1.0, unit.bottom[3])
    unit.feed = (q.centre - 5.0, unit.top[1], q.centre + 5.0, unit.top[1] + 10.0)
    unit.path = "xrl1 (%s side) to vcc" % name
    through(unit.path, stack(*unit.feed, "M1", "TM1"))
    rl1_units.append(unit)

# Place leg A in one row centred on xqa: xrba's units, xrs, xrf1
leg_a_y = q1a.box[3] + 1.0
n_a = SIZES["xrba"]["segments"]
pitch_a = max(SIZES[n]["w"] for n in ("xrba", "xrs", "xrf1")) + 1.2
leg_a_x = qa.centre - ((n_a + 1) * pitch_a + SIZES["xrf1"]["w"]) / 2
rba_units, nab_pin, na_pin = chain("xrba", leg_a_x, leg_a_y, pitch_a)
rs = resistor("xrs", leg_a_x + n_a * pitch_a, leg_a_y)
rf1 = resistor("xrf1", leg_a_x + (n_a + 1) * pitch_a, leg_a_y)

# Join na: xqa's collector and the bottoms of xrba's end, xrs and xrf1
joint_a = leg_a_y - 1.0
if na_pin is rba_units[-1].top:
    drop_top_end(rba_units[-1], joint_a)
    na_left = rs.bottom[0]
else:
    na_left = na_pin[0]
na_right = rf1.bottom[2]
rect("M1", na_left, joint_a, na_right, rf1.bottom[3])
rect("M2", plate_a[0], plate_a[1], plate_a[2], rf1.bottom[3])
rect("M2", plate_a[0], joint_a, na_right, rf1.bottom[3])
cuts("M1", max(na_left, plate_a[0]), joint_a, na_right, rf1.bottom[3])

# Run nab up xqa's left margin to xrba's first unit
rect("M2", qa_base[0], qa_base[1], qa_base[0] + 0.8, nab_pin[3])
rect("M2", nab_pin[0], joint_a, qa_base[0] + 0.8, nab_pin[3])
rect("M1", nab_pin[0], joint_a, nab_pin[2], nab_pin[3])
cuts("M1", nab_pin[0], joint_a, nab_pin[2], nab_pin[3])

# Take bias1 from xrf1's top to the left edge, above the RL1 stacks
bias1_y = rl1_units[0].feed[3] + 0.5
pin = rf1.top
rect("M1", pin[0], pin[1], pin[2], pin[3] + 0.5)
cuts("M1", pin[0], pin[1], pin[2], pin[3] + 0.5)
rect("M2", pin[0], pin[1], pin[2], bias1_y + 0.5)
rect("M3", 0.0, bias1_y, pin[2], bias1_y + 0.5)
cuts("M2", pin[0], bias1_y, pin[2], bias1_y + 0.5)
label("M3", "bias1", 0.0, bias1_y, 1.0, bias1_y + 0.5)

# Carry c1 up to CC2's top plate
cc2 = Cap("xcc2", q1b.box[2] + 7.6, BUS + 1.4)
c1_stack = (q1b.box[2] + 1.0, c1_bridge[3] - 1.7, q1b.box[2] + 2.8, c1_bridge[3])
stack(*c1_stack, "M3", "TM1")
rect("TM1", c1_stack[0], c1_stack[1], cc2.top[0] + 1.0, c1_stack[3])

# Place stage 2: the RE2 halves with xreb between them, each transistor centred above its resistor
r2_y = BUS + 1.6
y2 = r2_y + SIZES["xre2a"]["l"] + 4.4
b2_x = cc2.bottom[2]
re2a = resistor("xre2a", b2_x + 4.5, r2_y)
reb = resistor("xreb", re2a.box[2] + 1.3, r2_y)
re2b = resistor("xre2b", reb.box[2] + 1.3, r2_y)
q2a = npn_centred("xq2a", re2a.centre, y2)
qb = npn_centred("xqb", reb.centre, y2)
q2b = npn_centred("xq2b", re2b.centre, y2)

# Spread each emitter over its resistor's top end and ground the bottom end
sheet_top = y2 - 2.36
for name, r, q in (("xq2a", re2a, q2a), ("xqb", reb, qb), ("xq2b", re2b, q2b)):
    t, b = r.top, r.bottom
    pad = (t[0], t[1], t[2], sheet_top)
    rect("M1", *pad)
    counts = {"V1": cuts("M1", *pad)}
    rect("M2", min(t[0], q.emitter[0]), t[1], max(t[2], q.emitter[2]), sheet_top)
    q.strap_down(sheet_top - 0.1)
    ground = (b[0], BUS - 4.0, b[2], b[3])
    rect("M1", *ground)
    rect("M2", b[0], BUS - 1.0, b[2], b[3])
    ground_counts = {"V1": cuts("M1", *ground)}
    if q is not qb:
        e = q.emitter
        path = "%s emitter to %s" % (name, "xre2a" if q is q2a else "xre2b")
        wire(path, ["M2"], e[1] - t[1], e[2] - e[0])
        through(path, counts)
        r.path = "%s to gnd" % ("xre2a" if q is q2a else "xre2b")
        through(r.path, ground_counts)
        wire(r.path, ["M2"], b[1] - BUS, b[2] - b[0])

# Drop b2 from CC2's bottom plate to the Q2 bases and xrf2
pad2a = q2a.base_pad("M3")
qb_base = qb.base_pad("M2")
pad2b = q2b.base_pad("M3")
b2_y = (pad2a[1], pad2a[1] + 0.3)
stack(b2_x - 0.5, b2_y[0], b2_x + 1.0, b2_y[0] + 1.0, "M3", "M5")
rect("M3", b2_x, b2_y[0], pad2b[2], b2_y[1])
rf2 = resistor("xrf2", (q2a.box[2] + qb.box[0] - SIZES["xrf2"]["w"]) / 2, b2_y[0] + 1.36)
pin = rf2.bottom
rf2_pad = (pin[0] - 0.3, b2_y[0], pin[2] + 0.3, pin[3])
rect("M1", *rf2_pad)
stack(*rf2_pad, "M1", "M3")

# Bridge the Q2 collectors on Metal3 to TopMetal1 over xqb
hc2 = 10.0
plate2a, counts2a = q2a.collector_plate(hc2, "TM1")
plate2b, counts2b = q2b.collector_plate(hc2, "TM1")
plate_b, _ = qb.collector_plate(hc2, "M2")
c2_bridge = (plate2a[0], plate2a[1], plate2b[2], plate2a[3])
for m in ("M3", "M4", "M5", "TM1"):
    rect(m, *c2_bridge)
for name, counts, q in (("xq2a", counts2a, q2a), ("xq2b", counts2b, q2b)):
    through(name + " collector to c2", counts)
    wire(name + " collector to c2", ["M3", "M4", "M5", "TM1"], abs(q.centre - qb.centre), hc2)

# Place leg B in a row that ends over xqb: xrbb's units, then xrc
nb_y = max(c2_bridge[3], rf2.top[3]) + 0.7
nbb_y = (nb_y + 0.8, nb_y + 1.3)
leg_b_y = nbb_y[1] + 1.6
rc_x = qb.centre + 0.6
pitch_b = max(SIZES[n]["w"] for n in ("xrbb", "xrc")) + 1.2
rbb_units, nbb_pin, nb_pin = chain(
    "xrbb", rc_x - SIZES["xrbb"]["segments"] * pitch_b, leg_b_y, pitch_b)
rc = resistor("xrc", rc_x, leg_b_y)

# Join nb: xqb's collector, xrc's bottom and xrbb's end
joint_b = leg_b_y - 1.0
ends = [rc.bottom]
if nb_pin is rbb_units[-1].top:
    drop_top_end(rbb_units[-1], joint_b)
else:
    ends.append(nb_pin)
rect("M2", plate_b[0], plate_b[1], plate_b[2], rc.bottom[3])
for pin in ends:
    rect("M1", pin[0], joint_b, pin[2], pin[3])
    cuts("M1", pin[0], joint_b, pin[2], pin[3])
    rect("M2", min(pin[0], plate_b[0]), joint_b, max(pin[2], plate_b[2]), pin[3])

# Join xrf2's top to nb on Metal3, so it crosses nbb's Metal2
pin = rf2.top
rf2_top = (pin[0] - 0.3, pin[1], pin[2] + 0.3, pin[3] + 0.17)
rect("M1", *rf2_top)
cuts("M1", *rf2_top)
rect("M2", rf2_top[0], rf2_top[1], rf2_top[2], nb_y + 0.5)
rect("M3", rf2_top[0], nb_y, plate_b[2], nb_y + 0.5)
cuts("M2", rf2_top[0], nb_y, rf2_top[2], nb_y + 0.5)
cuts("M2", plate_b[0], nb_y, plate_b[2], nb_y + 0.5)

# Run nbb up xqb's left margin and under the row to xrbb's first unit
rect("M2", qb_base[0], qb_base[1], qb_base[0] + 0.8, nbb_y[1])
rect("M2", nbb_pin[0], nbb_y[0], qb_base[0] + 0.8, nbb_y[1])
rect("M2", nbb_pin[0], nbb_y[0], nbb_pin[2], nbb_pin[3])
rect("M1", nbb_pin[0], joint_b, nbb_pin[2], nbb_pin[3])
cuts("M1", nbb_pin[0], joint_b, nbb_pin[2], nbb_pin[3])

# Place the follower with xrpd under Q3
r3 = SIZES["xrpd"]
y3 = r2_y + r3["l"] + 4.4
q3 = npn_left("xq3", max(re2b.box[2], q2b.box[2]) + 2.0, y3)
rpd = resistor("xrpd", q3.centre - r3["w"] / 2, r2_y)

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
through("xrpd to gnd", {"V1": cuts("M1", *rpd_ground)})
wire("xrpd to gnd", ["M2"], b[1] - BUS, rpd_ground[2] - rpd_ground[0])

# Feed Q3's base from c2 and stack its collector to TopMetal1
pad3 = q3.base_pad("M3")
rect("M3", c2_bridge[2] - 1.0, pad3[1], pad3[2], plate2a[1] + 1.4)
plate3, counts3 = q3.collector_plate(8.0, "TM1")
through("xq3 collector from vcc", counts3)

# Place the C_out halves side by side, their bottom plates merged into rf_out
couta = Cap("xcouta", e3_stack[2] + 2.0, 1.0)
coutb = Cap("xcoutb", couta.top[2] + 1.92, 1.0)
mid = (couta.top[1] + couta.top[3]) / 2
rect("TM1", e3_stack[0], e3_stack[1], couta.top[0] + 1.0, e3_stack[3])
rect("TM1", couta.top[2] - 1.0, mid - 10.0, coutb.top[0] + 1.0, mid + 10.0)
rect("M5", couta.bottom[2] - 0.1, couta.bottom[1], coutb.bottom[0] + 0.1, coutb.bottom[3])
label("M5", "rf_out", coutb.bottom[2] - 0.6, mid - 5.0, coutb.bottom[2], mid + 5.0)

# Take iref from xrs and xrc to the left edge, above both legs
iref_y = max(u.top[3] for u in rbb_units + rba_units) + 1.0
for pin in (rs.top, rc.top):
    rect("M1", pin[0], pin[1], pin[2], pin[3] + 0.5)
    cuts("M1", pin[0], pin[1], pin[2], pin[3] + 0.5)
    rect("M2", pin[0], pin[1], pin[2], iref_y + 0.5)
    cuts("M2", pin[0], iref_y, pin[2], iref_y + 0.5)
rect("M3", 0.0, iref_y, rc.top[2], iref_y + 0.5)
label("M3", "iref", 0.0, iref_y, 1.0, iref_y + 0.5)

# Lay the ground bus along the bottom edge, every metal from Metal2 up
stack(0.0, 0.0, e3_stack[2], BUS, "M2", "TM2")
gnd_x = qb.centre
label("TM2", "gnd", gnd_x - 5.0, 0.0, gnd_x + 5.0, 1.0)

# Tie the substrate to gnd with taps under the bus
for x in (q1a.centre, qa.centre, q1b.centre, q2a.centre, qb.centre, q2b.centre, q3.centre):
    place(pcell("ptap1", {"w": "8u", "l": "1u"}), x - 4.0, 6.0)
    cuts("M1", x - 3.84, 6.03, x + 3.84, 6.97)

# Sum the ground returns. The current is taken to climb every cut level
# under its own footprint and then to run in TopMetal1 and TopMetal2 only.
returns = [("xq1a emitter to gnd", q1a.emitter, q1a.centre),
           ("xq1b emitter to gnd", q1b.emitter, q1b.centre),
           (re2a.path, re2a.bottom, re2a.centre),
           (re2b.path, re2b.bottom, re2b.centre),
           ("xrpd to gnd", rpd_ground, rpd.centre)]
for path, footprint, x in returns:
    box = pya.Box(dbu(footprint[0]), 0, dbu(footprint[2]), dbu(BUS))
    counts = {}
    for lower in ("M2", "M3", "M4", "M5", "TM1"):
        name = CUTS[lower][0]
        counts[name] = sum(1 for c in top.shapes(layer_index[name]).each_overlapping(box)
                           if box.contains(c.bbox().center()))
    through(path, counts)
    wire(path, ["TM1", "TM2"], abs(x - gnd_x), BUS)

# Lay the supply band along the top edge, leaving TopMetal1 to c2's riser
band_h = 12.0
band_y = max(iref_y + 2.0, cc2.top[3] + 1.7)
height = band_y + band_h
band = (rl1_units[0].feed[0], band_y, plate3[2], height)
rect("TM2", *band)
c2_riser = (qb.centre - 7.0, c2_bridge[1], qb.centre + 7.0, height)
rect("TM1", *c2_riser)
label("TM1", "c2", c2_riser[0], height - 1.0, c2_riser[2], height)
for x1, x2 in ((band[0], c2_riser[0] - 1.7), (c2_riser[2] + 1.7, band[2])):
    stack(x1, band_y, x2, height, "TM1", "TM2")
for name in ("xq2a", "xq2b"):
    wire(name + " collector to c2", ["TM1"], height - c2_bridge[3], c2_riser[2] - c2_riser[0])

# Raise the RL1 and Q3 feeds to the band. Their TopVia2 arrays stop 0.1 um
# short of the band, so they keep TV2.b spacing to the band's own array.
vcc_x = (rl1_units[1].centre + q3.centre) / 2
label("TM2", "vcc", vcc_x - 5.0, height - 1.0, vcc_x + 5.0, height)
feeds = [(unit.path, unit.feed, unit.centre) for unit in rl1_units]
feeds.append(("xq3 collector from vcc", plate3, q3.centre))
for path, f, x in feeds:
    stack(f[0], f[1], f[2], band_y - 0.1, "TM1", "TM2")
    for m in ("TM1", "TM2"):
        rect(m, f[0], band_y - 0.2, f[2], band_y + 1.0)
    wire(path, ["TM1", "TM2"], band_y - f[3], f[2] - f[0])
    wire(path, ["TM1", "TM2"], abs(x - vcc_x), band_h)

# Write the layout and report the paths
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
bbox = top.bbox()
print("wrote %s, %.1f x %.1f um" % (OUT, bbox.width() / 1000, bbox.height() / 1000))
print("path resistance, typical metal and cuts (sg13g2_typ.itf):")
for name in sorted(PATHS):
    print("  %-28s %6.3f ohm" % (name, sum(PATHS[name])))
