#!/usr/bin/env python3
"""The sign-off gate: hold one variant's measured figures against the specification table
(spec/spec.toml) over the bench plan (tools/benchplan.py), and demand that the plan was run whole.

  spec_check.py --variant default [--suffix _short] [--post-layout build/default/results_post.json]
      reads build/default/results<suffix>.json (tools/run_benches.py), the class-A reference's
      build/default/class_a/results<suffix>.json (slew-rate ratio row) and build/default/layout.json
      (area row and the layout verification), prints one line per row and condition, writes
      build/default/report<suffix>.json, exits 1 on any FAIL (2 on unusable arguments).

The plan is recomputed here from the mode (full, or short with --suffix _short), never read from
the results, so the gate FAILs, naming the cause, when
  * a planned condition, a planned bench or a planned Monte Carlo set is missing, or a Monte Carlo
    set holds fewer runs than planned;
  * a bench reported an error (ngspice failure signature, Kirchhoff identity, region check, ...):
    every row that bench measures fails at that condition;
  * a figure of any row, limit or report, is missing or not finite;
  * the results are of the other form (short vs full), or of another cell;
  * the class-A reference misses a condition of its plan, or layout.json is missing (every mode),
    or the layout is not clean (DRC, both LVS, own rules).
The report is deleted before anything is read and written last, so a crash leaves no report.
With --expect-fail ROW (planted faults) the exit is 0 only if ROW fails on a measured, finite number.

Limits: kind "min" passes when measured >= limit, "max" when measured <= limit; "report" rows have
no limit but must be measured. temp_scale "inv_T" scales the limit as 300.15 K / T, load_scale
"inv_CL" as load_ref_pf / CL (docs/milestone1.md).
"""
import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

import benchplan
import variant_files

T_REF_K = 300.15
ROOT = Path(__file__).resolve().parent.parent
# Bench that measures each per-condition figure (a derived row names the bench of its inputs).
ROW_BENCH = {
    "iq": "op", "offset_mv": "op",
    "gbw": "ac_loop", "dc_gain": "ac_loop", "pm": "ac_loop",
    "sr_ratio": "step", "sr_pos": "step", "sr_neg": "step", "settle_pos": "step", "settle_neg": "step",
    "boost_src": "iout", "boost_snk": "iout", "ce_src": "iout", "ce_snk": "iout",
    "iout_src_max_ua": "iout", "iout_snk_max_ua": "iout",
    "psrr_p": "psrr", "psrr_n": "psrr", "cmrr": "psrr",
    "noise_1k": "noise", "noise_int": "noise", "thd": "thd",
}
# Monte Carlo rows: statistic of each set (tools/run_benches.py mc_summary).
MC_KEYS = {"pm_mc": "pm_worst", "offset_3sigma": "offset_3sigma", "iq_mc": "iq_max"}
LAYOUT_CLEAN = ("drc_errors", "lvs_klayout_match", "lvs_netgen_match", "guard_ring_pass", "matching_pass")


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
        if r["where"] == "corners" and r["id"] not in ROW_BENCH:
            raise ValueError(f"spec row {r['id']}: no bench measures it (ROW_BENCH)")
        if r["where"] == "mc" and r["id"] not in MC_KEYS:
            raise ValueError(f"spec row {r['id']}: no Monte Carlo statistic (MC_KEYS)")
    return rows


def scaled_limit(row, temp_c, cl_pf=None):
    """The row's limit at temperature temp_c (deg C) and load cl_pf, scaled as the row says."""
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


