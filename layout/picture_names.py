# bablna core layout picture, with block and pin names

import json
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

BLOCKS = "build/picture/lna_core_blocks.json"
PNG = "doc/img/lna_core_layout.png"
FONT_PX = 17
DPI = 100
SEARCH_STEPS = 20000

# Block name and group of each device
NAMES = {
    "xq1a": "Q1", "xq1b": "Q1", "xrl1": "RL1", "xcf": "CF",
    "xcc2": "CC2", "xq2a": "Q2", "xq2b": "Q2", "xre2a": "RE2", "xre2b": "RE2",
    "xcc3": "CC3", "xrb3": "R_b3", "xq3": "Q3", "xrpd": "R_pd", "xcouta": "C_out", "xcoutb": "C_out",
    "xmd": "nmos mirror", "xms": "nmos mirror", "xmb": "nmos mirror",
    "xmsc": "cascode", "xmca": "cascode", "xmcb": "cascode", "xrcas": "R_cas",
    "xmpd": "pmos pair", "xmpo": "pmos pair",
    "xqb": "xqb", "xqb2": "xqb2", "xreb": "R_EB", "xreb2": "R_EB", "xrbb": "R_bb", "xcbb": "C_bb", "xrf2": "R_f2",
    "xrr": "R_ref", "xris": "R_is", "xrir": "R_ir", "xrx": "R_x", "xqs": "npn pair", "xqr": "npn pair",
    "xrtail": "R_tail", "xmps": "servo pmos", "xmpr": "servo pmos", "xmos": "servo pmos", "xmor": "servo pmos",
    "xrlift": "R_lift", "xmnd": "servo nmos", "xmno": "servo nmos", "xrf1": "R_f1",
    "xqk": "kick", "xqkr": "kick", "xrkt": "R_kt", "xrk": "R_k", "xmk": "M_k",
}
MIRROR = {"xmd", "xms", "xmb", "xmsc", "xmca", "xmcb", "xrcas", "xmpd", "xmpo",
          "xqb", "xqb2", "xreb", "xreb2", "xrbb", "xcbb", "xrf2"}
SERVO = {"xrr", "xris", "xrir", "xrx", "xqs", "xqr", "xrtail", "xmps", "xmpr", "xmos", "xmor",
         "xrlift", "xmnd", "xmno", "xrf1", "xqk", "xqkr", "xrkt", "xrk", "xmk"}
COLOURS = {"signal path": "#1030a0", "bias mirror": "#a8107a", "bias servo": "#087a28", "pin": "#c81414"}

# Blocks of one name closer than this (um) are drawn as one
MERGE_GAP = 3.0


class Box:
    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    def grown(self, margin):
        return Box(self.left - margin, self.bottom - margin, self.right + margin, self.top + margin)

    def overlaps(self, other):
        return self.left < other.right and other.left < self.right and \
            self.bottom < other.top and other.bottom < self.top

    def inside(self, other):
        return other.left <= self.left and self.right <= other.right and \
            other.bottom <= self.bottom and self.top <= other.top


def group_of(device):
    return "bias mirror" if device in MIRROR else "bias servo" if device in SERVO else "signal path"


def merged(blocks):
    # Join the blocks of one name that touch or nearly touch, such as the
    # interleaved devices of the servo's pair
    blocks = list(blocks)
    joined = True
    while joined:
        joined = False
        for i in range(len(blocks)):
            for j in range(i + 1, len(blocks)):
                (name_a, group_a, a), (name_b, _, b) = blocks[i], blocks[j]
                if name_a == name_b and a.grown(MERGE_GAP / 2).overlaps(b.grown(MERGE_GAP / 2)):
                    blocks[i] = (name_a, group_a, Box(min(a.left, b.left), min(a.bottom, b.bottom),
                                                      max(a.right, b.right), max(a.top, b.top)))
                    del blocks[j]
                    joined = True
                    break
            if joined:
                break
    return blocks


# Read the blocks and pins that the render found
with open(BLOCKS) as file:
    found = json.load(file)
missing = sorted({block["device"] for block in found["blocks"]} - set(NAMES))
if missing:
    sys.exit("picture_names: no block name for " + " ".join(missing))
core = Box(*found["core"])
scale = found["scale"]
blocks = merged((NAMES[block["device"]], group_of(block["device"]), Box(*block["box"]))
                for block in found["blocks"])
pins = found["pins"]

# Size every name in um at the picture's scale
figure = plt.figure(dpi=DPI)
renderer = figure.canvas.get_renderer()
font = dict(fontsize=FONT_PX * 72 / DPI, fontweight="bold", family="DejaVu Sans")


