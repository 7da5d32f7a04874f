# KLayout batch script: a PNG of a GDS with the kit's layer colours.
# klayout -zz -r layout_png.py -rd gds=/abs/cell.gds -rd png=/abs/cell.png -rd lyp=/abs/sky130A.lyp
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (gds, png, lyp come from -rd)
view.load_layer_props(lyp)  # noqa: F821
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(png, 1400, 1400)  # noqa: F821
