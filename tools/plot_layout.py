#!/usr/bin/env python3
"""Picture of a GDS with the kit's layer colours. Usage: plot_layout.py LAYOUT.gds OUT.png [WIDTH_PX]"""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 900
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
