# A PNG of a drawn block, rendered by KLayout with the kit's layer colours (sg13g2.lyp):
#   klayout -zz -r layout/plot.py -rd gds=build/gds/core.gds -rd png=docs/plots/core_layout.png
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
view.save_image(png, 700, 900)  # noqa: F821
print("plot:", png)  # noqa: F821
