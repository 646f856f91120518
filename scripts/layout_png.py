#!/usr/bin/env python3
"""Picture of drawn cells for the datasheet, side by side in the order given:
scripts/layout_png.py build/layout/resamp.gds doc/resamp_layout.png
scripts/layout_png.py build/layout/bias.gds build/layout/tgate.gds ... doc/cells_layout.png"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
GAP = 10.0                           # um between cells
NAME_LAYER = (83, 44)                # text layer of the kit


def side_by_side(paths):
    """One layout holding each file's top cell in a row, bottoms aligned, each named under it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cells")
    names = layout.layer(*NAME_LAYER)
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        top.shapes(names).insert(db.DText(cell.name, db.DTrans(x, -3.0)))
        x += box.width() + GAP
    return layout


def main():
    *paths, out = sys.argv[1:]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    if len(paths) == 1:
        view.load_layout(paths[0], True)
    else:
        view.show_layout(side_by_side(paths), True)
    view.max_hier()
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    view.zoom_fit()
    view.save_image(out, 1000, 720)


if __name__ == "__main__":
    main()
