#!/usr/bin/env python3
"""The two-stage OTA against the NL-CM at equal power and 10, 47 and 160 pF (issue 11), from six sign-off reports.

  two_stage_compare.py [--load CL:NLCM_DIR:TS_DIR ...] [--verdict docs/two-stage-verdict.md] --out docs/two-stage-vs-nlcm.md

Each DIR is a full sign-off's build folder (report.json with its schematic and post-layout entries, layout.json);
the defaults are the NL-CM variants default / cl47 / cl10 and the two-stage variants ts_cl160 / ts_cl47 / ts_cl10
(each two-stage sized by sizing/two_stage_hand.py for its own load class). Every figure of the page is read from
the reports: the headline table (typical, tt 27 C, schematic; offset from Monte Carlo; area from the layout; FOMs
computed from the tt 27 C Iq, GBW and slew), then per load class every row with each design's own limit
(spec/spec.toml, spec/two_stage.toml), typical, worst over the grid and post-layout worst. A full-form report is
required (the short form is refused); nothing is typed in. A report missing, garbled (not JSON, a figure as text)
or of the short form stops the page, naming it; a layout.json or the verdict file missing or garbled is named on
the page and on stderr, and the exit is 1. The verdict is engineering judgement, kept in the milestone note, not
generated in the --verdict file and included verbatim, after the figures it judges.
"""
import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from datasheet import summarise, fmt  # noqa: E402  (the datasheet's own summary of a row)
import run_stamp  # noqa: E402  (each design's sign-off run, from its record)

DEFAULT_LOADS = ["10:build/cl10:build/ts_cl10", "47:build/cl47:build/ts_cl47", "160:build/default:build/ts_cl160"]

# The figures, in its order: (row id, label, unit, what the headline shows)
HEADLINE = [
    ("gbw", "GBW", "kHz", "typ"),
    ("pm", "phase margin", "°", "typ"),
    ("dc_gain", "DC gain", "dB", "typ"),
    ("sr_pos", "SR rising", "V/µs", "typ"),
    ("sr_neg", "SR falling", "V/µs", "typ"),
    ("sr_ratio", "SR / class-A SR, worse edge (worst over the grid)", "×", "worst"),
    ("settle_pos", "1 % settling, rising", "µs", "typ"),
    ("settle_neg", "1 % settling, falling", "µs", "typ"),
    ("offset_3sigma", "offset |mean| + 3σ (worst MC set)", "mV", "worst"),
    ("noise_1k", "noise at 1 kHz", "nV/√Hz", "typ"),
    ("thd", "THD 1 kHz", "dB", "typ"),
    ("psrr_p", "PSRR+ at DC", "dB", "typ"),
    ("psrr_n", "PSRR− at DC", "dB", "typ"),
    ("iq", "Iq", "µA", "typ"),
    ("boost_src", "boost sourcing", "×", "typ"),
    ("boost_snk", "boost sinking", "×", "typ"),
]


class InputError(Exception):
    """A design's report that cannot be read as one; the message names the file (and the key)."""


def _read_json(p):
    try:
        data = json.loads(p.read_text())
    except (OSError, ValueError) as e:
        raise InputError(f"{p} unreadable ({e})") from None
    if not isinstance(data, dict):
        raise InputError(f"{p} is not a JSON object")
    return data


def _number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def entry_problems(es, key):
    """The entries of one column as the page reads them: each a table with its row, condition and status named,
    and its measured figure, limit and margin each a finite number or null (not measured, no limit)."""
    if es is None and key == "post_layout_entries":
        return []
    if not isinstance(es, list):
        return [f"{key} is not a list"]
    bad = []
    for i, e in enumerate(es):
        if not isinstance(e, dict) or not all(isinstance(e.get(k), str) for k in ("row", "condition", "status")):
            bad.append(f"{key}[{i}] has no row, condition or status")
            continue
        bad += [f"{key}[{i}] ({e['row']} at {e['condition']}): {k} = {e[k]!r}" for k in ("measured", "limit", "margin")
                if e.get(k) is not None and not _number(e[k])]
    return bad


