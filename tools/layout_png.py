"""Picture of the drawn core for the documents, from build/gds/necora_core.gds.

Run as: klayout -zz -rd gds=build/gds/necora_core.gds -rd png=doc/necora_core_layout.png -r tools/layout_png.py
"""

import os

import pya

gds = globals().get("gds", "build/gds/necora_core.gds")
png = globals().get("png", "doc/necora_core_layout.png")
layers = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(layers):
    view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 660, 1260)
print(f"wrote {png}")
