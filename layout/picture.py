import pya

WIDTH = 800

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
box = view.box()
height = max(200, int(WIDTH * box.height() / box.width()))
view.save_image(png, WIDTH, height)