def finite(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def judge(kind, measured, limit):
    """(status, margin): margin > 0 means inside the limit. Missing or non-finite is a FAIL, for
    report rows too (a row that could not be measured is not a figure)."""
    if not finite(measured):
        return "FAIL", None
    if kind == "report":
        return "REPORT", None
    margin = measured - limit if kind == "min" else limit - measured
    return ("PASS" if margin >= 0 else "FAIL"), margin


def worse_edge(c):
    vals = [c.get("sr_pos"), c.get("sr_neg")]
    if not all(finite(v) for v in vals):
        return None
    return min(vals)


class Gate:
    """Evaluates one results set (schematic or post-layout) against the rows and the plan."""

    def __init__(self, rows, mode, vdd=benchplan.VDD_NOM):
        self.rows = rows
        self.mode = mode
        self.plan = benchplan.plan(mode, "ota", vdd)
        self.plan_a = benchplan.plan(mode, "class_a", vdd)

    def completeness(self, results, label):
        """Causes (strings) that make this results set incomplete, whatever its values."""
        causes = []
        if results is None:
            return [f"{label}: no results file"]
        meta = results.get("meta", {})
        if meta.get("mode") != self.mode:
            causes.append(f"{label}: results of the {meta.get('mode')!r} form, the check is of the {self.mode!r} form")
        conds = results.get("conditions", {})
        for c in self.plan.conditions:
            if c.name not in conds:
                causes.append(f"{label}: planned condition {c.name} missing")
        for m in self.plan.mc:
            s = results.get("mc", {}).get(m.name)
            if s is None:
                causes.append(f"{label}: planned Monte Carlo set {m.name} missing")
            elif s.get("n") != m.n or len(s.get("runs", [])) != m.n:
                causes.append(f"{label}: Monte Carlo set {m.name} has {s.get('n')} runs, {m.n} planned")
        for k, v in results.get("errors", {}).items():
            causes.append(f"{label}: bench {k} failed: {v}")
        return causes

    def completeness_class_a(self, class_a):
        if class_a is None:
            return ["class-A reference: no results file"]
        causes = []
        if class_a.get("meta", {}).get("mode") != self.mode:
            causes.append(f"class-A reference: results of the {class_a.get('meta', {}).get('mode')!r} form")
        for c in self.plan_a.conditions:
            if c.name not in class_a.get("conditions", {}):
                causes.append(f"class-A reference: planned condition {c.name} missing")
        for k, v in class_a.get("errors", {}).items():
            causes.append(f"class-A reference: bench {k} failed: {v}")
        return causes

    def evaluate(self, results, class_a, layout):
        """Entries {row, condition, measured, limit, status, margin, note} over the whole plan."""
        out = []
        results = results or {}
        conds = results.get("conditions", {})
        errors = results.get("errors", {})
        cl = results.get("meta", {}).get("bias", {}).get("cl")
        cl_pf = cl * 1e12 if finite(cl) else None
        ca_conds = (class_a or {}).get("conditions", {})
        ca_errors = (class_a or {}).get("errors", {})
        for row in self.rows:
            base = {"row": row["id"], "unit": row.get("unit", ""), "kind": row["kind"],
                    "brief": row.get("brief"), "paper": row.get("paper")}
            where = row["where"]
            if where == "corners":
                bench = ROW_BENCH[row["id"]]
                for c in self.plan.conditions:
                    if bench not in c.benches:
                        continue
                    lim = scaled_limit(row, c.temp, cl_pf)
                    m, note = self._measure(row["id"], c.name, bench, conds, errors, ca_conds, ca_errors)
                    e = dict(base, condition=c.name, measured=m, limit=lim, note=note)
                    e["status"], e["margin"] = judge(row["kind"], m, lim)
                    out.append(e)
            elif where == "mc":
                key = MC_KEYS[row["id"]]
                lim = scaled_limit(row, None)
                for ms in self.plan.mc:
                    s = results.get("mc", {}).get(ms.name)
                    m, note = None, ""
                    if s is None:
                        note = "Monte Carlo set missing"
                    elif s.get("n") != ms.n:
                        note = f"{s.get('n')} runs of {ms.n} planned"
                    else:
                        m = s.get(key)
                        note = self._mc_note(row["id"], s)
                        if any(k.startswith(f"mc_{ms.name}_") for k in errors):
                            m, note = None, "a run of this set failed: " + "; ".join(
                                v for k, v in errors.items() if k.startswith(f"mc_{ms.name}_"))[:200]
                    cond = f"mc {ms.name} n={ms.n}"
                    kind = row["kind"] if ms.judged else "report"
                    e = dict(base, kind=kind, condition=cond, measured=m, limit=lim if ms.judged else None, note=note)
                    e["status"], e["margin"] = judge(kind, m, lim)
                    out.append(e)
            elif where == "layout":
                lim = scaled_limit(row, None)
                m = (layout or {}).get("area_um2")
                e = dict(base, condition="layout", measured=m, limit=lim,
                         note="" if layout is not None else "layout.json missing")
                e["status"], e["margin"] = judge(row["kind"], m, lim)
                out.append(e)
            else:
                raise ValueError(f"row {row['id']}: unknown where {where!r}")
        return out

    @staticmethod
    def _measure(row_id, cname, bench, conds, errors, ca_conds, ca_errors):
        if cname not in conds:
            return None, "condition missing"
        if f"{bench}_{cname}" in errors:
            return None, f"bench {bench} failed: {errors[f'{bench}_{cname}']}"[:200]
        c = conds[cname]
        if row_id == "sr_ratio":
            if cname not in ca_conds:
                return None, "class-A condition missing"
            if f"step_{cname}" in ca_errors:
                return None, f"class-A step failed: {ca_errors[f'step_{cname}']}"[:200]
            ab, a = worse_edge(c), worse_edge(ca_conds[cname])
            if ab is None or not a:
                return None, "slew rate not measured"
            return ab / a, f"AB {ab:.4g} / A {a:.4g} V/us"
        v = c.get(row_id)
        if v is None:
            return None, "figure missing"
        if not finite(v):
            return v, "figure not finite"
        note = ",".join(c.get("loop_flags") or []) if row_id == "pm" else ""
        return v, note

    @staticmethod
    def _mc_note(row_id, s):
        if row_id == "offset_3sigma":
            lo, hi = s.get("offset_3sigma_ci95", [None, None])
            return (f"mean {s['offset_mean_mv']:.3f} mV, sigma {s['offset_sigma_mv']:.3f} mV; "
                    f"95 % CI of |mean|+3 sigma {lo:.3g}..{hi:.3g} mV") if finite(lo) and finite(hi) else ""
        if row_id == "pm_mc":
            return f"mean {s['pm_mean']:.2f}, sigma {s['pm_sigma']:.3f} deg"
        if row_id == "iq_mc":
            q = s.get("iq_mc", {})
            return f"mean {q.get('mean', float('nan')):.4g}, sigma {q.get('sigma', float('nan')):.3g} uA"
        return ""


def layout_causes(layout):
    if layout is None:
        return ["layout.json missing: the layout was not verified"]
    bad = []
    for k in LAYOUT_CLEAN:
        v = layout.get(k)
        if (k == "drc_errors" and v != 0) or (k != "drc_errors" and v is not True):
            bad.append(f"layout: {k} = {v}")
    return bad


def fmt(v, nd=4):
    if v is None:
        return "-"
    if isinstance(v, (int, float)):
        return f"{v:.{nd}g}"
    return str(v)


def print_table(entries, post=None):
    hdr = f"{'row':<14} {'condition':<22} {'measured':>10}"
    if post is not None:
        hdr += f" {'post-layout':>11}"
    hdr += f" {'limit':>9} {'brief':>7} {'margin':>10} {'unit':<8} {'status':<13} note / paper"
    print(hdr)
    print("-" * len(hdr))
    pidx = {(e["row"], e["condition"]): e for e in (post or [])}
    for e in entries:
        line = f"{e['row']:<14} {e['condition']:<22} {fmt(e['measured']):>10}"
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


def _load(path, what, causes):
    """JSON file or None; a file that exists but cannot be read is a cause, not a crash."""
    p = Path(path)
    if not p.exists():
        return None
    try:
        return json.loads(p.read_text())
    except (OSError, ValueError) as e:
        causes.append(f"{what}: {p} unreadable ({e})")
        return None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--variant", required=True)
    ap.add_argument("--spec", default="spec/spec.toml")
    ap.add_argument("--build", default="build")
    ap.add_argument("--suffix", default="", help="results<suffix>.json / report<suffix>.json: '' (full) or _short")
    ap.add_argument("--variant-file", help="variant TOML (default: variants/<v>.toml or tests/cases/variants/<v>.toml);"
                    " its supply sets the plan's supply and common-mode points")
    ap.add_argument("--results")
    ap.add_argument("--class-a")
    ap.add_argument("--layout")
    ap.add_argument("--post-layout", help="second results set (the extracted netlist), held to the same plan")
    ap.add_argument("--report")
    ap.add_argument("--expect-fail", metavar="ROW",
                    help="planted-fault mode: exit 0 only if the check FAILS on this row on a measured number")
    a = ap.parse_args(argv)
    if a.expect_fail is not None and not a.expect_fail.strip():
        print("spec_check: --expect-fail needs a row id", file=sys.stderr)
        return 2
    if a.suffix not in ("", "_short"):
        print(f"spec_check: --suffix {a.suffix!r}: '' (full form) or '_short'", file=sys.stderr)
        return 2
    mode = "short" if a.suffix == "_short" else "full"
    b = Path(a.build) / a.variant
    p_res = Path(a.results or b / f"results{a.suffix}.json")
    p_ca = Path(a.class_a or b / "class_a" / f"results{a.suffix}.json")
    p_lay = Path(a.layout or b / "layout.json")
    p_rep = Path(a.report or b / f"report{a.suffix}.json")
    # No stale verdict survives this run, whatever happens below.
    p_rep.unlink(missing_ok=True)
    try:
        rows = load_spec(a.spec)
    except (OSError, ValueError) as e:
        print(f"spec_check: {e}", file=sys.stderr)
        return 2
    causes = []
    results = _load(p_res, "results", causes)
    class_a = _load(p_ca, "class-A results", causes)
    layout = _load(p_lay, "layout", causes)
    post = _load(a.post_layout, "post-layout results", causes) if a.post_layout else None
    found = variant_files.find(a.variant)
    vfile = a.variant_file or (str(found) if found else None)
    if vfile is None:
        print(f"spec_check: no variant file for {a.variant!r} (give --variant-file)", file=sys.stderr)
        return 2
    with open(vfile, "rb") as f:
        vdd = tomllib.load(f).get("supply_mv", 1200) / 1000.0
    gate = Gate(rows, mode, vdd)

    causes += gate.completeness(results, "schematic")
    causes += gate.completeness_class_a(class_a)
    causes += layout_causes(layout)
    if a.post_layout:
        causes += gate.completeness(post, "post-layout")
        if post is not None and results is not None and post.get("meta", {}).get("cell") != results.get("meta", {}).get("cell"):
            causes.append("post-layout: results of another cell")
    entries = gate.evaluate(results, class_a, layout)
    post_entries = gate.evaluate(post, class_a, layout) if a.post_layout else None

    meta = (results or {}).get("meta", {})
    print(f"spec check of variant {a.variant} ({mode} form): {p_res} ({meta.get('label', '?')}); class-A "
          f"reference: {p_ca if class_a else 'MISSING'}; layout: {p_lay if layout else 'MISSING'}"
          + (f"; post-layout: {a.post_layout}" if a.post_layout else "")
          + (f"; netlist sha256 {meta['netlist_sha256'][:12]}" if meta.get("netlist_sha256") else ""))
    print(f"plan: {len(gate.plan.conditions)} conditions, {len(gate.plan.mc)} Monte Carlo sets "
          f"({', '.join(f'{m.name} n={m.n}' for m in gate.plan.mc)})")
    print_table(entries, post_entries)
    for s_name, s in ((results or {}).get("mc") or {}).items():
        print(f"  MC {s_name}: n={s.get('n')} offset mean {fmt(s.get('offset_mean_mv'))} sigma "
              f"{fmt(s.get('offset_sigma_mv'))} mV, 3 sigma CI95 {fmt((s.get('offset_3sigma_ci95') or [None])[0])}.."
              f"{fmt((s.get('offset_3sigma_ci95') or [None, None])[1])} mV; PM worst {fmt(s.get('pm_worst'))}; "
              f"Iq max {fmt(s.get('iq_max'))} uA")
    if causes:
        print(f"\nincomplete or unclean ({len(causes)}):")
        for c in causes[:60]:
            print(f"  {c}")
        if len(causes) > 60:
            print(f"  ... and {len(causes) - 60} more")

    fails = [e for e in entries if e["status"] == "FAIL"]
    pfails = [e for e in (post_entries or []) if e["status"] == "FAIL"]
    report = {"variant": a.variant, "mode": mode, "spec": a.spec, "results": str(p_res),
              "class_a": str(p_ca) if class_a else None, "layout": str(p_lay) if layout else None,
              "post_layout": a.post_layout,
              "layout_verification": {k: layout.get(k) for k in LAYOUT_CLEAN + ("area_um2",)} if layout else None,
              "plan": gate.plan.to_json(), "entries": entries, "post_layout_entries": post_entries,
              "causes": causes,
              "failed_rows": sorted({e["row"] for e in fails}),
              "post_layout_failed_rows": sorted({e["row"] for e in pfails}),
              "status": "FAIL" if (fails or pfails or causes) else "PASS"}
    p_rep.parent.mkdir(parents=True, exist_ok=True)
    tmp = p_rep.with_name(f".{p_rep.name}.tmp")
    tmp.write_text(json.dumps(report, indent=1, allow_nan=True))
    tmp.replace(p_rep)
    n_pass = sum(e["status"] == "PASS" for e in entries)
    print(f"\n{report['status']}: {n_pass} pass, {len(fails)} fail"
          + (f" (rows {', '.join(report['failed_rows'])})" if fails else "")
          + (f"; post-layout fails: {', '.join(report['post_layout_failed_rows'])}" if pfails else "")
          + (f"; {len(causes)} completeness/layout causes" if causes else "")
          + f"; report {p_rep}")
    if a.expect_fail is not None:
        row = a.expect_fail.strip()
        hit = [e for e in fails + pfails if e["row"] == row and finite(e.get("measured"))]
        if hit:
            print(f"EXPECTED FAULT CAUGHT: row {row} fails on a measured number at " + ", ".join(
                f"{e['condition']} ({fmt(e.get('measured'))} vs limit {fmt(e.get('limit'))})" for e in hit[:6]))
            return 0
        print(f"FAULT NOT CAUGHT: row {row} does not fail on a measured number "
              f"(failed rows: {report['failed_rows'] or 'none'})")
        return 1
    return 1 if report["status"] == "FAIL" else 0


if __name__ == "__main__":
    sys.exit(main())
