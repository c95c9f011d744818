"""Worst, least and greatest values cannot change places unseen (issue 32, part 4).

Every worst, least or greatest value that a check judges or a page reports is computed here on unequal made-up
inputs, with the extreme placed first, in the middle and last (of the plan's conditions, the runs, the channels
or the entries, whichever the function goes over), and must come out as that extreme and where it is:

  gate, tools/spec_check.py      judge() over the short plan's conditions for a row with a lower limit (GBW) and
                                 one with an upper limit (Iq), one condition past or just inside its limit; the
                                 slew ratio's lesser edge (rising over rising, falling over falling) and the mixed
                                 ratio's worse edges (worse_edge); Monte Carlo worst PM and highest Iq recomputed
                                 from the runs (mc_from_runs)
  Monte Carlo statistics,        mc_stats min / max (a missing run ignored); mc_summary worst PM and highest Iq
  tools/run_benches.py
  datasheet, tools/datasheet.py  summarise (min, typ, max, where, worst margin and where, for a lower and an upper
                                 limit); worst_by_kind (the worst margin per part of the grid, the other parts'
                                 smaller margins left out); grid_part_lines (the table of those margins: one
                                 condition of one part just past a lower or an upper limit, in the schematic or
                                 the post-layout column, marks that part alone; at the limit, none);
                                 drive_targets (the worst over the grid, from the gate's entries and from the
                                 results); boost_sweep / boost_text (the boost sweep's largest |Vid|, printed)
  family overview,               worst (the least margin of a row over its entries) and the cell that names the
  tools/family.py                failing condition; member (the status follows the entries: a report labelled
                                 PASS with one failing Iq entry, schematic or post-layout, is FAIL)
  tile, tools/tile_mc.py         mc_rows: each channel's highest Iq run and the tile's highest total
  tools/tile_op.py               nominal_rows: the channels' largest Iq spread
  tools/tile_rows.py             summary (worst margin over channels and conditions, a missing margin worst of
                                 all); monte_carlo (each channel's worst PM run, the least PM and GBW reported)
  tools/tile_xtalk.py            worst_peak: the crosstalk's largest peak over the other channels and both edges
  tools/tile_datasheet.py        the Monte Carlo table's worst channel offset and Iq, the rail-short table's
                                 largest offset and Iq shift, the largest couplings
  schematic vs post-layout,      build_table: the largest shift of each figure over the conditions (by magnitude,
  tools/pex_compare.py           of either sign) and where
  cross-check, tools/crosscheck.py  worst_check on rows with a lower limit (GBW, PM over Monte Carlo) and an upper
                                 limit (Iq, Iq over Monte Carlo): consistent inputs pass with the right min, max and
                                 worst margin; a report whose worst entry was replaced fails on that row; the
                                 second method's lesser slew edges (_sr_ratio_second, _sr_mixed_second) at each
                                 step condition, judged by judge_all against the gate's first figures

Planted bugs (deliberate test bugs, tests/faults/minmax/*.patch, the fixed list PATCHES below): each swaps min
and max (or a comparison, a sign, or takes the first entry for the worst, or takes the family member's status
from its report's label as tools/family.py did before) in one function of one tool.
test_planted_swaps_are_caught copies that tool file to a temporary folder, applies the patch there with
`git apply`, imports the copy and runs the same check on it: the check must fail (an AssertionError at one order
at least), while the same file copied and imported unpatched passes at every order. Nothing in tools/ is
changed. Everything here is made-up data and runs in seconds (no ngspice).
"""
import contextlib
import copy
import importlib.util
import io
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import types
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
FAULTS = ROOT / "tests" / "faults" / "minmax"
if str(TOOLS) not in sys.path:
    sys.path.append(str(TOOLS))  # appended: sizing/family.py keeps the name `family` for the tests that use it
import benchplan  # noqa: E402
import crosscheck  # noqa: E402
import datasheet  # noqa: E402
import pex_compare  # noqa: E402
import run_benches  # noqa: E402
import spec_check  # noqa: E402
import tile_datasheet  # noqa: E402
import tile_mc  # noqa: E402
import tile_op  # noqa: E402
import tile_rows  # noqa: E402
import tile_xtalk  # noqa: E402


def load_path(name, path):
    """The module at path under name (its own folder's sys.path change undone, its name not left in
    sys.modules): tools/family.py shares its name with sizing/family.py, and patched copies must not replace
    the tree's modules for other tests."""
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    saved = list(sys.path)
    sys.modules[name] = mod
    try:
        spec.loader.exec_module(mod)
    finally:
        sys.path[:] = saved
        sys.modules.pop(name, None)
    return mod


REAL = types.SimpleNamespace(spec_check=spec_check, run_benches=run_benches, datasheet=datasheet,
                             family=load_path("family_overview_minmax", TOOLS / "family.py"), tile_mc=tile_mc,
                             tile_op=tile_op, tile_rows=tile_rows, tile_datasheet=tile_datasheet, crosscheck=crosscheck,
                             pex_compare=pex_compare, tile_xtalk=tile_xtalk)

ORDERS = ("first", "middle", "last")
SHORT = benchplan.plan("short")
SHORT_A = benchplan.plan("short", "class_a")


