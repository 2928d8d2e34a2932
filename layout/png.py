# ==========================================================================================
# png.py  small PNG of a drawn cell, kit layer colours
# ==========================================================================================
import os

import pya

gds = globals()["gds"]
png = globals()["png"]
width = int(globals().get("width", "800"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
bbox = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
view.zoom_box(bbox)
height = max(200, int(width * bbox.height() / max(bbox.width(), 1e-9)))
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, width, height)
print(f"png: {png} ({width} x {height})")
