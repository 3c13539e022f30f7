import os
import sys

import klayout.lay as lay

source, top, target, width, height = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]), int(sys.argv[5])
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.isfile(colours):
    view.load_layer_props(colours)
view.select_cell(view.active_cellview().layout().cell(top).cell_index(), 0)
view.max_hier()
view.zoom_fit()
view.save_image(target, width, height)
