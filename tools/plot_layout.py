"""Generates doc/bitslice_layout.png from the GDS of make layout, turned a quarter left."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bitslice.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/bitslice_layout.png"
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

source = db.Layout()
source.read(gds)
top = source.top_cell()
turned = source.create_cell("bitslice_turned")
turned.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(source, False)
view.active_cellview().cell = turned
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 330)
print(f"wrote {png}")
