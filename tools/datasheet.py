#!/usr/bin/env python3
"""One-page datasheet of a variant: docs/datasheets/<variant>.md and small PNG plots beside it.

Everything printed is read from files the flow measured: build/<v>/report.json (spec check, schematic and
post-layout), build/<v>/results.json (corner and Monte Carlo figures, bench data folders for the plots),
build/<v>/class_a/ (the class-A reference), build/<v>/layout.json (area, DRC/LVS/PEX status). A row that
fails is printed FAIL; a figure that was not measured is printed as such, never filled in. The header's Run
line stamps the sign-off that wrote the report (command, commit, date, wall time, cores) from that run's
record (build/<v>/signoff_run.json, tools/run_stamp.py), each field it lacks said "not recorded"; the
sign-off's own copy of the page is written before its last step records the run, so it says not recorded,
and `make datasheet` after the sign-off stamps it.

  datasheet.py --variant default [--out docs/datasheets]
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import pdf_overlap  # noqa: E402  (the rendered page read back: no overlapping text)
import run_stamp  # noqa: E402  (the stamp of the run that made the figures)
import run_benches as rb  # noqa: E402  (bench data readers: one implementation for checker and datasheet)
import spec_check  # noqa: E402  (row labels and limits: the gate's own computation, via its report)
import variant_files  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PIN_TABLE = [
    ("inp", "in", "non-inverting input", "common mode 0.4 V to min(0.8 V, VDD − 0.4 V): 0.4 - 0.8 V at 1.2 and 1.32 V, 0.4 - 0.68 V at 1.08 V"),
    ("inn", "in", "inverting input", ""),
    ("out", "out", "output", "drives the load class capacitance"),
    ("ibias", "in", "bias current input, sinks 2Ib/bias_ratio into the diode MB", "from a current source at VDD"),
    ("vdd", "supply", "positive supply", "1.2 V nominal, 1.08 - 1.32 V held"),
    ("vss", "supply", "ground, substrate", "0 V"),
]



def small_png(path, colors):
    """Re-save a matplotlib PNG with an adaptive palette: the committed pages carry a few kB per plot
    instead of ~12 kB (line plots use a handful of colours; 48 keep the anti-aliasing)."""
    from PIL import Image
    with Image.open(path) as im:
        q = im.convert("RGB").convert("P", palette=Image.ADAPTIVE, colors=colors)
    q.save(path, optimize=True)

def load_json(p):
    p = Path(p)
    return json.loads(p.read_text()) if p.exists() else None


def openvaf_version(path, said):
    """OpenVAF-reloaded prints 'unknown' for its version: the release it embeds (the string 'OpenVAF x.y.z' in
    the binary) and the start of the binary's sha256 name it instead."""
    import hashlib
    data = Path(os.path.realpath(path)).read_bytes()
    m = re.search(rb"OpenVAF (\d+\.\d+\.\d+)", data)
    return (f"{said.replace(' unknown', '')} (no release printed; embeds OpenVAF {m.group(1).decode()}" if m
            else f"{said} (no release printed") + f"; binary sha256 {hashlib.sha256(data).hexdigest()[:12]})"


def tool_versions():
    cmds = {"ngspice": ["ngspice", "-v"], "klayout": ["klayout", "-v"], "magic": ["magic", "--version"],
            "netgen": ["netgen", "-batch", "quit"], "openvaf": ["openvaf", "--version"],
            "xschem": ["xschem", "-v"], "rustc": ["rustc", "--version"]}
    out = {}
    for k, c in cmds.items():
        if shutil.which(c[0]) is None:
            out[k] = "not found"
            continue
        try:
            r = subprocess.run(c, capture_output=True, text=True, stdin=subprocess.DEVNULL)
            text = (r.stdout + r.stderr).strip().splitlines()
            line = next((l for l in text if any(ch.isdigit() for ch in l)), text[0] if text else "?")
            line = line.strip("* ").strip()
            # the build stamp of a reproducible build ("compiled on ... 1970") is no version: dropped
            line = re.sub(r"\s*compiled on .*$", "", line)
            if k == "openvaf" and "unknown" in line:
                line = openvaf_version(shutil.which(c[0]), line)
            out[k] = line[:110]
        except Exception as e:  # a tool that fails is reported, not hidden
            out[k] = f"error: {type(e).__name__}"
    return out


def fmt(v, nd=3):
    if v is None:
        return "n/m"
    if isinstance(v, str):
        return v
    a = abs(v)
    if 1e3 <= a < 1e5:
        return f"{v:.0f}"
    if a != 0 and (a >= 1e5 or a < 1e-2):
        return f"{v:.2e}"
    return f"{v:.{nd}g}"


