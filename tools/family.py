#!/usr/bin/env python3
"""The family overview, docs/family.md, from the members' measured sign-off files (issue 10).

  family.py --members "k1_cl10 k1_cl47 ..." --out docs/family.md

For every member it reads build/<m>/report.json (the gate's verdict, schematic and post-layout entries),
build/<m>/results.json (tt 27 C figures), build/<m>/layout.json (area), the variant file and
build/family/<m>.rc (exit code and seconds of its `make signoff`), and writes one table (worst margin of
every limited row, schematic / post-layout; area; FOM_S; FOM_L of each edge; boost in both directions),
the hand-analysis choices, and small plots of GBW, slew, area and the FOMs over K and CL.

A member whose files are missing, unreadable, of the short form, older than their inputs or with a
non-finite figure (a number of its variant file, of a report entry or of layout.json's area written as text
included) is shown INCOMPLETE with the cause naming the file, never PASS. A member's status follows its report's entries, not
the report's label: one failing entry (schematic or post-layout), an entry with an unknown status, a gate
cause or a label other than PASS makes it FAIL (a label PASS over a failing entry is named as a cause). The
exit status is 0 only if every member passed its full sign-off. Each member's sign-off run is stamped from
its record (tools/run_stamp.py). The page is written to a temporary name and renamed (nothing half-written).
"""
import argparse
import json
import math
import os
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def _load_run_stamp():
    """tools/run_stamp.py (each member's sign-off run, from its record), loaded by path: sys.path is left as
    it is (this file shares its name with sizing/family.py, which tests import beside it)."""
    import importlib.util
    if "run_stamp" in sys.modules:
        return sys.modules["run_stamp"]
    here = Path(__file__).resolve().parent / "run_stamp.py"
    if not here.exists():  # a copy of this file alone (tests/test_worst_values.py): through sys.path as it is
        import run_stamp
        return run_stamp
    spec = importlib.util.spec_from_file_location("run_stamp", here)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    sys.modules["run_stamp"] = mod
    return mod


run_stamp = _load_run_stamp()
LIMITED = ("iq", "iq_mc", "gbw", "dc_gain", "pm", "pm_mc", "sr_ratio", "offset_3sigma", "area")
SHORT = {"iq": "Iq", "iq_mc": "Iq MC", "gbw": "GBW", "dc_gain": "A0", "pm": "PM", "pm_mc": "PM MC",
         "sr_ratio": "SR ratio", "offset_3sigma": "offset 3σ", "area": "area"}
UNITS = {"iq": "µA", "iq_mc": "µA", "gbw": "kHz", "dc_gain": "dB", "pm": "°", "pm_mc": "°", "sr_ratio": "×",
         "offset_3sigma": "mV", "area": "µm²"}


