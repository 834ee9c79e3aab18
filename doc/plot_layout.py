#==============================================================================
# plot_layout.py  Picture of the drawn core for the datasheet
#==============================================================================
# Run as: klayout -zz -r doc/plot_layout.py, after layout/cirf_core.py
import os

import pya

GDS = "build/gds/cirf_core.gds"
PNG = "doc/layout.png"
WIDTH, HEIGHT = 900, 450

# layers shown, drawn from the bottom up
SHOWN = [(31, 0), (1, 0), (5, 0), (28, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)]

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2", False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"wrote {PNG}")
