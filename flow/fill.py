#!/usr/bin/env python3.13
"""Density fill of a finished block (issue 12): Activ, GatPoly, Metal1-5, TopMetal1-2 filler shapes
(datatype 22) added to a copy of the GDS, so that the kit's density rules hold on the block.

  python3.13 flow/fill.py --gds in.gds --top CELL --out out.gds [--ihp $IHP] [--json fill.json]

Rule-aware: every width, space, keep-out and density limit is read from the kit's rule table, the
same files and the same precedence the kit's DRC deck uses (libs.tech/klayout/tech/drc/rule_decks/
sg13g2_tech_default.json overridden by python/sg13g2_pycell_lib/sg13g2_tech_mod.json). Where the
main deck has no value the extra deck's documented table (drc/docs/extra_rules.md) is read: filler
widths and spaces. Where the two give different values for one rule (Activ:filler space: table
AFil_b 1.0 um, extra deck AFil.b 0.42 um) the larger one is used.

Method, per layer: the fill area is the prBoundary minus the keep-outs: the drawn layer and every
layer its rules name, grown by the rule's distance, and the layer's own nofill (datatype 23) if the
design draws one, grown by the filler space. It is cut by a grid of squares of the largest allowed
filler width, spaced by a gap g (>= the filler space; half of it is kept inside the boundary, so
two filled blocks may abut); every piece of at least the smallest filler width in both directions
becomes a filler rectangle; or, where that fills more (a dense block, whose free room is strips and
corners between the rows), every part of the allowed area at least the smallest width wide, cut by
the same grid, kept as drawn (rectilinear pieces). The gap is chosen, from wide to narrow, as the first for which the
block's density reaches the target (lower limit + 40 % of the window between the limits; lower
limit + 5 points where there is no upper limit). A layer already drawn at or above its target gets no fill.
Activ and GatPoly fill never overlap (the kit's
LVS deck joins both filler layers to the device layers: poly fill over active fill would extract
as a transistor): the GatPoly fill keeps 1.1 um (GFil.d) from the Activ fill. Where both are below their
targets and Activ filled first leaves GatPoly short of its target, the two are filled together in rows
(fill_rows: Activ rows with GatPoly rows between them), when that brings both closer to their targets. The fill goes into one child cell <top>_FILL, instantiated once
in the top cell; nothing of the design is changed. The block's densities before and after are
written to --json. Every layer's density after the fill (drawn + filler, or drawn alone where no fill was
needed) is held to the kit's global density limits, both ends inclusive as the kit's deck holds them
(judge_layers); the exit code is 1 when any layer is outside them, each such layer named (the kit's DRC
run with density judges the block as well).
"""
import argparse
import json
import os
import sys
from pathlib import Path

try:
    import klayout.db as kdb
except ModuleNotFoundError:  # the density verdict (judge_layers) needs no KLayout; main() does and says so
    kdb = None

GRID = 5  # nm

# layer name -> (drawing layer, filler datatype 22, nofill datatype 23)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}
OTHER = {"Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0), "TRANS": (26, 0),
         "SalBlock": (28, 0), "PWellBlock": (46, 21)}
FILLER_DT, NOFILL_DT = 22, 23


def rules(ihp: Path):
    """The main deck's table (JSON, tech file over the deck default) plus the extra deck's filler
    rules as its documentation table lists them (docs/extra_rules.md: `| M1Fil.a1 | ... | 1 |`),
    keyed 'x:M1Fil.a1'."""
    drc = ihp / "libs.tech/klayout/tech/drc"
    tech = ihp / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
    r = json.load(open(drc / "rule_decks/sg13g2_tech_default.json"))["drc_rules"]
    if tech.exists():
        r.update(json.load(open(tech))["drc_rules"])
    for line in (drc / "docs/extra_rules.md").read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) >= 3 and "Fil." in cells[0]:
            try:
                r["x:" + cells[0]] = float(cells[-1])
            except ValueError:
                pass
    need = [f"x:{p}" for p in ("AFil.a", "AFil.a1", "AFil.b", "GFil.a", "GFil.b", "GFil.c", "TM1Fil.a",
                                "TM1Fil.b", "TM1Fil.d", "TM2Fil.a", "TM2Fil.b", "TM2Fil.d")]
    need += [f"x:M{n}Fil.{k}" for n in range(1, 6) for k in ("a1", "b", "d")]
    missing = [k for k in need if k not in r]
    if missing:
        sys.exit(f"fill: the kit's extra-rule table lacks {missing} ({drc / 'docs/extra_rules.md'})")
    return r


