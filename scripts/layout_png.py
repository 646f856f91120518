#!/usr/bin/env python3
"""Picture of a drawn cell for the datasheet: scripts/layout_png.py build/layout/resamp.gds doc/resamp_layout.png"""
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    gds, out = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    view.zoom_fit()
    view.save_image(out, 1000, 720)


if __name__ == "__main__":
    main()
