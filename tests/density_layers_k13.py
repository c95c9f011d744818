#!/usr/bin/env python3.13
"""Blocks for the per-layer density cases of tests/test_multi_item.py (issue 32): one metal layer drawn at a chosen
global density, the other metals left empty for flow/fill.py to fill.

  python3.13 tests/density_layers_k13.py draw OUT.gds LAYER H_NM [--nofill]
  python3.13 tests/density_layers_k13.py fill-cases WORKDIR     (every case of CASES through flow/fill.py; JSON out)

A block is a 100 x 100 um prBoundary (189/0) and ten stripes of LAYER, each 100 um long, one per 10 um of height,
together H_NM tall: LAYER covers H_NM / 1000 % of the block, in steps of one 5 nm grid step (0.005 %). Each
stripe is at most 7.005 um tall (the other stripes' space at least 2.995 um): no width, space or slot rule of the
kit is near. --nofill also draws LAYER's nofill (datatype 23) over the whole block, so that flow/fill.py adds
nothing to LAYER and a density below the kit's minimum stays as drawn. Every block also holds Activ stripes (44.1 %
of the block, 98 um x 4.5 um, under pSD 0.3 um beyond them: substrate ties, no N+ Activ for the kit's latch-up rule
LU.b) and, in the gaps between them, GatPoly stripes (22 %, 2.2 um tall, 1.65 um from the Activ): both above
flow/fill.py's target, so neither gets fill (on an empty block the Activ fill takes the room
that the GatPoly fill would need, and GatPoly stays below its minimum) and no gate is drawn.

CASES: for each metal of flow/fill.py's LAYERS, its lower limit just inside (at it) and one grid step past
(drawn under nofill), its upper limit at it and one grid step past. The kit's limits (Metal1..5: 35 % / 60 %,
TopMetal1..2: 25 % / 70 %, from the kit's rule table that flow/fill.py reads) set H_NM.
"""
import contextlib
import io
import json
import os
import sys
from pathlib import Path

import klayout.db as kdb

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "flow"))
import fill  # noqa: E402

BLOCK_NM = 100_000
STRIPES = 10
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
GRID_NM = 5
NOFILL_DT = fill.NOFILL_DT


def stripes(h_nm):
    """Ten stripe heights (nm, on the 5 nm grid) that add up to h_nm: nine equal, the last takes the rest."""
    if h_nm % GRID_NM or h_nm <= 0:
        raise ValueError(f"height {h_nm} nm is not a positive multiple of {GRID_NM} nm")
    each = h_nm // STRIPES // GRID_NM * GRID_NM
    out = [each] * (STRIPES - 1) + [h_nm - each * (STRIPES - 1)]
    if max(out) > BLOCK_NM // STRIPES - 2000:
        raise ValueError(f"height {h_nm} nm leaves less than 2 um between stripes")
    return out


def draw(path, layer, h_nm, nofill=False, cell=None):
    lnum, ldt = fill.LAYERS[layer]
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell or f"dens_{layer}_{h_nm}" + ("_nofill" if nofill else ""))
    top.shapes(ly.layer(189, 0)).insert(kdb.Box(0, 0, BLOCK_NM, BLOCK_NM))
    li = ly.layer(lnum, ldt)
    pitch = BLOCK_NM // STRIPES
    for i, h in enumerate(stripes(h_nm)):
        y = i * pitch + 1000
        top.shapes(li).insert(kdb.Box(0, y, BLOCK_NM, y + h))
    if nofill:
        top.shapes(ly.layer(lnum, NOFILL_DT)).insert(kdb.Box(0, 0, BLOCK_NM, BLOCK_NM))
    act, poly = ly.layer(*fill.LAYERS["Activ"]), ly.layer(*fill.LAYERS["GatPoly"])
    psd = ly.layer(*fill.OTHER["pSD"])
    for i in range(STRIPES):
        y = i * pitch + 1000
        top.shapes(act).insert(kdb.Box(1000, y, BLOCK_NM - 1000, y + 4500))
        top.shapes(psd).insert(kdb.Box(700, y - 300, BLOCK_NM - 700, y + 4800))
        top.shapes(poly).insert(kdb.Box(0, y + 6150, BLOCK_NM, y + 8350))
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(path), opt)
    return top.name


def cases(ihp):
    """[(name, layer, h_nm, nofill, side, expect_within)] for every metal: lower limit at / one step past, upper
    limit at / one step past."""
    spec = fill.specs(fill.rules(Path(ihp)))
    out = []
    for layer in METALS:
        lo = round(spec[layer]["min"] * BLOCK_NM)
        hi = round(spec[layer]["max"] * BLOCK_NM)
        out += [(f"{layer}_min_at", layer, lo, True, "min", True),
                (f"{layer}_min_past", layer, lo - GRID_NM, True, "min", False),
                (f"{layer}_max_at", layer, hi, False, "max", True),
                (f"{layer}_max_past", layer, hi + GRID_NM, False, "max", False)]
    return out


def fill_cases(workdir, ihp):
    """Draw every case and run flow/fill.py on it: {case: {layer, h_nm, side, expect_within, rc, outside}},
    outside the layers that fill.json marks outside their limits."""
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    res = {}
    for name, layer, h, nofill, side, within in cases(ihp):
        gds = wd / f"{name}.gds"
        top = draw(gds, layer, h, nofill, cell=f"dens_{name}")
        js = wd / f"{name}.json"
        argv = ["fill.py", "--gds", str(gds), "--top", top, "--out", str(wd / f"{name}_filled.gds"), "--ihp", str(ihp),
                "--json", str(js)]
        out, keep = io.StringIO(), sys.argv
        try:  # flow/fill.py's main() in this process (one KLayout import for every case)
            sys.argv = argv
            with contextlib.redirect_stdout(out):
                rc = fill.main()
        except SystemExit as e:
            rc = e.code if isinstance(e.code, int) else 2
            out.write(str(e.code))
        finally:
            sys.argv = keep
        rep = json.loads(js.read_text()) if js.exists() else None
        res[name] = {"layer": layer, "h_nm": h, "side": side, "expect_within": within, "rc": rc,
                     "outside": sorted(k for k, v in (rep or {}).get("layers", {}).items() if "verdict" in v),
                     "json_written": rep is not None, "log": out.getvalue()[-600:]}
    return res


def main(argv):
    ihp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    if argv[:1] == ["draw"] and len(argv) in (4, 5):
        print(draw(argv[1], argv[2], int(argv[3]), nofill=argv[4:] == ["--nofill"]))
        return 0
    if argv[:1] == ["fill-cases"] and len(argv) == 2:
        print(json.dumps(fill_cases(argv[1], ihp)))
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
