# Renders a drawn block to a PNG: klayout -zz -r scripts/layout_png.py
#   -rd gds=build/layout/pair.gds -rd png=doc/layout_pair.png -rd lyp=SKY130_LYP
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)
