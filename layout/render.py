# ==============================================================================
# render.py  PNG of a layout with the kit's layer colours
# ==============================================================================
# klayout -zz -r layout/render.py -rd gds=FILE.gds -rd out=FILE.png
#         -rd width=1000 -rd height=520

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                     "tech", "sg13g2.lyp")
view.load_layer_props(props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(out, int(width), int(height))