def extent(text):
    label = figure.text(0, 0, text, **font)
    box = label.get_window_extent(renderer)
    label.remove()
    return box.width / scale, FONT_PX * 1.2 / scale


pad = 0.3 * FONT_PX / scale
obstacles = [box for _, _, box in blocks]
taken = []


def free(box):
    return box.inside(core) and not any(box.overlaps(other) for other in obstacles + taken)


def near(box, width, height):
    # List spots beside the block, nearest first, then one name height further out
    centre_x = (box.left + box.right) / 2
    centre_y = (box.bottom + box.top) / 2
    spots = []
    for step in (0, height + pad):
        for x in (centre_x - width / 2, box.left, box.right - width):
            spots.append(Box(x, box.top + pad + step, x + width, box.top + pad + step + height))
            spots.append(Box(x, box.bottom - pad - step - height, x + width, box.bottom - pad - step))
        for y in (centre_y - height / 2, box.top - height, box.bottom):
            spots.append(Box(box.right + pad + step, y, box.right + pad + step + width, y + height))
            spots.append(Box(box.left - pad - step - width, y, box.left - pad - step, y + height))
    return spots


def edge_point(box, towards):
    # Find the point of the box nearest to another box's centre
    x = min(max((towards.left + towards.right) / 2, box.left), box.right)
    y = min(max((towards.bottom + towards.top) / 2, box.bottom), box.top)
    return x, y


# Name each block inside it where the name fits, else beside it, else in a
# row outside the core with a leader
inside, beside, leaders = [], [], []
waiting = []
for name, group, box in blocks:
    width, height = extent(name)
    if width + 2 * pad < box.width and height + 2 * pad < box.height:
        centre_x, centre_y = (box.left + box.right) / 2, (box.bottom + box.top) / 2
        inside.append((name, group, Box(centre_x - width / 2, centre_y - height / 2,
                                        centre_x + width / 2, centre_y + height / 2)))
    else:
        waiting.append((name, group, box, width, height))


def assign(waiting, budget):
    # Search depth first for a free spot for every name, taking the name with
    # the fewest spots first and each name's nearest spot first
    if not waiting:
        return []
    choices = [[spot for spot in near(box, width, height) if free(spot.grown(pad / 2))]
               for _, _, box, width, height in waiting]
    index = min(range(len(waiting)), key=lambda k: len(choices[k]))
    rest = waiting[:index] + waiting[index + 1:]
    for spot in choices[index]:
        budget[0] -= 1
        if budget[0] < 0:
            return None
        taken.append(spot)
        placed = assign(rest, budget)
        if placed is not None:
            return [(waiting[index], spot)] + placed
        taken.pop()
    return None


# Give up on the name with the fewest spots until the rest fit
while waiting:
    result = assign(waiting, [SEARCH_STEPS])
    if result is not None:
        beside = [(name, group, box, spot) for (name, group, box, _, _), spot in result]
        break
    counts = [sum(free(spot.grown(pad / 2)) for spot in near(box, width, height))
              for _, _, box, width, height in waiting]
    leaders.append(waiting.pop(counts.index(min(counts))))

rows = {"top": [], "bottom": []}
row_height = FONT_PX * 1.6 / scale


def row_spot(side, x, width, height):
    # Find the lowest row where the name stays within a few widths of x
    for number in range(len(rows[side]) + 1):
        if number == len(rows[side]):
            rows[side].append([])
        left = x - width / 2
        moved = True
        while moved:
            moved = False
            for other in rows[side][number]:
                if left < other[1] + pad and left + width > other[0] - pad:
                    left, moved = other[1] + pad, True
        if left + width / 2 - x < 3 * width:
            rows[side][number].append((left, left + width))
            y = core.top + pad + number * row_height if side == "top" else \
                core.bottom - pad - height - number * row_height
            return Box(left, y, left + width, y + height)


# Take each pin's name out past its nearest edge
pin_names = []
for name, (x, y) in sorted(pins.items(), key=lambda item: item[1][0]):
    width, height = extent(name)
    edges = {"left": x - core.left, "right": core.right - x, "bottom": y - core.bottom, "top": core.top - y}
    side = min(edges, key=edges.get)
    if side == "left":
        spot = Box(core.left - 3 * pad - width, y - height / 2, core.left - 3 * pad, y + height / 2)
    elif side == "right":
        spot = Box(core.right + 3 * pad, y - height / 2, core.right + 3 * pad + width, y + height / 2)
    else:
        spot = row_spot(side, x, width, height)
    pin_names.append((name, (x, y), spot))

