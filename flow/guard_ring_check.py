#!/usr/bin/env python3.13
"""Own layout rule GR.1: every gate of the input pair (GatPoly over Activ whose poly is on net
inp or inn, nets found through the labels on Metal3) lies inside the hole of ONE closed ring of
substrate-tie Activ (Activ and pSD, outside NWell, not under GatPoly), and that ring
  * is contacted all round: at least one Cont per 2 um of the ring's outer perimeter,
  * carries Metal1 over at least 80 % of its area, and
  * is tied to net vss (through Cont, Metal1, vias and the Metal3 vss label).
Deleting the ring (or opening it, which removes the hole) fails the rule.
A GDS that cannot be read (missing, empty, truncated, not a GDS) or without the top cell fails, named.
Usage: python3.13 flow/guard_ring_check.py [--json out.json] layout.gds topcell ; exit 0 if OK."""
import json
import sys

import check_cli  # noqa: E402  (same folder)

import klayout.db as kdb

CONT_PITCH_UM = 2.0      # at least one Cont per this length of the ring's outer perimeter
M1_COVERAGE_MIN = 0.8    # Metal1 over at least this share of the ring's area


def check(gds, cell):
    ly, probs = check_cli.read_gds(gds)
    if ly is None:
        return probs, {}
    top = ly.cell(cell)
    if top is None:
        return [f"top cell {cell} not in {gds}"], {}
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))

    def lay(l, d=0):
        return l2n.make_polygon_layer(ly.layer(l, d))

    activ, poly, cont, m1, v1, m2, v2, m3 = lay(1), lay(5), lay(6), lay(8), lay(19), lay(10), lay(29), lay(30)
    psd, nwell = lay(14), lay(31)
    m3_lbl = l2n.make_text_layer(ly.layer(30, 25))
    tap = activ & psd - nwell - poly
    # conductors: substrate ties, poly and metals
    l2n.register(tap, "tap")
    tap_net = tap
    for a in (tap_net, poly, cont, m1, v1, m2, v2, m3):
        l2n.connect(a)
    l2n.connect(tap_net, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, m1)
    l2n.connect(m1, v1)
    l2n.connect(v1, m2)
    l2n.connect(m2, v2)
    l2n.connect(v2, m3)
    l2n.connect(m3, m3_lbl)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)
    probs = []
    gates = kdb.Region()
    for n in ("inp", "inn"):
        net = circ.net_by_name(n) if circ else None
        if net is None:
            probs.append(f"net {n} not found (no Metal3 label?)")
            continue
        g = l2n.shapes_of_net(net, poly, True) & activ
        if g.is_empty():
            probs.append(f"net {n}: no gate")
        gates += g
    info = {"input_gates": gates.count()}
    if gates.is_empty():
        return probs or ["no input-pair gates found"], info
    rings = [p for p in tap.dup().merged().each() if p.holes() > 0]
    info["tap_rings"] = len(rings)
    owner = None
    for p in rings:
        hole = kdb.Region()
        for h in range(p.holes()):
            hole.insert(kdb.Polygon(list(p.each_point_hole(h))))
        if (gates - hole).is_empty():
            owner = p
            break
    if owner is None:
        probs.append("input-pair gates are not all inside one closed substrate-tie ring")
        return probs, info
    ring = kdb.Region(owner)
    hull = kdb.Region(kdb.Polygon(list(owner.each_point_hull())))
    ncont = (cont & ring).count()
    perim_um = hull.perimeter() * ly.dbu
    m1_cov = (ring & m1).area() / max(ring.area(), 1)
    info.update({"ring_contacts": ncont, "ring_perimeter_um": round(perim_um, 3), "ring_m1_coverage": round(m1_cov, 3)})
    if ncont < perim_um / CONT_PITCH_UM:
        probs.append(f"ring has {ncont} contacts for {perim_um:.1f} um perimeter (< 1 per {CONT_PITCH_UM:g} um)")
    if m1_cov < M1_COVERAGE_MIN:
        probs.append(f"Metal1 covers {m1_cov * 100:.4g} % of the ring (< {M1_COVERAGE_MIN * 100:g} %)")
    vss = circ.net_by_name("vss")
    if vss is None:
        probs.append("net vss not found")
    else:
        vss_tap = l2n.shapes_of_net(vss, tap_net, True)
        if (ring - vss_tap).area() > 0:
            probs.append("ring is not tied to vss")
    return probs, info


def main(argv):
    return check_cli.run(argv, 2, __doc__, check, "guard ring rule GR.1", key="pass", word=("PASS", "FAIL"), prefix="GR.1: ")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
