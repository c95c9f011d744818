#!/usr/bin/env python3.13
"""Layout sign-off of one variant: kit DRC, kit (KLayout) LVS, Magic + Netgen LVS, our guard-ring
rule GR.1, our matching rule MC.1 (flow/matching_check.py) and a PNG; results into <dir>/layout.json for the spec checker.

  python3.13 flow/layout_check.py --dir build/<v> --cell nlcm_ota_<v> --ihp $IHP
        [--checks drc,lvs,netgen,ring,match,png] [--expect-fail lvs,netgen] [--area-max 1500]
        [--json out.json] [--record-only]

Inputs in --dir: <cell>.gds, <cell>.cdl (KLayout LVS reference), <cell>.spice (Netgen reference).
Verdicts: DRC = number of violations counted from the .lyrdb (full deck, only density off), and the
run itself must have finished, judged by flow/block_drc.py's kit_drc_step (the one judge of a run of the
kit's run_drc.py): no report, a report that cannot be read in full (flow/drc_count.py), a non-zero exit that
its violations do not explain (drc_step), or an exit of 0 or 1 without the kit's own verdict line for it in
the run's log (or with a Python traceback there) fails it; KLayout LVS =
flow/lvs_check.py on the .lvsdb (match and every device pair Match) and the kit's run exited 0;
Netgen = flow/netgen_check.py (unique match and no property errors) and Magic and Netgen exited 0
(flow/check_steps.py); GR.1 = flow/guard_ring_check.py.
Exit status: without --expect-fail, 0 iff every requested check passes (and the area is within
--area-max if given); with --expect-fail, 0 iff every listed check FAILS and every other requested
check passes (a planted fault must be caught by its check and by nothing else); a listed drc whose run
did not finish (a problem of kit_drc_step) is not a catch.
"""
import hashlib
import json
import shutil
import sys
import time
import tomllib
from pathlib import Path

from check_steps import HERE, check_args, klayout_lvs, netgen_lvs, run, unfinished, verdict
import block_drc
import drc_count
import guard_ring_check
import matching_check


