"""Render the routed rotator to a small PNG with the kit's layer colours."""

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

# the outline, and the power ring and straps on the top metals, which would cover the cells
hidden_layers = {125, 126, 133, 134}
for node in view.each_layer():
    if node.source_layer in hidden_layers or (node.source_layer, node.source_datatype) == (189, 4):
        node.visible = False

view.save_image(png_path, 640, 640)
