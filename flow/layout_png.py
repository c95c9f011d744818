# Render a GDS to PNG with the kit's layer properties, the matched sets outlined and labelled.
# klayout -zz -rd gds=<file> -rd png=<out> [-rd lyp=<sg13g2.lyp>] [-rd labels=<json>] [-rd size=<px>] -r flow/layout_png.py
# labels: [{"text": "...", "box": [x0, y0, x1, y1]} ...] in um (written by flow/layout_check.py
# from the matched sets' drawn fingers).
# Any error stops the script with an error, and klayout then exits 1 (flow/layout_check.py fails the PNG step on
# it): a parameter not given, a GDS that cannot be read or holds no cell, labels that are not such a list, an
# image that was not written or is empty.
import json
import os

import pya

gds = globals().get("gds")
png = globals().get("png")
missing = [k for k, v in (("gds", gds), ("png", png)) if not v]
if missing:
    raise RuntimeError(f"layout_png.py: no {' and no '.join(missing)} given (-rd gds=<file> -rd png=<out>)")
lyp = globals().get("lyp", "")
labels = globals().get("labels", "")
size = int(globals().get("size", "2000"))
view = pya.LayoutView()
view.load_layout(gds, True)
if view.cellview(0).cell is None:
    raise RuntimeError(f"layout_png.py: {gds} holds no cell to draw")
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("ruler-color", "#000000")
texts = []
if labels:
    with open(labels) as f:
        labs = json.load(f)
    if not isinstance(labs, list):
        raise RuntimeError(f"layout_png.py: {labels} is not a list of labels")
    for lab in labs:
        a = pya.Annotation()
        x0, y0, x1, y1 = (float(v) for v in lab["box"])
        a.p1 = pya.DPoint(x0, y0)
        a.p2 = pya.DPoint(x1, y1)
        a.outline = pya.Annotation.OutlineBox
        a.style = pya.Annotation.StyleLine
        a.fmt = ""
        a.fmt_x = ""
        a.fmt_y = ""
        view.insert_annotation(a)
        texts.append((lab["text"], x0, y1))
if texts:
    # the labels as text shapes of a scratch layer, drawn at their own size (0.9 um)
    ly = view.cellview(0).layout()
    top = view.cellview(0).cell
    li = ly.insert_layer(pya.LayerInfo(250, 0, "set_labels"))
    for txt, x, y in texts:
        t = pya.DText(txt, pya.DTrans(pya.DVector(x + 0.2, y + 0.15)))
        t.size = 0.9
        top.shapes(li).insert(t)
    lp = pya.LayerPropertiesNode()
    lp.source = "250/0@1"
    lp.frame_color = 0x000000
    lp.fill_color = 0x000000
    lp.width = 2
    view.insert_layer(view.end_layers(), lp)
    view.set_config("apply-text-trans", "true")
    view.set_config("text-font", "2")
    view.set_config("text-color", "#000000")
view.zoom_fit()
# the view holds the cell and every label's text in full (issue 31: a label at the right edge was cut): the
# cell's box grown by each text's extent (0.9 um high, at most 1 um per character as drawn) and a 1 um margin
box = view.cellview(0).cell.dbbox()
for txt, x, y in texts:
    box += pya.DBox(x, y, x + 0.2 + 1.0 * len(txt), y + 0.15 + 1.2)
view.zoom_box(box.enlarged(1.0, 1.0))
if os.path.exists(png):
    os.remove(png)  # the file checked below is this run's
view.save_image(png, size, size)
if not os.path.exists(png) or os.path.getsize(png) == 0:
    raise RuntimeError(f"layout_png.py: {png} {'is empty' if os.path.exists(png) else 'was not written'}")
print("wrote", png)
