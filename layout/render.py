# Renders the integrator layout to a small PNG.
# klayout -zz -r layout/render.py [-rd gds=FILE] [-rd png=FILE] [-rd size=PIXELS]

import os
import sys

import pya

gds = globals().get("gds", "build/layout/integrator.gds")
png = globals().get("png", "doc/integrator_layout.png")
size = int(globals().get("size", "900"))
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

if not os.path.isfile(gds):
    sys.stderr.write("render.py: no layout at %s (run make layout)\n" % gds)
    sys.exit(1)
if not os.path.isfile(layers):
    sys.stderr.write("render.py: no layer properties at %s\n" % layers)
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.active_cellview().cell.dbbox()
height = max(1, int(size * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, size, height)
print("render.py: wrote %s (%d x %d)" % (png, size, height))
