#!/usr/bin/env python3
"""Layout picture"""

import os
import sys

import klayout.lay as lay

WIDTH = 900


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, 0)
    if "PDK_ROOT" not in os.environ:
        sys.exit("layout_png: PDK_ROOT is not set, so the kit's layer colours cannot be found")
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(props):
        sys.exit(f"layout_png: the kit's layer properties are missing: {props}")
    view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's proportions those of the cell
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    print(f"writing {png}, {WIDTH} x {height} pixels")
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main()
