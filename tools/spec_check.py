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
It trusts no label (issue 19):
  * identity: every results, class-A, post-layout and layout file must name the variant, the sha256 of the
    variant file, the cell and the sha256 of the netlist it was measured on, and its bias (supply, common
    mode, 2Ib, Ibias, load) must be the one the variant file gives. These are derived here from the variant
    file and the generated netlists in the build folder, never from the results; the load that scales the
    limits is the variant file's;
  * conditions: each recorded condition's corner, model section, temperature, supply and common mode must
    equal the plan's; an unplanned condition, or a key that appears twice in one file, is a FAIL;
  * Monte Carlo: every statistic the rows use (n, offset mean and sigma, |mean| + 3 sigma, worst PM, highest
    Iq) is recomputed from the individual runs, which must be exactly the planned seeds and runs, each with
    finite offset, Iq and PM; a summary that disagrees with its runs is a FAIL, and the rows are judged on
    the recomputed statistics;
  * plausibility: Iq, area and the other magnitudes > 0, PM within (-180, 180] deg, THD below 0 dB, current
    efficiency within (0, 1]; GBW within a factor of 2 of the hand analysis's prediction for the condition
    (sizing.toml's tt 27 C figure scaled as weak-inversion gm, I/(n kT/q): by 300.15 K / T and by the
    condition's measured Iq over the predicted Iq), DC gain (dB) within a factor of 2 of its prediction, Iq
    within a factor of 4 (corners span 2.1x at most, measured); an implausible figure is not a figure; each of
    the three predictions (sizing.toml [predicted] gbw_khz, dc_gain_db, iq_ua) must be a number > 0, else the
    gate FAILs naming sizing.toml (one missing or written as text would turn its window off unseen);
  * malformed values (a string, a table where a number belongs) are a FAIL naming the file and key, never
    a crash; any unexpected error still writes a FAIL report naming it. A class-A slew rate that is not a
    number is a cause naming the class-A results file.
The specification's table missing, not TOML, or with a row that cannot be judged (a limit or reference load
that is not a number, an unknown kind, law or place) stops the gate with exit 2, naming the file.
The report is deleted before anything is read and written last.

