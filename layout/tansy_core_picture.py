# Generates doc/tansy_core_layout.png, a picture of the drawn core, from build/layout/tansy_core.gds.
# Run with the Python that has the klayout module: $PYTHON_EXE layout/tansy_core_picture.py
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN
# (layer, datatype): fill colour, dither pattern (0 solid, 1 hollow, 5 sparse hatch)
STYLE = {
    (64, 20): (0x9090ff, 1),  # nwell
    (65, 20): (0x30b030, 0),  # diffusion
    (66, 20): (0xd03030, 0),  # poly
    (86, 20): (0xb08060, 1),  # poly resistor implant
    (68, 20): (0x4080ff, 5),  # metal 1
    (69, 20): (0xe060e0, 5),  # metal 2
    (70, 20): (0x30d0d0, 5),  # metal 3
    (71, 20): (0xe0a000, 5),  # metal 4
}


def main(gds="build/layout/tansy_core.gds", png="doc/tansy_core_layout.png", width=900, height=560):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        style = STYLE.get((props.source_layer, props.source_datatype))
        props.visible = style is not None
        if style:
            props.fill_color = props.frame_color = style[0]
            props.dither_pattern = style[1]
        view.set_layer_properties(layer, props)
        layer.next()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
