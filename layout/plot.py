# Napix layout plot
# Run as: klayout -zz -rd gds=IN -rd png=OUT [-rd size=PIXELS] [-rd window=x0,y0,x1,y1] [-rd only=8,10] -r layout/plot.py
import os

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# hide the marker layers that only clutter the plot
HIDDEN = {(40, 0), (44, 0), (51, 0), (63, 0), (32, 0), (189, 0), (189, 4)}

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821  set on the command line
view.load_layer_props(KIT)
view.max_hier()
for layer in view.each_layer():
    source = layer.source_layer, layer.source_datatype
    if source in HIDDEN or source[1] in (2, 25):
        layer.visible = False
    if globals().get("only") and str(source[0]) not in only.split(","):  # noqa: F821
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
side = int(globals().get("size", 900))
if globals().get("window"):
    x0, y0, x1, y1 = (float(value) for value in window.split(","))  # noqa: F821
    view.zoom_box(pya.DBox(x0, y0, x1, y1))
else:
    view.zoom_fit()
view.save_image(png, side, side)  # noqa: F821
print(f"plot: wrote {png}")  # noqa: F821
