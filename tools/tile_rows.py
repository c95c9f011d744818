#!/usr/bin/env python3
"""The fixed table's per-channel rows for every channel inside the tile (issue 12, item 4), over the
single block's condition grid (tools/benchplan.py), and the channels' GBW / PM spread over Monte Carlo.

  python3 tools/tile_rows.py --netlist <tile .spice | Magic extraction> --cell CELL --variant V.toml
        --channels 8 --spiceinit build/spiceinit --out rows.json --mode short|full
        [--conditions tt_27,...] [--benches loop,step] [--class-a build/<v>/class_a/results[_short].json] [--jobs 2]
        [--load K:PF] [--expect-fail ROW_K,...]
  python3 tools/tile_rows.py ... --mc RUNS [--seed 101] [--corner tt] --out mc_rows.json

Corner mode, at each condition of the plan (corner, temperature, supply, input common mode):
  * loop deck: every channel a unity-gain follower into the variant's load, with Tian's probe (the
    bench of benches/ac_loop.cir: a voltage source between its output and its inverting input and a
    current source into that input) in every channel. One operating point (Iq of each channel, its
    bias share included, and its systematic offset; Kirchhoff on both rails, tools/tile_bench.py
    kirchhoff: I(Vdd) = the devices on vdd and I(Vss) = the devices on vss, each within 1 %), then per
    channel two AC runs, the AC source in that channel's probe only, the other channels
    at DC in their own loops: loop gain by tools/run_benches.py's tian_loop_gain and loop_metrics.
  * step deck (where the plan runs the step bench): every channel's input steps 400 mV around the
    common mode at once (the shared bias and rails see all eight channels slew), the slew of each
    channel over the class-A reference's worse edge at the same condition (its results file of the
    same mode, from the single-block benches).
Rows per channel k, each at every condition, limits of spec/spec.toml scaled as tools/spec_check.py
scales them (GBW: temperature and the variant's load class):
  gbw_k, pm_k, dc_gain_k (min), iq_k (max, row iq), offset_k (max, row offset_3sigma: the systematic
  offset, the statistical part is tools/tile_mc.py's), sr_ratio_k (min, where the step runs).
A row that could not be measured (bench failed, figure missing or not finite, class-A figure
missing, the class-A file missing or not JSON, a RESULT value or a data file that cannot be read)
FAILS, its note naming what is missing. Exit 0 iff every row passes; with --expect-fail (fnmatch patterns on ROW_K), iff the
matching rows fail at some condition and no other row fails anywhere.

--load K:PF puts PF on channel K instead of the variant's load in both decks: a planted bench fault
(the wrong compensation of a single-stage OTA is its load), never for sign-off.

Monte Carlo mode (--mc RUNS): the loop deck at mos_<corner>_mismatch, 27 C, nominal supply, a fixed
seed, every device its own mismatch; per run and channel GBW, PM, DC gain; each run's operating point
proven on both rails like the corner mode's (a run that fails names itself and the rail). Rows: pm_mc_k (worst run,
row pm_mc) for every channel; reported: per channel GBW mean / sigma, and the channel-to-channel
spread within a run (GBW_k / mean over the channels - 1, pooled sigma and max; PM_k - mean likewise).
"""
import concurrent.futures as cf
import fnmatch
import json
import math
import re
import statistics as st
import sys
import time
from pathlib import Path

import numpy as np

import benchplan
from run_benches import (bench_settings, bias_of, complex_cols, loop_metrics, merge_parallel, read_toml, read_wrdata,
                         split_runs, step_metrics, tian_loop_gain)
from spec_check import judge, scaled_limit, worse_edge
from tile_bench import (arg_parser, channel_of, deck_head, failures, follower_nodes, kirchhoff, load_tile, rail_devices,
                        rail_echo, run_deck, spec_rows, split_currents, tile_instance)
from tile_op import read_runs

LOOP_ROWS = ("gbw", "pm", "dc_gain")
OP_ROWS = ("iq", "offset")
# input edge of the step deck: 10 ns, not the single block's 1 ns (with eight channels' bias sharing
# one ibias node, the 1 ns falling edge at tt 27 C stopped gear at 'timestep too small' on ibias at
# 6000 points and passed at 6001; 10 ns is 1 % of the fastest 10-90 % slew time, 0.8 us)
EDGE = "10n"
SPEC_OF = {"gbw": "gbw", "pm": "pm", "dc_gain": "dc_gain", "iq": "iq", "offset": "offset_3sigma", "sr_ratio": "sr_ratio"}


