# ----------------------------------------------------------------
# render.py  picture of the sw_amp layout
# ----------------------------------------------------------------
# Run as: klayout -zz -r layout/render.py
import os

import pya

GDS = "build/gds/sw_amp.gds"
PNG = "doc/sw_amp_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1000, 600)
