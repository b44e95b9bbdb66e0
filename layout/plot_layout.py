#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_layout.py  PNG picture of the drawn memory pair
# ----------------------------------------------------------------------
"""usage: $PYTHON_EXE layout/plot_layout.py IN.gds OUT.png [WIDTH]"""
import sys

import klayout.lay as lay

# layer, colour, stipple (0 solid, 1 hollow, higher numbers hatched)
SHOWN = [
    ("31/0",  0x909090, 1),
    ("1/0",   0x20b050, 0),
    ("5/0",   0xe03030, 0),
    ("8/0",   0x3050ff, 2),
    ("10/0",  0xc040c0, 3),
    ("30/0",  0x00a0a0, 4),
    ("67/0",  0x806040, 1),
    ("36/0",  0xe0a000, 9),
    ("126/0", 0x705000, 1),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for source, colour, stipple in SHOWN:
        layer = lay.LayerProperties()
        layer.source = source
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = stipple
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