def summarise(entries, row):
    """min/typ/max over the corner entries of one row, worst margin, and PASS/FAIL."""
    es = [e for e in entries if e["row"] == row]
    if not es:
        return None
    vals = [e["measured"] for e in es if isinstance(e.get("measured"), (int, float))]
    typ = next((e["measured"] for e in es if e["condition"] == "tt_27"), None)
    margins = [e["margin"] for e in es if isinstance(e.get("margin"), (int, float))]
    status = "FAIL" if any(e["status"] == "FAIL" for e in es) else (
        "PASS" if all(e["status"] == "PASS" for e in es) else es[0]["status"])
    worst = min(margins) if margins else None
    worst_cond = None
    if margins:
        worst_cond = min((e for e in es if isinstance(e.get("margin"), (int, float))), key=lambda e: e["margin"])["condition"]
    lim = es[0].get("limit")
    if len(es) == 1:
        typ = es[0].get("measured")
    num = [e for e in es if isinstance(e.get("measured"), (int, float))]
    lo = min(num, key=lambda e: e["measured"]) if num else None
    hi = max(num, key=lambda e: e["measured"]) if num else None
    return {"min": lo["measured"] if lo else None, "typ": typ, "max": hi["measured"] if hi else None,
            "min_at": lo["condition"] if lo else None, "max_at": hi["condition"] if hi else None,
            "status": status, "margin": worst, "worst": worst_cond, "limit": lim, "n": len(es),
            "note": es[0].get("note", "")}


# the NL-CM OTA paper measured its chips with 160 pF (its Section IV); its figures stand beside ours only at that
# load, and are marked so elsewhere
PAPER_CL_PF = 160


def at_cell(v, cond, n):
    """A min or max with the condition it was measured at ('1.83 (at ss_m40)'); a row held at one point
    (the layout) gives the number alone."""
    if v is None or not cond or n <= 1:
        return fmt(v)
    return f"{fmt(v)} (at {cond})"


def paper_cell(paper, cl_pf, two_stage):
    """The paper's figure, marked with its load where this variant's differs."""
    if two_stage or not paper or paper == "-" or cl_pf == PAPER_CL_PF:
        return paper
    return f"{paper} (at {PAPER_CL_PF} pF)"


def legend_text(spec, rows_gate, cl_pf, two_stage):
    """The abbreviations of the table, each explained once, and the limit at each temperature for a row whose
    limit depends on it (the GBW row: its limit scales as 300.15 K / T)."""
    import spec_check
    parts = ["Columns: brief = the users' request's figure; limit = the specification's limit in force (the gate's, "
             "for this load class); min, typ (tt 27 C) and max over the grid, each with the condition it was "
             "measured at (<corner>_<temperature, m for minus>[_vdd<supply>][_cm<common mode>], or the Monte Carlo "
             "set); worst margin = the least distance to the limit and where; held at = how many conditions or "
             "Monte Carlo sets the row was measured at. n/m = not measured (a Monte Carlo row has no typical "
             "value; a post-layout column not run); REPORT = reported, no limit; MC = Monte Carlo; CM = input "
             "common mode; PEX = the Magic-extracted netlist."]
    for r in spec:
        if r.get("kind") not in ("min", "max") or r.get("limit") is None or r.get("where") != "corners":
            continue
        lims = {t: spec_check.scaled_limit(r, t, cl_pf) for t in (-40.0, 27.0, 85.0)}
        if len({round(x, 9) for x in lims.values()}) > 1:
            parts.append(f"{rows_gate.get(r['id'], {}).get('label', r['id'])}: the limit at each temperature, "
                         + ", ".join(f"{x:.4g} at {t:g} C" for t, x in lims.items()) + ".")
    if not two_stage and cl_pf != PAPER_CL_PF:
        parts.append(f"paper = the NL-CM OTA paper's measured figure, for its 160 pF load (marked; this variant's "
                     f"load class is {cl_pf} pF).")
    elif not two_stage:
        parts.append("paper = the NL-CM OTA paper's measured figure, at the same 160 pF load.")
    return " ".join(parts)


def grid_text(rep):
    """The condition grid of the report's plan, in words."""
    pl = rep.get("plan", {})
    conds = pl.get("conditions", {})
    kinds = {}
    for n, c in conds.items():
        kinds.setdefault(c["kind"], []).append(c)
    pvt = ", ".join(sorted({f"{c['corner']} {c['temp']} C" for c in kinds.get("pvt", [])}))
    sup = sorted({c["vdd"] for c in kinds.get("supply", [])})
    cm = sorted({c["vcm"] for c in kinds.get("cm", [])})
    mc = ", ".join(f"{k} ({m['n']}, {'/'.join(str(x) for x in m.get('seeds', []))})" for k, m in pl.get("mc", {}).items())
    benches = lambda kind: ", ".join(sorted({b for c in kinds.get(kind, []) for b in c.get("benches", [])}))
    return (f"Held over {len(conds)} conditions: {pvt} ({benches('pvt')}); supply {' and '.join(f'{v:g}' for v in sup)} V "
            f"at tt/ss/ff × −40/27/85 C ({benches('supply')}; the 0.4 V step centred on VDD/2); both ends of the input "
            f"common-mode range ({', '.join(f'{v:g}' for v in cm)} V) at tt/ss/ff × −40/27/85 C and all three supplies "
            f"({benches('cm')}); each row's column 'held at' counts the conditions it was measured at. "
            f"Monte Carlo sets (runs, seeds): {mc}; schematic and Magic-extracted netlist.")


def step_points(b):
    """', ...' naming the sign-off's step bench integration (its deck's option and tran lines at tt 27 C), or ''.
    The error-controlled bench of issue 30 (gear, reltol 1e-6, trtol 1) says so; an older fixed-grid bench
    gives only its time points."""
    deck = b / "runs_schematic_full" / "step_tt_27" / "bench.cir"
    text = deck.read_text() if deck.exists() else ""
    m = re.search(r"^tran\s+(\S+)\s+(\S+)", text, re.M)
    if not m:
        return ""
    n = round(float(m.group(2)) / float(m.group(1)))
    o = re.search(r"^option\s+method=(\S+)\s+reltol=(\S+)\s+trtol=(\S+)", text, re.M)
    if o:
        return (f", integrated under truncation-error control ({o.group(1)}, reltol {o.group(2)}, trtol "
                f"{o.group(3)}; at most {n:d} time points apart: the converged step of issue 30)")
    return f", over {n:d} time points"


