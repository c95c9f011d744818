#!/usr/bin/env python3
"""Hold the measured figures of one variant against the specification table (spec/spec.toml).

  spec_check.py --variant default
      reads build/default/results.json (benches, tools/run_benches.py),
            build/default/class_a/results.json (class-A reference: slew-rate ratio row),
            build/default/layout.json if present (key area_um2 -> row "area"),
      prints one line per row and condition, writes build/default/report.json,
      exits 1 if any row FAILs (2 on unusable input).
  Options: --results/--class-a/--layout/--report override the paths; --suffix _short reads
  results_short.json and writes report_short.json; --post-layout PATH adds a second results set
  (e.g. benches run on the extracted netlist) as a "post-layout" column, held against the same
  limits (its slew-rate ratio uses the same class-A reference).

Limits: kind "min" passes when measured >= limit, "max" when measured <= limit, "report" rows
have no limit. temp_scale = "inv_T" scales the limit to limit * 300.15 K / T. A figure that is
missing or could not be measured FAILs, except the area row while no layout.json exists yet
("not measured", labelled, not counted as a failure).
"""
import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

T_REF_K = 300.15


def load_spec(path):
    with open(path, "rb") as f:
        spec = tomllib.load(f)
    rows = spec.get("row", [])
    for r in rows:
        for k in ("id", "kind", "where"):
            if k not in r:
                raise ValueError(f"spec row {r.get('id', '?')} has no {k!r}")
        if r["kind"] not in ("min", "max", "report"):
            raise ValueError(f"spec row {r['id']}: unknown kind {r['kind']!r}")
        if r["kind"] != "report" and "limit" not in r:
            raise ValueError(f"spec row {r['id']}: kind {r['kind']} needs a limit")
    return rows


def scaled_limit(row, temp_c, cl_pf=None):
    """The row's limit at temperature temp_c (deg C), scaled as temp_scale says, and for a load class
    other than the row's reference load as load_scale says ("inv_CL": GBW = Gm/CL, so the limit goes as
    load_ref_pf / CL; docs/milestone1.md)."""
    lim = row.get("limit")
    if lim is None:
        return None
    ls = row.get("load_scale")
    if ls is not None and cl_pf is not None:
        if ls != "inv_CL":
            raise ValueError(f"row {row['id']}: unknown load_scale {ls!r}")
        lim = float(lim) * float(row["load_ref_pf"]) / cl_pf
    ts = row.get("temp_scale")
    if ts is None or temp_c is None:
        return float(lim)
    if ts == "inv_T":
        return float(lim) * T_REF_K / (temp_c + 273.15)
    raise ValueError(f"row {row['id']}: unknown temp_scale {ts!r}")


def judge(kind, measured, limit):
    """(status, margin): margin > 0 means inside the limit."""
    if kind == "report":
        return ("REPORT", None) if measured is not None else ("NOT MEASURED", None)
    if measured is None or (isinstance(measured, float) and math.isnan(measured)):
        return "FAIL", None
    margin = measured - limit if kind == "min" else limit - measured
    return ("PASS" if margin >= 0 else "FAIL"), margin


def worse_edge(c):
    vals = [c.get("sr_pos"), c.get("sr_neg")]
    if any(v is None for v in vals):
        return None
    return min(vals)


def measured_corner(row_id, cond, class_a_conds):
    """Measured figure of a per-condition row (sr_ratio is derived from the class-A set)."""
    if row_id == "sr_ratio":
        if class_a_conds is None:
            return None, "no class-A results"
        ca = class_a_conds.get(cond["_name"])
        if ca is None:
            return None, "class-A condition missing"
        ab, a = worse_edge(cond), worse_edge(ca)
        if ab is None or not a:
            return None, "slew rate not measured"
        return ab / a, f"AB {ab:.4g} / A {a:.4g} V/us"
    v = cond.get(row_id)
    note = ""
    if row_id == "pm" and cond.get("loop_flags"):
        note = ",".join(cond["loop_flags"])
    return v, note


