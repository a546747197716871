import os

import pya

GDS = "build/gds/wadosc_core.gds"
PNG = "doc/wadosc_core_layout.png"
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 800)
if not os.path.getsize(PNG):
    raise RuntimeError(f"{PNG} is empty")
