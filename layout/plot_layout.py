# ------------------------------------------------------------------------------
# plot_layout.py: picture of the drawn core from its GDS
# ------------------------------------------------------------------------------
# Run with klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG.

import os
import pya

TECH = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(TECH)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 900)
print(f"wrote {png}")
