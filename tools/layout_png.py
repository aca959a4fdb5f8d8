# layout_png: a PNG of a GDS, every layer, for the datasheet (klayout -zz -r tools/layout_png.py -rd gds=... -rd png=...)
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.zoom_fit()
view.save_image(png, 800, 1000)
