import pya

gds = globals().get("gds", "build/gds/integrator1.gds")
picture = globals().get("picture", "doc/integrator1_layout.png")

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
lyp = pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file()
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(picture, 600, 560)
