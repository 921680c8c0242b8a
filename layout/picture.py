# bablna core layout picture

import os

import pya

GDS = "build/gds/lna_core.gds"
PNG = "doc/img/lna_core_layout.png"
WIDTH = 800

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# Keep the picture's aspect that of the cell
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width()) + 20
view.save_image(PNG, WIDTH, height)
print("wrote %s, %d x %d px" % (PNG, WIDTH, height))
