# Renders the integrator layout to a small PNG, with its blocks labelled.
# klayout -zz -r layout/render.py [-rd gds=FILE] [-rd png=FILE] [-rd size=PIXELS]

import os
import sys

import pya

gds = globals().get("gds", "build/layout/integrator.gds")
png = globals().get("png", "doc/integrator_layout.png")
size = int(globals().get("size", "900"))
marks = os.path.join(os.path.dirname(gds), "integrator_marks.txt")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

for path, what in ((gds, "layout"), (marks, "list of labelled blocks"), (layers, "layer properties")):
    if not os.path.isfile(path):
        sys.stderr.write("render.py: no %s at %s (run make layout)\n" % (what, path))
        sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("ruler-color", "#000000")

# labelled boxes: the tabulated ones from the layout script, and the CMFB's cell
boxes = []
with open(marks) as lines:
    for number, line in enumerate(lines, 1):
        fields = line.rstrip("\n").split("\t")
        try:
            boxes.append((fields[0], [float(v) for v in fields[1:5]]))
        except (IndexError, ValueError):
            sys.stderr.write("render.py: %s line %d is not a label and four numbers\n" % (marks, number))
            sys.exit(1)
top = view.active_cellview().cell
cmfb = [inst for inst in top.each_inst() if inst.cell.name == "cmfb_core"]
if len(cmfb) != 1:
    sys.stderr.write("render.py: expected one cmfb_core in %s, found %d\n" % (top.name, len(cmfb)))
    sys.exit(1)
frame = cmfb[0].dbbox()
boxes.append(("CMFB", [frame.left, frame.bottom, frame.right, frame.top]))

for text, (x1, y1, x2, y2) in boxes:
    note = pya.Annotation()
    note.p1 = pya.DPoint(x1, y1)
    note.p2 = pya.DPoint(x2, y2)
    note.style = pya.Annotation.StyleLine
    note.outline = pya.Annotation.OutlineBox
    note.fmt = text
    note.fmt_x = ""
    note.fmt_y = ""
    note.main_position = pya.Annotation.PositionCenter
    note.main_xalign = pya.Annotation.AlignCenter
    note.main_yalign = pya.Annotation.AlignCenter
    view.insert_annotation(note)

box = top.dbbox()
height = max(1, int(size * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, size, height)
print("render.py: wrote %s (%d x %d)" % (png, size, height))
