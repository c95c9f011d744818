#!/usr/bin/env python3
"""Per-condition comparison of two sign-offs of one variant (before / after a design change).

  compare_results.py --before DIR --after DIR [--title T] --out docs/milestone3-compare.md

DIR is a build folder of a sign-off (results.json, class_a/results.json, optionally results_post.json).
For every condition both sign-offs measured, one line with the drive figures (sourcing / sinking boost, both
slew edges, the worse-edge ratio to the class-A reference, both 1 % settling times) and the rows whose
margins milestone 3 must keep (Iq, GBW, DC gain), plus the Monte Carlo offset and Iq per set. A figure
missing on either side prints as n/m; nothing is filled in. A results file missing or garbled on either side
stops the page; a class-A results file missing or garbled, or any figure the page reads that is not a number
(text, NaN), is a failure named at the top of the page and on stderr, its cells read err, and the exit is 1.
"""
import argparse
import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spec_check import worse_edge  # noqa: E402  (one definition of the worse edge)
import run_stamp  # noqa: E402  (each sign-off's run, from its record)

FIGS = [("boost_src", "boost src", "{:.0f}"), ("boost_snk", "boost snk", "{:.0f}"), ("sr_pos", "SR+ V/us", "{:.3f}"),
        ("sr_neg", "SR− V/us", "{:.3f}"), ("sr_ratio", "SR ratio", "{:.1f}"), ("settle_pos", "ts+ us", "{:.1f}"),
        ("settle_neg", "ts− us", "{:.1f}"), ("iq", "Iq uA", "{:.3f}"), ("gbw", "GBW kHz", "{:.1f}"),
        ("dc_gain", "A0 dB", "{:.1f}"), ("pm", "PM deg", "{:.1f}")]


ERR = object()  # a figure that cannot be read: its input is missing or garbled (named in the page's failures)


def load(d, name, problems, required=True):
    """The JSON of d/name, or None: missing (a problem when required), unreadable or not an object (a problem,
    naming the file, always)."""
    p = Path(d) / name
    if not p.exists():
        if required:
            problems.append(f"{p} missing")
        return None
    try:
        data = json.loads(p.read_text())
    except (OSError, ValueError) as e:
        problems.append(f"{p} unreadable ({e})")
        return None
    if not isinstance(data, dict):
        problems.append(f"{p} is not a JSON object")
        return None
    return data


def _number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def check(res, path, keys, problems, mc_keys=()):
    """Every figure the page reads from one results file (its conditions' keys, its Monte Carlo sets' mc_keys):
    absent or null is not measured (n/m); anything else must be a finite number, or it is a problem naming the
    file and key (never n/m: the page would say it was not measured)."""
    if res is None:
        return
    conds = res.get("conditions")
    if not isinstance(conds, dict) or not all(isinstance(c, dict) for c in conds.values()):
        problems.append(f"{path}: conditions is not a table of conditions")
        res["conditions"] = {}
        return
    bad = [f"conditions.{c}.{k} = {cd[k]!r}" for c, cd in conds.items() for k in keys
           if cd.get(k) is not None and not _number(cd[k])]
    mc = res.get("mc") if res.get("mc") is not None else {}
    if not isinstance(mc, dict) or not all(isinstance(m, dict) for m in mc.values()):
        problems.append(f"{path}: mc is not a table of Monte Carlo sets")
        res["mc"] = {}
    else:
        bad += [f"mc.{n}.{k} = {m[k]!r}" for n, m in mc.items() for k in mc_keys
                if m.get(k) is not None and not _number(m[k])]
    if bad:
        problems.append(f"{path}: not a finite number: {', '.join(bad[:6])}"
                        + (f" (and {len(bad) - 6} more)" if len(bad) > 6 else ""))
        for c, cd in conds.items():
            for k in keys:
                if cd.get(k) is not None and not _number(cd[k]):
                    cd[k] = ERR
        for m in (mc.values() if isinstance(mc, dict) else ()):
            for k in mc_keys:
                if m.get(k) is not None and not _number(m[k]):
                    m[k] = ERR


def figure(res, ca, cname, fid):
    c = (res or {}).get("conditions", {}).get(cname)
    if c is None:
        return None
    if fid == "sr_ratio":
        if ca is ERR:
            return ERR
        a = ((ca or {}).get("conditions", {}).get(cname))
        if ERR in (c.get("sr_pos"), c.get("sr_neg")) or (a and ERR in (a.get("sr_pos"), a.get("sr_neg"))):
            return ERR
        ab, aa = worse_edge(c), worse_edge(a) if a else None
        return ab / aa if ab is not None and aa else None
    v = c.get(fid)
    return v if v is ERR or _number(v) else None


def cell(v, f):
    return "err" if v is ERR else "n/m" if v is None else f.format(v)


