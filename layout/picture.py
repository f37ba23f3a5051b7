import os

import pya

WIDTH = 900

view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.max_hier()
box = view.active_cellview().cell.dbbox()
height = max(100, int(WIDTH * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, WIDTH, height)
