#!/usr/bin/env python3
"""Crosstalk inside the tile (issue 12, item 4): every channel a unity-gain follower into the
variant's load, one channel (the aggressor) steps 400 mV around the common mode (rising at T0,
falling half a period later), the others hold their input at DC. For each other channel: the peak
disturbance of its output (from its value just before the edge) after either edge, and the time
after the edge when it has last left a band of max(10 % of its peak, 10 uV) around its final value
(its settling); the aggressor's own 1 % settling beside it.

  python3 tools/tile_xtalk.py --netlist <tile .spice | Magic extraction> --cell CELL --variant V.toml
        --channels 8 --spiceinit build/spiceinit --out xtalk.json [--aggressor 3] [--corner tt --temp 27]

Report rows (the specification gives crosstalk no limit; the figures are for the datasheet and the next
phase's limit), and the worst of them (worst_peak: the largest peak over every other channel and both edges). A run
that ngspice did not finish, or ended with a non-zero exit, is an error, never a figure; so is a table of the
run (xt.dat) that is missing, garbled or short (read_table: the error names the file and the line).
"""
import json
import sys
import tempfile
from pathlib import Path

import numpy as np

import run_benches as rb
from tile_bench import arg_parser, deck_head, failures, follower_nodes, load_tile, run_deck, tile_instance, variant_bias


def read_table(files, name, n, t_end):
    """(table, errors) of the wrdata file `name` that the run kept ({name: text}, tile_bench.run_deck): read by
    tools/run_benches.py's read_wrdata (a line that is not numbers, or a row of another width, is an error
    naming the file and its line, never a traceback). The table must then hold the 2 n columns of n vectors
    (time and value of each, every time column the first one's), at least two rows, only finite numbers, the
    time rising and reaching t_end (the transient's stop time): a table that is short of any of these is an
    error naming it, never a figure."""
    if name not in files:
        return None, [f"ngspice wrote no {name}"]
    with tempfile.TemporaryDirectory() as td:
        p = Path(td) / name
        p.write_text(files[name])
        try:
            data = rb.read_wrdata(p)
        except (ValueError, OSError) as e:
            return None, [str(e).replace(str(p), f"{name} (the run's wrdata table)")]
    if data.ndim != 2 or data.shape[0] < 2:
        return None, [f"{name}: {data.shape[0] if data.ndim == 2 else 0} rows of numbers, at least 2 needed"]
    if data.shape[1] != 2 * n:
        return None, [f"{name}: {data.shape[1]} columns, {2 * n} expected (time and value of {n} outputs)"]
    if not np.all(np.isfinite(data)):
        i = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        return None, [f"{name}: row {i + 1} of numbers holds a value that is not finite"]
    t = data[:, 0]
    bad_t = [k for k in range(1, n) if not np.allclose(data[:, 2 * k], t, rtol=1e-9, atol=1e-15)]
    if bad_t:
        return None, [f"{name}: the time column of output(s) {bad_t} is not the first output's"]
    if not np.all(np.diff(t) > 0):
        i = int(np.nonzero(np.diff(t) <= 0)[0][0])
        return None, [f"{name}: the time does not rise at row {i + 2} of numbers ({t[i]:.6g} s, then {t[i + 1]:.6g} s)"]
    if t[-1] < t_end * (1 - 1e-6):
        return None, [f"{name}: the table ends at {t[-1]:.6g} s, before the transient's end {t_end:.6g} s"]
    return data, []


def worst_peak(victims):
    """(peak uV, channel, edge) of the largest peak disturbance over the victims {channel: {edge: {"peak_uv":
    ...}}} over every channel and both edges (of equal peaks, the one whose channel and edge names sort last)."""
    return max((r_[e]["peak_uv"], k, e) for k, r_ in victims.items() for e in r_)


