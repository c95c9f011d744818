#!/usr/bin/env python3
"""Monte Carlo of the whole tile's operating point (issue 12, item 4): mismatch of every device,
the shared bias bank's included, in a fixed-seed run set; every channel a unity-gain follower at
0.6 V, the bias drawn out of `ibias` (as tools/tile_op.py, whose netlist handling it shares).

  python3 tools/tile_mc.py --netlist <tile .spice | Magic extraction> --cell CELL --variant V.toml
        --channels 8 --spiceinit build/spiceinit --out mc.json [--corner tt] [--runs 20] [--seed 101]
        [--label ...]

Each run is proven like every other operating point of the project, on both rails (tools/tile_bench.py
kirchhoff): I(Vdd) must equal the drain currents of the channels' and the bank's devices on vdd, and I(Vss)
those of the devices on vss, each within 1 %, else the set is an error naming the run and the rail.

Rows (limits of spec/spec.toml, held for every channel inside the tile):
  offset_3sigma_k  |mean| + 3 sigma of v(out_k) - v(in_kp) over the runs   <= row offset_3sigma
  iq_mc_k          largest Iq of channel k over the runs (its bias share in) <= row iq_mc
  iq_tile_mc       largest total Iq of the tile over the runs              <= channels x row iq_mc
Reported beside (no limit of the specification): the channels' current spread within a run (sigma of Iq_k / mean,
pooled over the runs) and the channel-to-channel offset (sigma of vos_k - vos_j, pooled).
Exit 0 iff every row passes and every run is proven; with --expect-fail (planted faults), iff the
rows matching its patterns fail and no other. Every run's results are read by tools/tile_op.py's
read_runs: a value missing, written twice or not a finite number is an error naming its run and key.
"""
import fnmatch
import json
import statistics as st
import sys
from collections import defaultdict
from pathlib import Path

from tile_bench import (arg_parser, channel_of, deck_head, failures, follower_nodes, kirchhoff, load_tile, rail_devices,
                        rail_echo, rail_keys, run_deck, spec_rows, split_currents, tile_instance, variant_bias)
from tile_op import read_runs


def mc_rows(spec, n, vos_k, iq_k, iq_tot):
    """The rows of a run set: vos_k {channel: [V]}, iq_k {channel: [A]}, iq_tot [A] (one value per run)."""
    rows = {}
    for k in range(n):
        m, s = st.mean(vos_k[k]), st.stdev(vos_k[k])
        rows[f"offset_3sigma_{k}"] = {"value": (abs(m) + 3 * s) * 1e3, "unit": "mV", "limit": spec["offset_3sigma"]["limit"]}
    for k in range(n):
        rows[f"iq_mc_{k}"] = {"value": max(iq_k[k]) * 1e6, "unit": "uA", "limit": spec["iq_mc"]["limit"]}
    rows["iq_tile_mc"] = {"value": max(iq_tot) * 1e6, "unit": "uA", "limit": n * spec["iq_mc"]["limit"]}
    for r_ in rows.values():
        r_["pass"] = r_["value"] <= r_["limit"]
    return rows


