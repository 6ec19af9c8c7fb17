"""Render a GDS to PNG"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
print(f"render: {gds} -> {png}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# keep the cell's aspect ratio at a fixed height
box = view.active_cellview().cell.dbbox()
height = 1400
width = max(200, int(height * box.width() / box.height()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"render: {width} x {height} px, {os.path.getsize(png) // 1024} kB")