def layout_problems(lay):
    """layout.json as the page reads it: the area a finite number; width, height and the DRC count numbers where
    written; the LVS results and the passed table of the types layout_check writes."""
    bad = [] if _number(lay.get("area_um2")) else [f"area_um2 = {lay.get('area_um2')!r}"]
    bad += [f"{k} = {lay[k]!r}" for k in ("width_um", "height_um", "drc_errors")
            if lay.get(k) is not None and not _number(lay[k])]
    bad += [f"{k} = {lay[k]!r}" for k in ("lvs_klayout_match", "lvs_netgen_match")
            if lay.get(k) is not None and not isinstance(lay[k], bool)]
    if lay.get("passed") is not None and not isinstance(lay["passed"], dict):
        bad.append(f"passed = {lay['passed']!r}")
    return bad


def load(d, problems):
    """One design's sign-off folder: its report (missing, garbled or of the short form stops the page, naming the
    file) and its layout.json (missing or garbled: a problem named on the page and on stderr, exit 1; its cells
    read -)."""
    d = Path(d)
    if not (d / "report.json").exists():
        raise InputError(f"{d}/report.json is missing: sign the variant off first (make signoff VARIANT={d.name})")
    rep = _read_json(d / "report.json")
    if rep.get("mode") != "full":
        raise InputError(f"{d}/report.json is of the {rep.get('mode')!r} form: the comparison needs full sign-offs")
    bad = entry_problems(rep.get("entries"), "entries") + entry_problems(rep.get("post_layout_entries"),
                                                                         "post_layout_entries")
    for k in ("failed_rows", "post_layout_failed_rows", "causes"):
        if rep.get(k) is not None and not (isinstance(rep[k], list) and all(isinstance(x, str) for x in rep[k])):
            bad.append(f"{k} = {rep[k]!r} is not a list of names")
    if bad:
        raise InputError(f"{d}/report.json malformed: {'; '.join(bad[:6])}"
                         + (f" (and {len(bad) - 6} more)" if len(bad) > 6 else ""))
    lay_p = d / "layout.json"
    lay = {}
    if not lay_p.exists():
        problems.append(f"{lay_p} missing: no area, DRC or LVS of {d.name}")
    else:
        try:
            lay = _read_json(lay_p)
        except InputError as e:
            problems.append(str(e))
        else:
            bad = layout_problems(lay)
            if bad:
                problems.append(f"{lay_p} malformed: {', '.join(bad)}")
                lay = {}
    return {"name": d.name, "rep": rep, "lay": lay, "dir": d}


def finite(x):
    return isinstance(x, (int, float)) and math.isfinite(x)


def headline_value(design, rid, what, kind):
    """Typical (tt 27 C) or worst over the grid: the minimum of a `min` row, the maximum otherwise."""
    s = summarise(design["rep"]["entries"], rid)
    if s is None:
        return None
    if what == "worst":
        return s["min"] if kind == "min" else s["max"]
    return s["typ"]


def foms(design, cl_pf):
    """FOM_S = GBW·CL/P and FOM_L = SR·CL/P of each edge at tt 27 C, P = VDD·Iq (as docs/family.md)."""
    e = design["rep"]["entries"]
    get = lambda rid: (summarise(e, rid) or {}).get("typ")
    iq, gbw, srp, srn = get("iq"), get("gbw"), get("sr_pos"), get("sr_neg")
    vdd = 1.2
    if not all(finite(x) for x in (iq, gbw, srp, srn)) or iq <= 0:
        return None, None, None
    p_uw = iq * vdd
    return gbw / 1e3 * cl_pf / p_uw, srp * cl_pf / p_uw, srn * cl_pf / p_uw


def status(design):
    """The design's status from its report's entries as well as its label: a failing entry (schematic or
    post-layout) makes it FAIL whatever the label says, and the rows are those of the failing entries."""
    rep = design["rep"]
    fail_rows = lambda es: {e.get("row") for e in es or [] if e.get("status") == "FAIL"}  # noqa: E731
    sch = sorted(set(rep.get("failed_rows") or []) | fail_rows(rep.get("entries")))
    post = sorted(set(rep.get("post_layout_failed_rows") or []) | fail_rows(rep.get("post_layout_entries")))
    has_post = bool(rep.get("post_layout_entries"))
    s = rep.get("status", "?")
    if (sch or post) and s == "PASS":
        s = "FAIL (its report is labelled PASS over failing entries)"
    txt = f"**{s}**"
    if sch:
        txt += f"; fails {', '.join(sch)}"
    if not has_post:
        txt += "; no post-layout column"
    elif post:
        txt += f"; post-layout fails {', '.join(post)}"
    return txt


