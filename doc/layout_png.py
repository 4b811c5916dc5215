# Writes doc/cs_array_layout.png and doc/clk_gen_layout.png, the drawn cs_array and clk_gen, from
# build/cs_array.gds and build/clk_gen.gds (make layout first):
#   klayout -zz -r doc/layout_png.py        (make layout-png)
#   klayout -zz -rd cells=clk_gen -r doc/layout_png.py      (one picture)
import os
import pya

root = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# cell, picture width and height in pixels
PICTURES = [("cs_array", 1100, 560), ("clk_gen", 800, 200)]

only = globals().get("cells")
for cell, width, height in PICTURES:
    if only and cell not in only.split(","):
        continue
    gds = os.path.join(root, "build", cell + ".gds")
    out = os.path.join(root, "doc", cell + "_layout.png")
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
    view.save_image(out, width, height)
    print("wrote " + out)