def at(order, n):
    """Index of the extreme among n items (n >= 3: the middle is neither end)."""
    if n < 3:
        raise ValueError(f"{n} items have no middle")
    return {"first": 0, "middle": n // 2, "last": n - 1}[order]


def put(others, extreme, order):
    """others with extreme inserted first, in the middle or last."""
    i = at(order, len(others) + 1)
    return others[:i] + [extreme] + others[i:]


def need(ok, what):
    if not ok:
        raise AssertionError(what)


def close(a, b, rel=1e-12):
    return isinstance(a, (int, float)) and isinstance(b, (int, float)) and math.isclose(a, b, rel_tol=rel, abs_tol=1e-15)


def alike(a, b):
    """Equal, numbers to 1e-12 (also inside tuples and lists)."""
    if isinstance(a, (tuple, list)) and isinstance(b, (tuple, list)):
        return len(a) == len(b) and all(alike(x, y) for x, y in zip(a, b))
    return a == b or close(a, b)


def same(got, want, what):
    need(alike(got, want), f"{what}: {got!r}, want {want!r}")


# ------------------------------------------------------------------ the gate (tools/spec_check.py)
GATE_ROWS = [
    {"id": "gbw", "unit": "kHz", "kind": "min", "limit": 20.0, "where": "corners"},
    {"id": "iq", "unit": "uA", "kind": "max", "limit": 2.5, "where": "corners"},
    {"id": "sr_ratio", "unit": "x", "kind": "min", "limit": 10.0, "where": "corners"},
    {"id": "sr_ratio_mixed", "unit": "x", "kind": "report", "where": "corners"},
]


def cond_results(values):
    """A results set of the short plan: values {condition: {figure: value}}."""
    conds = {}
    for c in SHORT.conditions:
        conds[c.name] = {"corner": c.corner, "section": f"mos_{c.corner}", "temp": c.temp, "vdd": c.vdd, "vcm": c.vcm,
                         **values.get(c.name, {})}
    return {"meta": {}, "conditions": conds, "mc": {}, "errors": {}}


def check_gate_rows(m, order):
    """One condition past (or just inside) a lower limit (GBW) or an upper limit (Iq), placed first, in the middle
    or last of the conditions the row is held at: that condition alone fails (or none), and it has the least
    margin, measured - limit for a lower limit and limit - measured for an upper one."""
    sc = m.spec_check
    gate = sc.Gate(GATE_ROWS[:2], "short")
    cases = (("gbw", "min", 20.0, lambda j: 25.0 + 0.7 * j, 19.0, 20.5),
             ("iq", "max", 2.5, lambda j: 2.0 - 0.03 * j, 2.6, 2.45))
    for row, kind, lim, other, past, inside in cases:
        conds = [c.name for c in gate.plan.conditions if sc.ROW_BENCH[row] in c.benches]
        i = at(order, len(conds))
        for extreme, fails in ((past, True), (inside, False)):
            vals = {c: {row: other(j)} for j, c in enumerate(conds)}
            vals[conds[i]] = {row: extreme}
            es = [e for e in gate.evaluate(cond_results(vals), {}, None) if e["row"] == row]
            same([e["condition"] for e in es], conds, f"{row}: conditions judged")
            failed = [e["condition"] for e in es if e["status"] == "FAIL"]
            same(failed, [conds[i]] if fails else [], f"{row} ({kind} limit, {order}): failing conditions")
            for e in es:
                want = e["measured"] - lim if kind == "min" else lim - e["measured"]
                same(e["margin"], want, f"{row} at {e['condition']}: margin")
            w = min(es, key=lambda e: e["margin"])
            same(w["condition"], conds[i], f"{row} ({order}): the least margin's condition")


def check_slew_edges(m, order):
    """The slew ratio is the lesser of rising over rising and falling over falling (whichever edge it is), and a
    condition where one edge is past the limit fails alone; the mixed ratio is the worse class-AB edge over the
    worse class-A edge."""
    sc = m.spec_check
    gate = sc.Gate(GATE_ROWS[2:], "short")
    conds = [c.name for c in gate.plan.conditions if "step" in c.benches]
    i = at(order, len(conds))
    ca = {"conditions": {c: {"sr_pos": 0.010, "sr_neg": 0.012} for c in conds}, "errors": {}}
    for edge in ("rising", "falling"):
        vals = {c: {"sr_pos": 0.30 + 0.01 * j, "sr_neg": 0.45 + 0.01 * j} for j, c in enumerate(conds)}
        vals[conds[i]] = {"sr_pos": 0.09, "sr_neg": 0.60} if edge == "rising" else {"sr_pos": 0.60, "sr_neg": 0.108}
        es = gate.evaluate(cond_results(vals), ca, None)
        sr = {e["condition"]: e for e in es if e["row"] == "sr_ratio"}
        mixed = {e["condition"]: e for e in es if e["row"] == "sr_ratio_mixed"}
        same(sorted(sr), sorted(conds), "sr_ratio: conditions judged")
        for c in conds:
            v, a = vals[c], ca["conditions"][c]
            rise, fall = v["sr_pos"] / a["sr_pos"], v["sr_neg"] / a["sr_neg"]
            same(sr[c]["measured"], rise if rise < fall else fall, f"sr_ratio at {c} (lesser edge {edge}, {order})")
            worse_ab = v["sr_pos"] if v["sr_pos"] < v["sr_neg"] else v["sr_neg"]
            same(mixed[c]["measured"], worse_ab / a["sr_pos"], f"sr_ratio_mixed at {c} ({order})")
        same([c for c in conds if sr[c]["status"] == "FAIL"], [conds[i]], f"sr_ratio ({edge} edge, {order}): failing conditions")


def mc_set_runs(ms, pm, iq, order, offset0=1.0):
    """Runs of a Monte Carlo set: PM 80 + 0.1 j and Iq 2.0 - 0.001 j, except the run placed by order, which has
    PM pm (the worst) and Iq iq (the highest)."""
    runs, n = [], ms.n
    i = at(order, n)
    j = 0
    for seed in ms.seeds:
        for k in range(ms.runs_per_seed):
            runs.append({"seed": seed, "run": k, "offset_mv": offset0 + 0.05 * (j % 7),
                         "pm": pm if j == i else 80.0 + 0.1 * j, "iq": iq if j == i else 2.0 - 0.001 * j,
                         "gbw": 25.0 + 0.01 * j, "dc_gain": 50.0})
            j += 1
    return runs


def check_mc_from_runs(m, order):
    """The gate recomputes each set's worst PM (least) and highest Iq from the runs."""
    ms = SHORT.mc[0]
    runs = mc_set_runs(ms, 55.0, 2.7, order)
    s = REAL.run_benches.mc_summary(ms, runs)
    stats, probs = m.spec_check.mc_from_runs(s, ms)
    same(probs, [], f"mc_from_runs ({order}): problems on a consistent set")
    same(stats["pm_worst"], 55.0, f"mc_from_runs pm_worst ({order})")
    same(stats["iq_max"], 2.7, f"mc_from_runs iq_max ({order})")


# ------------------------------------------------------------------ Monte Carlo statistics (tools/run_benches.py)
def check_mc_stats(m, order):
    """mc_stats: the least and the greatest of the values, a missing run left out."""
    others = [3.0, None, 5.0, 4.0, 6.0]
    s = m.run_benches.mc_stats(put(others, 1.0, order))
    same((s["min"], s["max"], s["n"]), (1.0, 6.0, 5), f"mc_stats, least placed {order}")
    s = m.run_benches.mc_stats(put(others, 9.0, order))
    same((s["min"], s["max"], s["n"]), (3.0, 9.0, 5), f"mc_stats, greatest placed {order}")


def check_mc_summary(m, order):
    """mc_summary: the set's worst PM and highest Iq (and its Iq statistics' min and max)."""
    ms = SHORT.mc[1]
    s = m.run_benches.mc_summary(ms, mc_set_runs(ms, 55.0, 2.7, order))
    same(s["pm_worst"], 55.0, f"mc_summary pm_worst ({order})")
    same(s["iq_max"], 2.7, f"mc_summary iq_max ({order})")
    same(s["iq_mc"]["max"], 2.7, f"mc_summary iq_mc max ({order})")
    same(s["iq_mc"]["min"], 2.0 - 0.001 * (ms.n - 1) if order != "last" else 2.0 - 0.001 * (ms.n - 2),
         f"mc_summary iq_mc min ({order})")


# ------------------------------------------------------------------ the datasheet (tools/datasheet.py)
def ds_entry(row, cond, v, kind, lim):
    marg = v - lim if kind == "min" else lim - v
    return {"row": row, "condition": cond, "measured": v, "limit": lim, "margin": marg,
            "status": "PASS" if marg >= 0 else "FAIL", "note": ""}


def check_summarise(m, order):
    """summarise: min, typ (tt_27), max and where, and the worst margin and where, for a lower limit (the worst is
    the least) and an upper limit (the worst is the greatest); the least or the greatest placed by order."""
    others = [("ss_m40", 23.0), ("tt_27", 25.0), ("ff_85", 27.5), ("sf_27", 24.0)]
    for kind, lim in (("min", 20.0), ("max", 40.0)):
        for which, ext in (("least", ("ff_m40", 20.5)), ("greatest", ("fs_85", 31.0))):
            pts = put(others, ext, order)
            es = [ds_entry("r", c, v, kind, lim) for c, v in pts]
            s = m.datasheet.summarise(es, "r")
            lo = ext if which == "least" else ("ss_m40", 23.0)
            hi = ext if which == "greatest" else ("ff_85", 27.5)
            what = f"summarise ({kind} limit, {which} placed {order})"
            same((s["min"], s["min_at"]), (lo[1], lo[0]), f"{what}: min")
            same((s["max"], s["max_at"]), (hi[1], hi[0]), f"{what}: max")
            same(s["typ"], 25.0, f"{what}: typ")
            worst = lo if kind == "min" else hi
            same((s["margin"], s["worst"]), (worst[1] - lim if kind == "min" else lim - worst[1], worst[0]),
                 f"{what}: worst margin")


WBK_PLAN = {"conditions": {**{c: {"kind": "pvt"} for c in ("tt_27", "ss_m40", "ff_85", "sf_27", "fs_27")},
                           **{c: {"kind": "supply"} for c in ("ss_m40_vdd1p08", "ff_85_vdd1p32", "tt_27_vdd1p08",
                                                              "ss_85_vdd1p08")},
                           **{c: {"kind": "cm"} for c in ("ss_85_cm0p4", "ff_m40_cm0p8", "tt_27_cm0p4", "tt_27_cm0p8")}}}


def check_worst_by_kind(m, order):
    """worst_by_kind: the least margin within one part of the grid (the worst one placed by order), the other
    parts' even smaller margins left out."""
    kinds = {"pvt": ["tt_27", "ss_m40", "ff_85", "sf_27", "fs_27"],
             "supply": ["ss_m40_vdd1p08", "ff_85_vdd1p32", "tt_27_vdd1p08", "ss_85_vdd1p08"],
             "cm": ["ss_85_cm0p4", "ff_m40_cm0p8", "tt_27_cm0p4", "tt_27_cm0p8"],
             "mc": ["mc tt_mismatch n=20", "mc ss_mismatch n=20", "mc ff_mismatch n=20", "mc sf_mismatch n=20"]}
    rep = {"plan": WBK_PLAN}
    for kind, names in kinds.items():
        margins = [3.0 + 0.5 * j for j in range(len(names) - 1)]
        ms = put(margins, 1.25, order)
        own = [{"row": "r", "condition": c, "limit": 20.0, "margin": g, "measured": 20.0 + g} for c, g in zip(names, ms)]
        # the other parts of the grid: smaller margins still, first and last in the list
        decoys = [{"row": "r", "condition": c, "limit": 20.0, "margin": 0.5 + 0.01 * j, "measured": 20.5}
                  for k2, ns in kinds.items() if k2 != kind for j, c in enumerate(ns)]
        es = decoys[:len(decoys) // 2] + own + decoys[len(decoys) // 2:]
        want = (1.25, names[ms.index(1.25)].replace("mc ", ""))
        same(m.datasheet.worst_by_kind(es, "r", kind, rep), want, f"worst_by_kind {kind} ({order})")


def check_drive_targets(m, order):
    """drive_targets at "corners": the least over the grid for a lower limit, the greatest for an upper one,
    taken from the gate's entries where it has them and from the results' conditions otherwise; the extreme
    alone misses the limit."""
    dsm = m.datasheet
    names = ["tt_27", "ss_m40", "ff_85", "sf_27", "fs_27"]
    targets = [{"id": "boost_src", "name": "boost", "kind": "min", "limit": 150.0, "at": "corners"},
               {"id": "settle_pos", "name": "settling", "kind": "max", "limit": 8.0, "at": "corners"}]
    vals = {"boost_src": (put([180.0, 200.0, 170.0, 190.0], 140.0, order)),
            "settle_pos": (put([5.0, 6.5, 4.0, 6.0], 9.5, order))}
    worst = {"boost_src": (140.0, names[vals["boost_src"].index(140.0)]),
             "settle_pos": (9.5, names[vals["settle_pos"].index(9.5)])}
    res = {"conditions": {c: {t: vals[t][j] for t in vals} for j, c in enumerate(names)}}
    entries = [{"row": t, "condition": c, "measured": vals[t][j]} for t in vals for j, c in enumerate(names)]
    for src, ents in (("entries", entries), ("results", [])):
        _, missed, rows = dsm.drive_targets(targets, res, res, ents, ents, 160.0, 1.2, "class_ab")
        same(sorted(missed), ["boost_src", "settle_pos"], f"drive_targets from the {src} ({order}): missed")
        for t, r in zip(targets, rows):
            v, c = worst[t["id"]]
            same(r[2], f"{dsm.fmt(v)} ({c})", f"drive_targets {t['id']} ({t['kind']} limit) from the {src} ({order})")
            same(r[5], "MISSED", f"drive_targets {t['id']} from the {src} ({order}): status")


def check_boost_vmax(m, order):
    """boost_sweep: the largest |Vid| the Iout-Vid sweep reached over the conditions that ran it (the largest
    placed by order among them; a condition without the sweep left out) and the cut peaks; boost_text prints
    that range."""
    vids = put([0.40, 0.45, 0.50, 0.35], 0.60, order)
    conds = [{"iout_src_peak_in_sweep": True, "iout_snk_peak_in_sweep": j != 1, "vid_max_v": v} for j, v in enumerate(vids)]
    conds.insert(2, {"iq": 2.0})  # ran no sweep
    s = m.datasheet.boost_sweep(conds)
    same((s["vmax"], s["n"], s["n_range"], s["cut_src"], s["cut_snk"]), (0.60, 5, 5, 0, 1),
         f"boost_sweep (the largest |Vid| placed {order})")
    txt = m.datasheet.boost_text(conds, {"iq_out_stage_ua": 0.1}, False)
    need("sweep Vid = ±600 mV," in txt and "at the sweep's end (±600 mV)" in txt,
         f"boost_text ({order}): not the sweep's largest |Vid| 600 mV: {txt!r}")


def grid_case(row, kind, lim, part, column, order, past=True):
    """Entries of one row over the parts of the grid (WBK_PLAN's conditions, four Monte Carlo sets), every
    margin inside the limit except one condition of `part` (placed by order among that part's conditions) just
    past it (or at it: past False) in `column`. Returns (schematic entries, post-layout entries, condition)."""
    names = {k: [c for c, v in WBK_PLAN["conditions"].items() if v["kind"] == k] for k in ("pvt", "supply", "cm")}
    names["mc"] = ["mc tt_mismatch n=20", "mc ss_mismatch n=20", "mc ff_mismatch n=20", "mc sf_mismatch n=20"]
    parts = ("mc",) if part == "mc" else ("pvt", "supply", "cm")
    conds = [c for k in parts for c in names[k]]
    target = names[part][at(order, len(names[part]))]
    eps = 1e-6 * abs(lim)

    def es(col):
        out = []
        for j, c in enumerate(conds):
            g = (-eps if past else 0.0) if (c == target and col == column) else 0.05 * abs(lim) + 0.01 * j
            v = lim + g if kind == "min" else lim - g
            out.append({"row": row, "condition": c, "measured": v, "limit": lim, "margin": g,
                        "status": "PASS" if g >= 0 else "FAIL"})
        return out
    return es("schematic"), es("post-layout"), target


GRID_ROWS = [{"id": "gbw", "kind": "min", "where": "corners", "limit": 20.0},
             {"id": "iq", "kind": "max", "where": "corners", "limit": 2.5},
             {"id": "pm_mc", "kind": "min", "where": "mc", "limit": 60.0},
             {"id": "iq_mc", "kind": "max", "where": "mc", "limit": 2.5}]
GRID_PARTS = ("pvt", "supply", "cm", "mc")


def grid_table(lines):
    """{row: {part: cell}} of grid_part_lines' table."""
    out = {}
    for ln in lines:
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if ln.startswith("| ") and len(cells) == 5 and cells[0] in {r["id"] for r in GRID_ROWS}:
            out[cells[0]] = dict(zip(GRID_PARTS, cells[1:]))
    return out


def check_grid_parts(m, order):
    """The datasheet's worst margin per part of the grid (grid_part_lines): one condition of one part (placed
    by order among that part's conditions) just past a lower limit (GBW, PM over Monte Carlo) or an upper one
    (Iq, Iq over Monte Carlo), the rest inside, in the schematic or the post-layout column: that row's cell
    of that part alone is marked FAIL, naming the column; the same condition at the limit marks nothing."""
    rep = {"plan": WBK_PLAN}
    for r in GRID_ROWS:
        for part in (("mc",) if r["where"] == "mc" else ("pvt", "supply", "cm")):
            for column in ("schematic", "post-layout"):
                for past in (True, False):
                    sch, post, cond = grid_case(r["id"], r["kind"], r["limit"], part, column, order, past)
                    others = [x for x in GRID_ROWS if x is not r]
                    fill = [e for x in others for e in grid_case(x["id"], x["kind"], x["limit"], "mc" if x["where"] == "mc" else "pvt",
                                                                 column, order, False)[0]]
                    t = grid_table(m.datasheet.grid_part_lines(GRID_ROWS, sch + fill, post + fill, rep))
                    what = f"grid_part_lines {r['id']} ({r['kind']} limit) {part} {column} {'past' if past else 'at the limit'} ({order})"
                    same(sorted(t), sorted(x["id"] for x in GRID_ROWS), f"{what}: rows")
                    marked = sorted((rid, p) for rid, cs in t.items() for p, c in cs.items() if "FAIL" in c)
                    same(marked, [(r["id"], part)] if past else [], f"{what}: the parts marked FAIL")
                    if past:
                        c = t[r["id"]][part]
                        need(f"({column})" in c and cond.replace("mc ", "") in c, f"{what}: the cell {c!r} names not "
                                                                                  f"the column and {cond}")


def check_family_status(m, order):
    """member: a report labelled PASS whose Iq row has one failing entry (placed by order among its five
    conditions), schematic or post-layout: the member is FAIL (not PASS), the cause names the entry, the row's
    cell says FAIL and the overview exits 1; the same report with that entry inside the limit passes."""
    fam = m.family
    conds = ["tt_27", "ss_m40", "ff_85", "ss_85_vdd1p08", "ff_m40_vdd1p32_cm0p8"]
    i = at(order, len(conds))
    with tempfile.TemporaryDirectory() as d:
        root = Path(d)
        (root / "variants" / "family").mkdir(parents=True)
        (root / "build" / "family").mkdir(parents=True)
        (root / "build" / "k1_cl10").mkdir(parents=True)
        shutil.copy(ROOT / "variants" / "family" / "k1_cl10.toml", root / "variants" / "family" / "k1_cl10.toml")
        (root / "build" / "family" / "k1_cl10.rc").write_text("0 100\n")
        b = root / "build" / "k1_cl10"
        (b / "results.json").write_text(json.dumps({"conditions": {"tt_27": {
            "iq": 2.3, "gbw": 80.0, "sr_pos": 1.0, "sr_neg": 0.8, "boost_src": 140.0, "boost_snk": 35.0}}}))
        (b / "layout.json").write_text(json.dumps({"area_um2": 1200.0}))
        for column in ("schematic", "post-layout", None):
            def es(col):
                return [{"row": "iq", "condition": c, "limit": 2.5,
                         "measured": 2.6 if (j == i and col == column) else 2.0 + 0.01 * j} for j, c in enumerate(conds)]
            sch, post = es("schematic"), es("post-layout")
            for e in sch + post:
                e["margin"] = 2.5 - e["measured"]
                e["status"] = "PASS" if e["margin"] >= 0 else "FAIL"
            rep = {"mode": "full", "status": "PASS", "entries": sch, "post_layout_entries": post, "failed_rows": [],
                   "post_layout_failed_rows": [], "causes": []}
            (b / "report.json").write_text(json.dumps(rep))
            t = (b / "results.json").stat().st_mtime
            os.utime(b / "report.json", (t + 1, t + 1))
            with mock.patch.object(fam, "ROOT", root), mock.patch.object(fam, "plots", lambda *a: {}), \
                    contextlib.redirect_stdout(io.StringIO()):
                mem = fam.member("k1_cl10")
                rc = fam.main(["--members", "k1_cl10", "--out", str(root / "docs" / "family.md"),
                               "--choices", str(root / "none.json")])
            what = f"family member, one Iq entry past in the {column} column placed {order}, report labelled PASS"
            if column is None:
                same((mem["status"], rc), ("PASS", 0), f"family member, every entry inside ({order}): status, exit")
                continue
            same((mem["status"], rc), ("FAIL", 1), f"{what}: status, exit")
            need(any(f"iq at {conds[i]}" in c for c in mem["causes"]), f"{what}: the entry not named: {mem['causes']}")
            need("FAIL" in fam.cell(rep, "iq"), f"{what}: the Iq cell {fam.cell(rep, 'iq')!r}")


# ------------------------------------------------------------------ the family overview (tools/family.py)
def check_family_worst(m, order):
    """worst: the least margin of a row over its entries and where (a row of another name with a smaller margin
    left out); the overview's cell names the failing condition."""
    fam = m.family
    names = ["tt_27", "ss_m40", "ff_85", "mc ss_mismatch n=60", "fs_27"]
    for ext, status in ((-0.75, "FAIL"), (0.25, "PASS")):
        ms = put([3.0, 1.5, 2.0, 4.0], ext, order)
        es = [{"row": "gbw", "condition": c, "limit": 20.0, "margin": g, "status": "PASS" if g >= 0 else "FAIL"}
              for c, g in zip(names, ms)]
        es.insert(2, {"row": "pm", "condition": "tt_27", "limit": 60.0, "margin": -5.0, "status": "FAIL"})
        cond = names[ms.index(ext)].replace("mc ", "")
        same(fam.worst(es, "gbw"), (ext, cond, status), f"family worst ({status}, {order})")
        txt = fam.cell({"entries": es, "post_layout_entries": es}, "gbw")
        want = f"**{fam.fmt(ext)} / {fam.fmt(ext)} FAIL** ({cond})" if status == "FAIL" else f"{fam.fmt(ext)} / {fam.fmt(ext)}"
        same(txt, want, f"family cell ({status}, {order})")


# ------------------------------------------------------------------ the tile
TILE_SPEC = {"offset_3sigma": {"limit": 10.0}, "iq_mc": {"limit": 2.5}, "iq": {"limit": 2.5}}


def check_tile_mc_rows(m, order):
    """mc_rows: each channel's highest Iq over the runs and the tile's highest total (the highest run placed by
    order; only it is past the limit)."""
    n, runs = 3, 5
    i = at(order, runs)
    iq_k = {k: [(2.0 - 0.01 * r - 0.001 * k) * 1e-6 for r in range(runs)] for k in range(n)}
    iq_k[1][i] = 2.6e-6
    iq_tot = [(6.0 - 0.02 * r) * 1e-6 for r in range(runs)]
    iq_tot[i] = 7.8e-6
    vos = {k: [(1.0 + 0.1 * r) * 1e-3 for r in range(runs)] for k in range(n)}
    rows = m.tile_mc.mc_rows(TILE_SPEC, n, vos, iq_k, iq_tot)
    same((rows["iq_mc_1"]["value"], rows["iq_mc_1"]["pass"]), (2.6e-6 * 1e6, False), f"tile_mc iq_mc_1 ({order})")
    for k in (0, 2):
        same((rows[f"iq_mc_{k}"]["value"], rows[f"iq_mc_{k}"]["pass"]), (2.0 - 0.001 * k, True),
             f"tile_mc iq_mc_{k} ({order})")
    same((rows["iq_tile_mc"]["value"], rows["iq_tile_mc"]["pass"]), (7.8e-6 * 1e6, False), f"tile_mc iq_tile_mc ({order})")


def check_tile_op_spread(m, order):
    """nominal_rows: the channels' Iq spread is the largest |Iq_k / mean - 1| (the channel placed by order, past
    10 %)."""
    for sign in (1, -1):
        devs = put([0.01, -0.02, 0.015, -0.005], sign * 0.20, order)
        per = {k: 2e-6 * (1 + d) for k, d in enumerate(devs)}
        n = len(per)
        mean = sum(per.values()) / n
        want = sorted(abs(per[k] / mean - 1) for k in range(n))[-1] * 100
        rows = m.tile_op.nominal_rows(TILE_SPEC, n, sum(per.values()), per, {k: 0.6 for k in range(n)}, 0.6)
        same(rows["iq_spread"]["value"], want, f"tile_op iq_spread ({sign:+d}, {order})")
        same(rows["iq_spread"]["pass"], False, f"tile_op iq_spread pass ({sign:+d}, {order})")


def check_tile_rows_summary(m, order):
    """summary: per row id, the least margin over every channel and condition; a missing margin is worst of all."""
    def e(rid, k, c, g):
        return {"id": rid, "channel": k, "condition": c, "margin": g, "measured": None if g is None else 20.0 + g,
                "limit": 20.0}
    pts = [(0, "tt_27"), (1, "tt_27"), (2, "ss_m40"), (0, "ff_85"), (1, "ff_85")]
    for ext in (-0.5, None):
        gm = put([3.0, 1.0, 2.5, 4.0], ext, order)
        pm = put([10.0, 12.0, 11.0, 15.0], 2.0, "last" if order == "first" else "first")
        es = [e("gbw", k, c, g) for (k, c), g in zip(pts, gm)] + [e("pm", k, c, g) for (k, c), g in zip(pts, pm)]
        s = m.tile_rows.summary(es)
        k, c = pts[gm.index(ext)]
        same((s["gbw"]["margin"], s["gbw"]["channel"], s["gbw"]["condition"]), (ext, k, c), f"tile_rows summary gbw ({ext}, {order})")
        k, c = pts[pm.index(2.0)]
        same((s["pm"]["margin"], s["pm"]["channel"], s["pm"]["condition"]), (2.0, k, c), f"tile_rows summary pm ({order})")


def check_tile_rows_mc(m, order):
    """monte_carlo: each channel's worst PM run (channel 1's placed by order, past the limit), and the reported
    least PM and least GBW over every run and channel."""
    tr = m.tile_rows
    n, runs, lim = 3, 5, 60.0
    i = at(order, runs)
    pm = [[80.0 + 0.5 * r + 0.1 * k for k in range(n)] for r in range(runs)]
    gbw = [[25.0 + 0.2 * r + 0.05 * k for k in range(n)] for r in range(runs)]
    pm[i][1], gbw[i][2] = 55.0, 20.0
    figs = iter([{"gbw": gbw[r][k], "pm": pm[r][k]} for r in range(runs) for k in range(n)])
    log = "".join("RESULT run 1\nRESULT ivdd -6e-6\n" for _ in range(runs)) + "RESULT done 1\n"
    tile = types.SimpleNamespace(n=n, bias={"vdd": 1.2, "vcm": 0.6}, loop_deck=lambda *a, **k: [],
                                 kirchhoff=lambda run: ({0: 2e-6, 1: 2e-6, 2: 2e-6}, None))
    with tempfile.TemporaryDirectory() as d, \
            mock.patch.object(tr, "run_deck", return_value=(log, {})), \
            mock.patch.object(tr, "read_wrdata", return_value=None), \
            mock.patch.object(tr, "split_runs", return_value=[None] * runs), \
            mock.patch.object(tr, "loop_of", side_effect=lambda lv, li: next(figs)):
        a = types.SimpleNamespace(workdir=d, out=str(Path(d) / "o.json"), mc=runs, seed=101, corner="tt", cell="c",
                                  label="l", spiceinit="spiceinit")
        es, info = tr.monte_carlo(a, tile, {"pm_mc": {"limit": lim}})
    same(info["errors"], [], f"tile_rows monte_carlo ({order}): errors")
    got = {e["row"]: (e["measured"], e["status"]) for e in es}
    want = {f"pm_mc_{k}": (min(pm[r][k] for r in range(runs)), "PASS") for k in range(n)}
    want["pm_mc_1"] = (55.0, "FAIL")
    same(got, want, f"tile_rows monte_carlo pm_mc ({order})")
    same(info["pm_min_deg"], 55.0, f"tile_rows monte_carlo pm_min_deg ({order})")
    same(info["gbw_min_khz"], 20.0, f"tile_rows monte_carlo gbw_min_khz ({order})")
    same(info["per_channel"]["1"]["pm_min_deg"], 55.0, f"tile_rows monte_carlo channel 1 pm_min_deg ({order})")


def check_tile_xtalk_worst(m, order):
    """worst_peak: the largest peak over every other channel and both edges (the largest placed by order among the
    channels, on the rising or the falling edge; every channel's other edge smaller, the peaks all unequal)."""
    for edge in ("rise", "fall"):
        peaks = put([12.0, 30.0, 7.5, 21.0], 95.0, order)
        chans = ["0", "1", "2", "4", "5"]  # channel 3 the aggressor
        victims = {}
        for k, p in zip(chans, peaks):
            big, small = (p, p * 0.4 + 0.01 * int(k)) if p != 95.0 else (p, 40.0)
            victims[k] = {"rise": {"peak_uv": big if edge == "rise" else small},
                          "fall": {"peak_uv": small if edge == "rise" else big}}
        same(m.tile_xtalk.worst_peak(victims), (95.0, chans[peaks.index(95.0)], edge),
             f"tile_xtalk worst_peak ({edge} edge, {order})")


TILE_G = {"channels": 5, "ota_cell": "nlcm_ota_x", "width_um": 100.0, "height_um": 50.0, "area_um2": 5000.0,
          "area_per_channel_um2": 1000.0, "ota_area_um2": 900.0, "bank_area_um2": 100.0, "pitch_um": 20.0,
          "rail_metal": "Metal5", "rail_width_um": 2.0, "rail_end_to_end_ohm": 1.5, "rail_sheet_mohm_sq": 20,
          "iq_tile_ua": 12.6, "ir_drop_quiescent_uv": 9.0, "peak_tile_ua": 400.0, "ir_drop_peak_mv": 0.3}


def check_tile_datasheet(m, order):
    """The tile's page: the Monte Carlo table's worst channel offset and Iq, the rail-short table's largest
    offset and Iq shift over the other channels, and the three largest couplings in falling order (each extreme
    placed by order among the channels or pairs)."""
    n = TILE_G["channels"]
    i = at(order, n)
    off = [4.0 + 0.3 * k for k in range(n)]
    iq = [2.0 - 0.02 * k for k in range(n)]
    off[i], iq[i] = 9.5, 2.45
    rows = {**{f"offset_3sigma_{k}": {"value": off[k], "unit": "mV", "limit": 10.0, "pass": True} for k in range(n)},
            **{f"iq_mc_{k}": {"value": iq[k], "unit": "uA", "limit": 2.5, "pass": True} for k in range(n)},
            "iq_tile_mc": {"value": 11.0, "unit": "uA", "limit": 12.5, "pass": True}}
    mc = {"section": "mos_tt_mismatch", "label": "schematic", "runs": 20, "rows": rows, "verdict": "PASS",
          "report": {"iq_channel_spread_sigma_pct": 0.5, "iq_channel_spread_max_pct": 1.2,
                     "offset_channel_to_channel_sigma_mv": 1.1}}
    others = [k for k in range(n) if k != 3]
    j = at(order, len(others))
    dv = {k: (0.010 + 0.005 * x) for x, k in enumerate(others)}
    di = {k: (0.10 + 0.05 * x) for x, k in enumerate(others)}
    dv[others[j]], di[others[j]] = 0.080, 1.75
    frows = {}
    for k in others:
        frows[f"dvos_{k}"] = {"value": dv[k], "unit": "mV", "limit": 1.0, "pass": True}
        frows[f"diq_{k}"] = {"value": di[k], "unit": "%", "limit": 5.0, "pass": True}
    fault = {"rows": frows, "ivdd_ua": 40.0, "verdict": "PASS"}
    pairs = [f"ch{k}-ch{k + 1}" for k in range(n)]
    cap = [1.0 + 0.4 * k for k in range(n)]
    cap[i] = 9.0
    coupling = {"inter_channel_fF": dict(zip(pairs, cap)), "out_to_other_channels_fF": {"out0": 0.01}}
    with tempfile.TemporaryDirectory() as d:
        dd = Path(d)
        (dd / "cellx.json").write_text(json.dumps(TILE_G))
        (dd / "mc_tt_schematic.json").write_text(json.dumps(mc))
        (dd / "fault_out3_vdd.json").write_text(json.dumps(fault))
        (dd / "coupling.json").write_text(json.dumps(coupling))
        out = dd / "page.md"
        with mock.patch.object(sys, "argv", ["tile_datasheet.py", "--dir", d, "--cell", "cellx", "--out", str(out)]), \
                contextlib.redirect_stdout(io.StringIO()):
            rc = m.tile_datasheet.main()
        same(rc, 0, f"tile_datasheet ({order}): exit")
        page = out.read_text()
    mc_line = next((ln for ln in page.splitlines() if ln.startswith("| mos_tt_mismatch, schematic |")), "")
    need("| 9.50 mV (10) | 2.450 uA (2.5) |" in mc_line,
         f"tile_datasheet Monte Carlo ({order}): not the worst channel's offset 9.50 mV and Iq 2.450 uA: {mc_line!r}")
    f_line = next((ln for ln in page.splitlines() if ln.startswith("| out3 to vdd |")), "")
    need("| 80.00 uV (1 mV) | 1.7500 % (5 %) |" in f_line,
         f"tile_datasheet rail short ({order}): not the largest shifts 80.00 uV and 1.7500 %: {f_line!r}")
    top = sorted(zip(cap, pairs), reverse=True)[:3]
    want = "Largest: " + "; ".join(f"{p} {c:.1f} fF" for c, p in top) + "."
    need(want in page, f"tile_datasheet couplings ({order}): {want!r} not on the page")


# ------------------------------------------------------------------ schematic vs post-layout (tools/pex_compare.py)
def check_pex_largest_shift(m, order):
    """build_table: the largest shift (by magnitude, rising or falling) of a figure over the conditions and its
    condition, placed by order; the tt 27 C shift beside it is tt 27 C's."""
    names = ["tt_27", "ss_m40", "ff_85", "sf_27", "fs_27"]
    for ext in (-12.0, 12.0):
        shifts = put([-2.0, 3.0, -4.0, 1.5], ext, order)
        sch = {"meta": {"bias": {"cl": 160e-12}}, "conditions": {c: {"gbw": 25.0} for c in names}}
        post = {"meta": {}, "conditions": {c: {"gbw": 25.0 * (1 + d / 100)} for c, d in zip(names, shifts)}}
        _, rows = m.pex_compare.build_table(sch, post, {"nodes": {}}, None)
        r = next(x for x in rows if x["key"] == "gbw")
        what = f"pex_compare gbw ({ext:+g} % placed {order})"
        need(close(r["worst_shift_pct"], ext, 1e-9), f"{what}: largest shift {r['worst_shift_pct']!r}, want {ext!r}")
        same(r["worst_condition"], names[shifts.index(ext)], f"{what}: its condition")
        need(close(r["shift_pct"], shifts[0], 1e-9), f"{what}: tt_27 shift {r['shift_pct']!r}, want {shifts[0]!r}")


# ------------------------------------------------------------------ the cross-check's worst check
XC_ROWS = [{"id": "gbw", "unit": "kHz", "kind": "min", "limit": 20.0, "where": "corners"},
           {"id": "iq", "unit": "uA", "kind": "max", "limit": 2.5, "where": "corners"},
           {"id": "pm_mc", "unit": "deg", "kind": "min", "limit": 60.0, "where": "mc"},
           {"id": "iq_mc", "unit": "uA", "kind": "max", "limit": 2.5, "where": "mc"}]


def xc_case(order):
    """Results of the short plan, the expected worst per row, and the gate's report of them. GBW least and Iq
    greatest at the condition placed by order among the row's conditions; over the judged Monte Carlo sets,
    the least worst-PM and the greatest highest-Iq placed by order (the reported set tt_stat in between)."""
    want = {}
    vals = {c.name: {} for c in SHORT.conditions}
    for row, bench, other, ext in (("gbw", "ac_loop", lambda j: 25.0 + 0.7 * j, 21.0),
                                   ("iq", "op", lambda j: 2.0 - 0.03 * j, 2.4)):
        conds = [c.name for c in SHORT.conditions if bench in c.benches]
        i = at(order, len(conds))
        for j, c in enumerate(conds):
            vals[c][row] = ext if j == i else other(j)
        vs = [vals[c][row] for c in conds]
        want[row] = {"min": min(vs), "max": max(vs), "at": conds[i],
                     "worst": ext - 20.0 if row == "gbw" else 2.5 - ext}
    res = cond_results(vals)
    judged = [ms for ms in SHORT.mc if ms.judged]
    i = at(order, len(judged))
    pms, iqs = {}, {}
    for j, ms in enumerate(judged):
        pms[ms.name], iqs[ms.name] = (65.0, 2.45) if j == i else (75.0 + j, 2.2 - 0.01 * j)
    for ms in SHORT.mc:
        if not ms.judged:
            pms[ms.name], iqs[ms.name] = 70.0, 2.3
        res["mc"][ms.name] = REAL.run_benches.mc_summary(ms, mc_set_runs(ms, pms[ms.name], iqs[ms.name], "middle"))
    at_set = f"mc {judged[i].name} n={judged[i].n}"
    want["pm_mc"] = {"min": 65.0, "max": max(pms.values()), "at": at_set, "worst": 5.0}
    want["iq_mc"] = {"min": min(iqs.values()), "max": 2.45, "at": at_set, "worst": 2.5 - 2.45}
    report = {"entries": REAL.spec_check.Gate(XC_ROWS, "short").evaluate(res, {}, None)}
    return res, report, want


def check_crosscheck_worst(m, order):
    """worst_check on consistent inputs: every row passes with the right min, max and worst margin (and where),
    for rows with a lower and an upper limit, over the conditions and over the Monte Carlo sets. Then the worst
    entry of a lower-limit row (GBW; PM over Monte Carlo) replaced in the report by the row's best value: that
    row, and only it, fails, naming the report."""
    res, report, want = xc_case(order)
    out = m.crosscheck.worst_check(XC_ROWS, SHORT, SHORT_A, res, {}, report, None, REAL.datasheet.summarise)
    same([w["row"] for w in out], [r["id"] for r in XC_ROWS], f"worst_check rows ({order})")
    for w in out:
        x = want[w["row"]]
        what = f"worst_check {w['row']} ({w['kind']} limit, {order})"
        same((w["verdict"], w["problems"]), ("PASS", []), f"{what}: verdict on consistent inputs")
        same((w["results_min"], w["results_max"]), (x["min"], x["max"]), f"{what}: results min / max")
        same((w["report_min"], w["report_max"]), (x["min"], x["max"]), f"{what}: report min / max")
        same(w["results_worst_at"], x["at"], f"{what}: worst margin at")
        need(close(w["results_worst"], x["worst"], 1e-9), f"{what}: worst margin {w['results_worst']!r}, want {x['worst']!r}")
    for row in ("gbw", "pm_mc"):
        bad = copy.deepcopy(report)
        es = [e for e in bad["entries"] if e["row"] == row]
        worst_e = next(e for e in es if e["condition"] == want[row]["at"])
        worst_e["measured"] = want[row]["max"]
        out = m.crosscheck.worst_check(XC_ROWS, SHORT, SHORT_A, res, {}, bad, None, REAL.datasheet.summarise)
        failed = {w["row"]: w["problems"] for w in out if w["verdict"] != "PASS"}
        same(sorted(failed), [row], f"worst_check, {row}'s worst report entry replaced by its best ({order}): failing rows")
        need(any("report" in p for p in failed[row]), f"worst_check {row} ({order}): the report not named: {failed[row]}")


def check_xc_slew_second(m, order):
    """The cross-check's second method of the slew ratios at each step condition of the short plan: sr_ratio
    is the lesser of rising over rising and falling over falling (_sr_ratio_second), sr_ratio_mixed the lesser
    class-AB edge over the lesser class-A edge (_sr_mixed_second). At the condition placed by order the lesser
    ratio is the falling edges' while both netlists' lesser edge is the rising one; elsewhere the rising
    edges' ratio is the lesser. judge_all, with the first method's results equal to the second's, passes both
    pairs at every condition with the second figure the expected one."""
    xc = m.crosscheck
    conds = [c.name for c in SHORT.conditions if "step" in c.benches]
    i = at(order, len(conds))
    figs, res, ca = {}, {}, {}
    for j, c in enumerate(conds):
        ab, a = (({"sr_pos": 0.40, "sr_neg": 0.45}, {"sr_pos": 0.010, "sr_neg": 0.020}) if j == i else
                 ({"sr_pos": 0.30 + 0.01 * j, "sr_neg": 0.50 + 0.01 * j}, {"sr_pos": 0.010, "sr_neg": 0.011}))
        figs[c] = (ab, a)
        res[c], ca[c] = dict(ab), dict(a)
    want = {c: {"sr_ratio": min(ab["sr_pos"] / a["sr_pos"], ab["sr_neg"] / a["sr_neg"]),
                "sr_ratio_mixed": min(ab.values()) / min(a.values())} for c, (ab, a) in figs.items()}
    same((want[conds[i]]["sr_ratio"], want[conds[i]]["sr_ratio_mixed"]), (22.5, 40.0), "the placed condition's ratios")
    for c, (ab, a) in figs.items():
        f = {("xc_slew", "ota"): ab, ("xc_slew", "class_a"): a}
        same(xc._sr_ratio_second(f, "xc_slew"), want[c]["sr_ratio"], f"_sr_ratio_second at {c} ({order})")
        same(xc._sr_mixed_second(f, "xc_slew"), want[c]["sr_ratio_mixed"], f"_sr_mixed_second at {c} ({order})")
    second = {}
    for c, (ab, a) in figs.items():
        for role, fg in (("ota", ab), ("class_a", a)):
            second[xc.run_key("xc_slew", role, c)] = {"condition": c, "deck": "xc_slew", "role": role, "figures": dict(fg)}
    results = cond_results({c: res[c] for c in conds})
    class_a = {"conditions": {c: dict(ca[c]) for c in conds}, "errors": {}}
    pairs = [p for p in xc.PAIRS if p.id in ("sr_ratio", "sr_ratio_mixed")]
    entries, _ = xc.judge_all(pairs, conds, SHORT, SHORT_A, results, class_a, second)
    same(sorted((e["pair"], e["condition"]) for e in entries), sorted((p.id, c) for p in pairs for c in conds),
         f"judge_all ({order}): pairs judged")
    for e in entries:
        what = f"judge_all {e['pair']} at {e['condition']} ({order})"
        need(close(e["m2"], want[e["condition"]][e["pair"]], 1e-9), f"{what}: second figure {e['m2']!r}")
        same(e["verdict"], "PASS", f"{what}: verdict (first {e['m1']!r}, second {e['m2']!r})")


# ------------------------------------------------------------------ the fixed list of planted swaps
# (patch file, the tool file it patches, the module's name in REAL, the check it must fail)
PATCHES = [
    ("spec_check_judge.patch", "spec_check.py", "spec_check", check_gate_rows),
    ("spec_check_sr_ratio_edge.patch", "spec_check.py", "spec_check", check_slew_edges),
    ("spec_check_worse_edge.patch", "spec_check.py", "spec_check", check_slew_edges),
    ("spec_check_mc_pm.patch", "spec_check.py", "spec_check", check_mc_from_runs),
    ("spec_check_mc_iq.patch", "spec_check.py", "spec_check", check_mc_from_runs),
    ("run_benches_mc_stats.patch", "run_benches.py", "run_benches", check_mc_stats),
    ("run_benches_mc_summary_pm.patch", "run_benches.py", "run_benches", check_mc_summary),
    ("run_benches_mc_summary_iq.patch", "run_benches.py", "run_benches", check_mc_summary),
    ("datasheet_summarise_minmax.patch", "datasheet.py", "datasheet", check_summarise),
    ("datasheet_summarise_worst.patch", "datasheet.py", "datasheet", check_summarise),
    ("datasheet_summarise_first_for_worst.patch", "datasheet.py", "datasheet", check_summarise),
    ("datasheet_worst_by_kind.patch", "datasheet.py", "datasheet", check_worst_by_kind),
    ("datasheet_drive_targets_entries.patch", "datasheet.py", "datasheet", check_drive_targets),
    ("datasheet_drive_targets_grid.patch", "datasheet.py", "datasheet", check_drive_targets),
    ("datasheet_boost_vmax.patch", "datasheet.py", "datasheet", check_boost_vmax),
    ("datasheet_grid_part_mark.patch", "datasheet.py", "datasheet", check_grid_parts),
    ("family_status_label.patch", "family.py", "family", check_family_status),
    ("family_worst.patch", "family.py", "family", check_family_worst),
    ("tile_mc_iq_channel.patch", "tile_mc.py", "tile_mc", check_tile_mc_rows),
    ("tile_mc_iq_tile.patch", "tile_mc.py", "tile_mc", check_tile_mc_rows),
    ("tile_op_spread.patch", "tile_op.py", "tile_op", check_tile_op_spread),
    ("tile_rows_summary.patch", "tile_rows.py", "tile_rows", check_tile_rows_summary),
    ("tile_rows_mc_pm.patch", "tile_rows.py", "tile_rows", check_tile_rows_mc),
    ("tile_rows_mc_report.patch", "tile_rows.py", "tile_rows", check_tile_rows_mc),
    ("tile_xtalk_worst_peak.patch", "tile_xtalk.py", "tile_xtalk", check_tile_xtalk_worst),
    ("tile_datasheet_mc_offset.patch", "tile_datasheet.py", "tile_datasheet", check_tile_datasheet),
    ("tile_datasheet_mc_iq.patch", "tile_datasheet.py", "tile_datasheet", check_tile_datasheet),
    ("tile_datasheet_fault_dvos.patch", "tile_datasheet.py", "tile_datasheet", check_tile_datasheet),
    ("tile_datasheet_fault_diq.patch", "tile_datasheet.py", "tile_datasheet", check_tile_datasheet),
    ("tile_datasheet_coupling.patch", "tile_datasheet.py", "tile_datasheet", check_tile_datasheet),
    ("pex_compare_largest_shift.patch", "pex_compare.py", "pex_compare", check_pex_largest_shift),
    ("crosscheck_results_minmax.patch", "crosscheck.py", "crosscheck", check_crosscheck_worst),
    ("crosscheck_report_minmax.patch", "crosscheck.py", "crosscheck", check_crosscheck_worst),
    ("crosscheck_worst_margin.patch", "crosscheck.py", "crosscheck", check_crosscheck_worst),
    ("crosscheck_margin_sign.patch", "crosscheck.py", "crosscheck", check_crosscheck_worst),
    ("crosscheck_sr_ratio_second.patch", "crosscheck.py", "crosscheck", check_xc_slew_second),
    ("crosscheck_sr_mixed_second.patch", "crosscheck.py", "crosscheck", check_xc_slew_second),
]


def copy_module(tool, patch, tag):
    """tools/<tool> copied to a temporary folder, the patch applied there (git apply: no fuzz; a patch that does
    not apply is an error), and the copy imported. Returns (module, the copy's text)."""
    d = Path(tempfile.mkdtemp(prefix="minmax_"))
    try:
        (d / "tools").mkdir()
        shutil.copy2(TOOLS / tool, d / "tools" / tool)
        if patch is not None:
            env = {k: v for k, v in os.environ.items() if not k.startswith("GIT_")}
            env["GIT_CEILING_DIRECTORIES"] = str(d.parent)  # the copy is no repository's work tree
            p = subprocess.run(["git", "apply", "-p1", str(FAULTS / patch)], cwd=d, capture_output=True, text=True, env=env)
            if p.returncode != 0:
                raise RuntimeError(f"{patch} does not apply to tools/{tool}: {p.stderr.strip()}")
        text = (d / "tools" / tool).read_text()
        return load_path(f"minmax_{tag}", d / "tools" / tool), text
    finally:
        shutil.rmtree(d)


def run_check(check, mods):
    """The orders at which check fails on mods (each failure's message)."""
    failed = {}
    for order in ORDERS:
        try:
            check(mods, order)
        except AssertionError as e:
            failed[order] = str(e)
    return failed


class WorstValues(unittest.TestCase):
    def each_order(self, check):
        for order in ORDERS:
            with self.subTest(order=order):
                check(REAL, order)

    def test_gate_rows_lower_and_upper_limits(self):
        self.each_order(check_gate_rows)

    def test_gate_slew_ratio_edges(self):
        self.each_order(check_slew_edges)

    def test_gate_monte_carlo_recomputed(self):
        self.each_order(check_mc_from_runs)

    def test_mc_stats(self):
        self.each_order(check_mc_stats)

    def test_mc_summary(self):
        self.each_order(check_mc_summary)

    def test_datasheet_summarise(self):
        self.each_order(check_summarise)

    def test_datasheet_worst_by_kind(self):
        self.each_order(check_worst_by_kind)

    def test_datasheet_drive_targets(self):
        self.each_order(check_drive_targets)

    def test_datasheet_boost_sweep_largest_vid(self):
        self.each_order(check_boost_vmax)

    def test_datasheet_grid_part_one_condition_past(self):
        self.each_order(check_grid_parts)

    def test_family_status_follows_the_entries(self):
        self.each_order(check_family_status)

    def test_crosscheck_second_method_slew_edges(self):
        self.each_order(check_xc_slew_second)

    def test_family_overview_worst(self):
        self.each_order(check_family_worst)

    def test_tile_mc_rows(self):
        self.each_order(check_tile_mc_rows)

    def test_tile_op_spread(self):
        self.each_order(check_tile_op_spread)

    def test_tile_rows_summary(self):
        self.each_order(check_tile_rows_summary)

    def test_tile_rows_monte_carlo(self):
        self.each_order(check_tile_rows_mc)

    def test_tile_xtalk_worst_peak(self):
        self.each_order(check_tile_xtalk_worst)

    def test_tile_datasheet(self):
        self.each_order(check_tile_datasheet)

    def test_pex_compare_largest_shift(self):
        self.each_order(check_pex_largest_shift)

    def test_crosscheck_worst_check(self):
        self.each_order(check_crosscheck_worst)

    def test_planted_swaps_are_caught(self):
        """Each patch of the fixed list, applied to a copy of its tool, makes its check fail; the same copy
        unpatched passes. Every patch file in tests/faults/minmax/ is on the list, each opens by saying it is a
        deliberate test bug and what it swaps, and each tool's copy is changed by it."""
        self.assertEqual(sorted(p.name for p in FAULTS.glob("*.patch")), sorted(p for p, *_ in PATCHES),
                         "tests/faults/minmax/ and PATCHES differ")
        clean = {}
        for patch, tool, key, check in PATCHES:
            with self.subTest(patch=patch):
                head = (FAULTS / patch).read_text().splitlines()[:2]
                self.assertTrue(len(head) == 2 and head[0].startswith("# DELIBERATE TEST BUG") and head[1].startswith("# "),
                                f"{patch}: its first lines must say it is a deliberate test bug and what it swaps: {head}")
                if (tool, check) not in clean:
                    mod, text0 = copy_module(tool, None, f"clean_{Path(tool).stem}")
                    failed = run_check(check, types.SimpleNamespace(**{**vars(REAL), key: mod}))
                    self.assertEqual(failed, {}, f"unpatched copy of tools/{tool} fails {check.__name__}")
                    clean[(tool, check)] = text0
                mod, text = copy_module(tool, patch, Path(patch).stem)
                self.assertNotEqual(text, clean[(tool, check)], f"{patch} changed nothing")
                failed = run_check(check, types.SimpleNamespace(**{**vars(REAL), key: mod}))
                self.assertTrue(failed, f"{patch}: {check.__name__} passes on the patched tools/{tool} (the swap is not caught)")


if __name__ == "__main__":
    unittest.main()