def cell(s, kind, run=True):
    if s is None:
        return ("n/m", "n/m" if run else "not run", "-" if run else "")
    if kind == "report":
        return fmt(s["typ"]), f"{fmt(s['min'])} – {fmt(s['max'])}", s["status"]
    worst = s["min"] if kind == "min" else s["max"]
    return fmt(s["typ"]), fmt(worst) + (f" ({s['worst']})" if s.get("worst") else ""), s["status"]


def rows_table(cl, nl, ts, spec_nl, spec_ts):
    """Every row of the two-stage table at one load: each design's limit, typ, worst, post-layout worst."""
    L = [f"| row | unit | limit two-stage | limit NL-CM | two-stage typ | two-stage worst | | NL-CM typ | NL-CM worst | | "
         "two-stage post-layout worst | NL-CM post-layout worst |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    lim = lambda x: "-" if x.get("limit") is None else ("≥ " if x["kind"] == "min" else "≤ ") + fmt(x["limit"])
    for rid, r in spec_ts.items():
        rn = spec_nl.get(rid, {})
        kind = r["kind"]
        s_ts, s_nl = summarise(ts["rep"]["entries"], rid), summarise(nl["rep"]["entries"], rid)
        p_ts = summarise(ts["rep"].get("post_layout_entries") or [], rid)
        p_nl = summarise(nl["rep"].get("post_layout_entries") or [], rid)
        run_ts, run_nl = bool(ts["rep"].get("post_layout_entries")), bool(nl["rep"].get("post_layout_entries"))
        # the limit of the row in force at this load (the NL-CM's GBW limit scales with 160 pF / CL)
        lim_nl = fmt(s_nl["limit"]) if s_nl and s_nl.get("limit") is not None else None
        lim_nl = ("≥ " if rn.get("kind") == "min" else "≤ ") + lim_nl if lim_nl else (lim(rn) if rn else "-")
        t, n = cell(s_ts, kind), cell(s_nl, kind)
        L.append(f"| {r['name']} | {r['unit']} | {lim(r)} | {lim_nl} | {t[0]} | {t[1]} | {t[2]} | "
                 f"{n[0]} | {n[1]} | {n[2]} | {' '.join(cell(p_ts, kind, run_ts)[1:])} | {' '.join(cell(p_nl, kind, run_nl)[1:])} |")
    return L


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--load", action="append", help="CL_PF:NLCM_BUILD_DIR:TWO_STAGE_BUILD_DIR (repeatable)")
    ap.add_argument("--verdict", default=str(ROOT / "docs" / "two-stage-verdict.md"))
    ap.add_argument("--out", default=str(ROOT / "docs" / "two-stage-vs-nlcm.md"))
    a = ap.parse_args(argv)
    loads, problems = [], []
    try:
        for spec in a.load or DEFAULT_LOADS:
            parts = spec.split(":")
            if len(parts) != 3:
                raise InputError(f"--load {spec!r} is not CL_PF:NLCM_BUILD_DIR:TWO_STAGE_BUILD_DIR")
            try:
                cl = float(parts[0])
            except ValueError:
                raise InputError(f"--load {spec!r}: the load {parts[0]!r} is not a number") from None
            loads.append((cl, load(ROOT / parts[1], problems), load(ROOT / parts[2], problems)))
    except InputError as e:
        print(f"two_stage_compare: FAIL: {e}; no page written", file=sys.stderr)
        return 1
    spec_ts = {r["id"]: r for r in tomllib.loads((ROOT / "spec" / "two_stage.toml").read_text())["row"]}
    spec_nl = {r["id"]: r for r in tomllib.loads((ROOT / "spec" / "spec.toml").read_text())["row"]}

    L = ["# Two-stage class-AB OTA vs. the NL-CM at equal power, 10, 47 and 160 pF (issue 11)", "",
         "Written by `tools/two_stage_compare.py` (`make two-stage-compare`) from six full sign-offs over the same grid "
         "(`tools/benchplan.py`: 83 conditions, six 60-run Monte Carlo sets) and benches, schematic and Magic-extracted, "
         "at 1.2 V with 62.5 nA into pin `ibias` (the same Iq budget of 2.5 µA): "
         + ", ".join(f"{fmt(cl)} pF: `{nl['name']}` and `{ts['name']}`" for cl, nl, ts in loads)
         + ". Each two-stage is sized by `sizing/two_stage_hand.py` for its own load class (its second pole "
         "gm_out/CL sets the GBW it may take); each NL-CM is the same circuit with its own GBW limit (160 pF/CL). "
         "Each design is held to its own table (spec/spec.toml, spec/two_stage.toml). Do not edit: re-run the script.", ""]
    L += run_stamp.runs_table([(f"sign-off of {d['name']}", run_stamp.signoff_stamp(d["dir"]))
                               for _, nl, ts in loads for d in (nl, ts)],
                              what="each design's sign-off that wrote the report shown, from its run's record")
    L += ["", "## Headline figures (typical = tt 27 °C, schematic, unless the row says worst)", ""]
    hdr = "| figure | unit | " + " | ".join(f"NL-CM {fmt(cl)} pF | two-stage {fmt(cl)} pF" for cl, _, _ in loads) + " |"
    L += [hdr, "|---|---|" + "---|---|" * len(loads)]
    for rid, label, unit, what in HEADLINE:
        vals = []
        for cl, nl, ts in loads:
            kind = spec_ts[rid]["kind"]
            vals += [fmt(headline_value(nl, rid, what, kind)), fmt(headline_value(ts, rid, what, kind))]
        L.append(f"| {label} | {unit} | " + " | ".join(vals) + " |")
    area = []
    fom_rows = {"s": [], "lp": [], "ln": []}
    for cl, nl, ts in loads:
        for d in (nl, ts):
            area.append(fmt(d["lay"].get("area_um2")))
            fs, flp, fln = foms(d, cl)
            fom_rows["s"].append(fmt(fs))
            fom_rows["lp"].append(fmt(flp))
            fom_rows["ln"].append(fmt(fln))
    L.append("| core area (layout) | µm² | " + " | ".join(area) + " |")
    L.append("| FOM_S = GBW·CL/P | MHz·pF/µW | " + " | ".join(fom_rows["s"]) + " |")
    L.append("| FOM_L rising = SR+·CL/P | (V/µs)·pF/µW | " + " | ".join(fom_rows["lp"]) + " |")
    L.append("| FOM_L falling = SR−·CL/P | (V/µs)·pF/µW | " + " | ".join(fom_rows["ln"]) + " |")
    L.append("| sign-off status (schematic and post-layout) | | "
             + " | ".join(f"{status(nl)} | {status(ts)}" for _, nl, ts in loads) + " |")
    L += ["", "Paper (for comparison only): NL-CM FOM_S 1.41 MHz·pF/µW, FOM_L 60.16 (V/µs)·pF/µW.", ""]

    for cl, nl, ts in loads:
        L += [f"## {fmt(cl)} pF: every row (`{ts['name']}` against `{nl['name']}`)", ""]
        L += rows_table(cl, nl, ts, spec_nl, spec_ts)
        L += ["", "| | area µm² | width × height µm | kit DRC | KLayout LVS | Netgen LVS | GR.1 | MC.1 |",
              "|---|---|---|---|---|---|---|---|"]
        for label, d in (("two-stage " + ts["name"], ts), ("NL-CM " + nl["name"], nl)):
            lay = d["lay"]
            L.append(f"| {label} | {fmt(lay.get('area_um2'))} | {fmt(lay.get('width_um'))} × {fmt(lay.get('height_um'))} | "
                     f"{lay.get('drc_errors', '-')} | {lay.get('lvs_klayout_match', '-')} | "
                     f"{lay.get('lvs_netgen_match', '-')} | {(lay.get('passed') or {}).get('ring', '-')} | "
                     f"{(lay.get('passed') or {}).get('match', '-')} |")
        L.append("")
        for label, d in (("two-stage", ts), ("NL-CM", nl)):
            L.append(f"- {label} `{d['name']}`: {status(d)}.")
            for c in (d["rep"].get("causes") or [])[:5]:
                L.append(f"  - cause in its report: {c}")
        L.append("")

    vp = Path(a.verdict)
    try:
        L += [vp.read_text().rstrip(), ""]
    except FileNotFoundError:
        problems.append(f"verdict file {vp} missing: the page has no verdict")
    except (OSError, UnicodeDecodeError) as e:
        problems.append(f"verdict file {vp} unreadable ({e}): the page has no verdict")
    if problems:
        L += ["**FAIL: inputs missing or garbled** (the cells that depend on them read -):", ""]
        L += [f"- {p}" for p in problems] + [""]
    Path(a.out).write_text("\n".join(L) + "\n")
    for p in problems:
        print(f"two_stage_compare: FAIL: {p}", file=sys.stderr)
    print(f"{a.out}: written" + (f" (FAIL: {len(problems)} inputs missing or garbled)" if problems else ""))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
