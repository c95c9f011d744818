#!/usr/bin/env python3.13
# DELIBERATE TEST BUG: damages a COPY of a generated GDS: the Metal3 trunk of one internal net is deleted, so
# the devices that trunk joined are left apart (an open) while the netlists stay as generated: both LVS flows
# must fail.
"""Usage: python3.13 open_net.py <copy.gds> <cell> --lvsdb <clean .lvsdb> --net C
The net's Metal3 shapes are found through the clean design's KLayout LVS database; every one is deleted
(refused, exit 2, if the net has none)."""
import argparse

from gdsdamage import METAL3, Gds, Lvsdb

ap = argparse.ArgumentParser()
ap.add_argument("gds")
ap.add_argument("cell")
ap.add_argument("--lvsdb", required=True)
ap.add_argument("--net", required=True)
a = ap.parse_args()
g = Gds(a.gds, a.cell)
r = Lvsdb(a.lvsdb).net_region(a.net, g, METAL3)
n = g.remove_inside(METAL3, r)
g.save()
print(f"open_net: {n} Metal3 shapes of net {a.net} deleted")
