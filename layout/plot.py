"""Renders a GDS to PNG with KLayout's own Python (make layout-plot generated the pictures in doc/)."""

import os
import sys

import klayout.lay as lay

# the kit's colours, where the PDK is installed
PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (93, 44), (94, 20), (125, 44), (68, 5), (69, 5),
         (69, 44), (70, 20), (70, 44), (71, 20), (89, 44), (86, 20), (66, 13), (70, 5), (71, 5)}


def main(gds, png, width=1400, height=520):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    view.add_missing_layers()

    # drawing layers and labels only, so the picture stays readable
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:5]))
