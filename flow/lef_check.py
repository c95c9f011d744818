#!/usr/bin/env python3.13
"""Hold our LEF against the GDS and against what a floorplan needs:
  * KLayout loads it: one macro named like the cell, its outline equal to the prBoundary (189/0);
  * its pins are exactly the GDS pins: per pin name, the set of Metal3 RECTs in the LEF equals the
    set of Metal3 pin shapes (30/2) under that name's label (30/25) in the GDS;
  * every pin touches the cell boundary (a router reaches it from the edge on Metal3), and the
    supplies vdd/vss run from the bottom to the top edge (stripes);
  * the aspect ratio of the cell is at most 2:1.
Usage: python3.13 flow/lef_check.py cell.lef cell.gds cell ; exit 0 if consistent."""
import re
import sys

import klayout.db as kdb

PINS = {"inp", "inn", "out", "ibias", "vdd", "vss"}
POWER = {"vdd", "vss"}
MAX_ASPECT = 2.0


def lef_pins(text):
    """{pin: {(x0, y0, x1, y1) in nm on Metal3}} from the LEF text."""
    out = {}
    for m in re.finditer(r"PIN (\S+)(.*?)END \1", text, re.S):
        layer = None
        for line in m.group(2).splitlines():
            t = line.split()
            if t[:1] == ["LAYER"]:
                layer = t[1]
            elif t[:1] == ["RECT"]:
                r = tuple(round(float(v) * 1000) for v in t[1:5])
                out.setdefault(m.group(1), set()).add((layer,) + r)
    return out


def gds_pins(gds, cell):
    g = kdb.Layout()
    g.read(gds)
    c = g.cell(cell)
    shapes = [s.bbox() for s in c.each_shape(g.layer(30, 2))]
    out = {}
    for t in c.each_shape(g.layer(30, 25)):
        if not t.is_text():
            continue
        p = t.text_pos
        for b in shapes:
            if b.contains(p):
                out.setdefault(t.text_string, set()).add(("Metal3", b.left, b.bottom, b.right, b.top))
    pr = kdb.Region(c.begin_shapes_rec(g.layer(189, 0))).bbox()
    return out, pr


def read_macro(lef, cell):
    """(layout, macro cell or None, its OUTLINE box or None) of a LEF read by KLayout (also
    flow/tile_lef_check.py's)."""
    ly = kdb.Layout()
    ly.read(lef)
    c = ly.cell(cell)
    outline = None
    if c is not None:
        for li in ly.layer_indexes():
            if ly.get_info(li).name == "OUTLINE":
                outline = kdb.Region(c.begin_shapes_rec(li)).bbox()
    return ly, c, outline


def check(lef, gds, cell):
    probs = []
    ly, c, outline = read_macro(lef, cell)
    if c is None:
        return [f"LEF has no macro {cell}"]
    gp, pr = gds_pins(gds, cell)
    if outline is None:
        probs.append("no OUTLINE (SIZE) in the LEF")
    elif (outline.width() * ly.dbu, outline.height() * ly.dbu) != (pr.width() * 0.001, pr.height() * 0.001):
        probs.append(f"LEF size {outline} != prBoundary {pr}")
    lp = lef_pins(open(lef).read())
    if set(lp) != PINS:
        probs.append(f"LEF pins {sorted(lp)} != {sorted(PINS)}")
    if set(gp) != PINS:
        probs.append(f"GDS pins {sorted(gp)} != {sorted(PINS)}")
    for p in sorted(PINS & set(lp) & set(gp)):
        if lp[p] != gp[p]:
            probs.append(f"pin {p}: LEF {sorted(lp[p])} != GDS {sorted(gp[p])}")
        for (_, x0, y0, x1, y1) in gp[p]:
            on_edge = x0 == pr.left or y0 == pr.bottom or x1 == pr.right or y1 == pr.top
            if not on_edge:
                probs.append(f"pin {p}: shape ({x0}, {y0}; {x1}, {y1}) does not reach the cell boundary {pr}")
            if p in POWER and not (y0 == pr.bottom and y1 == pr.top):
                probs.append(f"pin {p}: a supply stripe must run from the bottom to the top edge, is {y0}..{y1} of {pr.bottom}..{pr.top}")
    w, h = pr.width(), pr.height()
    if w and h and max(w, h) / min(w, h) > MAX_ASPECT:
        probs.append(f"aspect ratio {max(w, h) / min(w, h):.2f} above {MAX_ASPECT}:1 ({w / 1000} x {h / 1000} um)")
    return probs


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    p = check(*sys.argv[1:])
    for x in p:
        print("LEF:", x)
    print("LEF check:", "OK" if not p else "FAIL")
    sys.exit(1 if p else 0)