class Tile:
    """The netlist under test and what every deck needs from it."""

    def __init__(self, a, netlist):
        self.a, self.n, self.netlist = a, a.channels, netlist
        self.pins, devs, inst = load_tile(netlist, a.cell, self.n, "tile_rows")
        self.on_vdd, self.on_vss = rail_devices(devs, "vdd"), rail_devices(devs, "vss")
        self.owner = [channel_of(nets, inst) for _, _, nets in self.on_vdd]
        self.bias = bias_of(read_toml(a.variant))
        self.cl = {k: self.bias["cl"] for k in range(self.n)}
        for spec in a.load or []:
            m = re.match(r"^(\d+):([0-9.]+)$", spec)
            if not m or int(m.group(1)) >= self.n:
                sys.exit(f"tile_rows: --load {spec}: want K:PF with K a channel")
            self.cl[int(m.group(1))] = float(m.group(2)) * 1e-12

    def loop_deck(self, title, section, temp, vdd, vcm, ppd, mc=None):
        n = self.n
        node = follower_nodes(n, lambda k: "vcm", lambda k: f"f{k}")
        d = deck_head(title, self.netlist, section, temp, vdd, self.bias["ibias"], vcm)
        d.append(tile_instance(self.pins, self.a.cell, node))
        for k in range(n):
            d += [f"CL{k} o{k} 0 {self.cl[k]:.6g}", f"Vpr{k} f{k} o{k} dc 0 ac 0", f"Ipr{k} 0 f{k} dc 0 ac 0"]
        d += [".control"]
        if mc:
            d += ["set appendwrite", f"setseed {mc[1]}", f"repeat {mc[0]}", "reset"]
        d += ["op", "echo RESULT run 1"] + rail_echo(self.on_vdd, self.on_vss)
        d += [f"echo RESULT vo{k} $&v(o{k})" for k in range(n)]
        for k in range(n):
            d += [f"alter vpr{k} acmag=1", f"ac dec {ppd} 0.01 100meg", f"wrdata lv{k}.dat v(o{k}) v(f{k})",
                  f"alter vpr{k} acmag=0", f"alter ipr{k} acmag=1", f"ac dec {ppd} 0.01 100meg",
                  f"wrdata li{k}.dat i(vpr{k})", f"alter ipr{k} acmag=0"]
        if mc:
            d += ["destroy all", "end"]
        return d + ["echo RESULT done 1", ".endc", ".end"]

    def step_deck(self, title, section, temp, vdd, vcm, s):
        n = self.n
        node = follower_nodes(n, lambda k: "vin", lambda k: f"o{k}")
        d = deck_head(title, self.netlist, section, temp, vdd, self.bias["ibias"], vcm)
        st_ = float(s["STEP"])
        d += [f"Vin vin 0 pulse({vcm - st_ / 2:.6g} {vcm + st_ / 2:.6g} {s['T0']} {EDGE} {EDGE} {s['HALF']} {s['PERIOD']})",
              tile_instance(self.pins, self.a.cell, node)]
        d += [f"CL{k} o{k} 0 {self.cl[k]:.6g}" for k in range(n)]
        outs = " ".join(f"v(o{k})" for k in range(n))
        d += [".control", "option method=gear", f"tran {s['TSTEP']} {s['TSTOP']} 0 {s['TSTEP']}",
              f"linearize {outs}", f"wrdata step.dat {outs}", "echo RESULT done 1", ".endc", ".end"]
        return d

    def kirchhoff(self, run):
        """(per-channel currents, error or None) of one operating point's RESULT values: Kirchhoff on both
        rails (tile_bench.kirchhoff: a rail off by more than 1 % is the error, named; so is a value it reads
        that is missing), and every channel found among the devices on vdd."""
        _, err = kirchhoff(run, len(self.on_vdd), len(self.on_vss))
        if err:
            return {}, err
        per, _ = split_currents([run[f"ids{i}"] for i in range(len(self.on_vdd))], self.owner)
        if sorted(per) != list(range(self.n)):
            return per, f"channels found {sorted(per)}, expected 0..{self.n - 1}"
        return per, None