def held_at(rep, row):
    """Where a row was measured, from the report's own entries: the number of grid conditions (and Monte Carlo
    sets), e.g. '83' or '29 (no CM ends)'."""
    es = [e for e in rep["entries"] if e["row"] == row["id"]]
    if row["where"] == "mc":
        return f"{len(es)} MC sets"
    if row["where"] == "layout":
        return "layout"
    kinds = {n: c["kind"] for n, c in rep.get("plan", {}).get("conditions", {}).items()}
    have = {kinds.get(e["condition"]) for e in es}
    missing = [k for k in ("pvt", "supply", "cm") if k not in have]
    words = {"pvt": "no process x temperature", "supply": "no supply ends", "cm": "no CM ends"}
    return f"{len(es)}" + (f" ({', '.join(words[k] for k in missing)})" if missing else "")


def worst_by_kind(entries, row, kind, rep):
    """(worst margin, condition) of one row over one part of the grid, or None."""
    kinds = {n: c["kind"] for n, c in rep.get("plan", {}).get("conditions", {}).items()}
    es = [e for e in entries if e["row"] == row and
          (kinds.get(e["condition"]) == kind or (kind == "mc" and e["condition"].startswith("mc ")))]
    es = [e for e in es if e.get("limit") is not None]
    if not es:
        return None
    ms = [e for e in es if isinstance(e.get("margin"), (int, float))]
    if len(ms) < len(es):
        return (float("nan"), "not measured")
    w = min(ms, key=lambda e: e["margin"])
    return (w["margin"], w["condition"].replace("mc ", ""))


def grid_part_lines(spec, entries, post, rep):
    """The table of the worst margin of each limited row per part of the grid (process x temperature, supply
    ends, input common-mode ends, Monte Carlo), schematic / post-layout. A part whose worst margin is below 0
    in either column is marked FAIL (bold), naming the column; a part with an entry that has no margin says
    not measured. The other parts of that row stay unmarked."""
    L = ["Worst margin of each limited row per part of the grid (schematic / post-layout; `-`: not held there; "
         "FAIL: a condition of that part past the limit):", "",
         "| row | process × temperature | supply ±10 % | input CM 0.4 / 0.8 V | Monte Carlo |", "|---|---|---|---|---|"]
    for r in spec:
        if r["kind"] == "report" or r["where"] == "layout":
            continue
        cells = []
        for kind in ("pvt", "supply", "cm", "mc"):
            s1 = worst_by_kind(entries, r["id"], kind, rep)
            s2 = worst_by_kind(post, r["id"], kind, rep) if post else None
            if s1 is None:
                cells.append("-")
                continue
            txt = f"{fmt(s1[0])} ({s1[1]}) / " + ("n/m" if s2 is None else fmt(s2[0]) + (f" ({s2[1]})" if s2[0] < 0 else ""))
            bad = [col for col, s in (("schematic", s1), ("post-layout", s2)) if s is not None and s[0] < 0]
            unknown = [col for col, s in (("schematic", s1), ("post-layout", s2))
                       if s is not None and not math.isfinite(s[0])]
            if bad:
                txt = f"**{txt} FAIL** ({', '.join(bad)})"
            elif unknown:
                txt += f" (not measured: {', '.join(unknown)})"
            cells.append(txt)
        L.append(f"| {r['id']} | " + " | ".join(cells) + " |")
    L.append("")
    return L


def boost_sweep(conds):
    """The Iout-Vid sweep over the conditions that ran it (those with the peak-in-sweep flags): the largest
    |Vid| the sweep reached over them (None when no condition recorded it), how many conditions ran it, how
    many recorded their range, and at how many the sourcing / sinking peak lies at the end of the sweep."""
    n_iout = [c for c in conds if "iout_src_peak_in_sweep" in c]
    vids = [c["vid_max_v"] for c in n_iout
            if isinstance(c.get("vid_max_v"), (int, float)) and math.isfinite(c["vid_max_v"])]
    return {"vmax": max(vids) if vids else None, "n": len(n_iout), "n_range": len(vids),
            "cut_src": sum(not c["iout_src_peak_in_sweep"] for c in n_iout),
            "cut_snk": sum(not c["iout_snk_peak_in_sweep"] for c in n_iout)}


def boost_text(conds, tt, two_stage):
    """The datasheet's sentence on the boost: the sweep's largest |Vid| (boost_sweep) and where the peak lies."""
    s = boost_sweep(conds)
    n = s["n"]
    rng = "not recorded" if s["vmax"] is None else f"±{s['vmax'] * 1e3:.0f} mV"
    if s["vmax"] is not None and s["n_range"] < n:
        rng += f" (recorded at {s['n_range']} of {n} conditions)"
    return (f"Boost: the peak output current over the sweep Vid = {rng}, divided by 2Ib "
            + ("(the bench's nominal tail current, 1 µA: no branch of the two-stage carries it)" if two_stage else "(the tail current)")
            + f" and by the output stage's own quiescent current (the output PMOS at the operating point, "
            f"{fmt(tt.get('iq_out_stage_ua'))} µA at tt 27 C). The peak lies inside the sweep at "
            f"{n - s['cut_src']} / {n} conditions sourcing and {n - s['cut_snk']} / {n} sinking"
            + (f"; elsewhere the curve still rises at the sweep's end ({rng}) and the figure is its value there (cut)."
               if s["cut_src"] or s["cut_snk"] else "."))


