# Writes doc/cs_array_layout.png, the drawn cs_array, from build/cs_array.gds (make layout first):
#   klayout -zz -r doc/layout_png.py        (make layout-png)
import os
import pya

root = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
gds = os.path.join(root, "build", "cs_array.gds")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
out = os.path.join(root, "doc", "cs_array_layout.png")
if not os.path.exists(gds):
    raise SystemExit("no " + gds + ": run make layout")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(out, 1100, 560)
print("wrote " + out)
