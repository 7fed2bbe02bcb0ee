"""Render the drawn stage to a small PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

gds_path, png_path = sys.argv[1], sys.argv[2]
layer_properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds_path, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()

# outlines and fill layers stay out of the picture
hidden = {(189, 4), (189, 0), (235, 4)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

view.save_image(png_path, 560, 1000)