Limits: kind "min" passes when measured >= limit, "max" when measured <= limit; "report" rows have
no limit but must be measured. temp_scale "inv_T" scales the limit as 300.15 K / T, load_scale
"inv_CL" as load_ref_pf / CL (docs/milestone1.md).
"""
import argparse
import hashlib
import json
import math
import sys
import tomllib
import traceback
from pathlib import Path

import benchplan
import variant_files
from run_benches import bias_of

T_REF_K = 300.15
ROOT = Path(__file__).resolve().parent.parent
# Bench that measures each per-condition figure (a derived row names the bench of its inputs).
ROW_BENCH = {
    "iq": "op", "offset_mv": "op",
    "gbw": "ac_loop", "dc_gain": "ac_loop", "pm": "ac_loop",
    "sr_ratio": "step", "sr_ratio_mixed": "step", "sr_pos": "step", "sr_neg": "step", "settle_pos": "step",
    "settle_neg": "step",
    "overshoot_pos": "step", "overshoot_neg": "step",
    "boost_src": "iout", "boost_snk": "iout", "ce_src": "iout", "ce_snk": "iout", "boost_src_q": "iout",
    "boost_snk_q": "iout",
    "iout_src_max_ua": "iout", "iout_snk_max_ua": "iout",
    "psrr_p": "psrr", "psrr_n": "psrr", "cmrr": "psrr",
    "noise_1k": "noise", "noise_int": "noise", "thd": "thd",
}
# Monte Carlo rows: statistic of each set (tools/run_benches.py mc_summary).
MC_KEYS = {"pm_mc": "pm_worst", "offset_3sigma": "offset_3sigma", "iq_mc": "iq_max"}
LAYOUT_CLEAN = ("drc_errors", "lvs_klayout_match", "lvs_netgen_match", "guard_ring_pass", "matching_pass")
CELL_PREFIX = {"two_stage": "ts_ota_"}  # every other topology: nlcm_ota_ (the Makefile's CELL_PREFIX)
IDENTITY = ("variant", "variant_sha256", "cell", "netlist_sha256")
BIAS_KEYS = ("vdd", "vcm", "itail", "ibias", "cl")
# Plausibility: figures that are magnitudes (> 0), and the factor windows against the hand analysis.
POSITIVE = ("iq", "gbw", "sr_pos", "sr_neg", "settle_pos", "settle_neg", "boost_src", "boost_snk", "boost_src_q", "boost_snk_q",
            "noise_1k", "noise_int", "iout_src_max_ua", "iout_snk_max_ua")
GBW_FACTOR, DC_GAIN_FACTOR, IQ_FACTOR = 2.0, 2.0, 4.0
PREDICTED = {"gbw_khz": "GBW", "dc_gain_db": "DC gain", "iq_ua": "Iq"}  # sizing.toml [predicted] keys of the windows
MC_RUN_KEYS = ("offset_mv", "iq", "pm")  # each run's figures the rows are computed from


def load_spec(path):
    """The rows of the specification's table at path. A file that is missing, is not TOML, or holds a row
    that cannot be judged (a field missing, a limit or reference load that is not a number, an unknown law) is
    a ValueError (OSError when it cannot be opened) whose message names the file."""
    try:
        with open(path, "rb") as f:
            spec = tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise ValueError(f"specification table {path}: not valid TOML ({e})") from None
    rows = spec.get("row", [])
    if not isinstance(rows, list) or not rows:
        raise ValueError(f"specification table {path}: no [[row]] table")
    for r in rows:
        if not isinstance(r, dict):
            raise ValueError(f"specification table {path}: row {r!r} is not a table")
        for k in ("id", "kind", "where"):
            if k not in r:
                raise ValueError(f"specification table {path}: row {r.get('id', '?')} has no {k!r}")
        if r["kind"] not in ("min", "max", "report"):
            raise ValueError(f"specification table {path}: row {r['id']}: unknown kind {r['kind']!r}")
        if r["kind"] != "report" and "limit" not in r:
            raise ValueError(f"specification table {path}: row {r['id']}: kind {r['kind']} needs a limit")
        for k in ("limit", "load_ref_pf"):
            if k in r and not finite(r[k]):
                raise ValueError(f"specification table {path}: row {r['id']}: {k} = {r[k]!r} is not a finite number")
        if r.get("load_scale") is not None and (r["load_scale"] != "inv_CL" or not finite(r.get("load_ref_pf"))):
            raise ValueError(f"specification table {path}: row {r['id']}: load_scale {r['load_scale']!r} needs "
                             f"load_scale = \"inv_CL\" and a number load_ref_pf")
        if r.get("temp_scale") not in (None, "inv_T"):
            raise ValueError(f"specification table {path}: row {r['id']}: unknown temp_scale {r['temp_scale']!r}")
        if r["where"] not in ("corners", "mc", "layout"):
            raise ValueError(f"specification table {path}: row {r['id']}: unknown where {r['where']!r}")
        if r["where"] == "corners" and r["id"] not in ROW_BENCH:
            raise ValueError(f"specification table {path}: row {r['id']}: no bench measures it (ROW_BENCH)")
        if r["where"] == "mc" and r["id"] not in MC_KEYS:
            raise ValueError(f"specification table {path}: row {r['id']}: no Monte Carlo statistic (MC_KEYS)")
    return rows


def row_label(row, cl_pf, short=False):
    """The row's name as printed for a variant of load cl_pf ({load} in the table's name is its load class);
    short: the one-page PDF's label where the table gives one. The gate's report and the datasheet both
    print this, so a label cannot name another load than the one the limit was scaled to."""
    text = (row.get("label") if short else None) or row.get("name") or row["id"]
    return text.replace("{load}", f"{cl_pf:g}" if cl_pf is not None else "CL")


def limit_text(row, limit_27c):
    """The printed limit: the gate's limit at 27 C (its load scaling applied) and the temperature law."""
    if limit_27c is None or row["kind"] == "report":
        return "-"
    rel = "≥" if row["kind"] == "min" else "≤"
    return f"{rel} {limit_27c:.4g}" + (" × 300.15 K/T" if row.get("temp_scale") == "inv_T" else "")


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


def close(a, b, rel=1e-9, abs_tol=0.0):
    """a and b are numbers that agree to rel (relative) or abs_tol (absolute, for figures near 0)."""
    return finite(a) and finite(b) and abs(a - b) <= max(rel * max(abs(a), abs(b)), abs_tol)


def implausible(row_id, v, rec, pred):
    """Why the figure v of row_id at the condition record rec cannot be a measurement (None: plausible).
    pred: the hand analysis's [predicted] table of sizing.toml (None: the physical ranges only)."""
    if row_id in POSITIVE and v <= 0:
        return f"{row_id} = {v:.4g} is not > 0"
    if row_id == "pm" and not -180.0 < v <= 180.0:
        return f"pm = {v:.4g} deg is outside (-180, 180]"
    if row_id == "thd" and v >= 0:
        return f"thd = {v:.4g} dB is not below 0 dB"
    if row_id in ("ce_src", "ce_snk") and not 0 < v <= 1.0:
        return f"{row_id} = {v:.4g} is outside (0, 1]"
    if not pred:
        return None
    if row_id == "gbw" and finite(pred.get("gbw_khz")) and finite(pred.get("iq_ua")):
        # weak-inversion gm = I / (n kT/q): the prediction at tt 27 C scaled to this temperature and current
        scale = T_REF_K / (rec.get("temp", 27) + 273.15) if finite(rec.get("temp")) else 1.0
        iq = rec.get("iq")
        if finite(iq) and iq > 0:
            scale *= iq / pred["iq_ua"]
        want = pred["gbw_khz"] * scale
        if not want / GBW_FACTOR <= v <= want * GBW_FACTOR:
            return f"gbw = {v:.4g} kHz is not within {GBW_FACTOR:g}x of the hand prediction {want:.4g} kHz"
    if row_id == "dc_gain" and finite(pred.get("dc_gain_db")):
        want = pred["dc_gain_db"]
        if not want / DC_GAIN_FACTOR <= v <= want * DC_GAIN_FACTOR:
            return f"dc_gain = {v:.4g} dB is not within {DC_GAIN_FACTOR:g}x of the hand prediction {want:.4g} dB"
    if row_id == "iq" and finite(pred.get("iq_ua")):
        want = pred["iq_ua"]
        if not want / IQ_FACTOR <= v <= want * IQ_FACTOR:
            return f"iq = {v:.4g} uA is not within {IQ_FACTOR:g}x of the hand prediction {want:.4g} uA"
    return None


