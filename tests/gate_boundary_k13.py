#!/usr/bin/env python3.13
"""The layout gates' boundary cases that need KLayout (python3.13 with the klayout module): planted layouts
drawn here, exactly on the 1 nm grid, and the gates' own functions called on them (issue 23).

  python3.13 tests/gate_boundary_k13.py draw-block OUT.gds [--swap-pins]
        the planted input-pair block gate_block (tests/cases/tool_outputs/README.md: its kit LVS databases)
  python3.13 tests/gate_boundary_k13.py draw-density OUT.gds M1_HEIGHT_NM
        a 100 x 100 um block whose Metal1 covers M1_HEIGHT_NM / 1000 % (tests/cases/tool_outputs/README.md)
  python3.13 tests/gate_boundary_k13.py run CASES.json RESULTS.json
        CASES: [{"name", "gate": "gr1" | "mc1" | "lvs" | "lef" | "tile_lef" | "area", ...}] (tests/test_gate_boundaries.py
        k13_cases); RESULTS: {name: the gate's problems (a list; area: its record) | {"error": ...}}

The block (cell gate_block): four single-finger NMOS islands A B B A along x (gates 1 x 2 um, 6 um pitch, each
island alone: its poly neighbours lie beyond matching_check's 3 um window), A = M1 (gate inp, drain da), B = M2
(gate inn, drain db), sources on vss; Metal1/Metal2 buses, the pins inp, inn, da, db, vss as Metal3 pads with
labels; a substrate-tie ring (Activ + pSD, 0.6 um wide) round all of it, contacted and covered by Metal1, tied to
the vss bus. Its perimeter is 76 um (the hull 27 x 11 um): GR.1 asks for 38 contacts; its area is 44.16e6 nm2,
so Metal1 removed over 14720 nm of one side leaves exactly 80 % covered.
"""
import contextlib
import gzip
import io
import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "flow"))

import klayout.db as kdb  # noqa: E402

CELL = "gate_block"
PITCH = 6000
ISLANDS = [("A", 0), ("B", PITCH), ("B", 2 * PITCH), ("A", 3 * PITCH)]
RING_OUT = (-4500, -3500, 22500, 7500)
RING_W = 600
BUS_Y = {"inp": (3500, 3800), "inn": (4300, 4600), "da": (5100, 5400), "db": (5900, 6200)}
VSS_Y = (-2100, -1700)
BUS_X = (-3000, 21000)
PAD_X = (-2900, -2200)
DEFAULT_CONTACTS = 40
L = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "via1": (19, 0), "m2": (10, 0),
     "via2": (29, 0), "m3": (30, 0), "m3pin": (30, 2), "m3lbl": (30, 25), "pr": (189, 0)}


def _sq(cx, cy, half):
    return kdb.Box(cx - half, cy - half, cx + half, cy + half)


def _ring_points(n, inset):
    """n points spread evenly along the rectangle `inset` nm inside the ring's outer edge."""
    x0, y0, x1, y1 = RING_OUT[0] + inset, RING_OUT[1] + inset, RING_OUT[2] - inset, RING_OUT[3] - inset
    w, h = x1 - x0, y1 - y0
    per = 2 * (w + h)
    out = []
    for i in range(n):
        s = (i + 0.5) * per / n
        if s < w:
            p = (x0 + s, y0)
        elif s < w + h:
            p = (x1, y0 + s - w)
        elif s < 2 * w + h:
            p = (x1 - (s - w - h), y1)
        else:
            p = (x0, y1 - (s - 2 * w - h))
        out.append((round(p[0] / 5) * 5, round(p[1] / 5) * 5))
    return out


