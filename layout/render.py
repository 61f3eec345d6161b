# ----------------------------------------------------------------
# render.py  picture of one drawn leaf
# ----------------------------------------------------------------
# Run as: klayout -zz -rd leaf=sw_cmp -r layout/render.py
import os

import pya

LEAF = globals().get("leaf", "sw_amp")
GDS = f"build/gds/{LEAF}.gds"
PNG = f"doc/{LEAF}_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.exists(GDS):
    raise SystemExit(f"render.py: {GDS} is missing")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# Image size follows the cell's aspect ratio, 800 pixels on the long side
box = view.active_cellview().cell.dbbox()
scale = 800 / max(box.width(), box.height())
view.save_image(PNG, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
