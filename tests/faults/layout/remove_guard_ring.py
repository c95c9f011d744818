#!/usr/bin/env python3.13
# DELIBERATE TEST BUG: damages a COPY of a generated GDS: the input pair's guard ring is removed (its Activ,
# pSD, contacts, Metal1 and the Via1 on it), so our own rule GR.1 must fail; nothing else of the cell changes.
"""Usage: python3.13 remove_guard_ring.py <copy.gds> <cell>
The ring is the one closed substrate-tie ring of the GDS (gdsdamage.guard_ring). Deleted: Activ, Cont and
Via1 shapes inside it, pSD shapes inside it grown by 0.5 um, and the ring's outline cut out of Metal1."""
import argparse

from gdsdamage import ACTIV, CONT, METAL1, PSD, VIA1, Gds, die, guard_ring

ap = argparse.ArgumentParser()
ap.add_argument("gds")
ap.add_argument("cell")
a = ap.parse_args()
g = Gds(a.gds, a.cell)
ring = guard_ring(g)
n = {"Activ": g.remove_inside(ACTIV, ring), "Cont": g.remove_inside(CONT, ring),
     "Via1": g.remove_inside(VIA1, ring), "pSD": g.remove_inside(PSD, ring.sized(500))}
if not n["Activ"] or not n["Cont"]:
    die(f"the ring's shapes were not found as shapes of their own: {n}")
g.cut(METAL1, ring)
g.save()
print("remove_guard_ring: deleted " + ", ".join(f"{v} {k}" for k, v in n.items()) + "; the ring cut out of Metal1")
