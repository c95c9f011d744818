#!/usr/bin/env python3.13
"""Load the tile's LEF in KLayout and hold it against the GDS: one macro named like the cell, its
outline equal to the prBoundary (189/0), exactly the tile's pins (by label), and every pin shape on
the outline's edge.

  python3.13 flow/tile_lef_check.py cell.lef cell.gds cell CHANNELS [--plant-inside]

--plant-inside checks a copy of the LEF whose first pin rectangle is moved 2 um into the block
(planted fault: exit 0 only if the check then FAILS).
Inputs that cannot be read fail, named, as flow/lef_check.py reads them (read_lef, read_gds_cell,
lef_pins).
"""
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from lef_check import lef_pins, read_gds_cell, read_lef


def pins(n):
    p = {f"in{k}{s}" for k in range(n) for s in "pn"} | {f"out{k}" for k in range(n)}
    return p | {"ibias", "vdd", "vss"}


def check(lef, gds, cell, n):
    ly, c, outline, text, probs = read_lef(lef, cell)
    g, gc, pr = read_gds_cell(gds, cell)
    probs += pr
    probs += lef_pins(text)[1]
    if c is None or gc is None or probs:
        return probs
    shapes, labels = [], set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.name.endswith(".PIN"):
            shapes += [s.bbox() for s in c.each_shape(li) if not s.is_text()]
        elif info.name.endswith(".LABEL"):
            labels |= {s.text_string for s in c.each_shape(li) if s.is_text()}
    pr = kdb.Region(gc.begin_shapes_rec(g.layer(189, 0))).bbox()
    if outline is None:
        return ["no OUTLINE (SIZE) in the LEF"]
    if (outline.width() * ly.dbu, outline.height() * ly.dbu) != (pr.width() * g.dbu, pr.height() * g.dbu):
        probs.append(f"LEF size {outline} != prBoundary {pr}")
    if labels != pins(n):
        probs.append(f"pin names differ: missing {sorted(pins(n) - labels)}, extra {sorted(labels - pins(n))}")
    for b in shapes:
        if not (b.left == outline.left or b.right == outline.right or b.bottom == outline.bottom or b.top == outline.top):
            probs.append(f"pin shape {b} is not on the boundary {outline}")
    if not shapes:
        probs.append("no pin shapes")
    return probs


def main(argv):
    plant = "--plant-inside" in argv
    argv = [a for a in argv if a != "--plant-inside"]
    if len(argv) != 4:
        sys.exit(__doc__)
    lef, gds, cell, n = argv[0], argv[1], argv[2], int(argv[3])
    if plant:
        txt = Path(lef).read_text()
        m = re.search(r"RECT\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)", txt[txt.index("PIN "):])
        x0, y0, x1, y1 = (float(v) for v in m.groups())
        moved = f"RECT {x0:.3f} {y0 + 2:.3f} {x1:.3f} {y1 + 2:.3f}"
        start = txt.index("PIN ") + m.start()
        txt = txt[:start] + moved + txt[start + len(m.group(0)):]
        tmp = Path(tempfile.mkdtemp()) / Path(lef).name
        tmp.write_text(txt)
        lef = str(tmp)
    try:
        p = check(lef, gds, cell, n)
    except Exception as e:  # noqa: BLE001 - a check that cannot run fails, naming why
        p = [f"the check could not run: {type(e).__name__}: {e}"]
    for x in p[:10]:
        print("LEF:", x)
    if plant:
        print("tile LEF check (first pin moved inside, planted):", "fault caught" if p else "FAULT NOT CAUGHT")
        return 0 if p else 1
    print("tile LEF check:", "OK" if not p else "FAIL")
    return 1 if p else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