def fom_l_of(c, cl_pf, vdd):
    """FOM_L = mean slew of both edges x CL / (VDD Iq) of one condition, (V/us) pF/uW."""
    try:
        return (c["sr_pos"] + c["sr_neg"]) / 2 * cl_pf / (c["iq"] * vdd)
    except (KeyError, TypeError, ZeroDivisionError):
        return float("nan")


def drive_targets(targets, res, post_res, entries, post_entries, cl_pf, vdd, topology):
    """The class-AB drive targets of spec.toml [[target]] (docs/milestone3.md) against the schematic and
    post-layout results: a table with the measured value at tt 27 C, or the worst over the grid, and
    MET / MISSED (NaN or missing data is MISSED)."""
    if topology != "class_ab" or not targets:
        return [], [], []
    out = ["Class-AB drive targets (docs/milestone3.md; not rows of the fixed table):", "",
           "| target | limit | schematic | post-layout | at | status |", "|---|---|---|---|---|---|"]
    missed, rows = [], []

    def value(rr, ents, t):
        if rr is None:
            return None, "-"
        conds = rr.get("conditions", {})
        judged = [(e["measured"], e["condition"]) for e in ents or [] if e.get("row") == t["id"]
                  and isinstance(e.get("measured"), (int, float))]
        if t["at"] == "corners" and judged:
            # a row the gate computes (the slew ratio needs the class-A reference): its entries
            return (min if t["kind"] == "min" else max)(judged)
        if t["at"] == "tt_27":
            c = conds.get("tt_27", {})
            v = fom_l_of(c, cl_pf, vdd) if t["id"] == "fom_l" else c.get(t["id"])
            return v, "tt_27"
        pick = min if t["kind"] == "min" else max
        vals = [(c.get(t["id"]), k) for k, c in conds.items() if isinstance(c.get(t["id"]), (int, float))]
        if not vals:
            return None, "-"
        return pick(vals)

    for t in targets:
        cells, ok = [], True
        at = "-"
        for rr, ents in ((res, entries), (post_res, post_entries)):
            v, where = value(rr, ents, t)
            good = isinstance(v, (int, float)) and math.isfinite(v) and (v >= t["limit"] if t["kind"] == "min" else v <= t["limit"])
            ok = ok and good
            cells.append(f"{fmt(v)} ({where})" if v is not None else "n/m")
            at = where if at == "-" else at
        rel = "≥" if t["kind"] == "min" else "≤"
        row = [t["name"], f"{rel} {fmt(t['limit'])}", cells[0], cells[1], t["at"], "MET" if ok else "MISSED"]
        out.append("| " + " | ".join(row) + " |")
        rows.append(row)
        if not ok:
            missed.append(t["id"])
    out.append("")
    return out, missed, rows


def plot_bode(b, out, label_a=None):
    fig, ax = plt.subplots(2, 1, figsize=(4.2, 3.2), sharex=True)
    for d, lab in ((b / "runs_schematic_full" / "ac_loop_tt_27", "class AB"),):
        a = rb.read_wrdata(d / "loop_v.dat")
        i = rb.read_wrdata(d / "loop_i.dat")
        f = a[:, 0]
        t = rb.tian_loop_gain(rb.complex_cols(a, 0), rb.complex_cols(a, 1), rb.complex_cols(i, 0))
        ax[0].semilogx(f, 20 * np.log10(np.abs(t)), label=f"loop gain ({lab})")
        ax[1].semilogx(f, rb.unwrapped_phase_deg(t))
    ax[0].axhline(0, color="k", lw=0.5)
    ax[0].set_ylabel("|T| [dB]")
    ax[1].set_ylabel("phase [deg]")
    ax[1].set_xlabel("f [Hz]")
    ax[0].legend(fontsize=7)
    for a_ in ax:
        a_.grid(alpha=0.3)
        a_.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def plot_ab_vs_a(b, out, bench, datafile, cols, scale, xlabel, ylabel):
    """Class AB and its class-A reference at tt 27 C on one small plot (step and Iout-Vid)."""
    fig, ax = plt.subplots(figsize=(4.2, 2.4))
    for d, lab in ((b / "runs_schematic_full" / f"{bench}_tt_27", "class AB"),
                   (b / "class_a" / "runs_schematic_full" / f"{bench}_tt_27", "class A")):
        if datafile is None:  # the Iout-Vid table: its two outward sweeps merged
            if not (d / "iout_p.dat").exists():
                continue
            s = rb.iout_sweep(d)
        elif (d / datafile).exists():
            s = rb.read_wrdata(d / datafile)
        else:
            continue
        ax.plot(s[:, cols[0]] * scale[0], s[:, cols[1]] * scale[1], label=lab)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    ax.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def plot_step(b, out, res):
    """The 0.4 V follower step at tt 27 C, zoomed on each edge: from 2 us before the edge to three times the
    class-AB output's 1 % settling time after it (the whole 0.5 ms period shows each edge as a vertical
    line); the class-A reference's slower edge in the same window for comparison."""
    c = res["conditions"].get("tt_27", {})
    settle = max(x for x in (c.get("settle_pos"), c.get("settle_neg"), 1.0) if isinstance(x, (int, float)))
    s = rb.read_wrdata(b / "runs_schematic_full" / "step_tt_27" / "step.dat")
    ca = b / "class_a" / "runs_schematic_full" / "step_tt_27" / "step.dat"
    sa = rb.read_wrdata(ca) if ca.exists() else None
    t, vin = s[:, 0], s[:, 3] if s.shape[1] > 3 else s[:, 1]
    # the edges: where the input crosses its mid level
    mid = (vin.max() + vin.min()) / 2
    cross = [i for i in range(1, len(vin)) if (vin[i - 1] - mid) * (vin[i] - mid) < 0]
    fig, axs = plt.subplots(1, 2, figsize=(4.2, 2.4), sharey=True)
    for ax, k, name in zip(axs, range(2), ("rising edge", "falling edge")):
        if k >= len(cross):
            continue
        t0 = t[cross[k]]
        lo, hi = t0 - 2e-6, t0 + 3 * settle * 1e-6
        w = (t >= lo) & (t <= hi)
        ax.plot((t[w] - t0) * 1e6, s[w, 1], label="class AB")
        ax.plot((t[w] - t0) * 1e6, vin[w], lw=0.6, color="0.5", label="input")
        if sa is not None:
            wa = (sa[:, 0] >= lo) & (sa[:, 0] <= hi)
            ax.plot((sa[wa, 0] - t0) * 1e6, sa[wa, 1], label="class A")
        ax.set_title(name, fontsize=7)
        ax.set_xlabel("t - t(edge) [us]", fontsize=7)
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=6)
    axs[0].set_ylabel("v(out) [V]", fontsize=7)
    axs[0].legend(fontsize=5)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def plot_iout(b, out):
    plot_ab_vs_a(b, out, "iout", None, (0, 1), (1e3, 1e6), "Vid [mV]", "Iout [uA]")


