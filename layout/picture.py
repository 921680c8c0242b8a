# bablna core layout, rendered for its picture

import json
import os

import pya

GDS = "build/gds/lna_core.gds"
DEVICES = "build/gds/lna_core_devices.json"
OUT = "build/picture"
WIDTH = 2400
SIDE_PX = 150

# Top metals and their vias are drawn as outlines, so the devices under the
# supply band and the ground bus stay visible
HOLLOW = {125, 126, 133, 134}
LIGHTEN = 0.45

# Units of one device closer than this (um) make one block
CLUSTER_GAP = 3.0

PINS = {"b1", "bias1", "c2", "c3", "rf_out", "iref", "vcc", "vss"}


def clusters(boxes):
    merged = []
    for box in sorted(boxes, key=lambda b: b.left):
        last = merged[-1] if merged else None
        if last and box.left - last.right < CLUSTER_GAP and box.bottom < last.top and box.top > last.bottom:
            merged[-1] = last + box
        else:
            merged.append(box)
    return merged


def find_pins(layout, top):
    # A pin is a label text that sits on a pin box of its own layer
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        boxes = layout.find_layer(info.layer, 2)
        if info.datatype != 25 or boxes is None:
            continue
        for shape in top.shapes(index).each(pya.Shapes.STexts):
            point = shape.dtext.trans.disp
            if any(pin.dbbox().contains(point) for pin in top.shapes(boxes).each()):
                found[shape.dtext.string] = point
    if not PINS <= set(found):
        raise RuntimeError("%s has no pin %s" % (GDS, " ".join(sorted(PINS - set(found)))))
    return {name: found[name] for name in sorted(PINS)}


def lighter(colour):
    channels = [(colour >> shift) & 0xff for shift in (16, 8, 0)]
    mixed = [int(c + (255 - c) * LIGHTEN) for c in channels]
    return (colour & 0xff000000) | (mixed[0] << 16) | (mixed[1] << 8) | mixed[2]


# Load the core with the kit's layer colours, lightened
view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.fill_color = lighter(node.fill_color)
    node.frame_color = lighter(node.frame_color)
    if node.source_layer in HOLLOW:
        node.dither_pattern = 1
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Name the blocks and find the pins
cellview = view.active_cellview()
top = cellview.cell
core = top.dbbox()
with open(DEVICES) as file:
    devices = json.load(file)
blocks = [{"device": name, "box": [box.left, box.bottom, box.right, box.top]}
          for name, boxes in devices.items() for box in clusters([pya.DBox(*b) for b in boxes])]
pins = find_pins(cellview.layout(), top)

# Render the core at the scale that leaves the side margins for the names
os.makedirs(OUT, exist_ok=True)
scale = (WIDTH - 2 * SIDE_PX) / core.width()
size = (int(round(core.width() * scale)), int(round(core.height() * scale)))
image = os.path.join(OUT, "lna_core_plain.png")
view.save_image_with_options(image, size[0], size[1], 0, 0, 0, core, False)
with open(os.path.join(OUT, "lna_core_blocks.json"), "w") as file:
    json.dump({"image": image, "width": WIDTH, "scale": scale,
               "core": [core.left, core.bottom, core.right, core.top], "blocks": blocks,
               "pins": {name: [point.x, point.y] for name, point in pins.items()}}, file, indent=1)
print("rendered the core at %d x %d px with %d blocks and %d pins" % (size[0], size[1], len(blocks), len(pins)))
