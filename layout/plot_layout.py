#!/usr/bin/env python3
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_layout.py OUT.png CELL.gds [CELL.gds ...]")
    out, gds_files = sys.argv[1], sys.argv[2:]
    layers = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"error: no layer properties at {layers} (PDK_ROOT)")
    for path in gds_files:
        if not os.path.isfile(path):
            sys.exit(f"error: no layout {path} (make layout)")

    # the cells side by side, 2 um apart, in one top cell
    layout = db.Layout()
    top = layout.create_cell("prescaler_pair")
    x = 0.0
    for path in gds_files:
        part = db.Layout()
        part.read(path)
        source = part.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 2.0
    merged = out + ".gds"
    layout.write(merged)

    view = lay.LayoutView()
    view.load_layout(merged)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(out, 1200, 500)
    os.remove(merged)


if __name__ == "__main__":
    main()
