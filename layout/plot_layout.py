#!/usr/bin/env python3
# ==============================================================================
#  plot_layout.py       PNG view of a built GDS
# ==============================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay

PIXELS = 900
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"],
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(1.0, 1.0))
height = int(PIXELS * box.height() / box.width())
view.save_image(png, PIXELS, height)
