import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (31, 0), (128, 0)}


def main(gds, png, width=640, height=640):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # Fill, text and marker layers hide the devices at this size
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
