# bablna core layout

import json
import os

import pya

# Device sizes in um. A resistor with `units` is that many equal units in
# parallel, side by side, and one with `segments` is a chain of units in
# series, so the schematic's l is segments x l. Each xrl1 unit is half of
# RL1: one sits above each Q1 half and the two are in parallel. xrr is the
# reference chain xrr1 to xrr18, each unit drawn as RL1 is. A transistor's
# w is that of one finger.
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
    # bias mirror
    "xmd": dict(w=5.0, l=4.0, fingers=8),
    "xms": dict(w=5.0, l=4.0, fingers=2),
    "xmb": dict(w=5.0, l=4.0, fingers=2),
    "xmsc": dict(w=10.0, l=0.5, fingers=2),
    "xmca": dict(w=4.0, l=0.5, fingers=1),
    "xmcb": dict(w=2.0, l=4.0, fingers=1),
    "xrcas": dict(w=1.0, l=21.43, segments=7),
    # bias, leg B
    "xmpd": dict(w=10.0, l=2.0, fingers=2),
    "xmpo": dict(w=10.0, l=2.0, fingers=6),
    "xqb": dict(nx=1),
    "xqb2": dict(nx=1),
    "xreb": dict(w=2.0, l=15.2, units=2),
    "xreb2": dict(w=2.0, l=15.2, units=2),
    "xrbb": dict(w=1.0, l=23.455, segments=40),
    "xrf2": dict(w=1.0, l=11.4),
    "xcbb": dict(w=8.2, l=8.2),
    # bias servo
    "xrr": dict(w=1.0, l=1.66, units=2, segments=18),
    "xris": dict(w=1.0, l=38.0),
    "xrir": dict(w=1.0, l=38.0),
    "xrx": dict(w=1.0, l=23.05, segments=20),
    "xqs": dict(nx=1, count=4),
    "xqr": dict(nx=1, count=4),
    "xrtail": dict(w=1.0, l=25.0, segments=2),
    "xmps": dict(w=10.0, l=0.5, fingers=2),
    "xmpr": dict(w=10.0, l=0.5, fingers=2),
    "xmos": dict(w=10.0, l=0.5, fingers=2),
    "xmor": dict(w=10.0, l=0.5, fingers=2),
    "xrlift": dict(w=1.0, l=19.165, segments=6),
    "xmnd": dict(w=5.0, l=2.0, fingers=2),
    "xmno": dict(w=5.0, l=2.0, fingers=2),
    "xrf1": dict(w=1.0, l=4.09),
    "xqk": dict(nx=1),
    "xqkr": dict(nx=1),
    "xrkt": dict(w=1.0, l=25.0, segments=2),
    "xrk": dict(w=1.0, l=23.75, segments=8),
    "xmk": dict(w=10.0, l=0.5, fingers=4),
}

OUT = "build/gds/lna_core.gds"
DEVICES_OUT = "build/gds/lna_core_devices.json"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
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

# Outline of every device by its SIZES name, for the layout picture
DEVICES = {}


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


def hline(layer, x1, x2, y, width=0.4):
    rect(layer, x1, y, x2, y + width)
    return (min(x1, x2), y, max(x1, x2), y + width)


def vline(layer, x, y1, y2, width=0.4):
    rect(layer, x - width / 2, y1, x + width / 2, y2)
    return (x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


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


def place(cell, x, y, device=None):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(dbu(x), dbu(y))))
    if device:
        DEVICES.setdefault(device, []).append(um_box(cell.bbox(), x, y))


class Npn:
    def __init__(self, name, x, y, device=None):
        cell = pcell("npn13G2", {"Nx": SIZES[device or name]["nx"]})
        place(cell, x, y, device or name)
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

    def base_tap(self, upper):
        # Take the base out on the left to a pad of one cut, for a node
        # that must stay light
        b, e = self.base, self.emitter
        pad = (e[0] - 1.0, b[1] - 0.3, e[0] - 0.5, b[3])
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


def npn_left(name, left, y, device=None):
    cell = pcell("npn13G2", {"Nx": SIZES[device or name]["nx"]})
    return Npn(name, left - cell.bbox().left / 1000, y, device)


def npn_centred(name, centre, y, device=None):
    bbox = pcell("npn13G2", {"Nx": SIZES[device or name]["nx"]}).bbox()
    return Npn(name, centre - (bbox.left + bbox.right) / 2000, y, device)


class Res:
    # One rppd unit, its body's lower left corner at (x, y)
    def __init__(self, w, l, x, y, device=None):
        cell = pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"})
        place(cell, x, y, device)
        ends = pins(cell, "M1")
        self.bottom = um_box(ends[0], x, y)
        self.top = um_box(ends[1], x, y)
        self.box = um_box(cell.bbox(), x, y)
        self.x, self.w = x, w
        self.centre = x + w / 2


def resistor(name, x, y):
    return Res(SIZES[name]["w"], SIZES[name]["l"], x, y, name)


def bank(name, x, y, pitch):
    # Place the parallel units left to right and join their ends on Metal1
    size = SIZES[name]
    units = [Res(size["w"], size["l"], x + k * pitch, y, name) for k in range(size["units"])]
    ends = []
    for side in ("bottom", "top"):
        first, last = getattr(units[0], side), getattr(units[-1], side)
        joint = (first[0], first[1], last[2], last[3])
        rect("M1", *joint)
        ends.append(joint)
    return units, ends[0], ends[1]


def chain(name, x, y, pitch, keep_out=None, ends="bottom"):
    # Place the units left to right, joined alternately at top and bottom,
    # and step over the keep-out span. The chain starts at the first unit's
    # end named by ends.
    size = SIZES[name]
    units = []
    for k in range(size["segments"]):
        if keep_out and x + size["w"] > keep_out[0] and x < keep_out[1]:
            x = keep_out[1]
        units.append(Res(size["w"], size["l"], x, y, name))
        x += pitch
    sides = ("top", "bottom") if ends == "bottom" else ("bottom", "top")
    for k in range(len(units) - 1):
        side = sides[k % 2]
        pin_a, pin_b = getattr(units[k], side), getattr(units[k + 1], side)
        rect("M1", pin_a[0], pin_a[1], pin_b[2], pin_b[3])
    last = sides[(len(units) - 1) % 2]
    return units, getattr(units[0], ends), getattr(units[-1], last)


def drop(pin, y_end, upper):
    # Extend a resistor end down to y_end on Metal1 and stack it
    box = (pin[0], y_end, pin[2], pin[3])
    rect("M1", *box)
    stack(*box, "M1", upper)
    return box


