import os
import sys

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit("render.py needs -rd gds=... -rd png=...")

view = pya.LayoutView()
view.load_layout(gds, os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt"), True)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = globals().get("box")
if box:
    x1, y1, x2, y2 = (float(value) for value in box.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
view.save_image(png, int(globals().get("width", 900)), int(globals().get("height", 700)))
