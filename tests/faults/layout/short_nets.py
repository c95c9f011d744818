#!/usr/bin/env python3.13
# DELIBERATE TEST BUG: damages a COPY of a generated GDS: a Metal3 bar joins the Metal3 trunks of two nets
# (a short between them) while the netlists stay as generated, so both LVS flows must fail.
"""Usage: python3.13 short_nets.py <copy.gds> <cell> --lvsdb <clean .lvsdb> --net-a A --net-b OUT
The trunks of the two nets are found through the clean design's KLayout LVS database. The bar runs
horizontally at the middle of the height both trunks share; it must touch the two trunks and no other
Metal3 shape (else the damage is refused, exit 2)."""
import argparse

import klayout.db as kdb

from gdsdamage import METAL3, Gds, Lvsdb, die

ap = argparse.ArgumentParser()
ap.add_argument("gds")
ap.add_argument("cell")
ap.add_argument("--lvsdb", required=True)
ap.add_argument("--net-a", required=True)
ap.add_argument("--net-b", required=True)
a = ap.parse_args()
g = Gds(a.gds, a.cell)
db = Lvsdb(a.lvsdb)
ra, rb = db.net_region(a.net_a, g, METAL3), db.net_region(a.net_b, g, METAL3)
# the tallest Metal3 shape of each net is its trunk
ta = max((p.bbox() for p in ra.each()), key=lambda b: b.height())
tb = max((p.bbox() for p in rb.each()), key=lambda b: b.height())
y0, y1 = max(ta.bottom, tb.bottom), min(ta.top, tb.top)
if y1 - y0 < 2000:
    die(f"the trunks of {a.net_a} and {a.net_b} share {max(0, y1 - y0)} nm of height, too little for a bar")
yc = (y0 + y1) // 2 // 5 * 5
bar = kdb.Region(kdb.Box(min(ta.left, tb.left), yc - 100, max(ta.right, tb.right), yc + 100))
hit = g.region(METAL3).merged().interacting(bar)
own = (ra + rb).merged()
if hit.count() != 2 or not (hit - own).is_empty():
    die(f"a bar from {a.net_a} to {a.net_b} at y = {yc} nm would touch {hit.count()} Metal3 shapes, not only the two trunks")
g.add(METAL3, bar)
g.save()
print(f"short_nets: Metal3 bar {a.net_a}-{a.net_b} at y = {yc / 1000:.3f} um")