MC_KEYS = {"pm_mc": "pm_worst", "offset_3sigma": "offset_3sigma"}


def evaluate(rows, results, class_a, layout):
    """List of entries {row, condition, measured, limit, status, margin, ...} for one results set."""
    out = []
    conds = results.get("conditions", {}) if results else {}
    cl_pf = (results or {}).get("meta", {}).get("bias", {}).get("cl")
    cl_pf = cl_pf * 1e12 if cl_pf else None
    ca_conds = class_a.get("conditions") if class_a else None
    for row in rows:
        base = {"row": row["id"], "unit": row.get("unit", ""), "kind": row["kind"],
                "brief": row.get("brief"), "paper": row.get("paper")}
        where = row["where"]
        if where == "corners":
            if not conds:
                e = dict(base, condition="-", measured=None, limit=row.get("limit"), note="no results")
                e["status"], e["margin"] = judge(row["kind"], None, row.get("limit"))
                out.append(e)
            for name, c in conds.items():
                c = dict(c, _name=name)
                m, note = measured_corner(row["id"], c, ca_conds)
                lim = scaled_limit(row, c.get("temp"), cl_pf)
                e = dict(base, condition=name, measured=m, limit=lim, note=note)
                e["status"], e["margin"] = judge(row["kind"], m, lim)
                out.append(e)
        elif where == "mc":
            mc = (results or {}).get("mc")
            key = MC_KEYS.get(row["id"], row["id"])
            m = mc.get(key) if mc else None
            cond = f"mc {mc['section']} {mc['temp']}C n={mc['n']}" if mc else "mc"
            lim = scaled_limit(row, None)
            note = ""
            if mc and row["id"] == "offset_3sigma":
                note = f"mean {mc['offset_mean_mv']:.3f} mV, sigma {mc['offset_sigma_mv']:.3f} mV"
            if mc and row["id"] == "pm_mc":
                note = f"mean {mc['pm_mean']:.2f}, sigma {mc['pm_sigma']:.3f} deg"
            e = dict(base, condition=cond, measured=m, limit=lim, note=note)
            e["status"], e["margin"] = judge(row["kind"], m, lim)
            out.append(e)
        elif where == "layout":
            lim = scaled_limit(row, None)
            if layout is None:
                e = dict(base, condition="layout", measured=None, limit=lim,
                         status="NOT MEASURED", margin=None,
                         note="no layout.json yet: not counted as a failure while absent")
            else:
                m = layout.get("area_um2")
                e = dict(base, condition="layout", measured=m, limit=lim, note="")
                e["status"], e["margin"] = judge(row["kind"], m, lim)
            out.append(e)
        else:
            raise ValueError(f"row {row['id']}: unknown where {where!r}")
    return out


EXTRA = [("offset_mv", "mV", "nominal input offset (follower)"), ("p2_khz", "kHz", "second pole (loop phase -135)"),
         ("dc_gain_ol", "dB", "open-loop gain (huge-L)"), ("gbw_ol", "kHz", "open-loop unity-gain freq (huge-L)"),
         ("pm_ol", "deg", "open-loop PM (huge-L)"), ("psrr_p_1k", "dB", "PSRR+ at 1 kHz"),
         ("psrr_n_1k", "dB", "PSRR- at 1 kHz"), ("cmrr_1k", "dB", "CMRR at 1 kHz"),
         ("iout_src_max_ua", "uA", "peak sourcing current"), ("iout_snk_max_ua", "uA", "peak sinking current"),
         ("ce", "", "current efficiency at the peak"), ("overshoot_pos", "%", "overshoot rising"),
         ("overshoot_neg", "%", "overshoot falling"), ("step_error_mv", "mV", "follower static error")]


def fmt(v, nd=4):
    if v is None:
        return "-"
    if isinstance(v, (int, float)):
        return f"{v:.{nd}g}"
    return str(v)


