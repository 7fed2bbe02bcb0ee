"""Render a GDS to a small PNG with the kit's layer colours.

Usage: python3 layout/plot.py GDS PNG WIDTHxHEIGHT [LAYER[/DATATYPE] ...]

Each layer given is hidden, every datatype of it unless one is named.
"""

import os
import sys

import klayout.lay as lay

gds_path, png_path, size, *hidden = sys.argv[1:]
width, height = (int(side) for side in size.split("x"))
hidden_layers = {tuple(int(part) for part in item.split("/")) for item in hidden}
layer_properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds_path, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()

for node in view.each_layer():
    if (node.source_layer,) in hidden_layers or (node.source_layer, node.source_datatype) in hidden_layers:
        node.visible = False

view.save_image(png_path, width, height)
