#!/usr/bin/env python3
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN
# sky130 GDS numbers: diffusion, poly, local interconnect, metal1 to metal4, MIM top plate.
LAYERS = [
    ((65, 20), 0x30c030, "diffusion"),
    ((66, 20), 0xd04040, "poly"),
    ((67, 20), 0x8060d0, "li1"),
    ((68, 20), 0x3070e0, "metal1"),
    ((69, 20), 0xe0a020, "metal2"),
    ((70, 20), 0x20b0b0, "metal3"),
    ((71, 20), 0xc050c0, "metal4"),
    ((89, 44), 0x606060, "capm"),
]


def render(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), color, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = 5
        properties.name = name
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    top = layout.top_cell().bbox()
    height = int(width * top.height() / max(top.width(), 1)) + 1
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    render(sys.argv[1], sys.argv[2])
