# A PNG of a drawn or routed block, rendered by KLayout with the kit's layer colours (sg13g2.lyp):
#   klayout -zz -r layout/plot.py -rd gds=build/gds/core.gds -rd png=doc/plots/core_layout.png [-rd size=WxH]
# (KLAYOUT_PATH as for layout/pcell.py; `make layout-png` runs it).
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (set by -rd)
lyp = os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp")
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
try:
    width, height = (int(v) for v in size.split("x"))  # noqa: F821 (optional -rd size=WxH)
except NameError:
    width, height = 700, 900
view.save_image(png, width, height)  # noqa: F821
print("plot:", png)  # noqa: F821