def results(log, keys=()):
    """(RESULT values grouped by run, problems): tools/tile_op.py's read_runs (each run starts at 'RESULT
    run 1'; keys: the values every run must hold; a value that is not a finite number, written twice, or
    no 'RESULT done 1' is a problem naming its run)."""
    return read_runs(log, keys)


def read_table(path):
    """An ngspice wrdata table, read by tools/run_benches.py read_wrdata (a line of text after the first row of
    numbers, or a row of another width, is its ValueError naming the file and the line), held to be a table of
    finite numbers with at least one row, else ValueError naming the file. A missing file is read_wrdata's
    FileNotFoundError."""
    p = Path(path)
    d = read_wrdata(path)
    if p.exists() and (d.ndim != 2 or not len(d) or not np.isfinite(d).all()):
        raise ValueError(f"{p.name}: " + ("not a table of finite numbers" if d.ndim == 2 and len(d) else "no rows of numbers"))
    return d


def loop_of(lv, li):
    m = loop_metrics(lv[:, 0], tian_loop_gain(complex_cols(lv, 0), complex_cols(lv, 1), complex_cols(li, 0)))
    return {"gbw": m["ugf_hz"] / 1e3, "pm": m["pm_deg"], "dc_gain": m["dc_gain_db"], "loop_flags": m["flags"]}


def _run(tile, cond, bench, deck, workdir):
    """One deck at one condition in <workdir>/<bench>_<condition>: (folder, log, record with its time
    and, if ngspice did not finish, the error)."""
    wd = Path(workdir, f"{bench}_{cond.name}")
    t0 = time.time()
    log = run_deck(deck, tile.a.spiceinit, f"{bench}.cir", workdir=wd, threads=1)[0]
    out = {"time_s": time.time() - t0}
    bad = failures(log)
    if "RESULT done" not in log or bad:
        out["error"] = f"ngspice did not finish the {bench} deck: " + "; ".join(bad[:3])
    return wd, log, out


def job_loop(tile, cond, ppd, workdir):
    deck = tile.loop_deck(f"tile loop: {tile.a.cell} ({tile.a.label}) {cond.name}", f"mos_{cond.corner}",
                          cond.temp, cond.vdd, cond.vcm, ppd)
    wd, log, out = _run(tile, cond, "loop", deck, workdir)
    runs, probs = results(log, [f"vo{k}" for k in range(tile.n)])
    if "error" in out or len(runs) != 1 or probs:
        return dict(out, error=out.get("error", f"{len(runs)} operating points in the loop deck, 1 expected"
                                        if len(runs) != 1 else "results of the loop deck: " + "; ".join(probs[:4])))
    per, err = tile.kirchhoff(runs[0])
    if err:
        return dict(out, error=err)
    ch = {}
    for k in range(tile.n):
        c = {"iq": per[k] * 1e6, "offset": abs(runs[0][f"vo{k}"] - cond.vcm) * 1e3,
             "offset_signed_mv": (runs[0][f"vo{k}"] - cond.vcm) * 1e3}
        try:
            c.update(loop_of(read_table(wd / f"lv{k}.dat"), read_table(wd / f"li{k}.dat")))
        except Exception as e:  # a figure that cannot be measured is missing (its rows fail)
            c["error"] = f"loop of channel {k}: {type(e).__name__}: {e}"
        ch[k] = c
    return dict(out, channels=ch)