def prediction_causes(pred, p_siz):
    """The hand analysis's figures the plausibility windows need (GBW, DC gain, Iq), each a number > 0: one
    missing or written as text would turn its window off unseen, so it is a cause naming sizing.toml."""
    if pred is None:
        return []
    return [f"hand analysis: {p_siz} [predicted] {k} = {pred.get(k)!r} is not a number > 0: the {row} plausibility "
            f"window cannot be applied" for k, row in PREDICTED.items() if not (finite(pred.get(k)) and pred[k] > 0)]


def mc_from_runs(s, ms):
    """(statistics recomputed from the runs of one Monte Carlo set, [problems]); statistics None on any
    problem. The runs must be exactly the planned (seed, run) pairs, each with finite offset, Iq and PM."""
    probs = []
    runs = s.get("runs") if isinstance(s, dict) else None
    if not isinstance(runs, list):
        return None, [f"Monte Carlo set {ms.name}: runs missing or not a list"]
    want = {(seed, k) for seed in ms.seeds for k in range(ms.runs_per_seed)}
    seen = []
    vals = {k: [] for k in MC_RUN_KEYS}
    for i, r in enumerate(runs):
        if not isinstance(r, dict):
            probs.append(f"Monte Carlo set {ms.name}: run {i} is not a record")
            continue
        seen.append((r.get("seed"), r.get("run")))
        for k in MC_RUN_KEYS:
            v = r.get(k)
            if not finite(v):
                probs.append(f"Monte Carlo set {ms.name}: run {i} (seed {r.get('seed')}, run {r.get('run')}) "
                             f"{k} = {v!r} is not a finite number")
            else:
                vals[k].append(v)
        if finite(r.get("iq")) and r["iq"] <= 0:
            probs.append(f"Monte Carlo set {ms.name}: run {i} iq = {r['iq']:.4g} is not > 0")
        if finite(r.get("pm")) and not -180.0 < r["pm"] <= 180.0:
            probs.append(f"Monte Carlo set {ms.name}: run {i} pm = {r['pm']:.4g} is outside (-180, 180]")
    if len(seen) != len(set(seen)):
        probs.append(f"Monte Carlo set {ms.name}: a (seed, run) appears twice")
    if set(seen) != want:
        miss, extra = sorted(want - set(seen)), sorted(set(seen) - want, key=str)
        probs.append(f"Monte Carlo set {ms.name}: runs are not the planned seeds {list(ms.seeds)} x "
                     f"{ms.runs_per_seed}" + (f"; missing {miss[:3]}" if miss else "")
                     + (f"; unplanned {extra[:3]}" if extra else ""))
    if probs:
        return None, probs
    def mean_sigma(x):
        m = sum(x) / len(x)
        return m, (math.sqrt(sum((v - m) ** 2 for v in x) / (len(x) - 1)) if len(x) > 1 else 0.0)
    mean, sigma = mean_sigma(vals["offset_mv"])
    pm_mean, pm_sigma = mean_sigma(vals["pm"])
    iq_mean, iq_sigma = mean_sigma(vals["iq"])
    stats = {"n": len(runs), "offset_mean_mv": mean, "offset_sigma_mv": sigma, "offset_3sigma": abs(mean) + 3 * sigma,
             "pm_worst": min(vals["pm"]), "pm_mean": pm_mean, "pm_sigma": pm_sigma, "iq_max": max(vals["iq"]),
             "iq_mc.mean": iq_mean, "iq_mc.sigma": iq_sigma}
    for k, v in stats.items():
        top, _, sub = k.partition(".")
        got = s.get(top)
        if sub:
            got = got.get(sub) if isinstance(got, dict) else None
        if not (got == v if k == "n" else close(got, v, 1e-6, abs_tol=1e-9)):  # mV, uA, deg
            probs.append(f"Monte Carlo set {ms.name}: summary {k} = {got!r} disagrees with its runs ({v:.6g})")
    ci = s.get("offset_3sigma_ci95")
    if not (isinstance(ci, list) and len(ci) == 2 and all(finite(x) for x in ci) and ci[0] <= stats["offset_3sigma"] <= ci[1]):
        probs.append(f"Monte Carlo set {ms.name}: summary offset_3sigma_ci95 = {ci!r} is not an interval of two numbers "
                     f"around |mean| + 3 sigma")
    for k in ("gbw_mc", "dc_gain_mc"):
        q = s.get(k)
        if q is not None and not (isinstance(q, dict) and all(finite(q.get(f)) for f in ("mean", "sigma"))):
            probs.append(f"Monte Carlo set {ms.name}: summary {k} = {q!r} is malformed")
    return (None if probs else stats), probs


