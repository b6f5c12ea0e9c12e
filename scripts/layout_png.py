"""Renders a drawn leaf's GDS to a small PNG for doc/: layout_png.py CELL.gds OUT.png"""
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour
LAYERS = [
    ((1, 0), 0x80c080),    # Activ
    ((5, 0), 0xd04040),    # GatPoly
    ((31, 0), 0xc0c0ff),   # NWell
    ((8, 0), 0x4060ff),    # Metal1
    ((10, 0), 0xb040b0),   # Metal2
    ((30, 0), 0x40b0b0),   # Metal3
    ((50, 0), 0xc0a040),   # Metal4
    ((67, 0), 0x808080),   # Metal5
    ((36, 0), 0xff8040),   # MIM
    ((126, 0), 0x603020),  # TopMetal1
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 800)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
