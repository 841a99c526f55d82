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
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(props):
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