def specs(r):
    """Per fill layer: widths, spaces, keep-outs (layer -> space), density limits. um."""
    metal = lambda n: {
        "w_min": r[f"x:M{n[-1]}Fil.a1"], "w_max": r["MFil_a2"], "space": r[f"x:M{n[-1]}Fil.b"],
        "keep": {n: r["MFil_c"], "TRANS": r[f"x:M{n[-1]}Fil.d"]},
        "min": r["M1_j"] if n == "Metal1" else r["Mn_j"], "max": r["M1_k"] if n == "Metal1" else r["Mn_k"],
        "local": (r["MFil_h"], r["MFil_k"]),
    }
    top = lambda n, p: {
        "w_min": r[f"x:{p}Fil.a"], "w_max": r[f"{p}Fil_a1"], "space": r[f"x:{p}Fil.b"],
        "keep": {n: r[f"{p}Fil_c"], "TRANS": r[f"x:{p}Fil.d"]}, "min": r[f"{p}_c"], "max": r[f"{p}_d"], "local": None,
    }
    s = {
        "Activ": {"w_min": r["x:AFil.a1"], "w_max": r["x:AFil.a"], "space": max(r["x:AFil.b"], r["AFil_b"]),
                  "keep": {"Activ": r["AFil_c1"], "Cont": r["AFil_c"], "GatPoly": r["AFil_c"],
                           "NWell": r["AFil_d"], "nBuLay": r["AFil_d"], "TRANS": r["AFil_e"],
                           "PWellBlock": r["AFil_i"]},
                  "min": r["AFil_g"], "max": r["AFil_g1"], "local": (r["AFil_g2"], r["AFil_g3"])},
        "GatPoly": {"w_min": r["x:GFil.b"], "w_max": r["x:GFil.a"], "space": r["x:GFil.c"],
                    "keep": {"Activ": r["GFil_d"], "GatPoly": r["GFil_d"], "Cont": r["GFil_d"],
                             "pSD": r["GFil_d"], "SalBlock": r["GFil_d"], "NWell": r["GFil_e"],
                             "nBuLay": r["GFil_e"], "TRANS": r["GFil_f"],
                             # our choice: the Activ fill counts as Activ (no poly over active fill)
                             "Activ_filler": r["GFil_d"]},
                    "min": r["GFil_g"], "max": None, "local": None},
    }
    for n in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        s[n] = metal(n)
    s["TopMetal1"] = top("TopMetal1", "TM1")
    s["TopMetal2"] = top("TopMetal2", "TM2")
    return s


def xy(v):
    """(x, y) of a value given for both directions (an int) or for each (a pair)."""
    return (v, v) if isinstance(v, int) else tuple(v)


def fill_grid(box, wl, g, shift=0):
    """Cells wl wide spaced g apart over box, on a grid anchored at multiples of the pitch wl + g, moved by
    shift; each of wl, g and shift one value for x and y, or an (x, y) pair (fill_rows' rows of cells)."""
    grid = kdb.Region()
    (wx, wy), (gx, gy), (sx, sy) = xy(wl), xy(g), xy(shift)
    px, py = wx + gx, wy + gy
    x0, y0 = box.left - box.left % px, box.bottom - box.bottom % py
    x0 += sx - px if sx else 0
    y0 += sy - py if sy else 0
    y = y0
    while y < box.top:
        x = x0
        while x < box.right:
            grid.insert(kdb.Box(x, y, x + wx, y + wy))
            x += px
        y += py
    return grid


