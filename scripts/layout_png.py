# ----------------------------------------------------------------------
# layout_png.py  datasheet pictures of the drawn blocks
# ----------------------------------------------------------------------
# usage: klayout -zz -r scripts/layout_png.py -rd gds=FILE -rd png=FILE
#
# Renders the GDS with the kit's layer colours, every level of the
# hierarchy shown, at most 640 pixels on the longer side.

import os
import pya

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                   "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(kit)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

box = view.active_cellview().cell.bbox()
scale = 640.0 / max(box.width(), box.height())
width = max(1, int(box.width() * scale))
height = max(1, int(box.height() * scale))
view.save_image(png, width, height)
