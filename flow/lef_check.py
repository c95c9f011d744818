#!/usr/bin/env python3.13
"""Load our LEF in KLayout and hold it against the GDS: one macro named like the cell, its
outline equal to the prBoundary (189/0), and the six pins on Metal3 with labels.
Usage: python3.13 flow/lef_check.py cell.lef cell.gds cell ; exit 0 if consistent."""
import sys

import klayout.db as kdb

PINS = {"inp", "inn", "out", "ibias", "vdd", "vss"}


def check(lef, gds, cell):
    probs = []
    ly = kdb.Layout()
    ly.read(lef)
    c = ly.cell(cell)
    if c is None:
        return [f"LEF has no macro {cell}"]
    outline = pin = label = None
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.name == "OUTLINE":
            outline = kdb.Region(c.begin_shapes_rec(li)).bbox()
        elif info.name == "Metal3.PIN":
            pin = sum(1 for _ in c.each_shape(li))
        elif info.name == "Metal3.LABEL":
            label = {s.text_string for s in c.each_shape(li) if s.is_text()}
    g = kdb.Layout()
    g.read(gds)
    gc = g.cell(cell)
    pr = kdb.Region(gc.begin_shapes_rec(g.layer(189, 0))).bbox()
    if outline is None:
        probs.append("no OUTLINE (SIZE) in the LEF")
    elif (outline.width() * ly.dbu, outline.height() * ly.dbu) != (pr.width() * g.dbu, pr.height() * g.dbu):
        probs.append(f"LEF size {outline} != prBoundary {pr}")
    if pin != len(PINS):
        probs.append(f"{pin} Metal3 pin shapes, expected {len(PINS)}")
    if label != PINS:
        probs.append(f"pin names {sorted(label or [])} != {sorted(PINS)}")
    return probs


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    p = check(*sys.argv[1:])
    for x in p:
        print("LEF:", x)
    print("LEF check:", "OK" if not p else "FAIL")
    sys.exit(1 if p else 0)