def slab_fill(avail, box, wl, ws, g, shift=0):
    """Filler shapes: the allowed area cut by a grid of wl x wl cells spaced g apart (fill_grid's); each piece
    that is a rectangle of at least ws x ws is kept whole, of any other piece the largest such
    rectangle of its decomposition. Shapes in different cells are >= g apart, pieces of one cell
    are separated by a keep-out (>= 2 x its distance)."""
    grid = fill_grid(box, wl, g, shift)
    pieces = avail & grid
    out = kdb.Region()
    for poly in pieces.each():
        if poly.is_box():
            bb = poly.bbox()
            if bb.width() >= ws and bb.height() >= ws:
                out.insert(bb)
            continue
        best = None
        for mode in (kdb.Polygon.TD_htrapezoids, kdb.Polygon.TD_vtrapezoids):
            for t in poly.decompose_trapezoids(mode):
                bb = t.bbox()
                if t.is_box() and bb.width() >= ws and bb.height() >= ws and (best is None or bb.area() > best.area()):
                    best = bb
        if best is not None:
            out.insert(best)
    return out


def opened(r, ws):
    """The parts of r at least ws wide (a morphological opening with square corners)."""
    d = ws // 2 - 1
    o = r.sized(-d, -d, 2).sized(d, d, 2)
    o.merge()
    return o & r


