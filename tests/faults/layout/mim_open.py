#!/usr/bin/env python3.13
# DELIBERATE TEST BUG: damages a COPY of a generated GDS: every Vmim cut over the MIM capacitor is deleted,
# so TopMetal1 no longer reaches the MIM (the capacitor's top plate): the capacitor's top net is open. Both
# LVS flows and the kit's DRC (a MIM without Vmim over it) must fail.
"""Usage: python3.13 mim_open.py <copy.gds> <cell>
The cuts deleted are the Vmim shapes inside the MIM layer; refused (exit 2) when there are none."""
import argparse

from gdsdamage import MIM, VMIM, Gds, die

ap = argparse.ArgumentParser()
ap.add_argument("gds")
ap.add_argument("cell")
a = ap.parse_args()
g = Gds(a.gds, a.cell)
n = g.remove_inside(VMIM, g.region(MIM).merged())
if n == 0:
    die("no Vmim cut inside a MIM")
g.save()
print(f"mim_open: {n} Vmim cuts deleted")
