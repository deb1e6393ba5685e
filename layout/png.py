import os
import sys

import klayout.lay as lay

gds, cell, png = sys.argv[1:4]
width, height = (int(v) for v in (sys.argv[4:6] or (1200, 560)))
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(properties)
view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
