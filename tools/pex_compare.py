#!/usr/bin/env python3
"""Schematic vs post-layout: one table row per figure, the shift in %, and its cause.

  pex_compare.py --schematic build/v/results.json --post build/v/results_post.json \
      --caps build/v/pex_caps.json [--sizing build/v/sizing.toml] --out build/v/pex_compare.md

Both results files come from tools/run_benches.py (same benches, same conditions); the caps file
from flow/pex_wrap.py (extracted capacitance per schematic net, drain/source junction area).
The table is printed and written as markdown. Figures at tt 27 C, plus the largest shift of the
row over all conditions; MC rows from the Monte Carlo block. The cause column names the measured
node capacitances that move the figure: node A/B set the second pole (p2 = gm/C_A, hand C_A from
the sizing file), out adds to CL, e/tail are the output-mirror and tail poles.
"""
import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

NODES = ["a", "b", "c", "d", "e", "tail", "out"]

# (key, label, unit, cause template); {X} placeholders are filled from the caps
ROWS = [
    ("iq", "quiescent supply current", "uA", "DC: no capacitance acts; drawn AS/AD/PS/PD only change junction leakage"),
    ("dc_gain", "DC gain", "dB", "DC: extracted devices are the schematic's (checked); shift = split fingers / drawn junctions"),
    ("gbw", "GBW (loop)", "kHz", "Gm/(CL + C_out): C_out {out} fF is {out_pct} of CL"),
    ("pm", "phase margin", "deg", "p2 at node A/B: C_A +{a} fF, C_B +{b} fF on hand C_A {ca_hand} fF"),
    ("p2_khz", "second pole (loop, -135 deg)", "kHz", "p2 ~ gm3/C_A: predicted x{p2_pred} from C_A +{a} fF; C_e +{e} fF"),
    ("sr_pos", "slew rate rising", "V/us", "not C_out ({out} fF = {out_pct} of CL): SR is {sr_frac} of Iout,max/CL, "
     "so the edge is set by the boost at nodes A/B (+{a}/+{b} fF wiring, plus drawn junctions)"),
    ("sr_neg", "slew rate falling", "V/us", "as rising, through M6/M7/M8: C_e +{e} fF, C_b +{b} fF"),
    ("settle_pos", "1 % settling rising", "us", "slew part (see slew rows) + linear tail (GBW, p2)"),
    ("settle_neg", "1 % settling falling", "us", "slew part (see slew rows) + linear tail (GBW, p2)"),
    ("boost", "current boost CB", "x", "DC sweep: no capacitance acts"),
    ("psrr_p", "PSRR+ at DC", "dB", "DC: no capacitance acts"),
    ("psrr_n", "PSRR- at DC", "dB", "DC: no capacitance acts"),
    ("cmrr", "CMRR at DC", "dB", "DC: no capacitance acts; C_tail +{tail} fF acts at high f only"),
    ("noise_1k", "input noise at 1 kHz", "nV/rtHz", "no resistance extracted: device noise only"),
    ("noise_int", "integrated noise 1 Hz-100 kHz", "uVrms", "bandwidth set by GBW (see gbw row)"),
    ("thd", "THD 1 kHz", "dB", "loop gain at 1 kHz (GBW) and slewing"),
    ("offset_mv", "nominal offset", "mV", "DC: systematic offset, layout does not enter"),
]
MC_ROWS = [("offset_3sigma", "offset abs(mean)+3 sigma (MC)", "mV", "not run-by-run: the kit mismatch subckt draws differently once AS/AD are given; sigma of n runs has ~1/sqrt(2(n-1)) sampling error (16 % at n = 20, 9 % at 60)"),
           ("pm_worst", "PM worst MC run", "deg", "see pm row"),
           ("iq_max", "Iq highest MC run", "uA", "not run-by-run (as the offset)")]


def shift_pct(s, p):
    if s is None or p is None:
        return None
    if s == 0:
        return None
    return (p - s) / abs(s) * 100.0


def f(v, nd=4):
    if v is None:
        return "-"
    return f"{v:.{nd}g}"


