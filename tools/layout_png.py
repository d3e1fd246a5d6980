#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# layout_png.py  picture of a drawn cell from its GDS
# -----------------------------------------------------------------------------
"""Renders the top cell of a GDS with the kit's layer colours.

Usage: layout_png.py LAYOUT.gds PICTURE.png [WIDTH]. Runs under $PYTHON_EXE,
which has the klayout module.
"""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# layers left out of the picture, because they hide the devices and wires
HIDDEN = {"81/4", "235/4", "236/0", "64/16", "65/44", "66/44", "67/44", "68/44"}


def render(gds, png, width):
    if not pathlib.Path(gds).is_file():
        raise SystemExit(f"{gds}: missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    for node in view.each_layer():
        source = node.source.split("@")[0]
        if source in HIDDEN:
            node.visible = False
    view.zoom_fit()
    layout = view.cellview(view.active_cellview_index).layout()
    box = layout.top_cell().dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: layout_png.py LAYOUT.gds PICTURE.png [WIDTH]", file=sys.stderr)
        return 2
    render(argv[1], argv[2], int(argv[3]) if len(argv) == 4 else 800)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
