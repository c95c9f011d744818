#!/usr/bin/env python3.13
"""Verification of a finished, filled block (issue 12): the tile, or one OTA cell.

  python3.13 flow/tile_check.py --dir build/<tile> --cell CELL [--ihp $IHP]
        [--checks fill,drc,unfilled,lvs,netgen] [--expect-fail lvs,netgen] [--json out.json]

Inputs in --dir: CELL.gds (unfilled, as the generator writes it), CELL.cdl (KLayout LVS reference),
CELL.spice (Netgen reference). Checks:
  fill      flow/fill.py writes CELL_filled.gds (fill in a child cell CELL_FILL; git-ignored build/);
            passes when it exits 0, writes the filled GDS and its report (fill.json) says ok. The fill runs
            whenever a check reads the filled GDS, and a fill that fails is recorded as the check "fill"
            failed whether or not "fill" was asked for: with --expect-fail (a planted fault caught by other
            checks) a fill that failed is never part of the catch, so the run fails;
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

from check_steps import HERE, check_args, klayout_lvs, netgen_lvs, run, unfinished, verdict


def fill_problems(rc, filled, report, log):
    """(fill.json's record or None, problems) of one run of flow/fill.py that exited rc: it must exit 0,
    write the filled GDS and its report, and the report must say ok (every layer within the kit's density
    limits). Each problem names what failed."""
    probs, rec = [], None
    if rc != 0:
        probs.append(f"flow/fill.py exited {rc} (see {log})")
    if not Path(filled).exists():
        probs.append(f"flow/fill.py wrote no filled GDS {filled}")
    try:
        rec = json.loads(Path(report).read_text())
    except FileNotFoundError:
        probs.append(f"flow/fill.py wrote no report {report}")
    except (OSError, ValueError) as e:
        probs.append(f"flow/fill.py's report {report} cannot be read ({e.__class__.__name__}: {e})")
    if rec is not None:
        if not isinstance(rec, dict) or rec.get("ok") is not True:
            lay = rec.get("layers") if isinstance(rec, dict) else None
            bad = {n: r.get("verdict") for n, r in (lay if isinstance(lay, dict) else {}).items()
                   if isinstance(r, dict) and r.get("verdict")}
            probs.append(f"flow/fill.py's report {report} does not say ok"
                         + (f": {'; '.join(f'{n} {v}' for n, v in bad.items())}" if bad else ""))
    return rec, probs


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
    unjudged = set()  # checks whose run did not finish: under a planted fault they catch nothing

    # the fill is made whenever a check reads the filled GDS
    if any(c in checks for c in ("fill", "drc", "lvs", "netgen")):
        filled.unlink(missing_ok=True)
        (d / "fill.json").unlink(missing_ok=True)
        rc, t = run(["python3.13", str(HERE / "fill.py"), "--gds", str(gds), "--top", cell, "--out", str(filled),
                     "--ihp", str(ihp), "--json", str(d / "fill.json")], d / "fill.log")
        res["times_s"]["fill"] = t
        res["fill"], probs = fill_problems(rc, filled, d / "fill.json", d / "fill.log")
        res["fill_exit"] = rc
        res["fill_problems"] = probs
        # recorded even when "fill" was not asked for: the other checks read this fill, and verdict() fails
        # a run with any failed check that --expect-fail does not list
        passed["fill"] = not probs
        for p_ in probs:
            print(f"  fill_problems: {p_}")
        if not filled.exists():
            res["passed"] = passed
            res["verdict"] = "FAIL"
            (Path(a.json) if a.json else d / "tile_check.json").write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
            sys.exit(f"tile_check: the fill failed, no filled GDS for the other checks: {'; '.join(probs)}")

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
        if r.get("problems"):
            unjudged.add("drc")  # block_drc's run problems: the kit's DRC did not finish or its report is unreadable

    if "unfilled" in checks:
        rc, t, r = block_drc(gds, d / "drc_unfilled", True)
        res["times_s"]["unfilled"] = t
        res["unfilled"] = {k: r[k] for k in ("drc_errors", "drc_rules", "density_percent", "verdict")}
        passed["unfilled"] = rc == 0
        if r.get("problems"):
            unjudged.add("unfilled")

    if "lvs" in checks:
        probs, t = klayout_lvs(ihp, filled, cdl, cell, d / "lvs_klayout", extra=("--run_mode=deep",), any_db=True)
        if unfinished(probs):
            unjudged.add("lvs")
        res["lvs_klayout_problems"] = probs[:50]
        res["times_s"]["lvs_klayout"] = t
        passed["lvs"] = not probs

    if "netgen" in checks:
        probs, t1, t2 = netgen_lvs(ihp, filled, spice, cell, d / "lvs_netgen", {"LVS_HIER": "1", "PEX": "0"})
        if unfinished(probs):
            unjudged.add("netgen")
        res["lvs_netgen_problems"] = probs[:50]
        res["times_s"]["magic_extract"] = t1
        res["times_s"]["netgen"] = t2
        passed["netgen"] = not probs

    res["passed"] = passed
    res["unjudged"] = sorted(unjudged)
    ok, res["verdict"] = verdict(passed, expect, need_some=True, unjudged=unjudged)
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