def table(before, after, ca_b, ca_a, label):
    conds = [c for c in (after or {}).get("conditions", {}) if c in (before or {}).get("conditions", {})]
    out = [f"### {label}: before → after", "",
           "| condition | " + " | ".join(n for _, n, _ in FIGS) + " |", "|---|" + "---|" * len(FIGS)]
    for cname in conds:
        cells = []
        for fid, _, f in FIGS:
            b, a = figure(before, ca_b, cname, fid), figure(after, ca_a, cname, fid)
            if b is None and a is None:
                cells.append("-")
            else:
                cells.append(f"{cell(b, f)} → {cell(a, f)}")
        out.append(f"| {cname} | " + " | ".join(cells) + " |")
    out.append("")
    mb, ma = (before or {}).get("mc") or {}, (after or {}).get("mc") or {}
    if mb or ma:
        out += ["| Monte Carlo set | offset \\|mean\\|+3σ mV | Iq max µA | PM worst deg |", "|---|---|---|---|"]
        for name in ma:
            sb, sa = mb.get(name, {}), ma[name]

            def g(s, k, sub=None):
                v = s.get(k)
                return v if sub is None or v is None else v.get(sub)
            out.append(f"| {name} | {cell(g(sb, 'offset_3sigma'), '{:.2f}')} → {cell(g(sa, 'offset_3sigma'), '{:.2f}')} | "
                       f"{cell(g(sb, 'iq_max'), '{:.3f}')} → {cell(g(sa, 'iq_max'), '{:.3f}')} | "
                       f"{cell(g(sb, 'pm_worst'), '{:.1f}')} → {cell(g(sa, 'pm_worst'), '{:.1f}')} |")
        out.append("")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--before", required=True)
    ap.add_argument("--after", required=True)
    ap.add_argument("--title", default="Before and after")
    ap.add_argument("--note", default="")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    problems = []
    rb, ra = load(a.before, "results.json", problems), load(a.after, "results.json", problems)
    if rb is None or ra is None:
        print(f"compare_results: FAIL: {'; '.join(problems)}; no page written", file=sys.stderr)
        return 1
    fig_keys = [k for k, _, _ in FIGS if k != "sr_ratio"] + ["sr_pos", "sr_neg"]
    mc_keys = ("offset_3sigma", "iq_max", "pm_worst")
    for d, r in ((a.before, rb), (a.after, ra)):
        check(r, Path(d) / "results.json", fig_keys, problems, mc_keys)
    # each side's class-A reference: the slew-rate ratio's denominator (its absence is not "not measured")
    cab, caa = (load(d, "class_a/results.json", problems) for d in (a.before, a.after))
    for d, r in ((a.before, cab), (a.after, caa)):
        check(r, Path(d) / "class_a" / "results.json", ("sr_pos", "sr_neg"), problems)
    cab, caa = (ERR if r is None else r for r in (cab, caa))
    pb, pa = (load(d, "results_post.json", problems, required=False) for d in (a.before, a.after))
    for d, r in ((a.before, pb), (a.after, pa)):
        check(r, Path(d) / "results_post.json", fig_keys, problems, mc_keys)
    post_note = None
    there = [(Path(d) / "results_post.json").exists() for d in (a.before, a.after)]
    if there[0] != there[1]:
        post_note = (f"Post-layout: only the {'before' if there[0] else 'after'} side has results_post.json; "
                     f"no post-layout comparison.")
    L = [f"# {a.title}", "", "Generated by tools/compare_results.py from two sign-offs' results (schematic: every "
         "condition of the full grid; post-layout where both have it). Each cell is before → after; n/m = not "
         "measured there; err = its input missing or garbled (named below); SR ratio = worse edge / the class-A "
         "reference's worse edge at the same condition.", ""]
    L += run_stamp.runs_table([(f"{w} ({d})", run_stamp.signoff_stamp(Path(d), "results.json"))
                               for w, d in (("before", a.before), ("after", a.after))],
                              what="the sign-off that wrote each side's results.json, from its run's record")
    L.append("")
    if a.note:
        L += [a.note, ""]
    if problems:
        L += ["**FAIL: inputs missing or garbled** (cells that depend on them read err):", ""]
        L += [f"- {p}" for p in problems] + [""]
    L += table(rb, ra, cab, caa, "schematic")
    if pb is not None and pa is not None:
        L += table(pb, pa, cab, caa, "post-layout (Magic extraction)")
    elif post_note:
        L += [post_note, ""]
    Path(a.out).write_text("\n".join(L) + "\n")
    for p in problems:
        print(f"compare_results: FAIL: {p}", file=sys.stderr)
    print(f"compare_results: {a.out}" + (f" (FAIL: {len(problems)} inputs missing or garbled)" if problems else ""))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
