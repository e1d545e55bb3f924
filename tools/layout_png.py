#!/usr/bin/env python3
# ============================================================================
# layout_png.py: picture of a drawn cell from its GDS
# ============================================================================
"""Render a GDS to a small PNG with KLayout, routing layers only.

Run with the Python that has the klayout module ($PYTHON_EXE):
    $PYTHON_EXE tools/layout_png.py build/layout/wigmat_core.gds doc/layout_core.png
"""

import sys

import klayout.lay as lay

# GDS layer and datatype: colour
COLOURS = {
    (64, 20): 0x1b7f1b,   # n-well
    (65, 20): 0x2fbf2f,   # diffusion
    (66, 20): 0xd02020,   # poly
    (67, 20): 0x8040a0,   # local interconnect
    (68, 20): 0x3050ff,   # metal1
    (69, 20): 0xe040e0,   # metal2
    (70, 20): 0x00a8a8,   # metal3
    (71, 20): 0xb0a000,   # metal4
    (72, 20): 0xff8000,   # metal5
    (89, 44): 0x808080,   # MIM
}
HATCHED = {(71, 20), (72, 20)}


def render(gds, png, width=900, height=500):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in COLOURS
        if props.visible:
            props.fill_color = props.frame_color = COLOURS[key]
            props.dither_pattern = 1 if key in HATCHED else 0
            props.transparent = True
        view.set_layer_properties(layer, props)
        layer.next()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