def multi_fill(avail, box, wl, ws, g, shift=0):
    """The allowed area's parts at least ws wide, cut by the grid of wl squares spaced g apart (fill_grid's;
    a filler is at most wl wide), each piece again only where it is at least ws wide. Kept as
    drawn (rectilinear, not only rectangles): in a dense block the free room is strips and corners
    between the rows, which slab_fill's one rectangle per grid cell wastes. The better of the two."""
    grid = fill_grid(box, wl, g, shift)
    pieces = opened(opened(avail, ws) & grid, ws)
    # the opening keeps every part ws wide along x and y; a step between two corners can still be
    # narrower than ws measured corner to corner (the deck measures Euclidean): cut such a step away
    # (the box around the two edges, grown by a grid step, on the grid) and open again, until none is left
    for _ in range(8):
        bad = pieces.width_check(ws, False, kdb.Metrics.Euclidian).polygons()
        bad += pieces.space_check(min(xy(g)), False, kdb.Metrics.Euclidian).polygons()
        if bad.is_empty():
            break
        cut = kdb.Region()
        for q in bad.each():
            b = q.bbox()
            lo = lambda v: (v - GRID) // GRID * GRID
            hi = lambda v: -(-(v + GRID) // GRID) * GRID
            cut.insert(kdb.Box(lo(b.left), lo(b.bottom), hi(b.right), hi(b.top)))
        pieces = opened(pieces - cut, ws)
    else:
        pieces = kdb.Region()
    rects = slab_fill(avail, box, wl, ws, g, shift)
    return pieces if pieces.area() > rects.area() else rects


def snap(v_um, up=True):
    n = round(v_um * 1000.0)
    q = -(-n // GRID) if up else n // GRID
    return q * GRID


def flat(ly, top, layer):
    li = ly.find_layer(*layer)
    if li is None:
        return kdb.Region()
    r = kdb.Region()
    r.insert(top.begin_shapes_rec(li))  # a flat copy (a Region built on the iterator stays tied to the layout)
    r.merge()
    return r


def density_verdict(density, lo, hi):
    """Why a layer's global density (a fraction of the block) is outside the kit's limits [lo, hi], both
    inclusive (hi None: no upper limit); None when it is within them. A density that is not a finite number
    is outside (a layer that could not be measured is not within its limits)."""
    if isinstance(density, bool) or not isinstance(density, (int, float)) or density != density \
            or density in (float("inf"), float("-inf")):
        return f"density {density!r} is not a number"
    if density < lo:
        return f"{100 * density:.4f} % below the kit's minimum {100 * lo:g} %"
    if hi is not None and density > hi:
        return f"{100 * density:.4f} % above the kit's maximum {100 * hi:g} %"
    return None


def judge_layers(densities, spec):
    """{layer: reason} of every fill layer (LAYERS) whose density in `densities` ({layer: fraction}) is
    outside its limits in `spec` (specs()), or missing; empty when every layer is within its limits."""
    bad = {}
    for name in LAYERS:
        if name not in densities:
            bad[name] = "density not measured"
            continue
        why = density_verdict(densities[name], spec[name]["min"], spec[name]["max"])
        if why:
            bad[name] = why
    return bad


# extra gap over the filler space, from sparse to dense (um): first_reaching's gaps, the first reaching the target kept
GAP_EXTRAS = [4.0, 3.0, 2.0, 1.5, 1.0, 0.7, 0.5, 0.3, 0.15, 0.0]
# fill_rows' GatPoly row heights (um), from tall to short: 4.0 down to 0.7 in 0.1 um steps
ROW_HEIGHTS = [round(4.0 - 0.1 * k, 1) for k in range(34)]


def even_gap(gmin, extra_um):
    """The gap gmin + extra (nm), rounded up to an even number of grid steps (g/2 on the grid)."""
    return -(-(gmin + snap(extra_um)) // (2 * GRID)) * 2 * GRID


def target_of(sp):
    """A layer's fill target: lower limit + 40 % of the window between the limits; lower limit + 5 points where
    there is no upper limit."""
    return sp["min"] + (0.4 * (sp["max"] - sp["min"]) if sp["max"] is not None else 0.05)


def square_grid(wl, g):
    """The grid of every fill layer: wl squares spaced g in x and y, g/2 kept inside the boundary."""
    return {"w": wl, "g": g, "shift": 0, "inset": g // 2}


def fill_rank(cand, spec, targets):
    """How good an Activ + GatPoly fill is: (2, 0) both at or above their targets (Activ within its maximum);
    (1, m) both within the kit's limits, m the smaller of the two margins above the minimum, each as a fraction
    of its target's; (0, -d) else, d how far the worse layer lies below its minimum (a fraction of it) or 1."""
    dens = {n: cand[n]["dens"] for n in ("Activ", "GatPoly")}
    within = {n: density_verdict(dens[n], spec[n]["min"], spec[n]["max"]) is None for n in dens}
    if all(within.values()) and all(dens[n] >= targets[n] for n in dens):
        return (2, 0.0)
    if all(within.values()):
        return (1, min((dens[n] - spec[n]["min"]) / (targets[n] - spec[n]["min"]) for n in dens))
    return (0, -max(max(spec[n]["min"] - dens[n], 0.0) / spec[n]["min"] if dens[n] <= spec[n]["min"] else 1.0
                    for n in dens if not within[n]))


def fill_rows(greedy, fill_at, spec, targets):
    """The Activ and GatPoly fill of a block where both are below their targets. greedy: Activ filled first at
    its own first gap reaching its target, then GatPoly around it (the order of every other layer); kept when
    it brings both to their targets. It cannot on an empty block: Activ's first gap reaching its 43 % target
    is 2.0 um (49 %), and the 1.1 um keep-out of GatPoly from the Activ fill on each side closes those
    channels: GatPoly stays at 0 %, below its 15 % minimum. Else rows: the Activ squares in rows (their filler
    space apart in a row), the rows a GatPoly row height plus that keep-out twice apart, and GatPoly in cells of
    the same row pitch shifted to the middle of the room between two Activ rows (its filler space apart in x).
    The row heights of ROW_HEIGHTS are tried from tall (little Activ) to short; the first that brings both to
    their targets is taken, else the candidate fill_rank ranks highest (greedy on a tie). On the 100 x 100 um
    empty block of tests/test_flow_exits.py: rows 4.7 um apart, Activ 43.2 %, GatPoly 21.4 %.
    fill_at(name, grid, activ_fill) fills one layer on a grid (fill_grid's w, g, shift and the inset kept
    inside the boundary); returns {"Activ": .., "GatPoly": .., "how": ..}."""
    best, best_rank = greedy, fill_rank(greedy, spec, targets)
    if best_rank[0] == 2:
        return best
    sa, sp = spec["Activ"], spec["GatPoly"]
    wa, ga = snap(sa["w_max"], up=False), even_gap(snap(sa["space"]), 0.0)
    wg, gg = snap(sp["w_max"], up=False), even_gap(snap(sp["space"]), 0.0)
    keep = snap(sp["keep"]["Activ_filler"])
    for h in ROW_HEIGHTS:
        gy = even_gap(2 * keep + snap(h), 0.0)           # room between two Activ rows
        pitch = wa + gy
        hc = min(wg, pitch - gg)                          # GatPoly cell height, centred in that room
        ca = fill_at("Activ", {"w": wa, "g": (ga, gy), "shift": 0, "inset": ga // 2}, None)
        cp = fill_at("GatPoly", {"w": (wg, hc), "g": (gg, pitch - hc), "shift": (0, wa + gy // 2 - hc // 2),
                                 "inset": gg // 2}, ca["shapes"])
        cand = {"Activ": ca, "GatPoly": cp, "how": f"rows: Activ rows {gy / 1000:g} um apart, GatPoly between them"}
        r = fill_rank(cand, spec, targets)
        if r > best_rank:
            best, best_rank = cand, r
        if r[0] == 2:
            break
    return best


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--ihp", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2"))
    ap.add_argument("--json")
    a = ap.parse_args()
    if kdb is None:
        sys.exit("fill: the klayout module is missing (run it with python3.13, which has it)")
    ly = kdb.Layout()
    ly.read(a.gds)
    if ly.dbu != 0.001:
        sys.exit(f"fill: database unit {ly.dbu} um, expected 0.001")
    top = ly.cell(a.top)
    if top is None:
        sys.exit(f"fill: top cell {a.top} not in {a.gds}")
    if ly.cell(f"{a.top}_FILL") is not None:
        sys.exit(f"fill: {a.gds} already has a cell {a.top}_FILL (already filled?)")
    spec = specs(rules(Path(a.ihp)))
    bnd = flat(ly, top, (189, 0))
    if bnd.is_empty():
        sys.exit(f"fill: {a.top} has no prBoundary (189/0): the density area is undefined")
    chip = kdb.Region(bnd.bbox())
    chip_area = chip.area()
    top_index = top.cell_index()
    drawn = {n: flat(ly, top, l) for n, l in {**LAYERS, **OTHER}.items()}
    nofill = {n: flat(ly, top, (l[0], NOFILL_DT)) for n, l in LAYERS.items()}
    # (cell objects may move when cells are created: refer to cells by index from here on)
    fill_index = ly.create_cell(f"{a.top}_FILL").cell_index()
    report = {"top": a.top, "chip_area_um2": chip_area * 1e-6, "layers": {}}
    targets = {n: target_of(spec[n]) for n in LAYERS}

    def avail_for(name, inset, activ_fill):
        # where a filler shape of layer name may lie: every keep-out at its full distance (activ_fill: the Activ
        # fill placed), the nofill layer at the filler space, and `inset` inside the boundary (two filled blocks
        # may abut)
        sp = spec[name]
        keep = kdb.Region()
        for k, dist in sp["keep"].items():
            src = activ_fill if k == "Activ_filler" else drawn[k]
            keep += src.sized(snap(dist))
        keep += nofill[name].sized(snap(sp["space"]))
        av = chip.sized(-inset) - keep
        av.merge()
        return av

    def fill_at(name, grid, activ_fill):
        """One fill of layer name on grid (square_grid's or fill_rows'), around the Activ fill activ_fill:
        {"shapes", "dens", "grid", "ws", "avail_um2"}."""
        ws = snap(spec[name]["w_min"])
        av = avail_for(name, grid["inset"], activ_fill if activ_fill is not None else kdb.Region())
        shapes = multi_fill(av, chip.bbox(), grid["w"], ws, grid["g"], grid["shift"])
        return {"shapes": shapes, "dens": (drawn[name] + shapes).area() / chip_area, "grid": grid, "ws": ws,
                "avail_um2": av.area() * 1e-6}

    def first_reaching(name, activ_fill):
        # gaps from sparse to dense: the first that reaches the target (else the densest)
        wl = snap(spec[name]["w_max"], up=False)
        for extra in GAP_EXTRAS:
            c = fill_at(name, square_grid(wl, even_gap(snap(spec[name]["space"]), extra)), activ_fill)
            if c["dens"] >= targets[name]:
                break
        return c

    # Activ and GatPoly both below their targets: the order (Activ first, each at its own first gap) is kept when
    # it brings both to their targets, else the better of it and fill_rows' rows (fill_rank)
    joint = None
    if all(drawn[n].area() / chip_area < targets[n] for n in ("Activ", "GatPoly")):
        ga = first_reaching("Activ", kdb.Region())
        greedy = {"Activ": ga, "GatPoly": first_reaching("GatPoly", ga["shapes"]), "how": "Activ first"}
        joint = fill_rows(greedy, fill_at, spec, targets)
    placed = {}
    final = {}
    for name, (lnum, ldt) in LAYERS.items():
        sp = spec[name]
        d0 = drawn[name].area() / chip_area
        target = targets[name]
        rec = {"drawn_density": round(d0, 4), "min": sp["min"], "max": sp["max"], "target": round(target, 4)}
        if d0 >= target:
            rec.update(filled_density=round(d0, 4), fill_shapes=0)
            report["layers"][name] = rec
            placed[name] = kdb.Region()
            final[name] = d0
            continue
        if joint and name in joint:
            c = joint[name]
            rec["order"] = joint["how"]
        else:
            c = first_reaching(name, placed.get("Activ", kdb.Region()))
        shapes, dens = c["shapes"], c["dens"]
        ly.cell(fill_index).shapes(ly.layer(lnum, FILLER_DT)).insert(shapes)
        placed[name] = shapes
        gr = c["grid"]
        um = lambda v: v / 1000 if isinstance(v, int) else [x / 1000 for x in v]  # one value, or (x, y)
        rec.update(filled_density=round(dens, 4), fill_shapes=shapes.count(), pitch_gap_um=um(gr["g"]),
                   grid_shift_um=um(gr["shift"]), widths_um=[um(gr["w"]), c["ws"] / 1000],
                   fill_area_um2=round(c["avail_um2"], 1))
        final[name] = dens
        report["layers"][name] = rec
    outside = judge_layers(final, spec)
    for name, why in outside.items():
        report["layers"].setdefault(name, {})["verdict"] = f"outside limits: {why}"
    ok = not outside
    ly.cell(top_index).insert(kdb.CellInstArray(fill_index, kdb.Trans()))
    tmp = a.out + ".tmp.gds"
    ly.write(tmp)
    os.replace(tmp, a.out)
    for n, rec in report["layers"].items():
        hi = "-" if rec["max"] is None else f"{100 * rec['max']:.0f}"
        print(f"fill {a.top} {n:9s}: {100*rec['drawn_density']:5.1f} % drawn -> {100*rec['filled_density']:5.1f} % "
              f"(limits {100*rec['min']:.0f}..{hi} %, {rec['fill_shapes']} shapes)")
    for n, why in outside.items():
        print(f"fill {a.top} {n}: outside the kit's density limits: {why}")
    report["ok"] = ok
    if a.json:
        Path(a.json).write_text(json.dumps(report, indent=1) + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