def condition_causes(conds, plan, label):
    """Unplanned conditions, and recorded corner/section/temperature/supply/common mode against the plan."""
    causes = []
    planned = {c.name: c for c in plan.conditions}
    for name, rec in conds.items():
        c = planned.get(name)
        if c is None:
            causes.append(f"{label}: unplanned condition {name}")
            continue
        if not isinstance(rec, dict):
            causes.append(f"{label}: condition {name} is not a record")
            continue
        for field, want in (("corner", c.corner), ("section", f"mos_{c.corner}"), ("temp", c.temp),
                            ("vdd", c.vdd), ("vcm", c.vcm)):
            got = rec.get(field)
            ok = got == want if isinstance(want, str) else close(got, float(want), 1e-9, abs_tol=1e-9)
            if not ok:
                causes.append(f"{label}: condition {name} records {field} = {got!r}, the plan has {want!r}")
    return causes


def expected_identity(variant_file, name, netlist, prefix=None):
    """What a file measured on this variant must say about itself, from the variant file and the netlist.
    prefix: the cell prefix (default: the variant file's topology's; a class-A reference takes its OTA's, as
    the Makefile's CELL_PREFIX does: the two-stage's reference is ts_ota_<v>_class_a)."""
    vf, nl = Path(variant_file), Path(netlist)
    v = tomllib.loads(vf.read_text()) if vf.exists() else None
    return {"variant": name, "variant_sha256": hashlib.sha256(vf.read_bytes()).hexdigest() if vf.exists() else None,
            "cell": (prefix or CELL_PREFIX.get((v or {}).get("topology"), "nlcm_ota_")) + name,
            "netlist_sha256": hashlib.sha256(nl.read_bytes()).hexdigest() if nl.exists() else None,
            "bias": bias_of(v) if v else None, "_files": (str(vf), str(nl))}


def identity_causes(label, fname, rec, exp, with_bias=True):
    """Fields of a file's own record (results meta, or layout.json) that are not this variant's."""
    if not isinstance(rec, dict):
        return [f"{label} ({fname}): no identity record"]
    causes = []
    for f in IDENTITY:
        want = exp[f]
        if want is None:
            causes.append(f"{label}: cannot derive {f}: {exp['_files'][0 if f.startswith('variant') else 1]} missing")
        elif rec.get(f) != want:
            causes.append(f"{label} ({fname}): {f} = {rec.get(f)!r}, expected {want!r}")
    if with_bias and exp["bias"] is not None:
        got = rec.get("bias") if isinstance(rec.get("bias"), dict) else {}
        for k in BIAS_KEYS:
            if not close(got.get(k), exp["bias"][k], 1e-9):
                causes.append(f"{label} ({fname}): bias.{k} = {got.get(k)!r}, the variant file gives {exp['bias'][k]!r}")
    return causes


