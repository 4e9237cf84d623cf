#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  renders a drawn block's GDS to a PNG
# ------------------------------------------------------------------------------
"""Usage: $PYTHON_EXE doc/plot_layout.py GDS PNG [WIDTH_PX]

Shows diffusion, poly, metal 1 to 4 and the MIM layer of the sky130 GDS, each in
its own colour, on a white ground.
"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer/datatype, fill colour, frame colour, dither pattern
LAYERS = [
    ((64, 20), 0xe8e0c0, 0xb0a070, 0),   # nwell
    ((65, 20), 0x60c060, 0x208020, 0),   # diffusion
    ((66, 20), 0xd04040, 0x901010, 0),   # poly
    ((68, 20), 0x4060e0, 0x2030a0, 2),   # metal 1
    ((69, 20), 0x20b0b0, 0x107070, 2),   # metal 2
    ((70, 20), 0xa060d0, 0x603090, 2),   # metal 3
    ((89, 44), 0xf0a020, 0xa06000, 5),   # MIM
    ((71, 20), 0x808080, 0x404040, 8),   # metal 4
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), fill, frame, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.width = 0
        view.insert_layer(view.end_layers(), props)
    box = view.cellview(index).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