def job_step(tile, cond, s, workdir):
    deck = tile.step_deck(f"tile step: {tile.a.cell} ({tile.a.label}) {cond.name}", f"mos_{cond.corner}",
                          cond.temp, cond.vdd, cond.vcm, s)
    wd, _, out = _run(tile, cond, "step", deck, workdir)
    if "timestep too small" in out.get("error", "").lower():
        # gear stopping on the shared ibias node is a property of the step grid, not of the circuit (the
        # same deck passes one point up or down): one more run on a grid 0.1 % finer, recorded as such
        s = dict(s, TSTEP=f"{float(s['TSTEP']) * 0.999:.6g}")
        first = out["error"]
        deck = tile.step_deck(f"tile step: {tile.a.cell} ({tile.a.label}) {cond.name}, retry", f"mos_{cond.corner}",
                              cond.temp, cond.vdd, cond.vcm, s)
        wd, _, out = _run(tile, cond, "step", deck, workdir)
        out["retry"] = f"first run on the grid 0.1 % coarser: {first[:160]}"
    if "error" in out or not (wd / "step.dat").exists():
        return dict(out, error=out.get("error", "the step deck wrote no step.dat"))
    try:
        d = read_table(wd / "step.dat")
        if d.shape[1] < 2 * tile.n:
            raise ValueError(f"step.dat: {d.shape[1]} columns, {2 * tile.n} expected")
    except Exception as e:  # a file that cannot be read is no figure: every channel's row fails on it
        return dict(out, error=f"step.dat: {type(e).__name__}: {e}")
    ch = {}
    for k in range(tile.n):
        m = step_metrics(d[:, 2 * k], d[:, 2 * k + 1], float(s["T0"]), float(s["HALF"]), float(s["STEP"]))
        ch[k] = {"sr_pos": m["sr_pos"], "sr_neg": m["sr_neg"], "sr": worse_edge(m)}
    return dict(out, channels=ch)


def corners(a, tile, spec):
    plan = benchplan.plan(a.mode, "ota", tile.bias["vdd"])
    conds = plan.conditions
    if a.conditions:
        want = a.conditions.split(",")
        unknown = set(want) - {c.name for c in conds}
        if unknown:
            sys.exit(f"tile_rows: conditions {sorted(unknown)} are not in the {a.mode} plan")
        conds = [c for c in conds if c.name in want]
    settings = bench_settings(a.mode, tile.bias)
    ca, ca_problem = read_toml_json(a.class_a)
    work = Path(a.workdir or Path(a.out).with_suffix(""))
    t0 = time.time()
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futs = {}
        for c in conds:
            if "ac_loop" in c.benches and "loop" in a.benches:
                futs[(c.name, "loop")] = ex.submit(job_loop, tile, c, settings["ac_loop"]["PPD"], work)
            if "step" in c.benches and "step" in a.benches:
                futs[(c.name, "step")] = ex.submit(job_step, tile, c, settings["step"], work)
        done = {k: f.result() for k, f in futs.items()}
    wall = time.time() - t0
    entries = []
    cl_pf = tile.bias["cl"] * 1e12
    for c in conds:
        for bench, rows in (("loop", LOOP_ROWS + OP_ROWS), ("step", ("sr_ratio",))):
            if (c.name, bench) not in done:
                continue
            r = done[(c.name, bench)]
            for k in range(tile.n):
                for row in rows:
                    sr = spec[SPEC_OF[row]]
                    lim = scaled_limit(sr, c.temp, cl_pf)
                    note, m = "", None
                    if "error" in r:
                        note = r["error"][:200]
                    elif "error" in r["channels"][k] and row in LOOP_ROWS:
                        note = r["channels"][k]["error"][:200]
                    elif row == "sr_ratio":
                        ca_c = ((ca or {}).get("conditions") or {}).get(c.name)
                        a_sr = worse_edge(ca_c) if isinstance(ca_c, dict) else None
                        if ca_problem:
                            note = ca_problem
                        elif a_sr is None or not math.isfinite(a_sr) or a_sr <= 0:
                            note = f"class-A slew at {c.name} missing ({a.class_a})"
                        else:
                            if "retry" in r:
                                note = "retried: "
                            m = r["channels"][k]["sr"] / a_sr if r["channels"][k]["sr"] is not None else None
                            note += f"{r['channels'][k]['sr']:.4g} / A {a_sr:.4g} V/us" if m is not None else "slew not measured"
                    else:
                        m = r["channels"][k].get(row)
                        if row == "pm":
                            note = ",".join(r["channels"][k].get("loop_flags") or [])
                    status, margin = judge(sr["kind"], m, lim)
                    entries.append({"row": f"{row}_{k}", "id": row, "channel": k, "condition": c.name,
                                    "measured": m, "limit": lim, "kind": sr["kind"], "status": status,
                                    "margin": margin, "note": note})
    times = {f"{n}_{b}": r["time_s"] for (n, b), r in done.items()}
    return entries, {"conditions": [c.name for c in conds], "wall_s": wall, "bench_times_s": times,
                     "loads_pf": {str(k): v * 1e12 for k, v in tile.cl.items()}}