class Gate:
    """Evaluates one results set (schematic or post-layout) against the rows and the plan.
    cl_pf: the variant file's load (scales the limits); pred: the hand analysis's predictions."""

    def __init__(self, rows, mode, vdd=benchplan.VDD_NOM, cl_pf=None, pred=None, variant=None):
        self.rows = rows
        self.mode = mode
        self.plan = benchplan.plan(mode, "ota", vdd, variant)
        self.plan_a = benchplan.plan(mode, "class_a", vdd, variant)
        self.cl_pf = cl_pf
        self.pred = pred

    def completeness(self, results, label, fname=None):
        """Causes (strings) that make this results set incomplete, whatever its values."""
        causes = []
        if results is None:
            return [f"{label}: no results file"]
        if not isinstance(results, dict):
            return [f"{label}: results file is not a table"]
        tag = f"{label} ({fname})" if fname else label
        meta = results.get("meta") if isinstance(results.get("meta"), dict) else {}
        if meta.get("mode") != self.mode:
            causes.append(f"{label}: results of the {meta.get('mode')!r} form, the check is of the {self.mode!r} form")
        conds = results.get("conditions", {})
        for c in self.plan.conditions:
            if not isinstance(conds, dict) or c.name not in conds:
                causes.append(f"{label}: planned condition {c.name} missing")
        if isinstance(conds, dict):
            causes += condition_causes(conds, self.plan, tag)
        else:
            causes.append(f"{label}: conditions is not a table")
        mcs = results.get("mc") if isinstance(results.get("mc"), dict) else {}
        for m in self.plan.mc:
            s = mcs.get(m.name)
            if s is None:
                causes.append(f"{label}: planned Monte Carlo set {m.name} missing")
            elif not isinstance(s, dict) or s.get("n") != m.n or len(s.get("runs") or []) != m.n:
                causes.append(f"{label}: Monte Carlo set {m.name} has {s.get('n') if isinstance(s, dict) else s!r} "
                              f"runs, {m.n} planned")
            else:
                causes += [f"{tag}: {p}" for p in mc_from_runs(s, m)[1]]
        for name in mcs:
            if name not in {m.name for m in self.plan.mc}:
                causes.append(f"{tag}: unplanned Monte Carlo set {name}")
        errors = results.get("errors", {})
        if not isinstance(errors, dict):
            causes.append(f"{tag}: errors = {errors!r} is not a table")
            errors = {}
        for k, v in errors.items():
            causes.append(f"{label}: bench {k} failed: {v}")
        causes += [f"{tag}: {c}" for c in self.implausible_causes(results)]
        return causes

    def implausible_causes(self, results):
        out = []
        conds = results.get("conditions") if isinstance(results.get("conditions"), dict) else {}
        for name, rec in conds.items():
            if not isinstance(rec, dict):
                continue
            for row_id in set(ROW_BENCH) - {"sr_ratio", "sr_ratio_mixed", "offset_mv"}:
                v = rec.get(row_id)
                if row_id in rec and not finite(v):
                    out.append(f"condition {name}: {row_id} = {v!r} is not a finite number")
                elif finite(v) and (why := implausible(row_id, v, rec, self.pred)):
                    out.append(f"condition {name}: implausible figure: {why}")
        return out

    def completeness_class_a(self, class_a, fname=None):
        if class_a is None:
            return ["class-A reference: no results file"]
        if not isinstance(class_a, dict):
            return ["class-A reference: results file is not a table"]
        causes = []
        ca_meta = class_a.get("meta") if isinstance(class_a.get("meta"), dict) else {}
        if ca_meta.get("mode") != self.mode:
            causes.append(f"class-A reference: results of the {ca_meta.get('mode')!r} form")
        ca_conds = class_a.get("conditions") if isinstance(class_a.get("conditions"), dict) else {}
        for c in self.plan_a.conditions:
            if c.name not in ca_conds:
                causes.append(f"class-A reference: planned condition {c.name} missing")
        causes += condition_causes(ca_conds, self.plan_a, "class-A reference")
        tag = f"class-A reference ({fname})" if fname else "class-A reference"
        for name, rec in ca_conds.items():
            for k in ("sr_pos", "sr_neg"):
                v = rec.get(k) if isinstance(rec, dict) else None
                if finite(v) and v <= 0:
                    causes.append(f"class-A reference: condition {name}: implausible figure: {k} = {v:.4g} is not > 0")
                elif isinstance(rec, dict) and k in rec and not finite(v):
                    causes.append(f"{tag}: condition {name}: {k} = {v!r} is not a finite number")
        for k, v in (class_a.get("errors") if isinstance(class_a.get("errors"), dict) else {}).items():
            causes.append(f"class-A reference: bench {k} failed: {v}")
        return causes

    def evaluate(self, results, class_a, layout):
        """Entries {row, condition, measured, limit, status, margin, note} over the whole plan."""
        out = []
        results = results if isinstance(results, dict) else {}
        conds = results.get("conditions") if isinstance(results.get("conditions"), dict) else {}
        errors = results.get("errors") if isinstance(results.get("errors"), dict) else {}
        cl_pf = self.cl_pf  # the variant file's load, never the results'
        class_a = class_a if isinstance(class_a, dict) else {}
        ca_conds = class_a.get("conditions") if isinstance(class_a.get("conditions"), dict) else {}
        ca_errors = class_a.get("errors") if isinstance(class_a.get("errors"), dict) else {}
        mcs = results.get("mc") if isinstance(results.get("mc"), dict) else {}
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
                    s = mcs.get(ms.name)
                    m, note = None, ""
                    if not isinstance(s, dict):
                        note = "Monte Carlo set missing"
                    elif s.get("n") != ms.n:
                        note = f"{s.get('n')} runs of {ms.n} planned"
                    else:
                        stats, probs = mc_from_runs(s, ms)  # judged on its runs, never on its summary
                        if stats is None:
                            note = "; ".join(probs)[:200]
                        else:
                            m = stats[key]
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
                m = layout.get("area_um2") if isinstance(layout, dict) else None
                note = "" if layout is not None else "layout.json missing"
                if finite(m) and m <= 0:
                    m, note = None, f"implausible figure: area = {m:.4g} um2 is not > 0"
                elif m is not None and not finite(m):
                    note = f"area_um2 = {m!r} is not a finite number"
                e = dict(base, condition="layout", measured=m, limit=lim, note=note)
                e["status"], e["margin"] = judge(row["kind"], m, lim)
                out.append(e)
            else:
                raise ValueError(f"row {row['id']}: unknown where {where!r}")
        return out

    def _measure(self, row_id, cname, bench, conds, errors, ca_conds, ca_errors):
        m, note = self._measure_raw(row_id, cname, bench, conds, errors, ca_conds, ca_errors)
        if finite(m):
            why = implausible(row_id, m, conds.get(cname, {}), self.pred) if not row_id.startswith("sr_ratio") else (
                None if m > 0 else f"{row_id} = {m:.4g} is not > 0")
            if why:
                return None, f"implausible figure: {why}"
        return m, note

    @staticmethod
    def _measure_raw(row_id, cname, bench, conds, errors, ca_conds, ca_errors):
        if cname not in conds or not isinstance(conds[cname], dict):
            return None, "condition missing"
        if f"{bench}_{cname}" in errors:
            return None, f"bench {bench} failed: {errors[f'{bench}_{cname}']}"[:200]
        c = conds[cname]
        if row_id in ("sr_ratio", "sr_ratio_mixed"):
            if cname not in ca_conds:
                return None, "class-A condition missing"
            if f"step_{cname}" in ca_errors:
                return None, f"class-A step failed: {ca_errors[f'step_{cname}']}"[:200]
            ca = ca_conds[cname] if isinstance(ca_conds[cname], dict) else {}
            ab, a = worse_edge(c), worse_edge(ca)
            if ab is None:
                return None, "slew rate not measured"
            if not a:
                return None, "class-A slew rate not measured: " + ", ".join(
                    f"{k} = {ca.get(k)!r}" for k in ("sr_pos", "sr_neg") if not (finite(ca.get(k)) and ca[k] > 0))
            if row_id == "sr_ratio_mixed":  # the worse class-AB edge over the worse class-A edge (reported)
                return ab / a, f"AB {ab:.4g} / A {a:.4g} V/us"
            # edge by edge (issue 22): rising over rising, falling over falling, the smaller of the two
            rise, fall = c["sr_pos"] / ca["sr_pos"], c["sr_neg"] / ca["sr_neg"]
            if not (finite(rise) and finite(fall)):
                return None, "slew rate not measured"
            return min(rise, fall), (f"rising {c['sr_pos']:.4g}/{ca['sr_pos']:.4g} = {rise:.4g}, falling "
                                     f"{c['sr_neg']:.4g}/{ca['sr_neg']:.4g} = {fall:.4g}; mixed {ab / a:.4g}")
        v = c.get(row_id)
        if v is None:
            return None, "figure missing"
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            return None, f"figure {row_id} = {v!r} is not a number"
        if not finite(v):
            return v, "figure not finite"
        flags = c.get("loop_flags") if row_id == "pm" else None
        note = ",".join(str(f) for f in flags) if isinstance(flags, list) else ""
        return v, note

    @staticmethod
    def _mc_note(row_id, s):
        """A note from the summary's descriptive fields; anything not a number is shown as it is."""
        def f(v, nd):
            return f"{v:.{nd}}" if finite(v) else repr(v)
        if row_id == "offset_3sigma":
            ci = s.get("offset_3sigma_ci95")
            lo, hi = ci if isinstance(ci, list) and len(ci) == 2 else (None, None)
            return (f"mean {f(s.get('offset_mean_mv'), '3f')} mV, sigma {f(s.get('offset_sigma_mv'), '3f')} mV; "
                    f"95 % CI of |mean|+3 sigma {f(lo, '3g')}..{f(hi, '3g')} mV")
        if row_id == "pm_mc":
            return f"mean {f(s.get('pm_mean'), '2f')}, sigma {f(s.get('pm_sigma'), '3f')} deg"
        if row_id == "iq_mc":
            q = s.get("iq_mc") if isinstance(s.get("iq_mc"), dict) else {}
            return f"mean {f(q.get('mean'), '4g')}, sigma {f(q.get('sigma'), '3g')} uA"
        return ""


