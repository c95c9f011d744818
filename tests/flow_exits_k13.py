#!/usr/bin/env python3.13
"""The KLayout side of tests/test_flow_exits.py (python3.13 with the klayout module): draws the small layouts the
test runs flow/peer_check.py, flow/layout_check.py and flow/fill.py on, and measures a filled block against the
kit's filler rules.

  python3.13 tests/flow_exits_k13.py peer DIR
        DIR/ours.gds (cells OURS_<case>), DIR/kit_src.gds (the same drawing as KIT_<case>), DIR/cases.txt: two NMOS
        cases, a narrow finger (w 150 nm, L 130 nm: the kit PCell's M1.d and Gat.e are known there) and a wide one
        (w 2000 nm, L 1000 nm). Both sides are drawn alike (the peer comparison finds no difference); the kit's
        DRC is replaced in the test by a stand-in, so the drawing need not be DRC clean.
  python3.13 tests/flow_exits_k13.py cell DIR CELL
        DIR/CELL.gds (a 20 x 10 um prBoundary and one Metal1 box), DIR/CELL.cdl, DIR/CELL.spice (one line each)
  python3.13 tests/flow_exits_k13.py fill-block OUT.gds TOP KIND
        a 100 x 100 um block (prBoundary 189/0) for flow/fill.py. KIND: empty (nothing drawn: Activ and GatPoly
        both need fill); drawn (two Activ stripes 98 x 4.5 um under pSD, 9.0 % of the block, and two GatPoly
        stripes 100 x 2.2 um, 4.4 %: both below flow/fill.py's targets, 43 % and 20 %); no_gatpoly_room (empty, and
        GatPoly's nofill, 5/23, over the whole block: GatPoly cannot be filled)
  python3.13 tests/flow_exits_k13.py filler-rules FILLED.gds TOP IHP
        JSON {rule: number of markers} of the Activ and GatPoly filler (datatype 22) of a block flow/fill.py filled,
        against the widths and spaces of the kit's rule table as flow/fill.py reads it (fill.specs): Activ filler
        width (AFil.a1) and space (the larger of the two the kit gives, flow/fill.py's), GatPoly filler width
        (GFil.b) and space (GFil.c), neither wider than its maximum in both directions (AFil.a, GFil.a: the kit
        deck's own test, sized in by half the maximum and out again), and GatPoly filler at least GFil.d from the
        Activ filler (flow/fill.py's keep-out); plus {"Activ_fill_um2", "GatPoly_fill_um2"}. This measures a few
        rules of the kit's deck, not the deck (what of the deck was run: tests/test_flow_exits.py's docstring).
"""
import json
import sys
from pathlib import Path

import klayout.db as kdb

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "flow"))
import fill  # noqa: E402

PEER_CASES = [("OURS_nmos_w150_l130_ng1", "nmos", 150, 130, 1), ("OURS_nmos_w2000_l1000_ng1", "nmos", 2000, 1000, 1)]


def _write(ly, path):
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(path), opt)


def _device(cell, ly, w, l):
    """One finger: Activ w tall, a GatPoly gate l long crossing it with 180 nm end caps, 340 nm diffusions."""
    act, poly = ly.layer(1, 0), ly.layer(5, 0)
    cell.shapes(act).insert(kdb.Box(0, 0, 340 + l + 340, w))
    cell.shapes(poly).insert(kdb.Box(340, -180, 340 + l, w + 180))


def peer(d):
    d = Path(d)
    for prefix, out in (("OURS_", "ours.gds"), ("KIT_", "kit_src.gds")):
        ly = kdb.Layout()
        ly.dbu = 0.001
        for name, _pol, w, l, _ng in PEER_CASES:
            _device(ly.create_cell(name.replace("OURS_", prefix)), ly, w, l)
        _write(ly, d / out)
    (d / "cases.txt").write_text("".join(" ".join(map(str, c)) + "\n" for c in PEER_CASES))


def cell(d, name):
    d = Path(d)
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    top.shapes(ly.layer(189, 0)).insert(kdb.Box(0, 0, 20000, 10000))
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(1000, 1000, 3000, 9000))
    _write(ly, d / f"{name}.gds")
    (d / f"{name}.cdl").write_text(f"* {name}\n")
    (d / f"{name}.spice").write_text(f"* {name}\n")


def fill_block(path, top_name, kind):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(top_name)
    top.shapes(ly.layer(189, 0)).insert(kdb.Box(0, 0, 100_000, 100_000))
    if kind == "drawn":
        act, poly, psd = ly.layer(*fill.LAYERS["Activ"]), ly.layer(*fill.LAYERS["GatPoly"]), ly.layer(*fill.OTHER["pSD"])
        for y in (20_000, 60_000):
            top.shapes(act).insert(kdb.Box(1000, y, 99_000, y + 4500))
            top.shapes(psd).insert(kdb.Box(700, y - 300, 99_300, y + 4800))
            top.shapes(poly).insert(kdb.Box(0, y + 15_000, 100_000, y + 17_200))
    elif kind == "no_gatpoly_room":
        top.shapes(ly.layer(fill.LAYERS["GatPoly"][0], fill.NOFILL_DT)).insert(kdb.Box(0, 0, 100_000, 100_000))
    elif kind != "empty":
        raise ValueError(f"unknown block kind {kind!r}")
    _write(ly, path)


def filler_rules(gds, top_name, ihp):
    spec = fill.specs(fill.rules(Path(ihp)))
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(top_name)

    def filler(name):
        li = ly.find_layer(fill.LAYERS[name][0], fill.FILLER_DT)
        r = kdb.Region(top.begin_shapes_rec(li)) if li is not None else kdb.Region()
        r.merge()
        return r

    um = lambda v: int(round(v * 1000))
    a, g = filler("Activ"), filler("GatPoly")
    sa, sg = spec["Activ"], spec["GatPoly"]
    too_wide = lambda r, w: r.sized(-um(w) // 2).sized(um(w) // 2)
    out = {
        "AFil.a": too_wide(a, sa["w_max"]).count(),
        "AFil.a1": a.width_check(um(sa["w_min"])).count(),
        "AFil.b": a.space_check(um(sa["space"])).count(),
        "GFil.a": too_wide(g, sg["w_max"]).count(),
        "GFil.b": g.width_check(um(sg["w_min"])).count(),
        "GFil.c": g.space_check(um(sg["space"])).count(),
        "GFil.d to the Activ filler": g.separation_check(a, um(sg["keep"]["Activ_filler"])).count()
        + (g & a).count(),
    }
    um2 = ly.dbu * ly.dbu
    return {"rules": out, "Activ_fill_um2": a.area() * um2, "GatPoly_fill_um2": g.area() * um2}


def main(argv):
    if argv[:1] == ["peer"] and len(argv) == 2:
        peer(argv[1])
    elif argv[:1] == ["cell"] and len(argv) == 3:
        cell(argv[1], argv[2])
    elif argv[:1] == ["fill-block"] and len(argv) == 4:
        fill_block(argv[1], argv[2], argv[3])
    elif argv[:1] == ["filler-rules"] and len(argv) == 4:
        print(json.dumps(filler_rules(argv[1], argv[2], argv[3])))
    else:
        print(__doc__, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