def build_table(sch, post, caps, sizing=None):
    nodes = caps.get("nodes", {})
    cl_ff = sch.get("meta", {}).get("bias", {}).get("cl", 160e-12) * 1e15
    ctx = {n: f(nodes.get(n, {}).get("total_ff"), 3) for n in NODES}
    cout = nodes.get("out", {}).get("total_ff", 0.0)
    ctx["out_pct"] = f"{cout / cl_ff * 100:.2g} %"
    ca_hand = (sizing or {}).get("predicted", {}).get("c_a_ff")
    ctx["ca_hand"] = f(ca_hand, 3)
    ca = nodes.get("a", {}).get("total_ff", 0.0)
    ctx["p2_pred"] = f(ca_hand / (ca_hand + ca), 3) if ca_hand else "-"
    conds = [c for c in sch.get("conditions", {}) if c in post.get("conditions", {})]
    ref = "tt_27" if "tt_27" in conds else (conds[0] if conds else None)
    try:
        c0 = sch["conditions"][ref]
        ctx["sr_frac"] = f"{c0['sr_pos'] * 1e6 / (c0['iout_max_ua'] * 1e-6 / (cl_ff * 1e-15)) * 100:.2g} %"
    except (KeyError, TypeError, ZeroDivisionError):
        ctx["sr_frac"] = "-"
    lines = []
    hdr = (f"| figure | unit | schematic ({ref}) | post-layout ({ref}) | shift % | largest shift % (condition) "
           f"| cause |")
    lines.append(hdr)
    lines.append("|---|---|---|---|---|---|---|")
    out_rows = []
    for key, label, unit, cause in ROWS:
        s = sch["conditions"][ref].get(key) if ref else None
        p = post["conditions"][ref].get(key) if ref else None
        worst, wc = None, "-"
        for c in conds:
            d = shift_pct(sch["conditions"][c].get(key), post["conditions"][c].get(key))
            if d is not None and (worst is None or abs(d) > abs(worst)):
                worst, wc = d, c
        cz = cause.format(**ctx)
        out_rows.append({"key": key, "schematic": s, "post": p, "shift_pct": shift_pct(s, p),
                         "worst_shift_pct": worst, "worst_condition": wc, "cause": cz})
        lines.append(f"| {label} | {unit} | {f(s)} | {f(p)} | {f(shift_pct(s, p), 3)} | {f(worst, 3)} ({wc}) | {cz} |")
    for name in sch.get("mc") or {}:
        for key, label, unit, cause in MC_ROWS:
            s = ((sch.get("mc") or {}).get(name) or {}).get(key)
            p = ((post.get("mc") or {}).get(name) or {}).get(key)
            out_rows.append({"key": f"{name}.{key}", "schematic": s, "post": p, "shift_pct": shift_pct(s, p),
                             "cause": cause})
            lines.append(f"| {label}, {name} | {unit} | {f(s)} | {f(p)} | {f(shift_pct(s, p), 3)} | - | {cause} |")
    lines.append("")
    lines.append("Extracted capacitance per node (Magic, cthresh 0: wiring to every other net, coupling included; "
                 "drain/source junctions are in the devices' AS/AD/PS/PD, not in these figures):")
    lines.append("")
    lines.append("| node | C total fF | largest parts fF | junction area um2 | junction perimeter um |")
    lines.append("|---|---|---|---|---|")
    for n in NODES:
        e = nodes.get(n)
        if e is None:
            lines.append(f"| {n} | - | not in the extracted netlist | - | - |")
            continue
        parts = ", ".join(f"{k} {v:.3g}" for k, v in list(e.get("to", {}).items())[:4])
        lines.append(f"| {n} | {e['total_ff']:.3g} | {parts} | {f(e.get('junction_area_um2'), 3)} "
                     f"| {f(e.get('junction_perim_um'), 3)} |")
    lines.append("")
    lines.append(f"Extracted: {caps.get('fingers')} device fingers, {caps.get('capacitors')} capacitors, "
                 f"{f(caps.get('c_total_ff'), 4)} fF in all. Post-layout netlist: {post.get('meta', {}).get('netlist')}.")
    return "\n".join(lines) + "\n", out_rows


class InputError(Exception):
    """An input that cannot be read as what the table needs; the message names the file and the key."""


