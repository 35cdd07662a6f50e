# Doolim bit column plot

# Generated output: doc/column_layout.png is written by this script (make layout-plot)
# from build/doolim_column.gds; edit the script, not the picture.

import os
import sys

import pya

GDS = os.environ.get("COLUMN_GDS", "build/doolim_column.gds")
PNG = os.environ.get("COLUMN_PNG", "doc/column_layout.png")
OVERVIEW_SCALE = 0.25
DETAIL_TOP = 14.0
WIDTH, HEIGHT = 560, 1100

if not os.path.exists(GDS):
    sys.exit(f"plot_column: {GDS} is missing; run make layout first")

# Place the whole column at a quarter of its size beside the foot and lowest rows at full size
layout = pya.Layout()
layout.read(GDS)
column = layout.top_cell()
sheet = layout.create_cell("sheet")
box = column.dbbox()
overview_x = box.left - 4.0 - box.width() * OVERVIEW_SCALE
overview_y = box.bottom + (DETAIL_TOP - box.bottom) - box.height() * OVERVIEW_SCALE
sheet.insert(pya.DCellInstArray(column.cell_index(), pya.DCplxTrans(OVERVIEW_SCALE, 0.0, False, overview_x, overview_y)))
sheet.insert(pya.DCellInstArray(column.cell_index(), pya.DCplxTrans(1.0, 0.0, False, 0.0, 0.0)))
picture_box = pya.DBox(overview_x - 0.5, box.bottom - 0.5, box.right + 0.5, DETAIL_TOP)
sheet_path = os.path.join(os.path.dirname(GDS) or ".", "doolim_column_sheet.gds")
layout.write(sheet_path, pya.SaveLayoutOptions())

# Draw with the kit's layer colours on white
print(f"plot_column: drawing {GDS}")
view = pya.LayoutView()
view.load_layout(sheet_path, "sg13g2")
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.active_cellview().cell_name = "sheet"
view.max_hier()
view.zoom_box(picture_box)
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image(PNG, WIDTH, HEIGHT)
print(f"plot_column: wrote {PNG} ({os.path.getsize(PNG)} bytes)")
