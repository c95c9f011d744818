#!/usr/bin/env python3.13
"""Hold our LEF against the GDS and against what a floorplan needs:
  * KLayout loads it: one macro named like the cell, its outline equal to the prBoundary (189/0);
  * its pins are exactly the GDS pins: per pin name, the set of Metal3 RECTs in the LEF equals the
    set of Metal3 pin shapes (30/2) under that name's label (30/25) in the GDS;
  * every pin touches the cell boundary (a router reaches it from the edge on Metal3), and the
    supplies vdd/vss run from the bottom to the top edge (stripes);
  * the aspect ratio of the cell is at most 2:1.
Inputs that cannot be read fail, named (read_lef, read_gds_cell, lef_pins): a missing, empty or
truncated LEF, one KLayout cannot read, a RECT that does not parse; a GDS as flow/check_cli.py's
read_gds reads it, without the cell.
Usage: python3.13 flow/lef_check.py cell.lef cell.gds cell ; exit 0 if consistent."""
import re
import sys
from pathlib import Path

import klayout.db as kdb

import check_cli  # noqa: E402  (same folder: read_gds)

PINS = {"inp", "inn", "out", "ibias", "vdd", "vss"}
POWER = {"vdd", "vss"}
MAX_ASPECT = 2.0


def lef_pins(text):
    """({pin: {(layer, x0, y0, x1, y1) in nm}}, problems) from the LEF text: a RECT whose four
    coordinates are not numbers is a problem naming its pin and line."""
    out, probs = {}, []
    for m in re.finditer(r"PIN (\S+)(.*?)END \1", text, re.S):
        layer = None
        for line in m.group(2).splitlines():
            t = line.split()
            if t[:1] == ["LAYER"]:
                layer = t[1] if len(t) > 1 else None
            elif t[:1] == ["RECT"]:
                try:
                    r = tuple(round(float(v) * 1000) for v in t[1:5])
                except ValueError:
                    r = ()
                if len(r) != 4:
                    probs.append(f"LEF pin {m.group(1)}: unparsed line {line.strip()!r}")
                    continue
                out.setdefault(m.group(1), set()).add((layer,) + r)
    return out, probs


def gds_pins(g, c):
    """({pin: {(Metal3, x0, y0, x1, y1) in nm}}, prBoundary box) of cell c of the layout g."""
    shapes = [s.bbox() for s in c.each_shape(g.layer(30, 2))]
    out = {}
    for t in c.each_shape(g.layer(30, 25)):
        if not t.is_text():
            continue
        p = t.text_pos
        for b in shapes:
            if b.contains(p):
                out.setdefault(t.text_string, set()).add(("Metal3", b.left, b.bottom, b.right, b.top))
    pr = kdb.Region(c.begin_shapes_rec(g.layer(189, 0))).bbox()
    return out, pr


def read_lef(lef, cell):
    """(layout, macro cell, its OUTLINE box, LEF text, problems) of a LEF read by KLayout (also
    flow/tile_lef_check.py's). A problem names the LEF: missing, empty, not text, not ended by END
    LIBRARY (a truncated LEF can still load), unreadable by KLayout (a number replaced by text), no
    macro named like the cell."""
    p = Path(lef)
    if not p.exists():
        return None, None, None, "", [f"LEF {lef}: missing"]
    raw = p.read_bytes()
    if not raw.strip():
        return None, None, None, "", [f"LEF {lef}: empty file"]
    try:
        text = raw.decode()
    except UnicodeDecodeError as e:
        return None, None, None, "", [f"LEF {lef}: not text ({e})"]
    lines = [ln.split() for ln in text.splitlines() if ln.strip()]
    if lines[-1][:2] != ["END", "LIBRARY"]:
        return None, None, None, text, [f"LEF {lef}: its last statement is not END LIBRARY (truncated, or not a LEF)"]
    ly = kdb.Layout()
    try:
        ly.read(str(p))
    except RuntimeError as e:
        return None, None, None, text, [f"LEF {lef}: not readable ({str(e).splitlines()[0][:300]})"]
    c = ly.cell(cell)
    if c is None:
        return ly, None, None, text, [f"LEF has no macro {cell}"]
    outline = None
    for li in ly.layer_indexes():
        if ly.get_info(li).name == "OUTLINE":
            outline = kdb.Region(c.begin_shapes_rec(li)).bbox()
    return ly, c, outline, text, []


def read_gds_cell(gds, cell):
    """(layout, cell, problems) of the GDS the LEF is held against (flow/check_cli.py read_gds, and the
    cell must be in it)."""
    g, probs = check_cli.read_gds(gds)
    if g is None:
        return None, None, probs
    c = g.cell(cell)
    return g, c, ([] if c is not None else [f"GDS {gds}: no cell {cell}"])


def check(lef, gds, cell):
    ly, c, outline, text, probs = read_lef(lef, cell)
    g, gc, pr = read_gds_cell(gds, cell)
    probs += pr
    lp, pr = lef_pins(text)
    probs += pr
    if c is None or gc is None or probs:
        return probs
    gp, pr = gds_pins(g, gc)
    if outline is None:
        probs.append("no OUTLINE (SIZE) in the LEF")
    elif (outline.width() * ly.dbu, outline.height() * ly.dbu) != (pr.width() * 0.001, pr.height() * 0.001):
        probs.append(f"LEF size {outline} != prBoundary {pr}")
    if set(lp) != PINS:
        probs.append(f"LEF pins {sorted(lp)} != {sorted(PINS)}")
    if set(gp) != PINS:
        probs.append(f"GDS pins {sorted(gp)} != {sorted(PINS)}")
    for p in sorted(PINS & set(lp) & set(gp)):
        if lp[p] != gp[p]:
            probs.append(f"pin {p}: LEF {sorted(lp[p])} != GDS {sorted(gp[p])}")
        for (_, x0, y0, x1, y1) in gp[p]:
            on_edge = x0 == pr.left or y0 == pr.bottom or x1 == pr.right or y1 == pr.top
            if not on_edge:
                probs.append(f"pin {p}: shape ({x0}, {y0}; {x1}, {y1}) does not reach the cell boundary {pr}")
            if p in POWER and not (y0 == pr.bottom and y1 == pr.top):
                probs.append(f"pin {p}: a supply stripe must run from the bottom to the top edge, is {y0}..{y1} of {pr.bottom}..{pr.top}")
    w, h = pr.width(), pr.height()
    if w and h and max(w, h) / min(w, h) > MAX_ASPECT:
        probs.append(f"aspect ratio {max(w, h) / min(w, h):.2f} above {MAX_ASPECT}:1 ({w / 1000} x {h / 1000} um)")
    return probs


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    try:
        p = check(*sys.argv[1:])
    except Exception as e:  # noqa: BLE001 - a check that cannot run fails, naming why
        p = [f"the check could not run: {type(e).__name__}: {e}"]
    for x in p:
        print("LEF:", x)
    print("LEF check:", "OK" if not p else "FAIL")
    sys.exit(1 if p else 0)
