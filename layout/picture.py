"""Integrator 1 layout picture"""

import sys

import klayout.lay as lay

GDS = "build/layout/wavsti_int1.gds"
PNG = "doc/int1_layout.png"

# the cell boundary (235/4) hides the devices under its hatch
HIDDEN = {(235, 4)}


def main(gds=GDS, png=PNG):
    print(f"reading {gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()

    # hide the boundary layer
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if (properties.source_layer, properties.source_datatype) in HIDDEN:
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()

    view.zoom_fit()
    view.save_image(png, 1400, 900)
    print(f"wrote {png}", flush=True)


if __name__ == "__main__":
    main(*sys.argv[1:])
