# Draws a GDS into a PNG with the kit's layer colours: klayout -zz -r layout/plot.py
# -rd gds=FILE -rd png=FILE [-rd lyp=FILE]
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
if "lyp" in globals() and lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 600, 1200)
