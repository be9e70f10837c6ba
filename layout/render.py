# ============================================================================
# render.py  PNG picture of a drawn layout
# ============================================================================

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# image height follows the block's aspect, for long blocks such as the limiter
box = view.active_cellview().cell.dbbox()
height = max(250, min(800, round(900 * box.height() / box.width()) + 60))
view.save_image(png, 900, height)