def raise_end(pin, upper, height=0.3):
    # Extend a resistor's upper end on Metal1 and stack it
    box = (pin[0], pin[1], pin[2], pin[3] + height)
    rect("M1", *box)
    stack(*box, "M1", upper)
    return box


class Cap:
    # One cmim, its MIM's lower left corner at (x, y)
    def __init__(self, name, x, y):
        size = SIZES[name]
        cell = pcell("cmim", {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u"})
        place(cell, x, y, name)
        self.bottom = um_box(layer_box(cell, "M5"), x, y)
        self.top = um_box(layer_box(cell, "TM1"), x, y)


def span(x1, x2, ys, layer):
    rect(layer, x1, ys[0], x2, ys[1])
    return (x1, ys[0], x2, ys[1])


def finger_pitch(kind, l, w):
    # Measure the strip pitch of a two-finger PCell
    sample = pcell(kind, {"w": f"{2 * w:g}u", "l": f"{l:g}u", "ng": 2})
    lefts = sorted({it.shape().box.left for it in sample.begin_shapes_rec(layer_index["M1"])})
    return (lefts[1] - lefts[0]) / 1000


class MosRow:
    # Fingers of one size in a row, each part its own PCell, abutted on shared
    # strips. A part is (device, fingers, strip nets, gate net, apart), the
    # strip nets left to right; a dummy has the supply for every net, and a
    # part with apart starts on its own diffusion. Gates of one net side by
    # side share a poly bar on the gate side, where the other nets' strips
    # come out on Metal2. Supply strips, dummy gates and well taps join a
    # Metal1 bar on the other side.
    BREAK = 0.4
    TAP_GAP = 0.6

    def __init__(self, kind, l, w, parts, x, y, gates_up, supply, reach=1.2, taps=True):
        self.w, self.y, self.up = w, y, gates_up
        self.pitch = finger_pitch(kind, l, w)
        self.strips, self.fingers = [], []
        position, right = x, None
        for device, count, nets, gate, apart in parts:
            if apart and right is not None:
                position = right + self.BREAK
                if kind == "pmos":
                    rect("pSD", right, y - 0.3, position, y + w + 0.3)
            cell = pcell(kind, {"w": f"{count * w:g}u", "l": f"{l:g}u", "ng": count})
            place(cell, position, y, device)
            for k in range(count + 1):
                centre = position + k * self.pitch + 0.15
                if self.strips and abs(self.strips[-1][0] - centre) < 0.01:
                    if self.strips[-1][1] != nets[k]:
                        raise RuntimeError("strip at %.2f is %s and %s" % (centre, self.strips[-1][1], nets[k]))
                    continue
                self.strips.append((centre, nets[k]))
            for k in range(count):
                left = position + k * self.pitch + 0.34
                self.fingers.append((left, left + l, gate))
            right = position + count * self.pitch + 0.3
            position += count * self.pitch
        self.right = right

        # Join each run of gates of one net under a poly bar
        self.bars = {}
        run = []
        for finger in self.fingers + [(None, None, None)]:
            if run and finger[2] != run[-1][2]:
                net = run[-1][2]
                if net != supply:
                    span(run[0][0], run[-1][1], self.gate_y(0.18, 0.63), "GatPoly")
                    bar = span(run[0][0], run[-1][1], self.gate_y(0.25, 0.63), "M1")
                    for left, end, _ in run:
                        span((left + end) / 2 - 0.08, (left + end) / 2 + 0.08, self.gate_y(0.36, 0.52), "Cont")
                    self.bars.setdefault(net, []).append(bar)
                else:
                    for left, end, _ in run:
                        span(left, end, self.supply_y(0.18, 0.69), "GatPoly")
                        span((left + end) / 2 - 0.08, (left + end) / 2 + 0.08, self.supply_y(0.46, 0.62), "Cont")
                run = []
            run.append(finger)

        # Take the supply strips to the supply bar, the others out on Metal2
        margin = 1.0 + self.TAP_GAP if taps else 0.0
        self.bar = span(x - margin, right + margin, self.supply_y(0.3, 0.8), "M1")
        self.outs = {}
        for centre, net in self.strips:
            if net == supply:
                span(centre - 0.08, centre + 0.08, self.supply_y(0.0, 0.3), "M1")
                continue
            rect("M1", centre - 0.16, y, centre + 0.16, y + w)
            cuts("M1", centre - 0.16, y + 0.2, centre + 0.16, y + w - 0.2)
            out = span(centre - 0.16, centre + 0.16, self.gate_y(-w + 0.1, reach), "M2")
            self.outs.setdefault(net, []).append(out)
            for bar in self.bars.get(net, []):
                if bar[0] < centre - 0.16 and centre + 0.16 < bar[2]:
                    low, high = self.gate_y(0.27, 0.61)
                    cuts("M1", centre - 0.16, low, centre + 0.16, high)

        # Tie the well or substrate at both ends
        tap = "ntap1" if kind == "pmos" else "ptap1"
        self.taps = []
        for left in (x - 1.0 - self.TAP_GAP, right + self.TAP_GAP) if taps else ():
            cell = pcell(tap, {"w": "1u", "l": f"{w:g}u"})
            place(cell, left, y)
            rect("M1", left + 0.08, y + 0.17, left + 0.92, y + w - 0.17)
            span(left + 0.08, left + 0.92, self.supply_y(-0.17, 0.5), "M1")
            self.taps.append((left, y, left + 1.0, y + w))
        if kind == "pmos":
            rect("NWell", x - 0.24 - margin, y - 0.31, right + margin + 0.24, y + w + 0.31)
        self.box = (x - margin, min(self.gate_y(0, 0.63)[0], self.bar[1]),
                    right + margin, max(self.gate_y(0, 0.63)[1], self.bar[3]))

    def gate_y(self, near, far):
        # Span from near to far beyond the diffusion on the gate side
        if self.up:
            return (self.y + self.w + near, self.y + self.w + far)
        return (self.y - far, self.y - near)

    def supply_y(self, near, far):
        if self.up:
            return (self.y - far, self.y - near)
        return (self.y + self.w + near, self.y + self.w + far)

    def out(self, net, index=0):
        return self.outs[net][index]

    def strip_x(self, net):
        return [centre for centre, name in self.strips if name == net]


# Place the Q1 halves under a row of 38 strip slots at one pitch: RL1's two
# units in slots 12 and 25, one over each Q1 centre, and R_ref's 36 strips in
# the others, so that RL1 and R_ref share a centroid and every strip has the
# same neighbours. xris and xrir follow in slots 38 and 39.
ROW_PITCH = 1.9
RL1_SLOTS = (12, 25)
slot_x = [0.5 + k * ROW_PITCH for k in range(40)]
y1 = BUS + 4.0
q1a = npn_centred("xq1a", slot_x[RL1_SLOTS[0]] + 0.5, y1)
q1b = npn_centred("xq1b", slot_x[RL1_SLOTS[1]] + 0.5, y1)

# Strap the emitters down into the ground bus
for q in (q1a, q1b):
    q.strap_down(BUS - 1.0)
for name, q in (("xq1a", q1a), ("xq1b", q1b)):
    wire(name + " emitter to vss", ["M2"], q.emitter[1] - BUS, q.emitter[2] - q.emitter[0])

# Tap each Q1 collector at its centre and bridge the taps on Metal3 to the
# stack beyond xrir. The taps stay small because every um2 on c1 costs gain.
for q in (q1a, q1b):
    c = q.collector
    q.tap = (q.centre - 1.5, c[1], q.centre + 1.5, c[1] + 1.2)
    rect("M1", *q.tap)
    stack(q.tap[0], c[1] + 0.35, q.tap[2], q.tap[3], "M1", "M3")
c1_stack = (slot_x[39] + 2.2, q1b.tap[1] - 0.3, slot_x[39] + 4.0, q1b.tap[3] + 1.3)
c1_bridge = (q1a.tap[0], q1a.tap[3] - 0.4, c1_stack[2], q1a.tap[3])
rect("M3", *c1_bridge)
stack(*c1_stack, "M3", "M5")

# Place CF beside the row, its bottom plate on c1, and CC2 against it, so the
# two bottom plates are one piece of Metal5
cf = Cap("xcf", c1_stack[2] + 0.5, BUS + 5.5)
cc2 = Cap("xcc2", cf.bottom[2] + 0.6, BUS + 3.0)

# Join b1 from the left edge along the bases to CF's top plate, which is
# reached from under CF
pad1a = q1a.base_pad("M3")
pad1b = q1b.base_pad("M3")
b1_y = (pad1a[1], pad1a[1] + 0.3)
b1_cf = (cf.top[0], BUS + 1.7, cf.top[0] + 2.5, BUS + 3.4)
rect("M3", 0.0, b1_y[0], b1_cf[2], b1_y[1])
stack(*b1_cf, "M3", "TM1")
rect("TM1", b1_cf[0], b1_cf[1], b1_cf[2], cf.top[1] + 1.0)
b1_edge = (0.0, b1_y[0], 2.4, b1_y[0] + 1.7)
stack(*b1_edge, "M3", "TM1")
label("TM1", "b1", 0.0, b1_edge[1], 1.0, b1_edge[3])

# Place RL1's units over the Q1 centres. Each top end rises on a Metal1 neck
# past R_ref's joints to a wide feed stacked to TopMetal1, which takes the
# TopMetal riser to the band.
row_y = q1a.box[3] + 1.0
rl1_units = []
feed_spans = ((-15.0, 16.0), (-6.5, 16.0))
for name, q, slot, span_x in (("xq1a", q1a, RL1_SLOTS[0], feed_spans[0]),
                              ("xq1b", q1b, RL1_SLOTS[1], feed_spans[1])):
    unit = Res(SIZES["xrl1"]["w"], SIZES["xrl1"]["l"], slot_x[slot], row_y, "xrl1")
    rect("M1", q.centre - 1.0, q.tap[3] - 0.1, q.centre + 1.0, unit.bottom[3])
    feed_y = unit.top[1] + 1.0
    rect("M1", unit.top[0], unit.top[1], unit.top[2], feed_y + 0.5)
    unit.feed = (q.centre + span_x[0], feed_y, q.centre + span_x[1], feed_y + 3.0)
    unit.riser = (q.centre - 6.0, feed_y, q.centre + 6.0, feed_y + 3.0)
    unit.path = "xrl1 (%s side) to vcc" % name
    wire(unit.path, ["M1"], feed_y - unit.top[3], unit.top[2] - unit.top[0])
    through(unit.path, stack(*unit.feed, "M1", "TM1"))
    rl1_units.append(unit)

# Place R_ref's strips in the other slots, two to a unit, the units in series
# from vcc at the left end to ref at the right. A joint across an RL1 slot is
# a Metal2 bridge over RL1's neck.
ref_strips = [Res(1.0, SIZES["xrr"]["l"], slot_x[k], row_y, "xrr")
              for k in range(38) if k not in RL1_SLOTS]
ref_units = [ref_strips[2 * k:2 * k + 2] for k in range(SIZES["xrr"]["segments"])]
ref_ends = []
for strips in ref_units:
    top_end = (strips[0].top[0], strips[0].top[1], strips[1].top[2], strips[0].top[1] + 0.4)
    bottom_end = (strips[0].bottom[0], strips[0].bottom[3] - 0.4, strips[1].bottom[2], strips[0].bottom[3])
    rect("M1", *top_end)
    rect("M1", *bottom_end)
    ref_ends.append({"top": top_end, "bottom": bottom_end})
for k in range(len(ref_units) - 1):
    side = "bottom" if k % 2 == 0 else "top"
    a, b = ref_ends[k][side], ref_ends[k + 1][side]
    if b[0] - a[2] < ROW_PITCH:
        rect("M1", a[0], a[1], b[2], a[3])
    else:
        rect("M2", a[0], a[1], b[2], a[3])
        cuts("M1", *a)
        cuts("M1", *b)

# Feed R_ref's first unit from RL1's first feed on Metal2
vcc_end = ref_ends[0]["top"]
rect("M1", vcc_end[0], vcc_end[1], vcc_end[2], rl1_units[0].feed[1] + 0.4)
rect("M2", vcc_end[0], rl1_units[0].feed[1], rl1_units[0].feed[0] + 1.0, rl1_units[0].feed[1] + 0.4)
cuts("M1", vcc_end[0], rl1_units[0].feed[1], vcc_end[2], rl1_units[0].feed[1] + 0.4)

# Raise the kick comparator's tap, between the 11th and 12th units, on
# Metal2 over the row and on Metal4 above it
tap_end = ref_ends[10]["bottom"]
tap_x = (tap_end[0] + 0.1, tap_end[0] + 0.9)
cuts("M1", tap_x[0], tap_end[1], tap_x[1], tap_end[3])
ref_tap_stack = (tap_x[0], rl1_units[0].feed[1], tap_x[1], rl1_units[0].feed[1] + 1.4)
rect("M2", tap_x[0], tap_end[1], tap_x[1], ref_tap_stack[3])
stack(*ref_tap_stack, "M2", "M4")

# Place xris and xrir side by side in the next slots, their bottom ends just
# above the c1 bridge: xris's on c1 through a short stack, xrir's on ref
xris = Res(1.0, SIZES["xris"]["l"], slot_x[38], c1_bridge[3] + 0.43, "xris")
xrir = Res(1.0, SIZES["xrir"]["l"], slot_x[39], c1_bridge[3] + 0.43, "xrir")
pin = xris.bottom
rect("M1", pin[0], c1_bridge[1], pin[2], pin[3])
stack(pin[0], c1_bridge[1], pin[2], c1_bridge[3], "M1", "M3")

# Join ref: R_ref's last unit, xrir's bottom end and a Metal2 riser beside
# xrir that takes it on to the mirror
ref_x = (slot_x[39] + 1.3, slot_x[39] + 1.7)
ref_end = ref_ends[-1]["top"]
cuts("M1", *ref_end)
rect("M2", ref_end[0], ref_end[1], ref_x[1], ref_end[3])
pin = xrir.bottom
rect("M1", pin[0], pin[1], pin[2], pin[1] + 0.5)
rect("M2", pin[0], pin[1], ref_x[1], pin[1] + 0.5)
cuts("M1", pin[0], pin[1], pin[2], pin[1] + 0.5)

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

# Place leg B above the bridge, on both sides of c2's riser: xrbb's units
nbb_y = (nb_y[1] + 0.5, nb_y[1] + 1.0)
leg_b_y = nbb_y[1] + 1.6
pitch_bb = SIZES["xrbb"]["w"] + 1.2
rbb_units, nbb_pin, nb_pin = chain("xrbb", x2 - 1.0, leg_b_y, pitch_bb,
                                   (riser_x[0] - 1.0, riser_x[1] + 1.0))

# Run the nb line on to xrbb's end and to the riser from the pmos pair
# beyond it
nb_riser_x = rbb_units[-1].box[2] + 1.4
rect("M3", rf2_top[0], nb_y[0], nb_riser_x + 0.2, nb_y[1])
drop(nb_pin, nb_y[0], "M3")

# Run nbb up beside xqb and along under the row to xrbb's first unit
rect("M2", qb_base[0], qb_base[1], qb_base[0] + 0.8, nbb_y[1])
rect("M2", nbb_pin[0], nbb_y[0], qb_base[0] + 0.8, nbb_y[1])
drop(nbb_pin, nbb_y[0], "M2")

# Place xcbb above CC3, right of the nb riser: nb on its top plate, nbb on
# its bottom plate through a Metal4 line from beside xqb
cbb = Cap("xcbb", nb_riser_x + 2.85, cc3.bottom[3] + 4.4)
cbb_y = (cbb.top[1] + cbb.top[3]) / 2
stack(nb_riser_x - 0.9, cbb_y - 0.9, nb_riser_x + 0.9, cbb_y + 0.9, "M3", "TM1")
rect("TM1", nb_riser_x - 0.9, cbb_y - 0.9, cbb.top[0] + 1.0, cbb_y + 0.9)
nbb_x = (cbb.bottom[0] + 0.6, cbb.bottom[0] + 2.6)
stack(qb_base[0], nbb_y[0], qb_base[0] + 0.8, nbb_y[1], "M2", "M4")
rect("M4", qb_base[0], nbb_y[0], nbb_x[1], nbb_y[1])
rect("M4", nbb_x[0], nbb_y[0], nbb_x[1], cbb.bottom[1])
stack(nbb_x[0], cbb.bottom[1] - 1.8, nbb_x[1], cbb.bottom[1] + 0.2, "M4", "M5")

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

# Stack Q3's collector to TopMetal1. It rises to its own pin c3 beside the
# supply band, so its RF current returns through the decoupling behind R_c3
plate3, counts3 = q3.collector_plate(rb3.top[3] - q3.collector[1], "TM1")
through("xq3 collector to c3", counts3)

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



# Keep the core's height, the supply band along its top edge
band_h = 14.0
height = 92.2
band_y = height - band_h


# Place the servo's pair in one row above RL1's feeds, sense and reference
# devices in the order s r r s s r r s, so both sides share the row's centre
pair_y = rl1_units[0].feed[3] + 5.4
pair = []
for k, side in enumerate("srrssrrs"):
    q = npn_centred("xq" + side, 10.5 + 7.5 * k, pair_y, "xq" + side)
    q.side = side
    pair.append(q)

# Run the sense line on Metal5 just under the bases, the refin line on
# Metal3 under it and the tail line on Metal2 at the bottom, the emitters
# strapped down across them. The sense node is kept short, narrow and high,
# because its capacitance with xris sets a pole of the servo that shows in
# the amplifier's stability at 200 to 400 MHz.
sense_line = hline("M5", pair[0].emitter[0] - 0.85, slot_x[38] - 0.2, pair_y - 2.3, 0.2)
refin_line = hline("M3", pair[0].emitter[0] - 1.0, pair[-1].emitter[0] - 0.5, pair_y - 3.3, 0.3)
tail_line = hline("M2", 0.4, pair[-1].emitter[2], pair_y - 4.4)
for q in pair:
    q.strap_down(tail_line[1])
    upper, line, width = ("M5", sense_line, 0.2) if q.side == "s" else ("M3", refin_line, 0.3)
    pad = q.base_tap(upper)
    middle = (pad[0] + pad[2]) / 2
    rect(upper, middle - width / 2, line[1], middle + width / 2, pad[1] + 0.1)

# Raise the collectors onto the ns line on Metal3 and the nr line on Metal4
ns_line = hline("M3", pair[0].collector[0], pair[-1].collector[2], pair_y + 4.4)
nr_line = hline("M4", pair[0].collector[0], pair[-1].collector[2], pair_y + 5.2)
for q in pair:
    upper, line = ("M3", ns_line) if q.side == "s" else ("M4", nr_line)
    plate, _ = q.collector_plate(1.3, upper)
    rect(upper, plate[0], plate[1], plate[2], line[3])

# Place the servo's resistors in one row above the pair, each chain ending on
# the side of the nets it joins: xrtail, xrlift, xrx, xrk and xrkt
row2_y = pair_y + 7.0
row2_x = [0.2 + k * ROW_PITCH for k in range(38)]
_, tail_pin, vss_pin = chain("xrtail", row2_x[0], row2_y, ROW_PITCH)
_, nm_pin, nlift_pin = chain("xrlift", row2_x[2], row2_y, ROW_PITCH, ends="top")
_, refin_pin, refx_pin = chain("xrx", row2_x[8], row2_y, ROW_PITCH)
_, rk_vcc_pin, kick_pin = chain("xrk", row2_x[28], row2_y, ROW_PITCH, ends="top")
rkt_units, rkt_vss_pin, ktail_pin = chain("xrkt", row2_x[36], row2_y, ROW_PITCH, ends="top")
row2_top = max(u.top[3] for u in rkt_units)

# Lay the servo's ground: a Metal5 riser from the bus beside Q1, and above
# the resistor row a Metal4 rail under the nmos devices
rail = (3.0, row2_top + 0.5, 113.0, row2_top + 1.9)
riser = (3.0, 0.0, 8.0, rail[3])
rect("M4", *rail)
rect("M5", *riser)
cuts("M4", riser[0], rail[1], riser[2], rail[3])

# Join tail to xrtail, and xrtail's other end to the riser
drop(tail_pin, tail_line[1], "M2")
rect("M2", tail_pin[0], tail_line[1], tail_line[0] + 0.6, tail_line[3])
vss_pad = drop(vss_pin, vss_pin[1] - 0.3, "M5")
rect("M5", vss_pad[0], vss_pad[1], riser[0] + 0.5, vss_pad[3])

# Feed refin from xrx's first unit on Metal5 down the gap between the
# first two devices, and on Metal3 under the sense line to the refin line
pad = drop(refin_pin, refin_pin[1] - 0.3, "M5")
gap = (pair[0].box[2] + pair[1].box[0]) / 2
rect("M5", gap - 0.2, pad[1], pad[2], pad[3])
rect("M5", gap - 0.2, pair_y - 0.2, gap + 0.2, pad[3])
stack(gap - 0.2, pair_y - 0.2, gap + 0.2, pair_y + 0.2, "M3", "M5")
rect("M3", gap - 0.15, refin_line[1], gap + 0.15, pair_y + 0.2)

# Take refx from xrx's last unit to xrir's top end, on Metal2 under the row
# and over xrir
refx_y = row2_y - 1.2
drop(refx_pin, refx_y, "M2")
refx_x = (slot_x[39] + 0.3, slot_x[39] + 0.7)
rect("M2", refx_pin[0], refx_y, refx_x[1], refx_y + 0.4)
rect("M2", refx_x[0], refx_y, refx_x[1], xrir.top[3] + 0.3)
refx_end = (xrir.top[0], xrir.top[1], xrir.top[2], xrir.top[3] + 0.3)
rect("M1", *refx_end)
rect("M2", *refx_end)
cuts("M1", *refx_end)

# Bring sense from xris's top end down to the sense line on Metal5
sense_pad = (xris.top[0], xris.top[1], xris.top[0] + 0.5, xris.top[3] + 0.3)
stack(*sense_pad, "M1", "M5")
rect("M5", sense_line[2] - 0.2, sense_pad[1], sense_pad[2], sense_pad[3])
rect("M5", sense_line[2] - 0.2, sense_line[1], sense_line[2], sense_pad[3])

# Feed xrk from RL1's second feed column through a stack to TopMetal1
rk_vcc = (rk_vcc_pin[0] - 0.5, rk_vcc_pin[1], rk_vcc_pin[2] + 0.6, rk_vcc_pin[1] + 1.7)
rect("M1", *rk_vcc)
stack(*rk_vcc, "M1", "TM1")

# Ground xrkt's first unit on the rail
drop_box = (rkt_vss_pin[0], rkt_vss_pin[1], rkt_vss_pin[2], rail[1] + 0.6)
rect("M1", *drop_box)
stack(*drop_box, "M1", "M4")

# Place the nmos devices on the rail: the servo's mirror, xmnd and xmno,
# then the bias mirror's row, xmd split round xms and xmb. Dummies close
# both rows, every finger of a row has one size, and the sources join a
# Metal1 bar that drops onto the rail at each end.
nmos_y = rail[3] + 1.1
dummy_n = (None, 1, ["vss", "vss"], "vss", False)
servo_n = MosRow("nmos", SIZES["xmnd"]["l"], SIZES["xmnd"]["w"], [
    dummy_n,
    ("xmnd", 2, ["vss", "nm", "vss"], "nm", False),
    ("xmno", 2, ["vss", "servo_out", "vss"], "nm", False),
    dummy_n], 4.2, nmos_y, True, "vss")
mirror_x = servo_n.box[2] + 0.4 + 1.6
md_half = ("xmd", 4, ["vss", "iref", "vss", "iref", "vss"], "iref", False)
mirror_n = MosRow("nmos", SIZES["xmd"]["l"], SIZES["xmd"]["w"], [
    dummy_n, md_half,
    ("xms", 2, ["vss", "share", "vss"], "iref", False),
    ("xmb", 2, ["vss", "pfeed", "vss"], "iref", False),
    md_half, dummy_n], mirror_x, nmos_y, True, "vss")
for row in (servo_n, mirror_n):
    for tap in row.taps:
        box = (tap[0], rail[1], tap[2], row.bar[3])
        rect("M1", *box)
        stack(*box, "M1", "M4")

# Tie the substrate under the middle of the mirror row, whose diffusion runs
# 62 um between its end taps: the kit's latch-up rule LU.b keeps every part
# of N+ Activ within 20 um of a tie. The 12 um tie sits between the row's
# supply bar and the rail, and its Metal1 joins the bar.
mid_tie_w = 12.0
mid_tie_x = (mirror_n.box[0] + mirror_n.box[2] - mid_tie_w) / 2
mid_tie_y = mirror_n.bar[1] - 0.9
place(pcell("ptap1", {"w": f"{mid_tie_w:g}u", "l": "0.7u"}), mid_tie_x, mid_tie_y)
rect("M1", mid_tie_x + 0.08, mid_tie_y + 0.08, mid_tie_x + mid_tie_w - 0.08, mirror_n.bar[1] + 0.1)

# Place the pmos devices under the supply band: the servo's diodes and
# outputs with xmk, and the bias mirror's pair, xmpo split round xmpd with
# xmpd's drain over xmb's. Each row's supply bar reaches the band through
# stacks at its well taps.
pmos_y = height - 0.3 - 10.8
dummy_p = (None, 1, ["vcc", "vcc"], "vcc", False)
servo_p = MosRow("pmos", SIZES["xmps"]["l"], SIZES["xmps"]["w"], [
    dummy_p,
    ("xmos", 2, ["vcc", "servo_out", "vcc"], "ns", False),
    ("xmps", 2, ["vcc", "ns", "vcc"], "ns", False),
    ("xmpr", 2, ["vcc", "nr", "vcc"], "nr", False),
    ("xmor", 2, ["vcc", "nlift", "vcc"], "nr", False),
    dummy_p,
    ("xmk", 4, ["vcc", "servo_out", "vcc", "servo_out", "vcc"], "kick", False),
    dummy_p], 4.2, pmos_y, False, "vcc")
pitch = finger_pitch("pmos", SIZES["xmpd"]["l"], SIZES["xmpd"]["w"])
pair_p_x = mirror_n.strip_x("pfeed")[0] - 0.15 - 5 * pitch - 0.3 - MosRow.BREAK
mirror_p = MosRow("pmos", SIZES["xmpd"]["l"], SIZES["xmpd"]["w"], [
    (None, 1, ["vcc", "vcc"], "vcc", False),
    ("xmpo", 3, ["nb", "vcc", "nb", "vcc"], "pfeed", True),
    ("xmpd", 2, ["vcc", "pfeed", "vcc"], "pfeed", False),
    ("xmpo", 3, ["vcc", "nb", "vcc", "nb"], "pfeed", False),
    (None, 1, ["vcc", "vcc"], "vcc", True)], pair_p_x, pmos_y, False, "vcc")
for row in (servo_p, mirror_p):
    for tap in row.taps:
        box = (tap[0] - 0.35, tap[1] + 0.5, tap[2] + 0.35, tap[3] - 0.5)
        rect("M1", *box)
        stack(*box, "M1", "TM1")

# Place R_f1 at the left edge between the rows, bias1 at its upper end
rf1 = Res(SIZES["xrf1"]["w"], SIZES["xrf1"]["l"], 0.7, nmos_y + 0.5, "xrf1")
bias1_pad = raise_end(rf1.top, "M3", 0.5)
rect("M3", 0.0, bias1_pad[1], bias1_pad[2], bias1_pad[3])
label("M3", "bias1", 0.0, bias1_pad[1], 1.0, bias1_pad[3])

# Join servo_out on a Metal4 line between the rows: R_f1's lower end, xmos,
# xmk and xmno, whose drain meets xmk's first on Metal2
out_y = nmos_y + 7.9
out_line = hline("M4", rf1.top[0], servo_p.out("servo_out", 2)[2], out_y)
pin = drop(rf1.bottom, rf1.bottom[1] - 0.3, "M4")
rect("M4", pin[0], pin[1], pin[2], out_line[3])
for index in (0, 2):
    out = servo_p.out("servo_out", index)
    rect("M2", out[0], out_y, out[2], out[3])
    stack(out[0], out_y - 0.1, out[2], out_y + 0.5, "M2", "M4")
first, second, low = servo_p.out("servo_out", 1), servo_p.out("servo_out", 2), servo_n.out("servo_out")
rect("M2", min(first[0], low[0]), low[3], max(first[2], low[2]), first[1] + 0.01)
rect("M2", first[0], first[1], second[2], first[1] + 0.4)

# Join nm: xrlift's first end, up on Metal3 to the mirror's gate bar
bar = servo_n.bars["nm"][0]
rect("M1", nm_pin[0] + 0.3, bar[1], bar[0], bar[3])
stack(nm_pin[0] + 0.3, bar[1], nm_pin[0] + 1.0, bar[3], "M1", "M3")
raise_end(nm_pin, "M3")
rect("M3", nm_pin[0] + 0.3, nm_pin[1], nm_pin[0] + 0.7, bar[3])

# Bring ns and nr up on Metal3 from the pair's lines to the pmos diodes
for net, line in (("ns", ns_line), ("nr", nr_line)):
    out = servo_p.out(net)
    rect("M3", out[0], line[1], out[2], out[1] + 0.4)
    stack(out[0], out[1], out[2], out[1] + 0.4, "M2", "M3")
    if net == "ns":
        rect("M3", out[0], line[1], line[0], line[3])
    else:
        stack(out[0], line[1], out[2], line[3], "M3", "M4")

# Join nlift: xrlift's second end to xmor's drain
out = servo_p.out("nlift")
nlift_y = out[1] - 0.6
raise_end(nlift_pin, "M3")
middle = (nlift_pin[0] + nlift_pin[2]) / 2 + 0.3
rect("M3", middle - 0.2, nlift_pin[1], middle + 0.2, nlift_y + 0.4)
rect("M3", out[0], nlift_y, middle + 0.2, nlift_y + 0.4)
rect("M2", out[0], nlift_y, out[2], out[1])
stack(out[0], nlift_y, out[2], nlift_y + 0.4, "M2", "M3")

# Place the kick comparator's pair beside xrir's upper end, the emitters on a
# ktail line under them
kick_y = ref_tap_stack[3] + 32.5
qk = npn_centred("xqk", slot_x[39] + 6.25, kick_y)
qkr = npn_centred("xqkr", slot_x[39] + 13.75, kick_y)
ktail_line = hline("M2", ref_x[1] + 0.5, qkr.emitter[2], kick_y - 3.3)
for q in (qk, qkr):
    q.strap_down(ktail_line[1])

# Take ktail up beside xrir and along over the row to xrkt
ktail_x = (ref_x[1] + 0.5, ref_x[1] + 0.9)
ktail_y = ktail_pin[3] + 0.1
rect("M2", ktail_x[0], ktail_line[1], ktail_x[1], ktail_y + 0.4)
rect("M1", ktail_pin[0], ktail_pin[1], ktail_pin[2], ktail_y + 0.4)
cuts("M1", ktail_pin[0], ktail_y, ktail_pin[2], ktail_y + 0.4)
rect("M2", ktail_pin[0], ktail_y, ktail_x[1], ktail_y + 0.4)

# Feed xqk's base from xris's top end on Metal3
pad = qk.base_tap("M3")
rect("M3", sense_pad[0], sense_pad[1], pad[2], sense_pad[1] + 0.3)
rect("M3", pad[2] - 0.3, sense_pad[1], pad[2], pad[3])

# Feed xqkr's base from the R_ref tap: on Metal4 past the pair's lines, on
# Metal5 through the pair and on Metal4 across to the comparator
pad = qkr.base_tap("M4")
ref_tap_y = pair_y + 16.2
turn = pair_y - 1.4
rect("M4", tap_x[0], ref_tap_stack[1], tap_x[1], turn + 0.2)
stack(tap_x[0], turn - 0.2, tap_x[1], turn + 0.2, "M4", "M5")
rect("M5", tap_x[0], turn - 0.2, tap_x[1], ref_tap_y + 0.8)
stack(tap_x[0], ref_tap_y, tap_x[1], ref_tap_y + 0.8, "M4", "M5")
rect("M4", tap_x[0], ref_tap_y, pad[2], ref_tap_y + 0.8)
rect("M4", pad[0], ref_tap_y, pad[2], pad[3])

# Join kick: xqk's collector, xrk's end and xmk's gate bar
plate, _ = qk.collector_plate(1.3, "M3")
kick_x = (qk.centre - 0.2, qk.centre + 0.2)
raise_end(kick_pin, "M3")
rect("M3", kick_pin[0], kick_pin[1], kick_x[1], kick_pin[1] + 0.4)
kick_y2 = servo_n.box[3] + 0.8
rect("M3", kick_x[0], plate[3], kick_x[1], kick_y2 + 0.4)
bar = servo_p.bars["kick"][0]
kick_end = (bar[2] + 0.1, bar[2] + 0.7)
rect("M3", kick_end[0], kick_y2, kick_x[1], kick_y2 + 0.4)
rect("M3", kick_end[0], kick_y2, kick_end[1], bar[3])
rect("M1", bar[2] - 0.1, bar[1], kick_end[1], bar[3])
stack(kick_end[0], bar[1], kick_end[1], bar[3], "M1", "M3")

# Take iref from the left edge on Metal5 over the rail to the mirror's gate bar
iref_y = rail[3] + 0.3
tap = mirror_n.taps[0]
bar = mirror_n.bars["iref"][0]
rect("M1", tap[0], bar[1], bar[0], bar[3])
stack(tap[0], bar[1], tap[2], bar[3] + 0.2, "M1", "M5")
rect("M5", 0.0, iref_y, tap[2], iref_y + 0.4)
rect("M5", tap[0], iref_y, tap[2], bar[3] + 0.2)
label("M5", "iref", 0.0, iref_y, 1.0, iref_y + 0.4)

# Feed the pmos pair's gates from xmb's drain
out = mirror_n.out("pfeed")
bar = mirror_p.bars["pfeed"][0]
rect("M2", out[0], out[1], out[2], bar[3])
cuts("M1", out[0], bar[1], out[2], bar[3])

# Join nb: xmpo's drains on a Metal5 line that runs over xrbb to the riser
# beyond it, down to the leg-B cells
nb_line_y = pmos_y - 1.9
outs = mirror_p.outs["nb"]
for out in outs:
    rect("M2", out[0], nb_line_y, out[2], out[3])
    stack(out[0], nb_line_y - 0.1, out[2], nb_line_y + 0.5, "M2", "M5")
rect("M5", outs[0][0], nb_line_y, nb_riser_x + 0.2, nb_line_y + 0.4)
stack(nb_riser_x - 0.2, nb_line_y, nb_riser_x + 0.2, nb_line_y + 0.4, "M3", "M5")
rect("M3", nb_riser_x - 0.2, nb_y[0], nb_riser_x + 0.2, nb_line_y + 0.4)

# Place the cascode over CC2: xmsc, its gate's diode stack xmca and xmcb,
# and xrcas from the supply beside them
cas_y = cc2.top[3] + 2.2
msc = MosRow("nmos", SIZES["xmsc"]["l"], SIZES["xmsc"]["w"], [
    ("xmsc", 2, ["share", "ref", "share"], "cascode", False)],
    qkr.box[2] + 1.6, cas_y, False, "share", reach=1.0, taps=False)
mca = MosRow("nmos", SIZES["xmca"]["l"], SIZES["xmca"]["w"], [
    ("xmca", 1, ["cascode", "stack"], "cascode", False)],
    msc.right + 2.0, cas_y, False, "stack", reach=0.6, taps=False)
mcb = MosRow("nmos", SIZES["xmcb"]["l"], SIZES["xmcb"]["w"], [
    ("xmcb", 1, ["stack", "vss"], "stack", False)],
    mca.right + 3.4, cas_y, True, "vss", reach=0.6)
rcas_units, cascode_pin, rcas_vcc_pin = chain("xrcas", mcb.box[2] + 2.0, cas_y, ROW_PITCH)

# Join ref: the riser beside xrir runs on under the comparator to xmsc
out = msc.out("ref")
rect("M2", ref_x[0], xrir.bottom[1], ref_x[1], out[1] + 0.4)
rect("M2", ref_x[0], out[1], out[2], out[1] + 0.4)

# Join cascode: xmsc's and xmca's gate bars, xmca's drain and xrcas's lower end
bar_a, bar_b = msc.bars["cascode"][0], mca.bars["cascode"][0]
rect("M1", bar_a[0], bar_a[1], bar_b[2], bar_a[3])
drain = mca.strip_x("cascode")[0]
rect("M1", drain - 0.16, bar_b[1], drain + 0.16, cas_y + 0.2)
cascode_y = out[1] - 0.6
rect("M1", bar_b[2] - 0.5, cascode_y, bar_b[2], bar_b[3])
rect("M1", cascode_pin[0], cascode_y, cascode_pin[2], cascode_pin[3])
cuts("M1", bar_b[2] - 0.5, cascode_y, bar_b[2], cascode_y + 0.4)
cuts("M1", cascode_pin[0], cascode_y, cascode_pin[2], cascode_y + 0.4)
rect("M2", bar_b[2] - 0.5, cascode_y, cascode_pin[2], cascode_y + 0.4)

# Join stack: xmca's source bar, xmcb's drain and gate
bar = mcb.bars["stack"][0]
out = mcb.out("stack")
rect("M1", out[0], bar[1], bar[0], bar[3])
cuts("M1", out[0], bar[1], out[2], bar[3])
source = mca.bar
rect("M2", out[0], out[1], out[2], source[3])
rect("M2", source[0], source[1], out[2], source[3])
cuts("M1", source[0], source[1], source[2], source[3])

# Ground xmcb's source bar on the rail through its right tap
tap = mcb.taps[1]
rect("M1", tap[0] + 0.08, tap[3] - 0.3, tap[2] - 0.08, rail[3])
stack(tap[0], rail[1], tap[2], rail[3], "M1", "M4")

# Take share from xms's drain on Metal5 to xmsc's source bar
out = mirror_n.out("share")
share_stack = (out[0], out[3] - 0.5, out[2], out[3])
stack(*share_stack, "M2", "M5")
bar = msc.bar
share_x = (bar[0] + 0.3, bar[0] + 1.3)
rect("M5", out[0], share_stack[1], share_x[1], share_stack[3])
rect("M5", share_x[0], bar[1], share_x[1], share_stack[3])
stack(share_x[0], bar[1], share_x[1], bar[3], "M1", "M5")

# Supply xrcas and xqkr's collector through a stack into the band
vcc_stack = (rcas_vcc_pin[0] - 0.35, rcas_vcc_pin[1], rcas_vcc_pin[2] + 0.35, band_y + 0.5)
rect("M1", *vcc_stack)
stack(*vcc_stack, "M1", "TM1")
plate, _ = qkr.collector_plate(1.3, "M4")
rect("M4", plate[0], plate[3] - 0.4, vcc_stack[2], plate[3])
rect("M4", rcas_vcc_pin[0], plate[3] - 0.4, rcas_vcc_pin[2], vcc_stack[1] + 0.4)

# Name the servo's and the mirror's nets that the testbenches probe
net_name("M4", "servo_out", (out_line[0] + out_line[2]) / 2, (out_line[1] + out_line[3]) / 2)
net_name("M2", "ref", (ref_x[0] + ref_x[1]) / 2, (ref_end[1] + ref_end[3]) / 2)
net_name("M2", "tail", (tail_line[0] + tail_line[2]) / 2, (tail_line[1] + tail_line[3]) / 2)
net_name("M3", "ns", (ns_line[0] + ns_line[2]) / 2, (ns_line[1] + ns_line[3]) / 2)
net_name("M4", "nr", (nr_line[0] + nr_line[2]) / 2, (nr_line[1] + nr_line[3]) / 2)
net_name("M3", "kick", (kick_x[0] + kick_x[1]) / 2, kick_y2 + 0.2)
net_name("M2", "ktail", (ktail_line[0] + ktail_line[2]) / 2, (ktail_line[1] + ktail_line[3]) / 2)

# Lay the ground bus along the bottom edge, every metal from Metal2 up
stack(0.0, 0.0, e3_stack[2], BUS, "M2", "TM2")
vss_x = centre2
label("TM2", "vss", vss_x - 5.0, 0.0, vss_x + 5.0, 1.0)

# Tie the substrate to vss with taps under the bus
for x in (q1a.centre, q1b.centre, q2a.centre, centre2, q2b.centre, q3.centre):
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

# Lay the supply band along the top edge, leaving TopMetal1 to c2's riser.
# It stops 2.5 um short of Q3's collector plate, which rises past it to c3
band = (0.0, band_y, plate3[0] - 2.5, height)
rect("TM2", *band)
c2_riser = (riser_x[0], c2_bridge[1], riser_x[1], height)
rect("TM1", *c2_riser)
label("TM1", "c2", c2_riser[0], height - 1.0, c2_riser[2], height)
for left, right in ((band[0], c2_riser[0] - 1.7), (c2_riser[2] + 1.7, band[2])):
    stack(left, band_y, right, height, "TM1", "TM2")
for name in ("xq2a", "xq2b"):
    wire(name + " collector to c2", ["TM1"], height - c2_bridge[3], c2_riser[2] - c2_riser[0])

# Raise the RL1 and Q3 feeds to the band. Their TopVia2 arrays stop 0.1 um
# short of the band, so they keep TV2.b spacing to the band's own array. The
# RL1 feeds leave a gap in TopMetal1 over the servo's sense line, which must
# stay light.
riser_gap = (c2_riser[0] - 1.7, c2_riser[2] + 1.7)
vcc_x = riser_gap[0] - 6.0
label("TM2", "vcc", vcc_x - 5.0, height - 1.0, vcc_x + 5.0, height)
feeds = [(unit.path, unit.riser, unit.centre) for unit in rl1_units]
sense_gap = (sense_line[1] - 0.8, sense_line[3] + 0.8)
for path, f, x in feeds:
    if f[3] < sense_gap[0]:
        stack(f[0], f[1], f[2], sense_gap[0], "TM1", "TM2")
        stack(f[0], sense_gap[1], f[2], band_y - 0.1, "TM1", "TM2")
        rect("TM2", f[0], sense_gap[0], f[2], sense_gap[1])
    else:
        stack(f[0], f[1], f[2], band_y - 0.1, "TM1", "TM2")
    for m in ("TM1", "TM2"):
        rect(m, f[0], band_y - 0.2, f[2], band_y + 1.0)
    wire(path, ["TM1", "TM2"], band_y - f[3], f[2] - f[0])
    low, high = min(x, vcc_x), max(x, vcc_x)
    alone = max(0.0, min(high, riser_gap[1]) - max(low, riser_gap[0]))
    wire(path, ["TM1", "TM2"], high - low - alone, band_h)
    wire(path, ["TM2"], alone, band_h)

# Raise Q3's collector plate to the top edge as c3
stack(plate3[0], plate3[3] - 0.4, plate3[2], height, "TM1", "TM2")
label("TM2", "c3", plate3[0], height - 1.0, plate3[2], height)
wire("xq3 collector to c3", ["TM1", "TM2"], height - plate3[3], plate3[2] - plate3[0])

# Feed xrb3's top end from the band on Metal1, which carries only Q3's base current
rect("M1", rb3.top[0], rb3.top[1], rb3.top[2], band_y + 2.6)
stack(rb3.top[0], band_y + 0.6, rb3.top[2], band_y + 2.6, "M1", "TM1")

# Write the layout, the device outlines and the paths
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
with open(DEVICES_OUT, "w") as file:
    json.dump(DEVICES, file, indent=1)
bbox = top.bbox()
print("wrote %s, %.1f x %.1f um" % (OUT, bbox.width() / 1000, bbox.height() / 1000))
print("path resistance, typical metal and cuts (sg13g2_typ.itf):")
for name in sorted(PATHS):
    print("  %-28s %6.3f ohm" % (name, sum(PATHS[name])))