pointed = []
for name, group, box, width, height in sorted(leaders, key=lambda item: item[2].left):
    side = "top" if (box.bottom + box.top) / 2 > (core.bottom + core.top) / 2 else "bottom"
    spot = row_spot(side, (box.left + box.right) / 2, width, height)
    anchor = ((box.left + box.right) / 2, box.top if side == "top" else box.bottom)
    pointed.append((name, group, anchor, spot))

# Frame the core on whole pixels, so its render is copied without resampling
image = matplotlib.image.imread(found["image"])
side = (found["width"] / scale - core.width) / 2
spots = [spot for _, _, spot in pin_names] + [spot for _, _, _, spot in pointed]
if min(spot.left for spot in spots) < core.left - side or max(spot.right for spot in spots) > core.right + side:
    sys.exit("picture_names: the names run past the side margins")
legend = [(group, extent(group)[0]) for group in COLOURS]
lowest = min([core.bottom] + [spot.bottom for spot in spots]) - row_height - 2 * pad
below = math.ceil((core.bottom - lowest) * scale)
above = math.ceil((max([core.top] + [spot.top for spot in spots]) + pad - core.top) * scale)
frame = Box(core.left - side, core.bottom - below / scale, core.right + side,
            core.bottom + (image.shape[0] + above) / scale)
width_px, height_px = found["width"], image.shape[0] + above + below
plt.close(figure)

# Draw the core, then the outlines, names, leaders and pins
figure = plt.figure(figsize=(width_px / DPI, height_px / DPI), dpi=DPI)
axes = figure.add_axes([0, 0, 1, 1])
axes.set_xlim(frame.left, frame.right)
axes.set_ylim(frame.bottom, frame.top)
axes.axis("off")
axes.imshow(image, extent=(core.left, core.left + image.shape[1] / scale,
                           core.bottom, core.bottom + image.shape[0] / scale), interpolation="nearest")

line = 1.6 * 72 / DPI
for name, group, box in blocks:
    axes.add_patch(Rectangle((box.left, box.bottom), box.width, box.height, fill=False,
                             edgecolor=COLOURS[group], linewidth=2 * line))

backing = dict(facecolor="white", alpha=0.85, edgecolor="none", boxstyle="square,pad=0.1")
for name, group, spot in inside:
    axes.text((spot.left + spot.right) / 2, (spot.bottom + spot.top) / 2, name, color=COLOURS[group],
              ha="center", va="center", bbox=backing, **font)
for name, group, box, spot in beside:
    if not box.grown(2 * pad).overlaps(spot):
        start, end = edge_point(box, spot), edge_point(spot, box)
        axes.plot([start[0], end[0]], [start[1], end[1]], color=COLOURS[group], linewidth=line)
    axes.text((spot.left + spot.right) / 2, (spot.bottom + spot.top) / 2, name, color=COLOURS[group],
              ha="center", va="center", bbox=backing, **font)
for name, group, anchor, spot in pointed:
    end = ((spot.left + spot.right) / 2, spot.bottom if spot.bottom > anchor[1] else spot.top)
    axes.plot([anchor[0], end[0]], [anchor[1], end[1]], color=COLOURS[group], linewidth=line)
    axes.text(end[0], (spot.bottom + spot.top) / 2, name, color=COLOURS[group], ha="center", va="center",
              **font)
for name, (x, y), spot in pin_names:
    colour = COLOURS["pin"]
    if spot.right < core.left:
        end = (spot.right, y)
    elif spot.left > core.right:
        end = (spot.left, y)
    else:
        end = ((spot.left + spot.right) / 2, spot.bottom if spot.bottom > y else spot.top)
    axes.plot([x, end[0]], [y, end[1]], color=colour, linewidth=line)
    axes.plot([x], [y], marker="s", markersize=7, color=colour)
    axes.text((spot.left + spot.right) / 2, (spot.bottom + spot.top) / 2, name, color=colour,
              ha="center", va="center", **font)

# Add the legend along the bottom right
x = core.right
y = frame.bottom + pad + row_height / 2
for group, width in reversed(legend):
    x -= width
    axes.text(x, y, group, color=COLOURS[group], ha="left", va="center", **font)
    x -= 4 * pad

os.makedirs(os.path.dirname(PNG), exist_ok=True)
figure.savefig(PNG, dpi=DPI, pil_kwargs={"optimize": True})
print("wrote %s, %d x %d px, %d kB: %d blocks named inside, %d beside, %d with leaders, %d pins" % (
    PNG, width_px, height_px, os.path.getsize(PNG) // 1024, len(inside), len(beside), len(pointed), len(pin_names)))