def layout_causes(layout):
    if layout is None:
        return ["layout.json missing: the layout was not verified"]
    if not isinstance(layout, dict):
        return ["layout: layout.json is not a table"]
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


def print_table(entries, post=None, file=None):
    print_ = (lambda x: print(x, file=file)) if file is not None else print
    hdr = f"{'row':<14} {'condition':<22} {'measured':>10}"
    if post is not None:
        hdr += f" {'post-layout':>11}"
    hdr += f" {'limit':>9} {'brief':>7} {'margin':>10} {'unit':<8} {'status':<13} note / paper"
    print_(hdr)
    print_("-" * len(hdr))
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
        print_(line)


def _load(path, what, causes):
    """JSON file or None; a file that exists but cannot be read is a cause, not a crash, and so is a key
    that appears twice in one object (json would keep the last silently: a duplicated condition)."""
    p = Path(path)
    if not p.exists():
        return None
    dups = []

    def pairs(kv):
        keys = [k for k, _ in kv]
        dups.extend(sorted({k for k in keys if keys.count(k) > 1}))
        return dict(kv)
    try:
        data = json.loads(p.read_text(), object_pairs_hook=pairs)
    except (OSError, ValueError) as e:
        causes.append(f"{what}: {p} unreadable ({e})")
        return None
    for k in dups:
        causes.append(f"{what} ({p}): key {k!r} appears twice in one table (a duplicated condition or field)")
    return data


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--variant", required=True)
    ap.add_argument("--spec", default="spec/spec.toml")
    ap.add_argument("--build", default="build")
    ap.add_argument("--suffix", default="", help="results<suffix>.json / report<suffix>.json: '' (full) or _short")
    ap.add_argument("--variant-file", help="variant TOML (default: variants/<v>.toml or tests/cases/variants/<v>.toml);"
                    " the identity, load, bias and supply every file is held to")
    ap.add_argument("--results")
    ap.add_argument("--class-a")
    ap.add_argument("--layout")
    ap.add_argument("--post-layout", help="second results set (the extracted netlist), held to the same plan")
    ap.add_argument("--report")
    ap.add_argument("--table", help="file for the per-condition table (default: beside the report, report<suffix>.txt;"
                    " '-': printed here); the terminal gets the verdict, the failures and the causes")
    a = ap.parse_args(argv)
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
    if a.table not in (None, "-"):
        Path(a.table).unlink(missing_ok=True)
    try:
        rows = load_spec(a.spec)
    except OSError as e:
        print(f"spec_check: specification table {a.spec} unreadable: {e}", file=sys.stderr)
        return 2
    except ValueError as e:
        print(f"spec_check: {e}", file=sys.stderr)
        return 2
    found = variant_files.find(a.variant)
    vfile = a.variant_file or (str(found) if found else None)
    if vfile is None:
        print(f"spec_check: no variant file for {a.variant!r} (give --variant-file)", file=sys.stderr)
        return 2
    try:
        variant = tomllib.loads(Path(vfile).read_text())
        bias = bias_of(variant)
    except (OSError, ValueError, KeyError, TypeError, ZeroDivisionError) as e:
        print(f"spec_check: variant file {vfile}: {e!r}", file=sys.stderr)
        return 2
    ctx = {"a": a, "mode": mode, "b": b, "rows": rows, "vfile": vfile, "bias": bias, "variant": variant,
           "p_res": p_res, "p_ca": p_ca, "p_lay": p_lay, "p_rep": p_rep}
    try:
        report, entries, fails, pfails = _check(ctx)
    except Exception as e:  # noqa: BLE001 - never a crash without a verdict: a FAIL report naming the error
        where = traceback.extract_tb(e.__traceback__)[-1]
        report = {"variant": a.variant, "mode": mode, "status": "FAIL", "entries": [], "failed_rows": [],
                  "post_layout_failed_rows": [],
                  "causes": [f"gate error (a malformed input?): {e!r} at {Path(where.filename).name}:{where.lineno}"]}
        entries, fails, pfails = [], [], []
        print(f"spec_check: {report['causes'][0]}")
    p_rep.parent.mkdir(parents=True, exist_ok=True)
    tmp = p_rep.with_name(f".{p_rep.name}.tmp")
    tmp.write_text(json.dumps(report, indent=1, allow_nan=True, default=repr))
    tmp.replace(p_rep)
    n_pass = sum(e["status"] == "PASS" for e in entries)
    ncause = len(report.get("causes") or [])
    print(f"\n{report['status']}: {n_pass} pass, {len(fails)} fail"
          + (f" (rows {', '.join(report['failed_rows'])})" if fails else "")
          + (f"; post-layout fails: {', '.join(report['post_layout_failed_rows'])}" if pfails else "")
          + (f"; {ncause} completeness/layout causes" if ncause else "")
          + f"; report {p_rep}")
    return 1 if report["status"] == "FAIL" else 0


