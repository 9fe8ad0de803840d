# Renders drawn cells side by side into one PNG, with the kit's layer colours.
# Run as: klayout -zz -r layout/png.py -rd gds="a.gds b.gds" -rd out=FILE.png [-rd width=1600]
import pya

files = gds.split()  # noqa: F821 (set by -rd)
w = int(globals().get("width", "1600"))
view = pya.LayoutView()
for i, f in enumerate(files):
    view.load_layout(f, i == 0 and 0 or 1)
lyp = __import__("os").environ.get("KLAYOUT_PATH", "") + "/tech/sg13g2.lyp"
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(out, w, int(w * 0.6))  # noqa: F821
