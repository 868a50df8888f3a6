import os
import pya

GDS = "build/layout/tda_core.gds"
PNG = "doc/tda_core_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PNG, 1000, 960, 0, 0, 0, pya.DBox(), True)
