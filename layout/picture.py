import pya

WIDTH = 800

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
box = view.active_cellview().cell.dbbox()
height = max(100, int(WIDTH * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, WIDTH, height)
