#!/usr/bin/env python3.13
"""Verification of a finished, filled block (issue 12): the tile, or one OTA cell.

  python3.13 flow/tile_check.py --dir build/<tile> --cell CELL [--ihp $IHP]
        [--checks fill,drc,unfilled,lvs,netgen] [--expect-fail lvs,netgen] [--json out.json]

Inputs in --dir: CELL.gds (unfilled, as the generator writes it), CELL.cdl (KLayout LVS reference),
CELL.spice (Netgen reference). Checks:
  fill      flow/fill.py writes CELL_filled.gds (fill in a child cell CELL_FILL; git-ignored build/);
            passes when every density target is reached;
  drc       the kit's full DRC deck WITH its density rules on the filled GDS: 0 violations
            (flow/block_drc.py, counted from the .lyrdb files);
  unfilled  the planted fault "fill removed": the same deck on the unfilled GDS must fail on density
            rules and on nothing else (passes when it does);
  lvs       kit KLayout LVS of the filled GDS, hierarchical (run_mode deep: the OTA and the bank stay
            circuits of their own, compared as such, no black box), judged by flow/lvs_check.py;
  netgen    Magic extraction of the filled GDS with the hierarchy kept (flow/magic_lvs.tcl, LVS_HIER=1) and
            Netgen LVS against CELL.spice, judged by flow/netgen_check.py.
Exit status as flow/layout_check.py: without --expect-fail 0 iff every check passes; with it, 0
iff every listed check FAILS and every other check passes. Results in <dir>/tile_check.json.
"""
import json
import sys
from pathlib import Path

from check_steps import HERE, check_args, klayout_lvs, netgen_lvs, run, verdict


def main():
    ap = check_args(__doc__, "fill,drc,unfilled,lvs,netgen")
    ap.add_argument("--json")
    a = ap.parse_args()
    d = Path(a.dir).resolve()
    cell = a.cell
    ihp = Path(a.ihp)
    gds, cdl, spice = d / f"{cell}.gds", d / f"{cell}.cdl", d / f"{cell}.spice"
    filled = d / f"{cell}_filled.gds"
    for f in (gds, cdl, spice):
        if not f.exists():
            sys.exit(f"tile_check: missing {f}")
    checks = [c for c in a.checks.split(",") if c]
    expect = [c for c in a.expect_fail.split(",") if c]
    unknown = [c for c in checks + expect if c not in ("fill", "drc", "unfilled", "lvs", "netgen")]
    if unknown:
        sys.exit(f"tile_check: unknown check(s) {unknown}")
    res = {"cell": cell, "checks": checks, "expect_fail": expect, "times_s": {}}
    passed = {}

    # the fill is made whenever a check reads the filled GDS
    if any(c in checks for c in ("fill", "drc", "lvs", "netgen")):
        filled.unlink(missing_ok=True)
        rc, t = run(["python3.13", str(HERE / "fill.py"), "--gds", str(gds), "--top", cell, "--out", str(filled),
                     "--ihp", str(ihp), "--json", str(d / "fill.json")], d / "fill.log")
        res["times_s"]["fill"] = t
        res["fill"] = json.loads((d / "fill.json").read_text()) if (d / "fill.json").exists() else None
        if "fill" in checks:
            passed["fill"] = rc == 0 and filled.exists()
        if not filled.exists():
            sys.exit(f"tile_check: the fill failed (see {d / 'fill.log'})")

    def block_drc(src, rd, expect_density):
        cmd = ["python3.13", str(HERE / "block_drc.py"), "--gds", str(src), "--top", cell, "--dir", str(rd),
               "--json", str(rd.parent / f"{rd.name}.json"), "--ihp", str(ihp)]
        if expect_density:
            cmd.append("--expect-density-fail")
        rc, t = run(cmd, d / f"{rd.name}.log")
        return rc, t, json.loads((rd.parent / f"{rd.name}.json").read_text())

    if "drc" in checks:
        rc, t, r = block_drc(filled, d / "drc_density", False)
        res["times_s"]["drc"] = t
        res["drc"] = {k: r[k] for k in ("drc_errors", "drc_rules", "density_percent", "verdict")}
        passed["drc"] = rc == 0

    if "unfilled" in checks:
        rc, t, r = block_drc(gds, d / "drc_unfilled", True)
        res["times_s"]["unfilled"] = t
        res["unfilled"] = {k: r[k] for k in ("drc_errors", "drc_rules", "density_percent", "verdict")}
        passed["unfilled"] = rc == 0

    if "lvs" in checks:
        probs, t = klayout_lvs(ihp, filled, cdl, cell, d / "lvs_klayout", extra=("--run_mode=deep",), any_db=True)
        res["lvs_klayout_problems"] = probs[:50]
        res["times_s"]["lvs_klayout"] = t
        passed["lvs"] = not probs

    if "netgen" in checks:
        probs, t1, t2 = netgen_lvs(ihp, filled, spice, cell, d / "lvs_netgen", {"LVS_HIER": "1", "PEX": "0"})
        res["lvs_netgen_problems"] = probs[:50]
        res["times_s"]["magic_extract"] = t1
        res["times_s"]["netgen"] = t2
        passed["netgen"] = not probs

    res["passed"] = passed
    ok, res["verdict"] = verdict(passed, expect, need_some=True)
    out = Path(a.json) if a.json else d / "tile_check.json"
    out.write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    summary = ", ".join(f"{k}={'pass' if v else 'FAIL'}" for k, v in passed.items())
    print(f"{cell}: {summary}; expect-fail={expect or '-'} -> {res['verdict']} ({out})")
    if "drc" in res:
        print(f"  filled, full deck with density: {res['drc']['drc_errors']} violations; densities % {res['drc']['density_percent']}")
    if "unfilled" in res:
        print(f"  unfilled: {res['unfilled']['drc_rules']}")
    for k in ("lvs_klayout_problems", "lvs_netgen_problems"):
        for p in res.get(k, [])[:8]:
            print(f"  {k}: {p}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