def plot_offset(mc, out):
    """Offset histogram of every mismatch set (one colour per corner section)."""
    fig, ax = plt.subplots(figsize=(4.2, 2.4))
    n = 0
    for name, s in mc.items():
        if not s.get("judged", True):
            continue
        v = [r["offset_mv"] for r in s["runs"]]
        n = len(v)
        ax.hist(v, bins=15, histtype="step", label=name.replace("_mismatch", ""))
    ax.legend(fontsize=6)
    ax.set_xlabel("input offset [mV]")
    ax.set_ylabel("runs")
    ax.set_title(f"Monte Carlo, {n} runs per corner mismatch section", fontsize=8)
    ax.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


TABLE_HEAD = ["row", "unit", "brief", "limit", "min", "typ", "max", "worst margin (at)", "schem.",
              "post typ", "post", "paper", "held at"]


TARGET_HEAD = ["drive target", "limit", "schematic", "post-layout", "at", "status"]
ROW_H = 0.0118  # figure fraction per table row (about 10 pt of an A4 page)


def _table(fig, top, rows, head, fontsize, fail_cols=(), fail_word="FAIL"):
    """A table whose top edge is at figure height `top`, one ROW_H per row; returns it and its bottom."""
    h = ROW_H * (len(rows) + 1)
    ax = fig.add_axes([0.02, top - h, 0.96, h])
    ax.axis("off")
    t = ax.table(cellText=rows, colLabels=head, loc="upper center", cellLoc="left", bbox=[0, 0, 1, 1])
    t.auto_set_font_size(False)
    t.set_fontsize(fontsize)
    t.auto_set_column_width(list(range(len(head))))
    for (i, j), cell in t.get_celld().items():
        if i > 0 and j in fail_cols and cell.get_text().get_text() in (fail_word, "FAIL", "MISSED"):
            cell.set_facecolor("#f4b6b6")
    return t, top - h