def read_toml_json(path):
    """(the class-A reference's results, problem): not given, missing, not JSON or without a table of
    conditions is a problem naming the file (the slew-ratio rows then fail on it)."""
    if not path:
        return None, "class-A results not given (--class-a)"
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        return None, f"class-A results {path}: missing"
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        return None, f"class-A results {path}: not JSON ({e})"
    if not isinstance(data, dict) or not isinstance(data.get("conditions"), dict):
        return None, f"class-A results {path}: no table of conditions"
    return data, None


def monte_carlo(a, tile, spec):
    work = Path(a.workdir or Path(a.out).with_suffix(""))
    deck = tile.loop_deck(f"tile loop Monte Carlo: {a.cell} ({a.label})", f"mos_{a.corner}_mismatch", 27,
                          tile.bias["vdd"], tile.bias["vcm"], 10, mc=(a.mc, a.seed))
    t0 = time.time()
    log = run_deck(deck, a.spiceinit, "mc.cir", workdir=work, threads=1)[0]
    wall = time.time() - t0
    (runs, probs), bad, n = results(log), failures(log), tile.n
    errors = []
    if "RESULT done" not in log or bad or len(runs) != a.mc:
        errors.append(f"ngspice did not finish {a.mc} runs ({len(runs)} seen): " + "; ".join(bad[:3]))
    errors += probs[:10]
    fig = {k: [] for k in range(n)}
    if not errors:
        lv, li = {}, {}
        for k in range(n):
            for name, into in ((f"lv{k}.dat", lv), (f"li{k}.dat", li)):
                try:
                    into[k] = split_runs(read_table(work / name))
                except Exception as e:  # a file that cannot be read is an error, never a figure
                    errors.append(f"AC data {name}: {type(e).__name__}: {e}")
        if not errors and any(len(lv[k]) != a.mc or len(li[k]) != a.mc for k in range(n)):
            errors.append("AC data: not one sweep per run and channel")
        for i, run in enumerate(runs if not errors else []):
            _, err = tile.kirchhoff(run)
            if err:
                errors.append(f"run {i}: {err}")
            for k in range(n):
                try:
                    fig[k].append(loop_of(lv[k][i], li[k][i]))
                except Exception as e:  # a sweep that cannot be read is an error, never a figure
                    errors.append(f"run {i}, channel {k}: loop gain: {type(e).__name__}: {e}")
    entries, report = [], {}
    if not errors:
        lim = spec["pm_mc"]["limit"]
        for k in range(n):
            pms = [f["pm"] for f in fig[k]]
            worst = min(pms) if all(x is not None and math.isfinite(x) for x in pms) else None
            status, margin = judge("min", worst, lim)
            entries.append({"row": f"pm_mc_{k}", "id": "pm_mc", "channel": k, "condition": f"mos_{a.corner}_mismatch",
                            "measured": worst, "limit": lim, "kind": "min", "status": status, "margin": margin, "note": ""})
        gbw = [[fig[k][i]["gbw"] for k in range(n)] for i in range(a.mc)]
        pm = [[fig[k][i]["pm"] for k in range(n)] for i in range(a.mc)]
        rel = [g / st.mean(run) - 1 for run in gbw for g in run]
        dpm = [p - st.mean(run) for run in pm for p in run]
        allg = [g for run in gbw for g in run]
        report = {"gbw_channel_spread_sigma_pct": st.pstdev(rel) * 100,
                  "gbw_channel_spread_max_pct": max(abs(x) for x in rel) * 100,
                  "pm_channel_spread_sigma_deg": st.pstdev(dpm), "pm_channel_spread_max_deg": max(abs(x) for x in dpm),
                  "gbw_mean_khz": st.mean(allg), "gbw_sigma_khz": st.stdev(allg), "gbw_min_khz": min(allg),
                  "pm_min_deg": min(p for run in pm for p in run),
                  "per_channel": {str(k): {"gbw_mean_khz": st.mean(r[k] for r in gbw), "gbw_sigma_khz": st.stdev(r[k] for r in gbw),
                                           "pm_min_deg": min(r[k] for r in pm)} for k in range(n)}}
    return entries, dict(report, errors=errors, runs=a.mc, seed=a.seed, section=f"mos_{a.corner}_mismatch", wall_s=wall)


