# Pictures of the drawn blocks for the datasheet: writes doc/CELL_layout.png
# from build/layout/CELL.gds for each block (run `make layout` first), with
# KLayout's Python module ($PYTHON_EXE doc/layout_plot.py).
import os
import sys

import klayout.lay as lay

# block and picture width in pixels, about 4 pixels a micrometre
BLOCKS = [("core", 1600), ("bias", 1600), ("second_stage", 400), ("output_buffer", 400)]

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
missing = [cell for cell, _ in BLOCKS
           if not os.path.isfile(os.path.join(root, "build", "layout", f"{cell}.gds"))]
if missing:
    sys.exit(f"layout_plot: no GDS for {', '.join(missing)} in build/layout; run make layout")

for cell, width in BLOCKS:
    gds = os.path.join(root, "build", "layout", f"{cell}.gds")
    png = os.path.join(root, "doc", f"{cell}_layout.png")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"wrote {png} ({width} x {height})")