def a4_page(path, title, conditions, table, images, notes, targets=()):
    """The datasheet on one A4 page (PDF): title, conditions, the table, the drive targets, the notes, the
    plots, each placed below the measured bottom of the one above. Raises if anything leaves the page or if
    the written PDF, read back with pdftotext, has two words printed over each other."""
    import textwrap
    from matplotlib.backends.backend_pdf import PdfPages
    fig = plt.figure(figsize=(8.27, 11.69))
    renderer = fig.canvas.get_renderer()
    page_h = fig.bbox.height

    def bottom_of(artist):
        return artist.get_window_extent(renderer).y0 / page_h

    fig.text(0.04, 0.975, title, fontsize=11, weight="bold", va="top")
    cond = fig.text(0.04, 0.955, "\n".join(textwrap.wrap(conditions, 170)), fontsize=5.3, va="top")
    t, y = _table(fig, bottom_of(cond) - 0.008, table, TABLE_HEAD, 4.6, fail_cols=(8, 10))
    if targets:
        _, y = _table(fig, y - 0.008, [list(r) for r in targets], TARGET_HEAD, 4.6, fail_cols=(5,))
    note_txt = "\n".join(textwrap.fill(n, 200) for n in notes if n.strip())
    nt = fig.text(0.04, y - 0.006, note_txt, fontsize=5.0, va="top")
    y = bottom_of(nt) - 0.01
    # the plots fill what is left: two rows of three, the floorplan over the last two columns of row 2
    rows_h = y / 2
    for k, img in enumerate(images[:5]):
        col, row = k % 3, k // 3
        box = [0.03 + col * 0.32, y - (row + 1) * rows_h, 0.30, rows_h * 0.98]
        if "layout" in Path(img).name:
            box = [0.03 + col * 0.32, 0.0, 0.96 - col * 0.32, rows_h * 0.98]
        a = fig.add_axes(box)
        a.imshow(plt.imread(str(img)))
        a.axis("off")
    fig.canvas.draw()
    page_box = fig.bbox
    for artist in [t] + list(fig.texts):
        bb = artist.get_window_extent(renderer)
        if bb.x0 < page_box.x0 - 1 or bb.x1 > page_box.x1 + 1 or bb.y0 < page_box.y0 - 1 or bb.y1 > page_box.y1 + 1:
            plt.close(fig)
            raise SystemExit(f"datasheet: {path.name} does not fit one A4 page ({type(artist).__name__} overflows)")
    tmp = path.with_name(path.name + ".tmp")
    with PdfPages(tmp) as pdf:
        pdf.savefig(fig)
    if shutil.which("pdftotext"):
        hits = pdf_overlap.overlaps(pdf_overlap.words(tmp))
        if hits:
            plt.close(fig)
            a_, b_ = hits[0]
            raise SystemExit(f"datasheet: {path.name}: {len(hits)} overlapping words on the page "
                             f"(first: {a_[5]!r} over {b_[5]!r})")
    os.replace(tmp, path)
    if os.environ.get("DATASHEET_PREVIEW"):  # a PNG of the page, for looking at it without a PDF viewer
        fig.savefig(path.with_suffix(".preview.png"), dpi=int(os.environ["DATASHEET_PREVIEW"]))
    plt.close(fig)


def signoff_parts(b, rep, layout, two_stage):
    """The sign-off's verdict, part by part (issue 31: a sign-off that failed its cross-check wrote a page that
    said PASS): [(part, "PASS" | "FAIL" | "not run", why)]. The table is the gate's report; the layout its
    DRC, both LVS and the own rules GR.1 and MC.1; the cross-check (class-AB variants: part of their sign-off)
    the second measurement of these very results (build/<v>/crosscheck.json, its results_sha256 the results
    file's). Start-up is not a part of the sign-off yet (issue 34)."""
    import hashlib
    out = [("table", rep.get("status", "?"),
            ", ".join(sorted(set(rep.get("failed_rows", [])) | set(rep.get("post_layout_failed_rows", []))))
            or "; ".join((rep.get("causes") or [])[:2]))]
    bad = []
    if layout.get("drc_errors") != 0:
        bad.append(f"DRC {layout.get('drc_errors', 'not run')}")
    for k, what in (("lvs_klayout_match", "KLayout LVS"), ("lvs_netgen_match", "Netgen LVS"),
                    ("guard_ring_pass", "GR.1"), ("matching_pass", "MC.1")):
        if layout.get(k) is not True:
            bad.append(f"{what} {'not run' if k not in layout else 'fails'}")
    out.append(("layout", "FAIL" if bad else "PASS", "; ".join(bad)))
    if not two_stage:
        xc = load_json(b / "crosscheck.json")
        res_sha = hashlib.sha256((b / "results.json").read_bytes()).hexdigest() if (b / "results.json").exists() else None
        if xc is None:
            out.append(("cross-check", "not run", "build/<v>/crosscheck.json missing"))
        elif (xc.get("meta") or {}).get("results_sha256") != res_sha:
            out.append(("cross-check", "not run", "its results are not these (results.json changed since)"))
        else:
            out.append(("cross-check", xc.get("status", "?"), ", ".join((xc.get("failed") or [])[:4])))
    return out


