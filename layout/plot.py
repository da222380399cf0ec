# This script generated doc/core.png (make doc/core.png) from the layouts that make core writes.
import os
import sys

import klayout.db as db
import klayout.lay as lay

output, *paths = sys.argv[1:]
if not paths:
    sys.exit("usage: plot.py OUTPUT.png CELL.gds ...")

# leaves side by side, in rows no wider than the widest leaf
layout = db.Layout()
top = layout.create_cell("core")
cells = []
for path in paths:
    part = db.Layout()
    part.read(path)
    cell = layout.create_cell(part.top_cell().name)
    cell.copy_tree(part.top_cell())
    cells.append(cell)
width = max(cell.dbbox().width() for cell in cells)
x = y = height = 0.0
for cell in cells:
    box = cell.dbbox()
    if x > 0 and x + box.width() > width:
        x, y, height = 0.0, y - height - 8.0, 0.0
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.top)))
    x += box.width() + 8.0
    height = max(height, box.height())

# kit colours, every level of the hierarchy
view = lay.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# The longer side gets 1200 pixels, so a tall plot stays under 100 kB.
extent = top.dbbox()
scale = 1200 / max(extent.width(), extent.height())
view.save_image(output, round(extent.width() * scale), max(300, round(extent.height() * scale)))