def _check(ctx):
    a, mode, b, rows = ctx["a"], ctx["mode"], ctx["b"], ctx["rows"]
    p_res, p_ca, p_lay = ctx["p_res"], ctx["p_ca"], ctx["p_lay"]
    causes = []
    results = _load(p_res, "results", causes)
    class_a = _load(p_ca, "class-A results", causes)
    layout = _load(p_lay, "layout", causes)
    post = _load(a.post_layout, "post-layout results", causes) if a.post_layout else None

    # What every file must say about itself, derived from the variant file and the generated netlists.
    exp = expected_identity(ctx["vfile"], a.variant, b / f"{CELL_PREFIX.get(ctx['variant'].get('topology'), 'nlcm_ota_')}{a.variant}.spice")
    ca_name = f"{a.variant}_class_a"
    prefix = exp["cell"].removesuffix(a.variant)
    exp_ca = expected_identity(b / "class_a" / f"{ca_name}.toml", ca_name, b / "class_a" / f"{prefix}{ca_name}.spice",
                               prefix=prefix)
    exp_post = dict(exp, netlist_sha256=_sha(b / f"{exp['cell']}_pex.spice"),
                    _files=(exp["_files"][0], str(b / f"{exp['cell']}_pex.spice")))
    if results is not None:
        causes += identity_causes("schematic", p_res, results.get("meta") if isinstance(results, dict) else None, exp)
    if class_a is not None:
        causes += identity_causes("class-A reference", p_ca, class_a.get("meta") if isinstance(class_a, dict) else None, exp_ca)
        if exp_ca["bias"] is not None:
            for k in ("vdd", "itail", "cl"):  # the reference is the same current and load as the variant
                if not close(exp_ca["bias"][k], ctx["bias"][k]):
                    causes.append(f"class-A reference: its variant file's {k} {exp_ca['bias'][k]!r} is not the variant's {ctx['bias'][k]!r}")
    if post is not None:
        causes += identity_causes("post-layout", a.post_layout, post.get("meta") if isinstance(post, dict) else None, exp_post)
    if layout is not None:
        causes += identity_causes("layout", p_lay, layout, exp, with_bias=False)

    pred, p_siz = None, b / "sizing.toml"
    try:
        sz = tomllib.loads(p_siz.read_text())
        pred = sz.get("predicted") if sz.get("variant") == a.variant else None
        if sz.get("variant") != a.variant:
            causes.append(f"hand analysis: {p_siz} is of variant {sz.get('variant')!r}, not {a.variant!r}")
        elif not isinstance(pred, dict):
            causes.append(f"hand analysis: {p_siz} has no [predicted] table: no prediction to hold the figures to")
            pred = None
    except (OSError, ValueError) as e:
        causes.append(f"hand analysis: {p_siz} unreadable ({e.__class__.__name__}): no prediction to hold the figures to")
    causes += prediction_causes(pred, p_siz)
    gate = Gate(rows, mode, ctx["bias"]["vdd"], cl_pf=ctx["bias"]["cl"] * 1e12, pred=pred, variant=a.variant)

    causes += gate.completeness(results, "schematic", p_res)
    causes += gate.completeness_class_a(class_a, p_ca)
    causes += layout_causes(layout)
    if a.post_layout:
        causes += gate.completeness(post, "post-layout", a.post_layout)
    entries = gate.evaluate(results, class_a, layout)
    post_entries = gate.evaluate(post, class_a, layout) if a.post_layout else None

    meta = results.get("meta") if isinstance(results, dict) and isinstance(results.get("meta"), dict) else {}
    print(f"spec check of variant {a.variant} ({mode} form): {p_res} ({meta.get('label', '?')}); class-A "
          f"reference: {p_ca if class_a else 'MISSING'}; layout: {p_lay if layout else 'MISSING'}"
          + (f"; post-layout: {a.post_layout}" if a.post_layout else "")
          + (f"; netlist sha256 {str(meta['netlist_sha256'])[:12]}" if meta.get("netlist_sha256") else ""))
    print(f"plan: {len(gate.plan.conditions)} conditions, {len(gate.plan.mc)} Monte Carlo sets "
          f"({', '.join(f'{m.name} n={m.n}' for m in gate.plan.mc)}); load {gate.cl_pf:g} pF from {ctx['vfile']}")
    p_tab = None if a.table == "-" else Path(a.table or ctx["p_rep"].with_suffix(".txt"))
    if p_tab is None:
        print_table(entries, post_entries)
    else:
        import io
        buf = io.StringIO()
        print_table(entries, post_entries, file=buf)
        p_tab.parent.mkdir(parents=True, exist_ok=True)
        p_tab.write_text(buf.getvalue())
        bad = [e for e in entries + (post_entries or []) if e["status"] == "FAIL"]
        print(f"per-condition table ({len(entries)} entries" + (f", {len(post_entries)} post-layout" if post_entries else "")
              + f"): {p_tab}" + (f"; failing entries ({len(bad)}):" if bad else ""))
        for e in bad[:30]:
            print(f"  FAIL {e['row']:<14} {e['condition']:<26} measured {fmt(e['measured'])} limit {fmt(e['limit'])} "
                  f"{e.get('note') or ''}"[:200])
    mcs = results.get("mc") if isinstance(results, dict) and isinstance(results.get("mc"), dict) else {}
    for s_name, s in mcs.items():
        if not isinstance(s, dict):
            continue
        ci = s.get("offset_3sigma_ci95") if isinstance(s.get("offset_3sigma_ci95"), list) else [None, None]
        print(f"  MC {s_name}: n={s.get('n')} offset mean {fmt(s.get('offset_mean_mv'))} sigma "
              f"{fmt(s.get('offset_sigma_mv'))} mV, 3 sigma CI95 {fmt((ci + [None, None])[0])}.."
              f"{fmt((ci + [None, None])[1])} mV; PM worst {fmt(s.get('pm_worst'))}; Iq max {fmt(s.get('iq_max'))} uA")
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
              "identity": {k: exp[k] for k in IDENTITY + ("bias",)},
              # what the datasheet prints: each row's label and its limit at 27 C, from this computation
              "rows": {r["id"]: {"label": row_label(r, gate.cl_pf), "short": row_label(r, gate.cl_pf, short=True),
                                 "limit_27c": scaled_limit(r, 27.0, gate.cl_pf),
                                 "limit_text": limit_text(r, scaled_limit(r, 27.0, gate.cl_pf))} for r in rows},
              "load_pf": gate.cl_pf,
              "layout_verification": {k: layout.get(k) for k in LAYOUT_CLEAN + ("area_um2",)} if isinstance(layout, dict) else None,
              "plan": gate.plan.to_json(), "entries": entries, "post_layout_entries": post_entries,
              "causes": causes,
              "failed_rows": sorted({e["row"] for e in fails}),
              "post_layout_failed_rows": sorted({e["row"] for e in pfails}),
              "status": "FAIL" if (fails or pfails or causes) else "PASS"}
    return report, entries, fails, pfails


def _sha(path):
    p = Path(path)
    return hashlib.sha256(p.read_bytes()).hexdigest() if p.exists() else None


if __name__ == "__main__":
    sys.exit(main())
