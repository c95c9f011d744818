#!/usr/bin/env python3.13
# DELIBERATE TEST BUG: damages a COPY of a generated GDS: a floating Metal1 square 0.10 um right of the guard
# ring's Metal1 (the kit's rule M1.b asks 0.18 um), so the kit's DRC must fail; the square joins no net.
"""Usage: python3.13 spacing_cut.py <copy.gds> <cell> [--gap-nm 100] [--size-nm 500]
The square is centred in the height of the ring's right side, inside the cell's boundary; no other
Metal1 than the ring's may lie within 0.5 um of it (else the damage is refused, exit 2)."""
import argparse

import klayout.db as kdb

from gdsdamage import METAL1, Gds, die, guard_ring

ap = argparse.ArgumentParser()
ap.add_argument("gds")
ap.add_argument("cell")
ap.add_argument("--gap-nm", type=int, default=100)
ap.add_argument("--size-nm", type=int, default=500)
a = ap.parse_args()
g = Gds(a.gds, a.cell)
ring = guard_ring(g)
m1 = g.region(METAL1).merged()
ring_m1 = m1.interacting(ring)
rb = ring.bbox()
x_edge = max(p.bbox().right for p in (ring_m1 & ring).each())
yc = (rb.bottom + rb.top) // 2 // 5 * 5
h = a.size_nm // 2
sq = kdb.Box(x_edge + a.gap_nm, yc - h, x_edge + a.gap_nm + a.size_nm, yc + h)
near = (m1 - ring_m1).interacting(kdb.Region(sq.enlarged(500, 500)))
if not near.is_empty():
    die(f"other Metal1 lies within 0.5 um of the square at x = {sq.left} nm, y = {yc} nm")
if (sq & g.region((189, 0)).bbox()) != sq:
    die(f"the square at x = {sq.left} nm, y = {yc} nm lies outside the cell's boundary")
g.add(METAL1, kdb.Region(sq))
g.save()
print(f"spacing_cut: Metal1 square {a.size_nm} nm, {a.gap_nm} nm from the ring's Metal1 at x = {x_edge / 1000:.3f} um")
