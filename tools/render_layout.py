#!/usr/bin/env python3
"""Render a GDS layout to a PNG with the kit's KLayout layer colours, for the documents."""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: render_layout.py CELL.gds CELL.png [WIDTH]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 1000
    if not os.path.exists(gds):
        sys.exit(f"render_layout: no {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(props):
        sys.exit(f"render_layout: no layer properties at {props}")
    view.load_layer_props(props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