def status_text(parts, missed, tgt_rows):
    """The page's status: PASS only when every part of the sign-off passed, else FAIL naming the parts that
    did not (no '. ' inside: the page's first sentence ends after it)."""
    failed = [f"{p} {st}" + (f" ({why})" if why else "") for p, st, why in parts if st != "PASS"]
    return (f"**{'FAIL' if failed else 'PASS'}** (the sign-off's verdict: {', '.join(p for p, *_ in parts)}"
            + (f"; failing: {'; '.join(failed)}" if failed else "") + ")"
            + (f"; drive targets missed: {', '.join(missed)}" if missed else ("; drive targets met" if tgt_rows else ""))
            ).replace(". ", ", ")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--variant", required=True)
    ap.add_argument("--variant-file")
    ap.add_argument("--out", default=str(ROOT / "docs" / "datasheets"))
    a = ap.parse_args(argv)
    v = a.variant
    b = ROOT / "build" / v
    rep = load_json(b / "report.json")
    res = load_json(b / "results.json")
    if rep is None or res is None:
        sys.exit(f"datasheet: build/{v}/report.json or results.json missing: run `make signoff VARIANT={v}` first")
    # The page prints the verdict of the report: it must be the full form's, and newer than every
    # measurement it judges (a report left from an earlier run is refused, not printed).
    if rep.get("mode") != "full":
        sys.exit(f"datasheet: build/{v}/report.json is of the {rep.get('mode')!r} form; the datasheet needs the full sign-off")
    judged = [b / "results.json", b / "class_a" / "results.json", b / "layout.json"]
    if rep.get("post_layout"):
        judged.append(Path(rep["post_layout"]))
    t_rep = (b / "report.json").stat().st_mtime
    stale = [str(p) for p in judged if p.exists() and p.stat().st_mtime > t_rep]
    if stale:
        sys.exit(f"datasheet: build/{v}/report.json is older than {', '.join(stale)}: run the sign-off again")
    vf = Path(a.variant_file) if a.variant_file else variant_files.find(v)
    var = tomllib.loads(vf.read_text()) if vf else {}
    two_stage = var.get("topology") == "two_stage"
    with open(ROOT / "spec" / ("two_stage.toml" if two_stage else "spec.toml"), "rb") as f:
        spec_all = tomllib.load(f)
    spec, spec_targets = spec_all["row"], spec_all.get("target", [])
    layout = load_json(b / "layout.json") or {}
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    plots = {}
    for name, fn in (("bode", lambda p: plot_bode(b, p)), ("step", lambda p: plot_step(b, p, res)),
                     ("iout", lambda p: plot_iout(b, p)), ("offset", lambda p: plot_offset(res["mc"], p))):
        p = out / f"{v}_{name}.png"
        try:
            fn(p)
            small_png(p, colors=48)
            plots[name] = p.name
        except Exception as e:  # a missing bench folder is said on the page
            plots[name] = None
            print(f"datasheet: plot {name} not drawn: {e}", file=sys.stderr)
    lay_png = next(iter(sorted(b.glob("*.png"))), None)
    if lay_png:
        # the floorplan large enough to read, matched sets outlined and labelled by the layout
        # check (the 2000 px original stays in build/)
        from PIL import Image
        im = Image.open(lay_png)
        im.thumbnail((760, 760))
        im.convert("P", palette=Image.ADAPTIVE, colors=24).save(out / f"{v}_layout.png", optimize=True)
        plots["layout"] = f"{v}_layout.png"

    tt = res["conditions"].get("tt_27", {})
    cl_pf = var.get("load_class_pf", 160)
    vdd = var.get("supply_mv", 1200) / 1000
    p_uw = tt.get("iq", float("nan")) * vdd
    sr_avg = (tt.get("sr_pos", float("nan")) + tt.get("sr_neg", float("nan"))) / 2
    fom_l = sr_avg * cl_pf / p_uw
    fom_s = tt.get("gbw", float("nan")) / 1e3 * cl_pf / p_uw

    rows_gate = rep.get("rows")
    if not isinstance(rows_gate, dict) or any(r["id"] not in rows_gate for r in spec):
        sys.exit(f"datasheet: build/{v}/report.json has no row labels and limits (a report of an older gate): "
                 f"run the sign-off again")
    post_res = load_json(Path(rep["post_layout"])) if rep.get("post_layout") else None
    post = rep.get("post_layout_entries") or []
    tgt_lines, missed, tgt_rows = drive_targets(spec_targets, res, post_res, rep["entries"], post, cl_pf, vdd,
                                                var.get("topology"))
    status = status_text(signoff_parts(b, rep, layout, two_stage), missed, tgt_rows)

    L = []
    L.append(f"# ts_ota_{v}: two-stage class-AB OTA, IHP SG13G2"
             if two_stage else f"# nlcm_ota_{v}: single-stage class-AB NL-CM OTA, IHP SG13G2")
    L.append("")
    L.append(f"Generated by `make datasheet VARIANT={v}` from measured files; status: {status}. "
             + (f"Topology two_stage (adaptive-biased input, push-pull output, RC Miller: cap_cmim + rhigh), "
                f"Ibias = {var.get('tail_current_pa', 0) / var.get('bias_ratio', 1) / 1e3:g} nA, "
                if two_stage else
                f"Topology {var.get('topology', '?')}, K = {var.get('mirror_ratio_k', '?')}, "
                f"2Ib = {var.get('tail_current_pa', 0) / 1e6:g} uA, Ibias = 2Ib/{var.get('bias_ratio', '?')}, "
                f"VDS3 = {var.get('vds3_mv', '-')} mV, ")
             + f"CL = {cl_pf} pF, VDD = {vdd:g} V, 27 C typical. " + grid_text(rep))
    L.append("")
    # the run that wrote the report shown here, from its record (never the time of this page)
    L.append(run_stamp.stamp_line(run_stamp.signoff_stamp(b, "report.json")))
    L.append("")
    L.append("| pin | dir | function | conditions |")
    L.append("|---|---|---|---|")
    for p in PIN_TABLE:
        L.append("| " + " | ".join(p) + " |")
    L.append("")
    L.append("| row | unit | brief | limit | min | typ | max | worst margin (at) | schematic | post-layout typ | post-layout | paper | held at |")
    L.append("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    table, short = [], []  # one list of cells per row: the markdown table and the A4 page draw the same cells
    for r in spec:
        s_ = summarise(rep["entries"], r["id"])
        if s_ is None:
            continue
        ps = summarise(post, r["id"]) if post else None
        g = rows_gate[r["id"]]  # the label and the limit the gate computed for this variant
        table.append([g["label"].replace("|", "\\|"), r["unit"], fmt(r["brief"]) if r.get("brief") is not None else "-",
                      g["limit_text"], at_cell(s_["min"], s_["min_at"], s_["n"]), fmt(s_["typ"]),
                      at_cell(s_["max"], s_["max_at"], s_["n"]),
                      f"{fmt(s_['margin'])} ({s_['worst'] or '-'})" if s_["margin"] is not None else "-",
                      s_["status"], fmt(ps["typ"]) if ps else "n/m", ps["status"] if ps else "not run",
                      paper_cell(r.get("paper", ""), cl_pf, two_stage), held_at(rep, r)])
        short.append(g["short"])
    for row in table:
        L.append("| " + " | ".join(row) + " |")
    L.append("")
    L.append(legend_text(spec, rows_gate, cl_pf, two_stage))
    L.append("")
    L += grid_part_lines(spec, rep["entries"], post, rep)
    L.append("| Monte Carlo set | runs | offset mean | σ | \\|mean\\| + 3σ (95 % CI) | PM worst | Iq mean / σ / max |")
    L.append("|---|---|---|---|---|---|---|")
    for lab, rr in (("", res), ("post-layout ", post_res)):
        for name, s in ((rr or {}).get("mc") or {}).items():
            lo, hi = s["offset_3sigma_ci95"]
            L.append(f"| {lab}{name}{'' if s.get('judged', True) else ' (global, reported)'} | {s['n']} | "
                     f"{s['offset_mean_mv']:.2f} mV | {s['offset_sigma_mv']:.2f} mV | {s['offset_3sigma']:.2f} "
                     f"({lo:.2f}–{hi:.2f}) mV | {fmt(s['pm_worst'])}° | {s['iq_mc']['mean']:.3f} / "
                     f"{s['iq_mc']['sigma']:.3f} / {s['iq_max']:.3f} µA |")
    L.append("")
    L.append(boost_text(list(res["conditions"].values()), tt, two_stage))
    L.append("")
    L.append("Step: the unity-gain follower's 0.4 V input step centred on VDD/2" + step_points(b)
             + "; slew rate over 10-90 % of the output's "
             "own excursion; 1 % settling: from the input edge until v(out) stays within ±4 mV (1 % of the step) of its "
             "final value, the mean over the last 2 % of the half period (the cross-check's second deck, "
             "tools/crosscheck.py, holds the same band around the same reference); over- and undershoot in % of the "
             "excursion.")
    L.append("")
    L.append(f"Monte Carlo: mismatch in each corner's own mos_<c>_mismatch section at 27 C, fixed seeds; the CI is "
             f"the chi-square 95 % interval of σ from the run count. Class-AB drive at tt 27 C: sourcing "
             f"{fmt(tt.get('iout_src_max_ua'))} µA (boost {fmt(tt.get('boost_src'))}), sinking "
             f"{fmt(tt.get('iout_snk_max_ua'))} µA (boost {fmt(tt.get('boost_snk'))}); paper 390"
             + ("" if cl_pf == PAPER_CL_PF else f" (at {PAPER_CL_PF} pF)") + ". "
             f"FOM_L = SR·CL/P = {fom_l:.1f} (V/µs)·pF/µW, FOM_S = GBW·CL/P = {fom_s:.2f} MHz·pF/µW "
             f"(SR = mean of both edges, P = VDD·Iq = {p_uw:.2f} µW, tt 27 C; paper"
             + ("" if cl_pf == PAPER_CL_PF else f", at {PAPER_CL_PF} pF") + ": 60.16 and 1.41).")
    L.append("")
    L += tgt_lines
    area = layout.get("area_um2")
    drc = layout.get("drc_errors")
    L.append(f"Layout: area {fmt(area)} µm² (prBoundary); kit DRC violations: {fmt(drc) if drc is not None else 'not run'}; "
             f"KLayout LVS: {layout.get('lvs_klayout_match', 'not run')}; Netgen LVS on Magic extraction: "
             f"{layout.get('lvs_netgen_match', 'not run')}; post-layout check: {rep.get('post_layout_status', 'see column')}.")
    L.append("")
    imgs = [f"![{k}]({plots[k]})" for k in ("bode", "step", "iout", "offset") if plots.get(k)]
    L.append(" ".join(imgs))
    if plots.get("layout"):
        L.append("")
        L.append("Floorplan (matched sets outlined and labelled; MC.1 measures each set's centroids and neighbours):")
        L.append("")
        L.append(f"![layout]({plots['layout']})")
    L.append("")
    tv = tool_versions()
    L.append("Tools: " + "; ".join(f"{k} {tv[k]}" for k in sorted(tv)) + ".")
    text = "\n".join(L) + "\n"
    dst = out / f"{v}.md"
    tmp = dst.with_suffix(".md.tmp")
    tmp.write_text(text)
    os.replace(tmp, dst)
    print(f"datasheet: {dst}")
    page = out / f"{v}.pdf"
    notes = [l for l in L if l.startswith(("Run:", "Step:", "Boost:", "Monte Carlo:", "Layout:", "Tools:"))]
    # the A4 page keeps the numbers of min and max (their conditions are in the markdown page)
    pdf_table = [[short[i]] + [re.sub(r" \(at [^)]*\)$", "", c) if j in (4, 6) else c.replace("\\|", "|")
                               for j, c in enumerate(row[1:], 1)] for i, row in enumerate(table)]
    a4_page(page, L[0].lstrip("# "), L[2].replace("**", "").replace("`", ""), pdf_table,
            [out / plots[k] for k in ("bode", "step", "iout", "offset", "layout") if plots.get(k)], notes, tgt_rows)
    print(f"datasheet: {page} (one A4 page)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
