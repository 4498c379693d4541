# ==============================================================================
# plot_layout.py  --  Draws the pump core picture from its GDS
# ==============================================================================
# Usage: python3 scripts/plot_layout.py build/layout/milbo_pump_core.gds doc/pump_core_layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 480
MARGIN_UM = 4.0

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# View
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()

# Frame
extent = view.cellview(0).layout().top_cell().dbbox().enlarged(MARGIN_UM, MARGIN_UM)
height_px = round(WIDTH_PX * extent.height() / extent.width())
view.zoom_box(extent)
view.save_image(png, WIDTH_PX, height_px)
print(f"wrote {png}: {WIDTH_PX} x {height_px} px")
