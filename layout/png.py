# Renders one drawn cell into a PNG with the kit's layer colours.
# Run as: klayout -zz -r layout/png.py -rd gds=CELL.gds -rd out=FILE.png [-rd width=900]
import os

import pya

width = int(globals().get("width", "900"))
view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(os.environ.get("KLAYOUT_PATH", "") + "/tech/sg13g2.lyp")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.cellview(0).cell.dbbox()
view.save_image(out, width, max(200, int(width * box.height() / box.width())))  # noqa: F821
