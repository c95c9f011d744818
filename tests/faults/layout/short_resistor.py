#!/usr/bin/env python3.13
# DELIBERATE TEST BUG: damages a COPY of a generated GDS: a Metal1 strap from one head of the rhigh resistor
# to the other, over its body, so the resistor is shorted (its two nets joined) while the netlists stay as
# generated: both LVS flows must fail.
"""Usage: python3.13 short_resistor.py <copy.gds> <cell>
The resistor is the one body on the kit's PolyRes marker (128/0); its heads' Metal1 pads are the Metal1
shapes over the GatPoly that touches the body at either end. The strap runs from the left pad's left edge
to the right pad's right edge, as tall as the narrower pad is wide, from the bottom of the height they share."""
import argparse

import klayout.db as kdb

from gdsdamage import GATPOLY, METAL1, POLYRES, Gds, die

ap = argparse.ArgumentParser()
ap.add_argument("gds")
ap.add_argument("cell")
a = ap.parse_args()
g = Gds(a.gds, a.cell)
bodies = list(g.region(POLYRES).merged().each())
if len(bodies) != 1:
    die(f"{len(bodies)} resistor bodies on 128/0, expected one")
body = bodies[0].bbox()
heads = g.region(GATPOLY).merged().interacting(kdb.Region(body.enlarged(1, 0))) - kdb.Region(body)
m1 = g.region(METAL1).merged()
pads = []
for side in (body.left, body.right):
    hs = [p for p in heads.each() if (p.bbox().right <= side if side == body.left else p.bbox().left >= side)]
    if len(hs) != 1:
        die(f"{len(hs)} heads at x = {side} nm of the resistor, expected one")
    ps = [p.bbox() for p in m1.interacting(kdb.Region(hs[0])).each()]
    if len(ps) != 1:
        die(f"{len(ps)} Metal1 pads on the resistor's head at x = {side} nm, expected one")
    pads.append(ps[0])
y0, y1 = max(p.bottom for p in pads), min(p.top for p in pads)
if y1 <= y0:
    die("the heads' pads share no height")
w = min(p.width() for p in pads)
g.add(METAL1, kdb.Region(kdb.Box(pads[0].left, y0, pads[1].right, y0 + min(w, y1 - y0))))
g.save()
print(f"short_resistor: Metal1 strap from x = {pads[0].left / 1000:.3f} to {pads[1].right / 1000:.3f} um")
