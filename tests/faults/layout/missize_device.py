#!/usr/bin/env python3.13
# DELIBERATE TEST BUG: damages a COPY of a generated GDS: one device's channel is drawn narrower than its
# netlist says (the Activ under each of its gates cut back at the top by a share of its width), so both LVS
# flows must fail on that device's W.
"""Usage: python3.13 missize_device.py <copy.gds> <cell> --lvsdb <clean .lvsdb> --device M1 --cut 0.2
The device's fingers come from the clean design's KLayout LVS database (flow/matching_check.py's reading);
each finger's gate (GatPoly over Activ) loses the top `cut` of its width, rounded to the 5 nm grid."""
import argparse

import klayout.db as kdb

from gdsdamage import ACTIV, GATPOLY, Gds, Lvsdb, die

ap = argparse.ArgumentParser()
ap.add_argument("gds")
ap.add_argument("cell")
ap.add_argument("--lvsdb", required=True)
ap.add_argument("--device", required=True)
ap.add_argument("--cut", type=float, required=True)
a = ap.parse_args()
if not 0 < a.cut < 0.5:
    die(f"--cut {a.cut}: a share between 0 and 0.5 is asked")
g = Gds(a.gds, a.cell)
gates = (g.region(GATPOLY) & g.region(ACTIV)).merged()
notch = kdb.Region()
for x, y in Lvsdb(a.lvsdb).fingers(a.device):
    hit = [p.bbox() for p in gates.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).each()]
    if len(hit) != 1:
        die(f"{len(hit)} gates at finger ({x}, {y}) nm of {a.device}, expected one")
    b = hit[0]
    dw = round(b.height() * a.cut / 5) * 5
    notch += kdb.Region(kdb.Box(b.left, b.top - dw, b.right, b.top))
g.cut(ACTIV, notch)
g.save()
print(f"missize_device: {notch.count()} gates of {a.device} narrowed by {a.cut:.0%}")