def main():
    ap = arg_parser(__doc__)
    ap.add_argument("--runs", type=int, default=20)
    ap.add_argument("--seed", type=int, default=101)
    ap.add_argument("--expect-fail", default="", help="planted fault: rows (fnmatch patterns) that must fail, and only they")
    a = ap.parse_args()
    if not 2 <= a.runs <= 500:
        sys.exit(f"tile_mc: --runs {a.runs} outside 2..500")
    spec = spec_rows(a.spec)
    vdd, ibias, _ = variant_bias(a.variant)
    n = a.channels
    pins, devs, inst = load_tile(a.netlist, a.cell, n, "tile_mc", check_pins=False)
    node = follower_nodes(n, lambda k: "vcm", lambda k: f"o{k}")
    on_vdd, on_vss = rail_devices(devs, "vdd"), rail_devices(devs, "vss")
    owner = [channel_of(nets, inst) for _, _, nets in on_vdd]
    deck = deck_head(f"tile Monte Carlo: {a.cell} ({a.label})", a.netlist, f"mos_{a.corner}_mismatch", 27, vdd, ibias, a.vcm)
    deck += [tile_instance(pins, a.cell, node), ".control", f"setseed {a.seed}",
            f"repeat {a.runs}", "reset", "op", "echo RESULT run 1"] + rail_echo(on_vdd, on_vss)
    deck += [f"echo RESULT vo{k} $&v(o{k})" for k in range(n)]
    deck += ["destroy all", "end", "echo RESULT done 1", ".endc", ".end"]
    log, _ = run_deck(deck, a.spiceinit, "mc.cir")
    errors = []
    bad = failures(log)
    keys = rail_keys(len(on_vdd), len(on_vss)) + [f"vo{k}" for k in range(n)]
    runs, probs = read_runs(log, keys)
    if "RESULT done" not in log or bad or len(runs) != a.runs:
        errors.append(f"ngspice did not finish {a.runs} runs ({len(runs)} seen): " + "; ".join(bad[:3]))
    # a run's value missing, written twice, or not a finite number is an error, never a figure
    errors += probs[:10] + ([f"... and {len(probs) - 10} more problems of the results"] if len(probs) > 10 else [])
    iq_k, vos_k, iq_tot = defaultdict(list), defaultdict(list), []
    for i, run in enumerate(runs if not errors else []):
        ivdd = -run["ivdd"]
        per, _ = split_currents([run[f"ids{j}"] for j in range(len(owner))], owner)
        _, err = kirchhoff(run, len(on_vdd), len(on_vss))
        if err:
            errors.append(f"run {i}: {err}")
        if sorted(per) != list(range(n)):
            errors.append(f"run {i}: channels found {sorted(per)}, expected 0..{n - 1}")
            break
        iq_tot.append(ivdd)
        for k in range(n):
            iq_k[k].append(per[k])
            vos_k[k].append(run[f"vo{k}"] - a.vcm)
    rows, report = {}, {}
    if not errors:
        rows = mc_rows(spec, n, vos_k, iq_k, iq_tot)
        rel = [iq_k[k][i] / st.mean(iq_k[j][i] for j in range(n)) - 1 for i in range(len(iq_tot)) for k in range(n)]
        diffs = [vos_k[k][i] - vos_k[j][i] for i in range(len(iq_tot)) for k in range(n) for j in range(k + 1, n)]
        report = {"iq_channel_spread_sigma_pct": st.pstdev(rel) * 100, "iq_channel_spread_max_pct": max(abs(x) for x in rel) * 100,
                  "offset_channel_to_channel_sigma_mv": st.pstdev(diffs) * 1e3,
                  "iq_tile_mean_ua": st.mean(iq_tot) * 1e6}
    failed = [k for k, r_ in rows.items() if not r_["pass"]]
    expect = [x for x in a.expect_fail.split(",") if x]
    if expect:
        want = {k for k in rows if any(fnmatch.fnmatch(k, e) for e in expect)}
        ok = not errors and bool(want) and set(failed) == want
        verdict = "fault caught" if ok else "FAULT NOT CAUGHT AS EXPECTED"
    else:
        ok = not errors and not failed
        verdict = "PASS" if ok else "FAIL"
    out = {"cell": a.cell, "label": a.label, "section": f"mos_{a.corner}_mismatch", "runs": a.runs, "seed": a.seed,
           "errors": errors, "rows": rows, "report": report, "expect_fail": expect, "verdict": verdict}
    Path(a.out).write_text(json.dumps(out, indent=1) + "\n")
    print(f"{a.cell} ({a.label}, mos_{a.corner}_mismatch, {a.runs} runs, seed {a.seed}): {out['verdict']}")
    for e in errors[:5]:
        print("  error:", e)
    for k, r_ in rows.items():
        print(f"  {k:16s} {r_['value']:9.4f} {r_['unit']:3s} (limit {r_['limit']:g}) {'pass' if r_['pass'] else 'FAIL'}")
    for k, x in report.items():
        print(f"  {k}: {x:.4f}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