def finite(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def load_json(p):
    with open(p) as f:
        return json.load(f)


def worst(entries, row):
    """(margin, condition, status) of the worst entry of a row; margin None when any entry lacks one."""
    es = [e for e in entries or [] if e["row"] == row and e.get("limit") is not None]
    if not es:
        return None
    if any(not finite(e.get("margin")) for e in es):
        return (None, "not measured", "FAIL")
    w = min(es, key=lambda e: e["margin"])
    st = "FAIL" if any(e["status"] == "FAIL" for e in es) else "PASS"
    return (w["margin"], w["condition"].replace("mc ", ""), st)


def entries_status(rep):
    """(status, causes) of a report from its entries: FAIL when any schematic or post-layout entry fails or
    has a status other than PASS, FAIL, REPORT, when the gate named a cause, or when the label is not PASS;
    a label PASS over failing entries is itself a cause."""
    es = list(rep.get("entries") or []) + list(rep.get("post_layout_entries") or [])
    causes = []
    if not rep.get("entries"):
        causes.append("report has no entries")
    failed = [e for e in es if e.get("status") == "FAIL"]
    odd = [e for e in es if e.get("status") not in ("PASS", "FAIL", "REPORT")]
    if failed and rep.get("status") == "PASS":
        causes.append("report labelled PASS over failing entries: " + ", ".join(
            sorted({f"{e.get('row')} at {e.get('condition')}" for e in failed})[:6]))
    if odd:
        causes.append("entries of unknown status: " + ", ".join(
            sorted({f"{e.get('row')} at {e.get('condition')} ({e.get('status')!r})" for e in odd})[:6]))
    if rep.get("status") not in ("PASS", "FAIL"):
        causes.append(f"report status {rep.get('status')!r}")
    bad = failed or odd or causes or rep.get("causes") or rep.get("status") != "PASS"
    return ("FAIL" if bad else "PASS"), causes


# The variant file's numbers the page computes and prints from (FOMs, power, 2Ib, lengths, plots): each a
# number > 0 (supply_mv may be absent: 1200 mV, as the generator's default).
VARIANT_NUMBERS = ("load_class_pf", "mirror_ratio_k", "tail_current_pa", "supply_mv")
LENGTH_KEYS = ("input", "load", "out_mirror", "tail")
# A report entry's numbers: each None (not measured, no limit) or a finite number.
ENTRY_NUMBERS = ("measured", "limit", "margin")


def variant_causes(var, vf):
    """What in the member's variant file is not a number the page can use (named with the file)."""
    bad = []
    for k in VARIANT_NUMBERS:
        if k == "supply_mv" and k not in var:
            continue
        if not (finite(var.get(k)) and var[k] > 0):
            bad.append(f"{k} = {var.get(k)!r}")
    ln = var.get("lengths_nm")
    if not isinstance(ln, dict):
        bad.append(f"lengths_nm = {ln!r}")
    else:
        bad += [f"lengths_nm.{k} = {ln.get(k)!r}" for k in LENGTH_KEYS if not (finite(ln.get(k)) and ln[k] > 0)]
    return [f"variant file {vf}: " + ", ".join(bad) + " not a number > 0"] if bad else []


def report_causes(rep, where):
    """What in a report (where: its path as printed) is not what the gate writes: not a table, an entry that is
    not a record, a measured value, limit or margin that is neither absent nor a finite number, or an entry
    PASS without a finite margin. Such a report is not read as a verdict."""
    if not isinstance(rep, dict):
        return [f"{where}: not a table (a report is a JSON object)"]
    bad = []
    for col in ("entries", "post_layout_entries"):
        es = rep.get(col)
        if es is None:
            continue
        if not isinstance(es, list):
            bad.append(f"{col} = {str(es)[:40]!r} is not a list")
            continue
        for i, e in enumerate(es):
            if not isinstance(e, dict):
                bad.append(f"{col}[{i}] is not a record")
                continue
            tag = f"{col} {e.get('row')} at {e.get('condition')}"
            for k in ENTRY_NUMBERS:
                v = e.get(k)
                if v is not None and not finite(v):
                    bad.append(f"{tag}: {k} = {v!r} is not a finite number")
            if e.get("status") == "PASS" and not finite(e.get("margin")):
                bad.append(f"{tag}: PASS without a margin")
    return [f"{where}: " + "; ".join(bad[:6]) + (f" (and {len(bad) - 6} more)" if len(bad) > 6 else "")] if bad else []


def member(m):
    """Everything the page shows of one member, with the causes that make it incomplete."""
    b = ROOT / "build" / m
    out = {"name": m, "causes": []}
    vf = ROOT / "variants" / "family" / f"{m}.toml"
    try:
        out["var"] = tomllib.loads(vf.read_text())
        why = variant_causes(out["var"], vf.relative_to(ROOT))
        if why:  # not used for a figure, a plot or the page's columns, as an unreadable file is not
            out["causes"] += why
            out["var"] = {}
    except (OSError, ValueError) as e:
        out["causes"].append(f"variant file {vf.relative_to(ROOT)}: {e}")
        out["var"] = {}
    rc = ROOT / "build" / "family" / f"{m}.rc"
    try:
        code, secs = rc.read_text().split()
        out["rc"], out["seconds"] = int(code), int(secs)
    except (OSError, ValueError):
        out["rc"], out["seconds"] = None, None
        out["causes"].append("no sign-off record (build/family/%s.rc)" % m)
    for key, fn in (("rep", "report.json"), ("res", "results.json"), ("lay", "layout.json")):
        try:
            out[key] = load_json(b / fn)
        except (OSError, ValueError) as e:
            out[key] = None
            out["causes"].append(f"build/{m}/{fn}: {e.strerror if isinstance(e, OSError) else e}")
            continue
        if not isinstance(out[key], dict):
            out["causes"].append(f"build/{m}/{fn}: not a table (a JSON object)")
            out[key] = None
    if out["rep"] is not None:
        why = report_causes(out["rep"], f"build/{m}/report.json")
        if why:
            out["causes"] += why
            out["rep"] = None  # not read as a verdict, nor shown as one
    if out["lay"] is not None and not (finite(out["lay"].get("area_um2")) and out["lay"]["area_um2"] > 0):
        out["causes"].append(f"build/{m}/layout.json: area_um2 = {out['lay'].get('area_um2')!r} is not a number > 0")
    rep = out["rep"]
    if rep is not None:
        if rep.get("mode") != "full":
            out["causes"].append(f"report of the {rep.get('mode')} form, not the full sign-off")
        if rep.get("post_layout_entries") is None:
            out["causes"].append("report has no post-layout column")
        judged = [b / "results.json", b / "results_post.json", b / "layout.json", b / "class_a" / "results.json"]
        t_rep = (b / "report.json").stat().st_mtime
        stale = [str(p.relative_to(ROOT)) for p in judged if p.exists() and p.stat().st_mtime > t_rep]
        if stale:
            out["causes"].append("report older than " + ", ".join(stale))
    if out["res"] is not None:
        conds = out["res"].get("conditions")
        tt = conds.get("tt_27") if isinstance(conds, dict) else None
        if not isinstance(tt, dict) or not tt:
            out["causes"].append("no tt_27 condition in results.json")
            tt = {}
        out["tt"] = tt
        need = ("iq", "gbw", "sr_pos", "sr_neg", "boost_src", "boost_snk")
        bad = [k for k in need if not finite(tt.get(k))]
        if bad:
            out["causes"].append("tt 27 C figure(s) missing or non-finite: " + ", ".join(bad))
    else:
        out["tt"] = {}
    tt, var = out["tt"], out["var"]
    cl = var.get("load_class_pf")
    try:
        vdd = var.get("supply_mv", 1200) / 1000
        p_uw = tt["iq"] * vdd
        out["p_uw"] = p_uw
        out["fom_s"] = tt["gbw"] / 1e3 * cl / p_uw
        out["fom_l_pos"] = tt["sr_pos"] * cl / p_uw
        out["fom_l_neg"] = tt["sr_neg"] * cl / p_uw
    except (KeyError, TypeError, ZeroDivisionError):
        out["p_uw"] = out["fom_s"] = out["fom_l_pos"] = out["fom_l_neg"] = None
    out["area"] = (out["lay"] or {}).get("area_um2")
    if rep is not None and not out["causes"]:
        out["status"], why = entries_status(rep)
        out["causes"] += why
        if out["rc"] != 0 and out["status"] == "PASS":
            out["status"] = "FAIL"
            out["causes"].append(f"make signoff exited {out['rc']} although the report passes (see build/{m}/signoff.log)")
    else:
        out["status"] = "INCOMPLETE"
    return out


def fmt(x, nd=3):
    if not finite(x):
        return "n/m"
    a = abs(x)
    if a != 0 and (a >= 1e4 or a < 1e-2):
        return f"{x:.2e}"
    return f"{x:.{nd}g}"


def cell(rep, row):
    s = worst(rep.get("entries") if rep else None, row)
    p = worst(rep.get("post_layout_entries") if rep else None, row)
    if s is None:
        return "–"
    txt = f"{fmt(s[0])} / {fmt(p[0]) if p else 'n/m'}"
    if s[2] == "FAIL" or (p and p[2] == "FAIL"):
        txt = f"**{txt} FAIL** ({(p if p and p[2] == 'FAIL' else s)[1]})"
    return txt


def plots(ms, outdir, prefix):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    done = {}
    ks = sorted({m["var"].get("mirror_ratio_k") for m in ms if m["var"]})
    cls = sorted({m["var"].get("load_class_pf") for m in ms if m["var"]})

    def series(key, k=None, cl=None):
        pts = []
        for m in ms:
            v = m["var"]
            if (k is not None and v.get("mirror_ratio_k") != k) or (cl is not None and v.get("load_class_pf") != cl):
                continue
            y = key(m)
            if finite(y):
                pts.append((v.get("load_class_pf") if k is not None else v.get("mirror_ratio_k"), y))
        return sorted(pts)

    def fig(name, draw):
        f, ax = plt.subplots(figsize=(3.6, 2.6), dpi=100)
        draw(ax)
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=6)
        f.tight_layout()
        p = outdir / f"{prefix}_{name}.png"
        f.savefig(p)
        plt.close(f)
        done[name] = p.name

    def over_cl(ax, key, ylabel, log=True):
        for k in ks:
            pts = series(key, k=k)
            if pts:
                ax.plot(*zip(*pts), "o-", ms=3, label=f"K = {k:g}")
        ax.set_xlabel("CL (pF)", fontsize=7)
        ax.set_ylabel(ylabel, fontsize=7)
        ax.tick_params(labelsize=6)
        if log:
            ax.set_xscale("log")
            ax.set_yscale("log")

    fig("gbw", lambda ax: over_cl(ax, lambda m: m["tt"].get("gbw"), "GBW, tt 27 °C (kHz)"))

    def slew(ax):
        for k in ks:
            for edge, ls in (("sr_pos", "o-"), ("sr_neg", "s--")):
                pts = series(lambda m: m["tt"].get(edge), k=k)
                if pts:
                    ax.plot(*zip(*pts), ls, ms=3, label=f"K = {k:g} {'rise' if edge == 'sr_pos' else 'fall'}")
        ax.set_xscale("log")
        ax.set_yscale("log")
        ax.set_xlabel("CL (pF)", fontsize=7)
        ax.set_ylabel("slew rate, tt 27 °C (V/µs)", fontsize=7)
        ax.tick_params(labelsize=6)
    fig("slew", slew)

    def area(ax):
        for cl in cls:
            pts = series(lambda m: m["area"], cl=cl)
            if pts:
                ax.plot(*zip(*pts), "o-", ms=3, label=f"{cl} pF")
        ax.axhline(1500, color="r", lw=0.8, label="limit 1500 µm²")
        ax.set_xlabel("K", fontsize=7)
        ax.set_ylabel("core area (µm²)", fontsize=7)
        ax.tick_params(labelsize=6)
    fig("area", area)

    def foms(ax):
        for k in ks:
            for key, ls, lab in (("fom_s", "o-", "FOM_S"), ("fom_l_pos", "^-", "FOM_L rise"),
                                 ("fom_l_neg", "v--", "FOM_L fall")):
                pts = series(lambda m: m[key], k=k)
                if pts:
                    ax.plot(*zip(*pts), ls, ms=3, label=f"K = {k:g} {lab}")
        ax.set_xscale("log")
        ax.set_yscale("log")
        ax.set_xlabel("CL (pF)", fontsize=7)
        ax.set_ylabel("FOM_S (MHz·pF/µW), FOM_L ((V/µs)·pF/µW)", fontsize=6)
        ax.tick_params(labelsize=6)
    fig("fom", foms)
    return done