def boundary(gds, cell):
    """(width, height) in um of `cell`'s boundary (prBoundary, 189/0) in `gds`. A GDS that KLayout cannot read
    (cut short, of another format), without the cell, or whose cell draws no boundary raises InputError naming
    the file: the area cannot be measured (an empty box's extent is no area)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(gds)
    except Exception as e:  # noqa: BLE001 - KLayout's reader raises RuntimeError (and others) on a bad stream
        raise InputError(f"the GDS {gds} cannot be read by KLayout (cut short or not GDS): "
                         f"{str(e).strip().splitlines()[0] if str(e).strip() else e.__class__.__name__}") from None
    c = ly.cell(cell) if ly.has_cell(cell) else None
    if c is None:
        tops = ", ".join(t.name for t in ly.top_cells()) or "none"
        raise InputError(f"the GDS {gds} has no cell {cell} (its top cells: {tops})")
    r = kdb.Region(c.begin_shapes_rec(ly.layer(189, 0)))
    b = r.bbox()
    if b.empty() or b.width() <= 0 or b.height() <= 0:
        raise InputError(f"cell {cell} of the GDS {gds} draws no boundary (189/0): no area to measure")
    return b.width() * ly.dbu, b.height() * ly.dbu


class InputError(Exception):
    """An input of the check that cannot be read: the check stops, naming it (exit 1, no layout.json written)."""


def read_variant(path):
    """(name, sha256) of the variant file; InputError naming it when it is missing, unreadable, not TOML, or
    without its name."""
    vf = Path(path)
    try:
        data = vf.read_bytes()
    except FileNotFoundError:
        raise InputError(f"the variant file {vf} is missing") from None
    except OSError as e:
        raise InputError(f"the variant file {vf} cannot be read ({e})") from None
    try:
        name = tomllib.loads(data.decode()).get("name")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise InputError(f"the variant file {vf} is not valid TOML (cut short or garbled): {e}") from None
    if not isinstance(name, str) or not name:
        raise InputError(f"the variant file {vf} has no name = \"...\" (found {name!r})")
    return name, hashlib.sha256(data).hexdigest()


def drc_step(rc, dbs, rd):
    """(violations per rule, problems) of the kit's DRC run in rd that exited rc and wrote the reports dbs:
    the reports and the exit code only. A problem fails the step: no report, a report drc_count.read cannot
    read in full, or a non-zero exit that its violations do not explain (the kit's run_drc.py exits 1 when it
    finds violations, 0 when it finds none; any other code, or 1 with no violation counted, is a run that did
    not finish). A run is judged in full by flow/block_drc.py's kit_drc_step, which adds the kit's verdict line
    to this (an exit of 1 with violations counted is also what run_drc.py gives when one of its deck runs dies
    after another wrote its report): main() calls that, never this alone."""
    per, probs = {}, []
    if not dbs:
        probs.append(f"the kit's DRC wrote no report (.lyrdb) in {rd}")
    for db in dbs:
        rules, pr = drc_count.read(db)
        for k, v in rules.items():
            per[k] = per.get(k, 0) + v
        probs += pr
    if rc != 0 and (rc != 1 or not per):
        probs.append(f"the kit's DRC exited {rc} with {sum(per.values())} violations in its report "
                     f"(a run that did not finish; see {Path(rd) / 'run.log'})")
    return per, probs


def main():
    ap = check_args(__doc__, "drc,lvs,netgen,ring,match,png")
    ap.add_argument("--area-max", type=float)
    ap.add_argument("--json", help="output (default <dir>/layout.json)")
    ap.add_argument("--record-only", action="store_true", help="exit 0 once the JSON is written (the verdict is in it)")
    ap.add_argument("--variant-file", help="the variant's TOML: its name and sha256 are recorded (the gate's identity check)")
    a = ap.parse_args()
    d = Path(a.dir).resolve()
    cell = a.cell
    gds, cdl, spice = d / f"{cell}.gds", d / f"{cell}.cdl", d / f"{cell}.spice"
    out = Path(a.json) if a.json else d / "layout.json"
    # the record is deleted first and written last: a check stopped on an input leaves no record behind it
    out.unlink(missing_ok=True)
    for f in (gds, cdl, spice):
        if not f.exists():
            sys.exit(f"layout_check: FAIL, missing {f}")
    checks = [c for c in a.checks.split(",") if c]
    expect = [c for c in a.expect_fail.split(",") if c]
    ihp = Path(a.ihp)
    res = {"cell": cell, "gds": str(gds), "checks": checks, "expect_fail": expect, "times_s": {},
           # identity: what was checked (tools/spec_check.py derives the same and compares)
           "netlist_sha256": hashlib.sha256(spice.read_bytes()).hexdigest(),
           "cdl_sha256": hashlib.sha256(cdl.read_bytes()).hexdigest(),
           "gds_sha256": hashlib.sha256(gds.read_bytes()).hexdigest()}
    try:
        if a.variant_file:
            res["variant"], res["variant_sha256"] = read_variant(a.variant_file)
        w, h = boundary(str(gds), cell)
    except InputError as e:
        sys.exit(f"layout_check: FAIL, {e}")
    # the area exactly (w and h are on the 1 nm grid): it is judged, here and by the gate's area row, on this
    # figure; a rounded one let 1500.000775 um2 pass as 1500.0 (issue 23); printing rounds
    res.update(width_um=round(w, 3), height_um=round(h, 3), area_um2=w * h)
    passed = {}
    unjudged = set()  # checks whose run did not finish: under a planted fault they catch nothing

    if "drc" in checks:
        rd = d / "drc"
        shutil.rmtree(rd, ignore_errors=True)
        rd.mkdir(parents=True)
        rc, t = run(["python3.13", str(ihp / "libs.tech/klayout/tech/drc/run_drc.py"), f"--path={gds}",
                     f"--topcell={cell}", f"--run_dir={rd}", "--no_density"], rd / "run.log")
        # kit_drc_step: the reports and the exit (drc_step) and the kit's verdict line in run.log; under
        # --expect-fail drc an exit of 1 whose log lacks "KLayout DRC Check Failed" is no catch
        per, probs = block_drc.kit_drc_step(rc, rd, rd / "run.log")
        # drc_errors (what the gate and the datasheet read) counts every problem as one more error
        res["drc_errors"] = sum(per.values()) + len(probs)
        res["drc_rules"] = per
        res["drc_problems"] = probs
        res["drc_exit"] = rc
        res["times_s"]["drc"] = t
        passed["drc"] = res["drc_errors"] == 0
        # a run that did not finish fails the check, and it cannot catch a planted fault either (below)
        res["drc_judged"] = not probs

    if "lvs" in checks:
        probs, t = klayout_lvs(ihp, gds, cdl, cell, d / "lvs_klayout")
        if unfinished(probs):
            unjudged.add("lvs")
        res["lvs_klayout_match"] = not probs
        res["lvs_klayout_problems"] = probs[:50]
        res["times_s"]["lvs_klayout"] = t
        passed["lvs"] = not probs

    if "netgen" in checks:
        probs, t1, t2 = netgen_lvs(ihp, gds, spice, cell, d / "lvs_netgen")
        if unfinished(probs):
            unjudged.add("netgen")
        res["lvs_netgen_match"] = not probs
        res["lvs_netgen_problems"] = probs[:50]
        res["times_s"]["magic_extract"] = t1
        res["times_s"]["netgen"] = t2
        passed["netgen"] = not probs

    if "ring" in checks:
        t = time.time()
        probs, info = guard_ring_check.check(str(gds), cell)
        res["guard_ring_pass"] = not probs
        res["guard_ring_problems"] = probs
        res["guard_ring"] = info
        res["times_s"]["guard_ring"] = round(time.time() - t, 2)
        passed["ring"] = not probs

    if "match" in checks:
        # MC.1 needs the kit LVS database of this GDS (the "lvs" check writes it)
        t = time.time()
        db, mj = d / "lvs_klayout" / f"{cell}.lvsdb", d / f"{cell}.match.json"
        need = ([] if "lvs" in checks else ["the lvs check (it writes the kit LVS database)"]) + \
            [f"{f} (missing)" for f in (db, mj) if not f.exists()]
        if need:
            probs, info = ["MC.1 cannot run: it needs " + "; ".join(need)], {}
        else:
            probs, info = matching_check.check(str(gds), str(db), str(mj))
        res["matching_pass"] = not probs
        res["matching_problems"] = probs
        res["matching"] = info.get("sets", {})
        res["times_s"]["matching"] = round(time.time() - t, 2)
        passed["match"] = not probs

    if "png" in checks:
        png = d / "layout.png"
        # the matched sets outlined and labelled (from MC.1's measured fingers, if it ran)
        labs = []
        for name, st in (res.get("matching") or {}).items():
            boxes = [m["bbox_um"] for m in st["members"].values() if "bbox_um" in m]
            if boxes:
                box = [min(b[0] for b in boxes) - 0.3, min(b[1] for b in boxes) - 0.3,
                       max(b[2] for b in boxes) + 0.3, max(b[3] for b in boxes) + 0.3]
                labs.append({"text": f"{name}: {' '.join(st['members'])}", "box": box})
        lab_file = d / "layout_labels.json"
        lab_file.write_text(json.dumps(labs))
        # the PNG of this run only: an old one is removed first, and the run must exit 0 and leave a non-empty file
        png.unlink(missing_ok=True)
        rc, t = run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"png={png}", "-rd",
                     f"lyp={ihp / 'libs.tech/klayout/tech/sg13g2.lyp'}", "-rd", f"labels={lab_file}",
                     "-r", str(HERE / "layout_png.py")],
                    d / "layout_png.log")
        from check_steps import exit_problem
        probs = [p for p in [exit_problem("klayout (flow/layout_png.py)", rc, d / "layout_png.log")] if p]
        if not png.exists() or png.stat().st_size == 0:
            probs.append(f"{png}: {'empty' if png.exists() else 'not written'} (see {d / 'layout_png.log'})")
        for p in probs:
            print(f"  png_problems: {p}")
        res["png"] = str(png) if png.exists() else None
        res["png_exit"] = rc
        res["png_problems"] = probs
        res["times_s"]["png"] = t
        passed["png"] = not probs

    if a.area_max is not None:
        res["area_max_um2"] = a.area_max
        passed["area"] = res["area_um2"] <= a.area_max

    res["passed"] = passed
    res["unjudged"] = sorted(unjudged)
    ok, res["verdict"] = verdict(passed, expect, unjudged=unjudged)
    if "drc" in expect and res.get("drc_judged") is False:
        # the planted fault is caught only by a DRC run that finished (as flow/block_drc.py's judge for the
        # density fault): a dead deck's exit 1 beside the planted violation is no catch
        ok, res["verdict"] = False, "FAULT NOT CAUGHT AS EXPECTED"
    out.write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    summary = ", ".join(f"{k}={'pass' if v else 'FAIL'}" for k, v in passed.items())
    print(f"{cell}: {summary}; area {res['area_um2']:.2f} um2; drc_errors={res.get('drc_errors')}; "
          f"expect-fail={expect or '-'} -> {res['verdict']} ({out})")
    for k in ("drc_problems", "lvs_klayout_problems", "lvs_netgen_problems", "guard_ring_problems", "matching_problems"):
        for p in res.get(k, [])[:8]:
            print(f"  {k}: {p}")
    if res.get("drc_errors"):
        print("  drc:", res["drc_rules"])
    return 0 if ok or a.record_only else 1


if __name__ == "__main__":
    sys.exit(main())