def main():
    ap = arg_parser(__doc__, spec=False)
    ap.add_argument("--aggressor", type=int, default=3)
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--half-us", type=float, default=100.0)
    ap.add_argument("--points", type=int, default=10000)
    a = ap.parse_args()
    n = a.channels
    if not 0 <= a.aggressor < n:
        sys.exit(f"tile_xtalk: --aggressor {a.aggressor} is not a channel of 0..{n - 1}")
    vdd, ibias, cl = variant_bias(a.variant)
    pins, _, _ = load_tile(a.netlist, a.cell, n, "tile_xtalk", check_pins=False)
    node = follower_nodes(n, lambda k: "vin" if k == a.aggressor else "vcm", lambda k: f"o{k}")
    t0, half, step = 5e-6, a.half_us * 1e-6, 0.4
    tstop = t0 + 2 * half
    tstep = tstop / a.points
    deck = deck_head(f"tile crosstalk: {a.cell} ({a.label})", a.netlist, f"mos_{a.corner}", a.temp, vdd, ibias, a.vcm)
    deck += [f"Vin vin 0 pulse({a.vcm - step / 2} {a.vcm + step / 2} {t0:g} 1n 1n {half:g} {2 * half:g})",
             tile_instance(pins, a.cell, node)]
    deck += [f"CL{k} o{k} 0 {cl:g}" for k in range(n)]
    outs = " ".join(f"v(o{k})" for k in range(n))
    deck += [".control", "option method=gear", f"tran {tstep:g} {tstop:g} 0 {tstep:g}",
             f"linearize {outs}", f"wrdata xt.dat {outs}", "echo RESULT done 1", ".endc", ".end"]
    log, files = run_deck(deck, a.spiceinit, "xt.cir", keep=("xt.dat",))
    bad = failures(log)
    errors = []
    if "RESULT done" not in log or bad:
        errors.append("ngspice did not finish the transient: " + "; ".join(bad[:3]))
    data, table_errors = read_table(files, "xt.dat", n, tstop)
    errors += table_errors
    res = {"cell": a.cell, "label": a.label, "corner": a.corner, "temp": a.temp, "aggressor": a.aggressor,
           "step_v": step, "load_f": cl, "errors": errors, "victims": {}}
    if not errors:
        t = data[:, 0]
        w = {k: data[:, 2 * k + 1] for k in range(n)}
        edges = [("rise", t0), ("fall", t0 + half)]
        for k in range(n):
            y = w[k]
            rec = {}
            for name, te in edges:
                i0 = np.searchsorted(t, te) - 1
                i1 = np.searchsorted(t, te + half) - 1
                seg, ts = y[i0:i1], t[i0:i1]
                base, final = y[i0], y[i1 - 1]
                if k == a.aggressor:
                    target = final
                    band = 0.01 * step
                    out = np.nonzero(np.abs(seg - target) > band)[0]
                    rec[name] = {"settle_1pct_us": float((ts[out[-1]] - te) * 1e6) if len(out) else 0.0}
                else:
                    dev = seg - base
                    pk = float(np.max(np.abs(dev)))
                    band = max(0.1 * pk, 10e-6)
                    out = np.nonzero(np.abs(seg - final) > band)[0]
                    rec[name] = {"peak_uv": pk * 1e6, "settle_us": float((ts[out[-1]] - te) * 1e6) if len(out) else 0.0,
                                 "band_uv": band * 1e6}
            if k == a.aggressor:
                res["aggressor"] = rec
            else:
                res["victims"][str(k)] = rec
        res["worst_peak_uv"], res["worst_victim"], res["worst_edge"] = worst_peak(res["victims"])
    Path(a.out).write_text(json.dumps(res, indent=1) + "\n")
    print(f"{a.cell} ({a.label}, {a.corner} {a.temp:g} C): aggressor channel {a.aggressor}, 400 mV step into {cl * 1e12:g} pF")
    for e in errors:
        print("  error:", e)
    if not errors:
        ag = res["aggressor"]
        print(f"  aggressor 1 % settling: rise {ag['rise']['settle_1pct_us']:.2f} us, fall {ag['fall']['settle_1pct_us']:.2f} us")
        for k, r_ in res["victims"].items():
            print(f"  channel {k}: peak {r_['rise']['peak_uv']:8.2f} / {r_['fall']['peak_uv']:8.2f} uV (rise/fall), "
                  f"settled within {r_['rise']['band_uv']:.1f} uV after {r_['rise']['settle_us']:.2f} / {r_['fall']['settle_us']:.2f} us")
    return 0 if not errors else 1


if __name__ == "__main__":
    sys.exit(main())