def _finite(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def read_json(path, what):
    p = Path(path)
    if not p.exists():
        raise InputError(f"{what} {p} missing")
    try:
        data = json.loads(p.read_text())
    except (OSError, ValueError) as e:
        raise InputError(f"{what} {p} unreadable ({e})") from None
    if not isinstance(data, dict):
        raise InputError(f"{what} {p}: not a JSON object (a {type(data).__name__})")
    return data


def check_results(res, path, what):
    """A results file of tools/run_benches.py as the table reads it: conditions (a non-empty table of tables) whose
    row figures are numbers (null: no value found, e.g. no second pole in the sweep, printed "-"), and Monte Carlo
    sets whose row figures are numbers. A figure as text, non-finite or of another type is named, never printed."""
    conds = res.get("conditions")
    if not isinstance(conds, dict) or not conds or not all(isinstance(c, dict) for c in conds.values()):
        raise InputError(f"{what} {path}: no conditions (a table of conditions, each a table of figures, expected)")
    mc = res.get("mc") if res.get("mc") is not None else {}
    if not isinstance(mc, dict) or not all(isinstance(m, dict) for m in mc.values()):
        raise InputError(f"{what} {path}: mc is not a table of Monte Carlo sets")
    meta = res.get("meta") if res.get("meta") is not None else {}
    if not isinstance(meta, dict) or not isinstance(meta.get("bias", {}), dict):
        raise InputError(f"{what} {path}: meta (or meta.bias) is not a table")
    bad = [f"conditions.{c}.{k} = {cd[k]!r}" for c, cd in conds.items() for k, _, _, _ in ROWS
           if k in cd and cd[k] is not None and not _finite(cd[k])]
    bad += [f"mc.{n}.{k} = {v!r}" for n, m in mc.items() for k, _, _, _ in MC_ROWS
            for v in [m.get(k)] if k in m and v is not None and not _finite(v)]
    cl = meta.get("bias", {}).get("cl")
    if cl is not None and not (_finite(cl) and cl > 0):
        bad.append(f"meta.bias.cl = {cl!r}")
    if bad:
        raise InputError(f"{what} {path}: not a finite number: {', '.join(bad[:6])}"
                         + (f" (and {len(bad) - 6} more)" if len(bad) > 6 else ""))


def check_caps(caps, path):
    """flow/pex_wrap.py's caps file: nodes (a table, each node's total_ff a number, its parts numbers), and the
    counts and total as numbers."""
    nodes = caps.get("nodes")
    if not isinstance(nodes, dict):
        raise InputError(f"extracted capacitances {path}: no nodes table")
    bad = []
    for n, e in nodes.items():
        if not isinstance(e, dict) or not _finite(e.get("total_ff")):
            bad.append(f"nodes.{n}.total_ff = {e.get('total_ff') if isinstance(e, dict) else e!r}")
            continue
        to = e.get("to", {})
        if not isinstance(to, dict):
            bad.append(f"nodes.{n}.to = {to!r}")
        else:
            bad += [f"nodes.{n}.to.{k} = {v!r}" for k, v in to.items() if not _finite(v)]
        bad += [f"nodes.{n}.{k} = {e[k]!r}" for k in ("junction_area_um2", "junction_perim_um")
                if e.get(k) is not None and not _finite(e[k])]
    bad += [f"{k} = {caps.get(k)!r}" for k in ("fingers", "capacitors", "c_total_ff") if not _finite(caps.get(k))]
    if bad:
        raise InputError(f"extracted capacitances {path}: not a finite number: {', '.join(bad[:6])}"
                         + (f" (and {len(bad) - 6} more)" if len(bad) > 6 else ""))


def read_sizing(path):
    """The hand sizing, when given: it must exist and parse; its predicted C_A, where written, a positive number."""
    p = Path(path)
    if not p.exists():
        raise InputError(f"hand sizing {p} (given by --sizing) missing")
    try:
        with open(p, "rb") as fh:
            sizing = tomllib.load(fh)
    except (OSError, ValueError) as e:
        raise InputError(f"hand sizing {p} unreadable ({e})") from None
    pred = sizing.get("predicted", {})
    if not isinstance(pred, dict):
        raise InputError(f"hand sizing {p}: [predicted] is not a table")
    if "c_a_ff" in pred and not (_finite(pred["c_a_ff"]) and pred["c_a_ff"] > 0):
        raise InputError(f"hand sizing {p}: predicted.c_a_ff = {pred['c_a_ff']!r} is not a positive number")
    return sizing


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--schematic", required=True)
    ap.add_argument("--post", required=True)
    ap.add_argument("--caps", required=True)
    ap.add_argument("--sizing")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    out = Path(a.out)
    for old in (out, out.with_suffix(".json")):  # no table of an earlier run is left beside a failure
        old.unlink(missing_ok=True)
    try:
        sch = read_json(a.schematic, "schematic results")
        check_results(sch, a.schematic, "schematic results")
        post = read_json(a.post, "post-layout results")
        check_results(post, a.post, "post-layout results")
        caps = read_json(a.caps, "extracted capacitances")
        check_caps(caps, a.caps)
        sizing = read_sizing(a.sizing) if a.sizing else None
    except InputError as e:
        print(f"pex_compare: FAIL: {e}; no table written", file=sys.stderr)
        return 1
    common = [c for c in sch["conditions"] if c in post["conditions"]]
    if not common:
        print(f"pex_compare: FAIL: schematic results {a.schematic} and post-layout results {a.post} share no "
              f"condition; no table written", file=sys.stderr)
        return 1
    md, rows = build_table(sch, post, caps, sizing)
    title = (f"# Schematic vs post-layout: {caps.get('cell')} ({sch.get('meta', {}).get('mode')} form)\n\n")
    out.write_text(title + md)
    out.with_suffix(".json").write_text(json.dumps(rows, indent=1))
    print(title + md)
    return 0


if __name__ == "__main__":
    sys.exit(main())
