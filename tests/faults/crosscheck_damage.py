#!/usr/bin/env python3
# DELIBERATE TEST BUGS: this script damages COPIES of a design's short-form results and of the gate's report
# (planted faults), then has the cross-check judge the copies against its stored second runs
# (tools/crosscheck.py judge). Each fault must be caught on the figure it damaged. Nothing in build/<design>/
# is changed; the copies go to --scratch.
"""Planted faults of the cross-check (issue 30), one fixed list applied to every design of `make test`:

  gbw_x2        GBW doubled at every checked condition (a bench reading the loop gain's crossing an octave off)
  slew_swap     rising and falling slew exchanged
  offset_sign   offset sign flipped (v(inp) - v(out) instead of v(out) - v(inp))
  typ_as_worst  the typical (tt 27 C) value put in the report's worst-case column of the first limited row
  settle_swap   rising and falling 1 % settling exchanged
  gain_x2       DC gain doubled (+6.02 dB)
  psrr_swap     PSRR+ and PSRR- exchanged
  cmrr_x2       CMRR doubled (+6.02 dB)

  crosscheck_damage.py --crosscheck build/<d>/crosscheck_short.json --scratch build/<d>/xc_faults

Exit 0 when the untouched copies pass and every fault is caught on its figure; 1 otherwise (each fault not
caught, and why, is printed)."""
import argparse
import copy
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import crosscheck as xc  # noqa: E402


def _conds(results, doc):
    for c in doc["meta"]["conditions"]:
        rec = results["conditions"].get(c)
        if isinstance(rec, dict):
            yield rec


def gbw_x2(results, report, doc):
    for rec in _conds(results, doc):
        if xc.finite(rec.get("gbw")):
            rec["gbw"] *= 2.0
    return {"gbw"}


def _swap(a, b):
    def plant(results, report, doc):
        for rec in _conds(results, doc):
            rec[a], rec[b] = rec.get(b), rec.get(a)
        return {a, b}
    return plant


def offset_sign(results, report, doc):
    for rec in _conds(results, doc):
        if xc.finite(rec.get("offset_mv")):
            rec["offset_mv"] = -rec["offset_mv"]
    return {"offset_mv"}


def _db_x2(key):
    def plant(results, report, doc):
        for rec in _conds(results, doc):
            if xc.finite(rec.get(key)):
                rec[key] += 20 * math.log10(2.0)
        return {key}
    return plant


def typ_as_worst(results, report, doc):
    """Every entry of the first limited corners row that is worse than its tt_27 value gets the tt_27 value
    (and the margin that goes with it) in the report: the report's and the datasheet's worst is then the
    typical figure."""
    for w in doc["worst"]:
        if w["where"] != "corners" or w.get("results_typ") is None:
            continue
        typ, rid = w["results_typ"], w["row"]
        worst = w["results_min"] if w["kind"] == "min" else w["results_max"]
        if worst is None or xc._same(worst, typ):
            continue
        for e in report["entries"]:
            if e.get("row") == rid and xc.finite(e.get("measured")):
                worse = e["measured"] < typ if w["kind"] == "min" else e["measured"] > typ
                if worse:
                    e["measured"] = typ
                    if xc.finite(e.get("limit")):
                        e["margin"] = typ - e["limit"] if w["kind"] == "min" else e["limit"] - typ
        return {rid}
    raise ValueError("no limited corners row whose worst differs from its typical value: nothing to plant")


FAULTS = {"gbw_x2": gbw_x2, "slew_swap": _swap("sr_pos", "sr_neg"), "offset_sign": offset_sign,
          "typ_as_worst": typ_as_worst, "settle_swap": _swap("settle_pos", "settle_neg"),
          "gain_x2": _db_x2("dc_gain"), "psrr_swap": _swap("psrr_p", "psrr_n"), "cmrr_x2": _db_x2("cmrr")}


def judge(doc_path, results, report, scratch, tag):
    """Write the copies and have the product's cross-check judge them; returns (exit code, judged document)."""
    d = Path(scratch) / tag
    d.mkdir(parents=True, exist_ok=True)
    (d / "results.json").write_text(json.dumps(results, indent=1))
    (d / "report.json").write_text(json.dumps(report, indent=1))
    rc = xc.main(["judge", "--crosscheck", str(doc_path), "--results", str(d / "results.json"),
                  "--report", str(d / "report.json"), "--out", str(d / "crosscheck.json")])
    return rc, json.loads((d / "crosscheck.json").read_text())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--crosscheck", required=True)
    ap.add_argument("--scratch", required=True)
    ap.add_argument("--faults", default=",".join(FAULTS), help="comma list (default: the fixed list, all)")
    a = ap.parse_args(argv)
    doc_path = Path(a.crosscheck)
    doc = json.loads(doc_path.read_text())
    results = json.loads(Path(doc["meta"]["results"]).read_text())
    report = json.loads(Path(doc["meta"]["report"]).read_text())
    name = doc["meta"].get("variant") or doc["meta"]["cell"]
    rc, base = judge(doc_path, copy.deepcopy(results), copy.deepcopy(report), a.scratch, "untouched")
    if rc != 0:
        print(f"crosscheck faults of {name}: the untouched copies do not pass ({'; '.join(base['failed'][:6])}): "
              "no fault can be judged")
        return 1
    missed = []
    chosen = [x.strip() for x in a.faults.split(",") if x.strip()]
    for f in chosen:
        if f not in FAULTS:
            print(f"unknown fault {f!r} (known: {', '.join(FAULTS)})")
            return 1
        res, rep = copy.deepcopy(results), copy.deepcopy(report)
        try:
            hit = FAULTS[f](res, rep, base)
        except ValueError as e:
            missed.append(f"{f}: {e}")
            print(f"FAULT NOT PLANTED ({name}, {f}): {e}")
            continue
        rc, d = judge(doc_path, res, rep, a.scratch, f)
        caught = [f"{e['pair']} at {e['condition']}: method 1 {xc.fmt(e['m1'])}, method 2 {xc.fmt(e['m2'])}"
                  for e in d["pairs"] if e["verdict"] == "FAIL" and e["figure"] in hit]
        caught += [f"worst {w['row']}" for w in d["worst"] if w["verdict"] == "FAIL" and w["row"] in hit]
        if rc == 1 and d["status"] == "FAIL" and caught:
            print(f"FAULT CAUGHT ({name}, {f}): " + " | ".join(caught[:3]))
        else:
            missed.append(f"{f}: damaged {sorted(hit)}, verdict {d['status']}")
            print(f"FAULT NOT CAUGHT ({name}, {f}): damaged {sorted(hit)}; verdict {d['status']}; failed "
                  f"{d['failed'][:4]}")
    print(f"crosscheck faults of {name}: {len(chosen) - len(missed)} of {len(chosen)} caught"
          + (f"; missed: {'; '.join(missed)}" if missed else ""))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
