"""Draw the built GDS into a small PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2, 2)
view.save_image_with_options(png, 1000, round(1000 * box.height() / box.width()), 0, 0, 0, box, False)
