#!/usr/bin/env python3
"""The two-stage OTA against the NL-CM at equal power (issue 11), written from the two sign-off reports.

  two_stage_compare.py [--ts build/ts_cl160] [--nlcm build/default] --out docs/two-stage-vs-nlcm.md

Each DIR is a full sign-off's build folder (report.json with its schematic and post-layout entries,
layout.json). Every figure of the page is read from them: per row, each design's own limit (spec/spec.toml,
spec/two_stage.toml), typical (tt 27 C), worst over the grid and the verdict, schematic and post-layout.
A full-form report is required of both (the short form is refused); nothing is typed in.
"""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from datasheet import summarise, fmt  # noqa: E402  (the datasheet's own summary of a row)


def load(d):
    rep = json.loads((Path(d) / "report.json").read_text())
    if rep.get("mode") != "full":
        sys.exit(f"{d}/report.json is of the {rep.get('mode')!r} form: the comparison needs both full sign-offs")
    lay_p = Path(d) / "layout.json"
    lay = json.loads(lay_p.read_text()) if lay_p.exists() else {}
    return rep, lay


def cell(s, kind, run=True):
    if s is None:
        return ("n/m", "n/m" if run else "not run", "-" if run else "")
    if kind == "report":
        return fmt(s["typ"]), f"{fmt(s['min'])} – {fmt(s['max'])}", s["status"]
    worst = s["min"] if kind == "min" else s["max"]
    return fmt(s["typ"]), fmt(worst) + (f" ({s['worst']})" if s.get("worst") else ""), s["status"]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--ts", default=str(ROOT / "build" / "ts_cl160"))
    ap.add_argument("--nlcm", default=str(ROOT / "build" / "default"))
    ap.add_argument("--out", default=str(ROOT / "docs" / "two-stage-vs-nlcm.md"))
    a = ap.parse_args(argv)
    (ts, ts_lay), (nl, nl_lay) = load(a.ts), load(a.nlcm)
    rows = []
    import tomllib
    spec_ts = {r["id"]: r for r in tomllib.loads((ROOT / "spec" / "two_stage.toml").read_text())["row"]}
    spec_nl = {r["id"]: r for r in tomllib.loads((ROOT / "spec" / "spec.toml").read_text())["row"]}
    L = ["# Two-stage class-AB OTA vs. the NL-CM at equal power (issue 11)", "",
         f"Written by `tools/two_stage_compare.py` from `{Path(a.ts).name}/report.json` (status **{ts.get('status')}**) "
         f"and `{Path(a.nlcm).name}/report.json` (status **{nl.get('status')}**), both full sign-offs over the same "
         "grid (`tools/benchplan.py`) and benches, at 1.2 V with 62.5 nA into pin `ibias`, 160 pF. Each design is "
         "held to its own table (spec/two_stage.toml, spec/spec.toml); typ = tt 27 °C, worst = over the grid "
         "(min for a `min` row, max for a `max` row, the range for a reported row), the condition in brackets. "
         "Do not edit: re-run the script.", "",
         "| row | unit | limit two-stage | limit NL-CM | two-stage typ | two-stage worst | | NL-CM typ | NL-CM worst | | two-stage post-layout worst | NL-CM post-layout worst |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for rid, r in spec_ts.items():
        rn = spec_nl.get(rid, {})
        kind = r["kind"]
        s_ts, s_nl = summarise(ts["entries"], rid), summarise(nl["entries"], rid)
        p_ts = summarise(ts.get("post_layout_entries") or [], rid)
        p_nl = summarise(nl.get("post_layout_entries") or [], rid)
        run_ts, run_nl = bool(ts.get("post_layout_entries")), bool(nl.get("post_layout_entries"))
        lim = lambda x: "-" if x.get("limit") is None else ("≥ " if x["kind"] == "min" else "≤ ") + fmt(x["limit"])
        t = cell(s_ts, kind)
        n = cell(s_nl, kind)
        L.append(f"| {r['name']} | {r['unit']} | {lim(r)} | {lim(rn) if rn else '-'} | {t[0]} | {t[1]} | {t[2]} | "
                 f"{n[0]} | {n[1]} | {n[2]} | {' '.join(cell(p_ts, kind, run_ts)[1:])} | {' '.join(cell(p_nl, kind, run_nl)[1:])} |")
    L += ["", "Layout (layout.json of each sign-off):", "",
          "| | area µm² | width × height µm | kit DRC | KLayout LVS | Netgen LVS | GR.1 | MC.1 |", "|---|---|---|---|---|---|---|---|"]
    for name, lay in (("two-stage", ts_lay), ("NL-CM", nl_lay)):
        L.append(f"| {name} | {fmt(lay.get('area_um2'))} | {fmt(lay.get('width_um'))} × {fmt(lay.get('height_um'))} | "
                 f"{lay.get('drc_errors')} | {lay.get('lvs_klayout_match')} | {lay.get('lvs_netgen_match')} | "
                 f"{(lay.get('passed') or {}).get('ring')} | {(lay.get('passed') or {}).get('match')} |")
    L += ["", f"Failed rows: two-stage {ts.get('failed_rows') or 'none'} (post-layout {ts.get('post_layout_failed_rows') or 'none'}); "
          f"NL-CM {nl.get('failed_rows') or 'none'} (post-layout {nl.get('post_layout_failed_rows') or 'none'}).", ""]
    for name, rep in (("two-stage", ts), ("NL-CM", nl)):
        if not rep.get("post_layout_entries"):
            L.append(f"{name}: no post-layout column in its report (the sign-off stopped at the schematic gate).")
        for c in (rep.get("causes") or [])[:5]:
            L.append(f"{name}, cause in its report: {c}")
    L.append("")
    Path(a.out).write_text("\n".join(L) + "\n")
    print(f"{a.out}: written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