def draw_block(path, contacts=DEFAULT_CONTACTS, m1_gap=0, ring_gap=0, ring_tied=True, shift=None, ext=None,
               swap_pins=False, outside=False):
    """The planted block, optionally altered:
    contacts   Cont count on the ring; m1_gap: Metal1 removed over this length (nm) of the ring's bottom side;
    ring_gap   the ring's Activ cut over this length (nm) on its top side (an open ring has no hole);
    ring_tied  False: the vss bus stops short of the ring;
    shift      (island, dx, dy): that island's gate and Activ moved (its member's centroid moves by half);
    ext        (island, nm): that island's Activ extended on its drain side (its neighbour environment);
    swap_pins  the labels da and db exchanged (an isomorphic netlist whose pins carry the other names);
    outside    the last island drawn beyond the ring (one input gate outside its hole)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    li = {k: ly.layer(*v) for k, v in L.items()}

    def box(layer, x0, y0, x1, y1):
        top.shapes(li[layer]).insert(kdb.Box(x0, y0, x1, y1))

    for i, (kind, xc) in enumerate(ISLANDS):
        dx, dy = (shift[1], shift[2]) if shift and shift[0] == i else (0, 0)
        if outside and i == len(ISLANDS) - 1:
            dx = 9000
        e = ext[1] if ext and ext[0] == i else 0
        x = xc + dx
        box("activ", x - 1500, dy, x + 1500 + e, 2000 + dy)
        box("poly", x - 500, -200 + dy, x + 500, 2800 + dy)
        top.shapes(li["cont"]).insert(_sq(x, 2580 + dy, 80))
        for y in (380, 980, 1580):
            top.shapes(li["cont"]).insert(_sq(x - 1000, y + dy, 80))
            top.shapes(li["cont"]).insert(_sq(x + 1000, y + dy, 80))
        gate_bus, drain_bus = ("inp", "da") if kind == "A" else ("inn", "db")
        box("m1", x - 1200, VSS_Y[0], x - 800, 1900 + dy)  # source strip down to the vss bus
        box("m1", x + 800, 100 + dy, x + 1200, BUS_Y[drain_bus][1])
        box("m1", x - 200, 2420 + dy, x + 200, BUS_Y[gate_bus][1])
        top.shapes(li["via1"]).insert(_sq(x, sum(BUS_Y[gate_bus]) // 2, 95))
        top.shapes(li["via1"]).insert(_sq(x + 1000, sum(BUS_Y[drain_bus]) // 2, 95))
    labels = {"da": "db", "db": "da"} if swap_pins else {}
    for net, (y0, y1) in BUS_Y.items():
        box("m2", BUS_X[0], y0, BUS_X[1] + (9000 if outside else 0), y1)
        cx, cy = sum(PAD_X) // 2, (y0 + y1) // 2
        top.shapes(li["via2"]).insert(_sq(cx, cy, 95))
        box("m3", PAD_X[0], y0, PAD_X[1], y1)
        box("m3pin", PAD_X[0], y0, PAD_X[1], y1)
        top.shapes(li["m3lbl"]).insert(kdb.Text(labels.get(net, net), kdb.Trans(cx, cy)))
    # vss: Metal1 bus (through the ring's sides when tied), up to a Metal3 pad
    bx0, bx1 = (RING_OUT[0], RING_OUT[2]) if ring_tied else (BUS_X[0], BUS_X[1])
    bx1 = max(bx1, BUS_X[1] + (9000 if outside else 0))
    box("m1", bx0, VSS_Y[0], bx1, VSS_Y[1])
    cx, cy = sum(PAD_X) // 2, sum(VSS_Y) // 2
    top.shapes(li["via1"]).insert(_sq(cx, cy, 95))
    box("m2", PAD_X[0], VSS_Y[0], PAD_X[1], VSS_Y[1])
    top.shapes(li["via2"]).insert(_sq(cx, cy, 95))
    box("m3", PAD_X[0], VSS_Y[0], PAD_X[1], VSS_Y[1])
    box("m3pin", PAD_X[0], VSS_Y[0], PAD_X[1], VSS_Y[1])
    top.shapes(li["m3lbl"]).insert(kdb.Text("vss", kdb.Trans(cx, cy)))
    # the substrate-tie ring
    x0, y0, x1, y1 = RING_OUT
    ring = kdb.Region(kdb.Box(x0, y0, x1, y1)) - kdb.Region(kdb.Box(x0 + RING_W, y0 + RING_W, x1 - RING_W, y1 - RING_W))
    act = ring - kdb.Region(kdb.Box(0, y1 - RING_W, ring_gap, y1)) if ring_gap else ring
    top.shapes(li["activ"]).insert(act)
    top.shapes(li["psd"]).insert(ring.sized(150))
    m1 = ring - kdb.Region(kdb.Box(0, y0, m1_gap, y0 + RING_W)) if m1_gap else ring
    top.shapes(li["m1"]).insert(m1)
    for p in _ring_points(contacts, RING_W // 2):
        top.shapes(li["cont"]).insert(_sq(p[0], p[1], 80))
    box("pr", x0, y0, x1, y1)
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(path), opt)


def draw_macro(gds, lef, cell, w, h, pins):
    """A macro for flow/lef_check.py: prBoundary w x h nm; pins {name: [(x0, y0, x1, y1) nm]} on Metal3 in the
    GDS (pin shapes and labels) and in the LEF."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    pin, lbl, m3 = ly.layer(30, 2), ly.layer(30, 25), ly.layer(30, 0)
    top.shapes(ly.layer(189, 0)).insert(kdb.Box(0, 0, w, h))
    rects = []
    for name, boxes in pins.items():
        for (x0, y0, x1, y1) in boxes:
            top.shapes(pin).insert(kdb.Box(x0, y0, x1, y1))
            top.shapes(m3).insert(kdb.Box(x0, y0, x1, y1))
            top.shapes(lbl).insert(kdb.Text(name, kdb.Trans((x0 + x1) // 2, (y0 + y1) // 2)))
        rects.append(name)
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(gds), opt)
    um = lambda v: f"{v / 1000:.3f}"
    t = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "    DATABASE MICRONS 1000 ;", "END UNITS",
         f"MACRO {cell}", "    CLASS BLOCK ;", f"    FOREIGN {cell} 0.000 0.000 ;", "    ORIGIN 0.000 0.000 ;",
         f"    SIZE {um(w)} BY {um(h)} ;"]
    for name, boxes in pins.items():
        use = "POWER" if name == "vdd" else "GROUND" if name == "vss" else "SIGNAL"
        t += [f"    PIN {name}", "        DIRECTION INOUT ;", f"        USE {use} ;", "        PORT",
              "            LAYER Metal3 ;"]
        t += [f"                RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for (a, b, c, d) in boxes]
        t += ["        END", f"    END {name}"]
    t += [f"END {cell}", "END LIBRARY", ""]
    Path(lef).write_text("\n".join(t))


def draw_density(path, m1_height_nm, cell="density_case"):
    """A 100 x 100 um prBoundary holding one Metal1 rectangle 100 um wide and m1_height_nm tall: Metal1 covers
    m1_height_nm / 1000 % of the block (the kit's global density rules M1.j >= 35 %, M1.k <= 60 %)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    top.shapes(ly.layer(189, 0)).insert(kdb.Box(0, 0, 100000, 100000))
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 100000, m1_height_nm))
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(path), opt)


def _plain(path, d):
    """A committed tool output, gunzipped into d when it is stored compressed."""
    p = Path(path)
    if p.suffix != ".gz":
        return str(p)
    out = Path(d) / p.name.removesuffix(".gz")
    with gzip.open(p, "rb") as f, open(out, "wb") as g:
        shutil.copyfileobj(f, g)
    return str(out)


def run_case(c, d):
    g = c["gate"]
    if g == "gr1":
        import guard_ring_check
        gds = Path(d, c["name"] + ".gds")
        draw_block(gds, **c.get("block", {}))
        return guard_ring_check.check(str(gds), CELL)[0]
    if g == "mc1":
        import matching_check
        gds = Path(d, c["name"] + ".gds")
        draw_block(gds, **c.get("block", {}))
        return matching_check.check(str(gds), _plain(c["lvsdb"], d), c["match"])[0]
    if g == "lvs":
        import lvs_check
        return lvs_check.judge(_plain(c["lvsdb"], d))
    if g == "lef":
        import lef_check
        gds, lef = Path(d, c["name"] + ".gds"), Path(d, c["name"] + ".lef")
        m = c["macro"]
        pins = {k: [tuple(b) for b in v] for k, v in m["pins"].items()}
        draw_macro(gds, lef, m["cell"], m["w"], m["h"], pins)
        if "lef_pins" in m:  # the LEF written with other pin rectangles than the GDS
            draw_macro(Path(d, "other.gds"), lef, m["cell"], m.get("lef_w", m["w"]), m.get("lef_h", m["h"]),
                       {k: [tuple(b) for b in v] for k, v in m["lef_pins"].items()})
        return lef_check.check(str(lef), str(gds), m["cell"])
    if g == "tile_lef":
        import tile_lef_check
        gds, lef = Path(d, c["name"] + ".gds"), Path(d, c["name"] + ".lef")
        m = c["macro"]
        draw_macro(gds, lef, m["cell"], m["w"], m["h"], {k: [tuple(b) for b in v] for k, v in m["pins"].items()})
        return tile_lef_check.check(str(lef), str(gds), m["cell"], 1)
    if g == "area":  # flow/layout_check.py's own main, no check but the area: {"passed", "area_um2"}
        import layout_check
        cell = "nlcm_ota_areacase"
        rd = Path(d, c["name"])
        rd.mkdir()
        draw_macro(rd / f"{cell}.gds", rd / f"{cell}.lef", cell, c["w"], c["h"], {})
        for ext in ("cdl", "spice"):
            (rd / f"{cell}.{ext}").write_text(f"* {cell}\n")
        argv = sys.argv
        sys.argv = ["layout_check.py", "--dir", str(rd), "--cell", cell, "--checks", "", "--area-max", str(c["area_max"]),
                    "--json", str(rd / "layout.json")]
        try:
            with contextlib.redirect_stdout(io.StringIO()):
                layout_check.main()
        finally:
            sys.argv = argv
        rec = json.loads((rd / "layout.json").read_text())
        return {"passed": rec["passed"], "area_um2": rec["area_um2"]}
    raise ValueError(f"unknown gate {g!r}")


def main(argv):
    if argv[:1] == ["draw-block"]:
        draw_block(argv[1], swap_pins="--swap-pins" in argv)
        return 0
    if argv[:1] == ["draw-density"]:
        draw_density(argv[1], int(argv[2]))
        return 0
    if argv[:1] != ["run"] or len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    cases = json.loads(Path(argv[1]).read_text())
    # GATE_PATCH='{"module.NAME": value}': a limit moved in its module (tests: a moved limit must fail its cases)
    import importlib
    for key, value in json.loads(os.environ.get("GATE_PATCH", "{}")).items():
        mod, attr = key.rsplit(".", 1)
        setattr(importlib.import_module(mod), attr, value)
    out = {}
    with tempfile.TemporaryDirectory() as d:
        for c in cases:
            try:
                out[c["name"]] = run_case(c, d)
            except Exception as e:  # noqa: BLE001 - reported to the test, which fails on it
                out[c["name"]] = {"error": f"{type(e).__name__}: {e}"}
    Path(argv[2]).write_text(json.dumps(out, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
