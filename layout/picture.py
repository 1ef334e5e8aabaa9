import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# PCell names and heat markers only clutter the picture
for layer in view.each_layer():
    if layer.source_layer in (51, 52, 63):
        layer.visible = False

view.zoom_fit()
view.save_image(png, 900, 900)
