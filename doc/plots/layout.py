#!/usr/bin/env python3
"""Draws the core's GDS to a PNG with KLayout (run with $PYTHON_EXE).

layout.py GDS CELL OUT WIDTH HEIGHT [X1,Y1,X2,Y2]: the whole cell, or the
window given in um.
"""
import sys

import klayout.db as db
import klayout.lay as lay

gds, cell_name, out = sys.argv[1:4]
width, height = int(sys.argv[4]), int(sys.argv[5])

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
layout = view.active_cellview().layout()
cell = layout.cell(cell_name)
if cell is None:
    raise SystemExit(f"layout.py: no cell {cell_name} in {gds}")
view.select_cell(cell.cell_index(), 0)

# implants, wells and markers hide the devices at this scale
shown = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

if len(sys.argv) > 6:
    x1, y1, x2, y2 = (float(v) for v in sys.argv[6].split(","))
    view.zoom_box(db.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
view.save_image(out, width, height)