def page(ms, choices, images, out_rel):
    L = ["# The variant family: K × load class", "",
         "Generated by `tools/family.py` (`make family`) from the measured sign-off files of every member; "
         "do not edit. Each member is a committed variant file in `variants/family/`, chosen by "
         "`sizing/family.py` (hand analysis below) and signed off by `make signoff` over the full grid "
         "(83 conditions, six 60-run Monte Carlo sets, schematic and Magic-extracted), with kit DRC, KLayout "
         "and Netgen LVS and GR.1. Datasheets: `docs/datasheets/<member>.md`.", ""]
    L += run_stamp.runs_table([(f"sign-off of {m['name']}", run_stamp.signoff_stamp(ROOT / "build" / m["name"]))
                               for m in ms], what="each member's sign-off, from its run's record")
    L.append("")
    n_pass = sum(m["status"] == "PASS" for m in ms)
    L.append(f"**{n_pass} of {len(ms)} members pass every row, schematic and post-layout.**")
    L.append("")
    L.append("## Worst margin of every limited row (schematic / post-layout; negative = FAIL)")
    L.append("")
    head = ["member", "status", "2Ib (µA)", "bias ratio", "lengths in/load/mirror/tail (µm)"] + \
           [f"{SHORT[r]} ({UNITS[r]})" for r in LIMITED]
    L.append("| " + " | ".join(head) + " |")
    L.append("|" + "---|" * len(head))
    for m in ms:
        v, ln = m["var"], m["var"].get("lengths_nm", {})
        lens = "/".join(f"{ln.get(k, 0) / 1000:g}" for k in ("input", "load", "out_mirror", "tail"))
        st = m["status"] if m["status"] == "PASS" else f"**{m['status']}**"
        L.append("| " + " | ".join([m["name"], st, fmt(v.get("tail_current_pa", float("nan")) / 1e6),
                                    str(v.get("bias_ratio", "?")), lens] +
                                   [cell(m["rep"], r) for r in LIMITED]) + " |")
    L.append("")
    L.append("## Figures a user picks a member by (schematic, tt 27 °C; P = VDD·Iq)")
    L.append("")
    L.append("| member | K | CL (pF) | Iq (µA) | GBW (kHz) | SR rise / fall (V/µs) | area (µm²) | FOM_S (MHz·pF/µW) "
             "| FOM_L rise / fall ((V/µs)·pF/µW) | boost sourcing / sinking (× 2Ib) | sign-off (s) |")
    L.append("|---|---|---|---|---|---|---|---|---|---|---|")
    for m in ms:
        tt, v = m["tt"], m["var"]
        L.append("| " + " | ".join([
            m["name"], fmt(v.get("mirror_ratio_k")), str(v.get("load_class_pf")), fmt(tt.get("iq")),
            fmt(tt.get("gbw")), f"{fmt(tt.get('sr_pos'))} / {fmt(tt.get('sr_neg'))}", fmt(m["area"], 4),
            fmt(m["fom_s"]), f"{fmt(m['fom_l_pos'])} / {fmt(m['fom_l_neg'])}",
            f"{fmt(tt.get('boost_src'))} / {fmt(tt.get('boost_snk'))}", str(m["seconds"] or "–")]) + " |")
    L.append("")
    L.append("Paper (for comparison only): FOM_S 1.41 MHz·pF/µW, FOM_L 60.16 (V/µs)·pF/µW, boost 390.")
    L.append("")
    bad = [m for m in ms if m["causes"] or m["status"] != "PASS"]
    if bad:
        L.append("## Members not passing, and why")
        L.append("")
        for m in bad:
            rep = m["rep"] or {}
            rows = rep.get("failed_rows", []) + [f"{r} (post-layout)" for r in rep.get("post_layout_failed_rows", [])]
            why = "; ".join(m["causes"] + ([f"failed rows: {', '.join(rows)}"] if rows else []) +
                            [str(c) for c in rep.get("causes", [])][:5])
            L.append(f"* **{m['name']}** ({m['status']}): {why or 'see build/' + m['name'] + '/report.json'}")
        L.append("")
    L.append("## Plots")
    L.append("")
    L.append(" ".join(f"![{k}](family/{p})" for k, p in images.items()))
    L.append("")
    if choices:
        L.append("## Hand analysis: what `sizing/family.py` chose (tt 27 °C predictions)")
        L.append("")
        L.append("| member | 2Ib (µA) | bias ratio | Iq tt / worst corner / ff MC mean+3σ (µA) | GBW (kHz) | A0 (dB) "
                 "| PM (°) | offset sys+3σ (mV) | why not one step shorter |")
        L.append("|---|---|---|---|---|---|---|---|---|")
        for c in choices:
            p = c["pred"]
            L.append("| " + " | ".join([
                f"k{c['k']}_cl{c['cl']}", fmt(c["tail_pa"] / 1e6), str(c["bias_ratio"]),
                f"{p['iq_ua']:.3f} / {p['iq_corner_ua']:.3f} / {p['iq_mc_ua']:.3f}", fmt(p["gbw_khz"]),
                fmt(p["dc_gain_db"]), fmt(p["pm_hand_deg"]), fmt(p["offset_hand_mv"]),
                "; ".join(f"{g}: {w}" for g, w in c["log"].items())]) + " |")
        L.append("")
    notes = ROOT / "docs" / "family_notes.md"
    if notes.exists():
        L.append(notes.read_text().rstrip())
        L.append("")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--members", required=True, help="space-separated member names")
    ap.add_argument("--out", required=True)
    ap.add_argument("--choices", default=str(ROOT / "build" / "family" / "choices.json"))
    a = ap.parse_args(argv)
    names = a.members.split()
    if not names:
        ap.error("--members is empty")
    ms = [member(n) for n in names]
    try:
        choices = load_json(a.choices)
    except (OSError, ValueError):
        choices = None
    out = Path(a.out)
    imgdir = out.parent / "family"
    imgdir.mkdir(parents=True, exist_ok=True)
    images = plots(ms, imgdir, "family")
    text = page(ms, choices, images, out)
    fd, tmp = tempfile.mkstemp(dir=out.parent, prefix="." + out.name + ".", suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.chmod(tmp, 0o644)
    os.replace(tmp, out)
    n_pass = sum(m["status"] == "PASS" for m in ms)
    for m in ms:
        print(f"family: {m['name']:9s} {m['status']}" + (f" ({'; '.join(m['causes'])})" if m["causes"] else ""))
    print(f"family: {n_pass}/{len(ms)} members pass; wrote {out}")
    return 0 if n_pass == len(ms) else 1


if __name__ == "__main__":
    sys.exit(main())
