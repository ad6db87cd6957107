# Comparator layout plot
# Generates doc/comparator_layout.png from build/layout/comparator.gds. Run it
# from the project root with $PYTHON_EXE, which has the klayout module.

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = "build/layout/comparator.gds"
png = "doc/comparator_layout.png"
width = 1600

if not os.path.exists(gds):
    sys.exit(f"plot_comparator: {gds} is missing; run layout/comparator.tcl in Magic first")

# Load the layout with the kit's layer colours
print(f"plot_comparator: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# Turn the cell on its side, so that the p half is at the bottom
layout = view.cellview(0).layout()
top = layout.top_cell()
top.transform(db.DTrans(db.DTrans.R90))
view.zoom_fit()
box = top.dbbox()

# Write the image at the cell's aspect ratio
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"plot_comparator: wrote {png}, {width} x {height} pixels, {os.path.getsize(png) // 1024} kB")