def print_table(entries, post=None):
    hdr = f"{'row':<14} {'condition':<26} {'measured':>10}"
    if post is not None:
        hdr += f" {'post-layout':>11}"
    hdr += f" {'limit':>9} {'brief':>7} {'margin':>10} {'unit':<8} {'status':<13} note / paper"
    print(hdr)
    print("-" * len(hdr))
    pidx = {(e["row"], e["condition"]): e for e in (post or [])}
    for e in entries:
        line = f"{e['row']:<14} {e['condition']:<26} {fmt(e['measured']):>10}"
        st = e["status"]
        if post is not None:
            p = pidx.get((e["row"], e["condition"]))
            line += f" {fmt(p['measured'] if p else None):>11}"
            if p and p["status"] == "FAIL":
                st = "FAIL(post)" if st != "FAIL" else "FAIL"
        note = e.get("note") or ""
        if e["kind"] == "report" and e.get("paper"):
            note = (note + " " if note else "") + f"paper {e['paper']}"
        line += (f" {fmt(e['limit']):>9} {fmt(e['brief']):>7} {fmt(e['margin']):>10} {e['unit']:<8} "
                 f"{st:<13} {note}")
        print(line)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--variant", required=True)
    ap.add_argument("--spec", default="spec/spec.toml")
    ap.add_argument("--build", default="build")
    ap.add_argument("--suffix", default="", help="results<suffix>.json / report<suffix>.json (e.g. _short)")
    ap.add_argument("--results")
    ap.add_argument("--class-a")
    ap.add_argument("--layout")
    ap.add_argument("--post-layout", help="second results set (e.g. extracted netlist), shown as a column")
    ap.add_argument("--report")
    ap.add_argument("--expect-fail", metavar="ROW",
                    help="planted-fault mode: exit 0 only if the check FAILS on this row (report still written)")
    a = ap.parse_args(argv)
    if a.expect_fail is not None and not a.expect_fail.strip():
        print("spec_check: --expect-fail needs a row id", file=sys.stderr)
        return 2
    b = Path(a.build) / a.variant
    p_res = Path(a.results or b / f"results{a.suffix}.json")
    p_ca = Path(a.class_a or b / "class_a" / f"results{a.suffix}.json")
    p_lay = Path(a.layout or b / "layout.json")
    p_rep = Path(a.report or b / f"report{a.suffix}.json")
    try:
        rows = load_spec(a.spec)
        results = json.loads(p_res.read_text())
    except (OSError, ValueError) as e:
        print(f"spec_check: {e}", file=sys.stderr)
        return 2
    class_a = json.loads(p_ca.read_text()) if p_ca.exists() else None
    layout = json.loads(p_lay.read_text()) if p_lay.exists() else None
    post = json.loads(Path(a.post_layout).read_text()) if a.post_layout else None

    entries = evaluate(rows, results, class_a, layout)
    post_entries = evaluate(rows, post, class_a, layout) if post is not None else None
    meta = results.get("meta", {})
    print(f"spec check of variant {a.variant}: {p_res} ({meta.get('mode', '?')} form, {meta.get('label', '?')})"
          f"; class-A reference: {p_ca if class_a else 'MISSING'}; layout: {p_lay if layout else 'not yet'}"
          + (f"; post-layout: {a.post_layout}" if post else "")
          + (f"; netlist {meta.get('netlist')} sha256 {meta['netlist_sha256'][:12]}" if meta.get("netlist_sha256") else ""))
    print_table(entries, post_entries)
    errors = results.get("errors", {})
    if errors:
        print(f"\nbench errors ({len(errors)}):")
        for k, v in errors.items():
            print(f"  {k}: {v}")

    print("\nadditional figures (no limit):")
    for key, unit, label in EXTRA:
        vals = [fmt(c.get(key)) for c in results.get("conditions", {}).values()]
        print(f"  {label:<36} [{unit}] " + " ".join(f"{n}={v}" for n, v in zip(results.get("conditions", {}), vals)))
    mc = results.get("mc")
    if mc:
        print(f"  MC {mc['n']} runs: offset mean {mc['offset_mean_mv']:.3f} mV sigma {mc['offset_sigma_mv']:.3f} mV;"
              f" PM worst {mc['pm_worst']:.2f} mean {mc['pm_mean']:.2f} sigma {mc['pm_sigma']:.3f} deg;"
              f" GBW sigma {mc['gbw_mc']['sigma']:.3f} kHz; {mc['offset_distinct']} distinct offsets")
    if class_a:
        print("  class-A reference (same 2Ib, K): " + " ".join(
            f"{n}: SR+ {fmt(c.get('sr_pos'))} SR- {fmt(c.get('sr_neg'))} V/us GBW {fmt(c.get('gbw'))} kHz"
            f" PM {fmt(c.get('pm'))} CB {fmt(c.get('boost'))};" for n, c in class_a.get("conditions", {}).items()))

    fails = [e for e in entries if e["status"] == "FAIL"]
    pfails = [e for e in (post_entries or []) if e["status"] == "FAIL"]
    if errors and not fails:
        # a bench that did not run must not pass silently
        fails.append({"row": "bench_errors", "condition": ",".join(errors), "status": "FAIL"})
    # Layout verification (kit DRC, KLayout LVS, Netgen LVS, own guard-ring rule) rides along in the
    # report: a layout that is not clean fails the sign-off like a failing row.
    verification = None
    if layout is not None:
        verification = {k: layout.get(k) for k in
                        ("drc_errors", "lvs_klayout_match", "lvs_netgen_match", "guard_ring_pass", "area_um2")}
        bad = [k for k, v in verification.items()
               if (k == "drc_errors" and v != 0) or (k.endswith(("_match", "_pass")) and v is not True)]
        print("\nlayout verification: " + ", ".join(f"{k}={v}" for k, v in verification.items())
              + (f"  FAIL ({', '.join(bad)})" if bad else "  clean"))
        if bad:
            fails.append({"row": "layout_verification", "condition": ",".join(bad), "status": "FAIL"})
    report = {"variant": a.variant, "spec": a.spec, "results": str(p_res), "layout_verification": verification,
              "class_a": str(p_ca) if class_a else None, "layout": str(p_lay) if layout else None,
              "post_layout": a.post_layout, "entries": entries, "post_layout_entries": post_entries,
              "failed_rows": sorted({e["row"] for e in fails}),
              "post_layout_failed_rows": sorted({e["row"] for e in pfails}),
              "status": "FAIL" if (fails or pfails) else "PASS"}
    p_rep.parent.mkdir(parents=True, exist_ok=True)
    tmp = p_rep.with_name(f".{p_rep.name}.tmp{id(report)}")
    tmp.write_text(json.dumps(report, indent=1))
    tmp.replace(p_rep)
    n_pass = sum(e["status"] == "PASS" for e in entries)
    print(f"\n{report['status']}: {n_pass} pass, {len(fails)} fail"
          + (f" (rows {', '.join(report['failed_rows'])})" if fails else "")
          + (f"; post-layout fails: {', '.join(report['post_layout_failed_rows'])}" if pfails else "")
          + f"; report {p_rep}")
    if a.expect_fail is not None:
        row = a.expect_fail.strip()
        hit = [e for e in fails if e["row"] == row]
        if hit:
            print(f"EXPECTED FAULT CAUGHT: row {row} fails at " + ", ".join(
                f"{e['condition']} (measured {fmt(e.get('measured'))} vs limit {fmt(e.get('limit'))})" for e in hit))
            return 0
        print(f"FAULT NOT CAUGHT: row {row} does not fail (failed rows: {report['failed_rows'] or 'none'})")
        return 1
    return 1 if (fails or pfails) else 0


if __name__ == "__main__":
    sys.exit(main())
