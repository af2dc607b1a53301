# Layout plot of the drawn pump

# usage: $PYTHON_EXE layout/plot.py build/layout/cpdac.gds doc/img/cpdac_layout.png
# KLayout's own view, the kit's layer colours; metals above Metal2 shown as outlines
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                   "sg13g2.lyp")

# View of the top cell
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()

# Small PNG
view.save_image(png, 900, 680)
print(f"plot: {png}")