def summary(entries):
    """Worst margin of each row id over every channel and condition (margin in the row's unit)."""
    out = {}
    for e in entries:
        w = out.get(e["id"])
        key = e["margin"] if e["margin"] is not None else -math.inf
        if w is None or key < (w["margin"] if w["margin"] is not None else -math.inf):
            out[e["id"]] = {k: e[k] for k in ("margin", "measured", "limit", "channel", "condition")}
    return out


def main():
    ap = arg_parser(__doc__)
    ap.add_argument("--mode", default="short", choices=("short", "full"))
    ap.add_argument("--conditions", default="", help="only these conditions of the plan (comma-separated names)")
    ap.add_argument("--benches", default="loop,step", help="loop, step or both (a shorter CI form)")
    ap.add_argument("--class-a", help="the class-A reference's results file of the same mode (slew ratio)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--load", action="append", help="K:PF: channel K loaded with PF (planted bench fault)")
    ap.add_argument("--mc", type=int, default=0, help="Monte Carlo runs (0: corner mode)")
    ap.add_argument("--seed", type=int, default=101)
    ap.add_argument("--workdir")
    ap.add_argument("--expect-fail", default="")
    a = ap.parse_args()
    a.benches = [b for b in a.benches.split(",") if b]
    if not a.benches or set(a.benches) - {"loop", "step"}:
        sys.exit(f"tile_rows: --benches {a.benches}: loop and/or step")
    spec = spec_rows(a.spec)
    netlist = a.netlist
    if not a.mc:
        # identical parallel fingers folded (exact without mismatch; run_benches does the same)
        snap = Path(a.workdir or Path(a.out).with_suffix(""), "dut_merged.spice")
        snap.parent.mkdir(parents=True, exist_ok=True)
        snap.write_text(merge_parallel(Path(a.netlist).read_text(), a.cell))
        netlist = str(snap)
    tile = Tile(a, netlist)
    if a.mc:
        if not 2 <= a.mc <= 500:
            sys.exit(f"tile_rows: --mc {a.mc} outside 2..500")
        entries, info = monte_carlo(a, tile, spec)
        errors = info["errors"]
    else:
        entries, info = corners(a, tile, spec)
        errors = []
    failed = sorted({e["row"] for e in entries if e["status"] == "FAIL"})
    expect = [x for x in a.expect_fail.split(",") if x]
    if expect:
        want = {e["row"] for e in entries if any(fnmatch.fnmatch(e["row"], p) for p in expect)}
        ok = not errors and bool(want) and set(failed) == want
        verdict = "fault caught" if ok else "FAULT NOT CAUGHT AS EXPECTED"
    else:
        ok = not errors and bool(entries) and not failed
        verdict = "PASS" if ok else "FAIL"
    worst = summary(entries)
    out = {"cell": a.cell, "label": a.label, "mode": "mc" if a.mc else a.mode, "verdict": verdict,
           "expect_fail": expect, "failed": failed, "errors": errors, "worst": worst, "info": info, "entries": entries}
    Path(a.out).write_text(json.dumps(out, indent=1) + "\n")
    what = f"Monte Carlo {info['section']}, {a.mc} runs, seed {a.seed}" if a.mc else \
        f"{a.mode} grid, {len(info['conditions'])} conditions"
    print(f"{a.cell} ({a.label}, {what}, {info['wall_s']:.0f} s): {verdict}")
    for e in errors[:5]:
        print("  error:", e)
    for rid, w in worst.items():
        mg = "n/a" if w["margin"] is None else f"{w['margin']:+.4g}"
        ms = "n/a" if w["measured"] is None else f"{w['measured']:.4g}"
        print(f"  {rid:9s} worst {ms:>9s} (limit {w['limit']:.4g}, margin {mg}) channel {w['channel']} at {w['condition']}")
    if a.mc and not errors:
        for k in ("gbw_channel_spread_sigma_pct", "gbw_channel_spread_max_pct", "pm_channel_spread_sigma_deg",
                  "pm_channel_spread_max_deg", "gbw_mean_khz", "gbw_sigma_khz", "gbw_min_khz", "pm_min_deg"):
            print(f"  {k}: {info[k]:.4f}")
    for e in [e for e in entries if e["status"] == "FAIL"][:12]:
        print(f"  FAIL {e['row']} at {e['condition']}: {e['measured']} (limit {e['limit']:.4g}) {e['note']}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
