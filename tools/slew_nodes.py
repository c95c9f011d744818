#!/usr/bin/env python3
"""Which internal node costs the boost (issue 10, item 3): the step bench of tools/run_benches.py at one
condition, with the internal nodes recorded and, optionally, capacitance added on chosen nodes.

  slew_nodes.py --netlist build/cl10/nlcm_ota_cl10_pex.spice --cell nlcm_ota_cl10 --variant variants/cl10.toml \
      --corner ff --temp 85 --vdd 1.08 [--add a=200f --add e=100f] [--class-a-sr V_PER_US] --work build/cl10/slew_nodes

Prints one JSON object: the 10-90 % slew of each edge (the run_benches step metrics, same deck and grid),
the peak load current of each edge over K 2Ib (the boost the edge reached), and for each internal node
(a, b, e, tail) its swing during each edge and the time from the input edge until it has moved half of
that swing. Added capacitors go from the node to vss inside the cell's instance (a planted load, for
attribution only, never part of a design). Exit 2 on bad input, naming the argument.
"""
import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import run_benches as rb  # noqa: E402

NODES = ("a", "b", "c", "d", "e", "tail")


def parse_add(items):
    out = {}
    for it in items or []:
        m = re.fullmatch(r"(\w+)=([0-9.]+(?:[eE][-+]?\d+)?)([fp])", it)
        if not m or m.group(1) not in NODES:
            raise SystemExit(f"slew_nodes: --add {it!r}: expected <node>=<value>f|p with node one of {NODES}")
        out[m.group(1)] = float(m.group(2)) * (1e-15 if m.group(3) == "f" else 1e-12)
    return out


def deck(netlist, cell, v, corner, temp, vdd, add, settings, spiceinit_dir):
    bias = rb.bias_of(v)
    s = settings["step"]
    vcm = vdd / 2
    extra = "\n".join(f"Cadd_{n} x1.{n} vss {c:.6g}" for n, c in add.items())
    saves = " ".join(f"v(x1.{n})" for n in NODES)
    return f"""* slew_nodes: step bench with internal nodes
.include "{netlist}"
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias {bias['ibias']:.6g}
Vinp inp 0 pulse({vcm - s['STEP'] / 2} {vcm + s['STEP'] / 2} {s['T0']} 1n 1n {s['HALF']} {s['PERIOD']})
X1 inp out out ibias vdd vss {cell}
CL out 0 {bias['cl']:.6g}
{extra}
.control
option method=gear
op
tran {s['TSTEP']} {s['TSTOP']} 0 {s['TSTEP']}
linearize v(out) v(inp) {saves}
wrdata step.dat v(out) v(inp) {saves}
echo RESULT done 1
.endc
.end
"""


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--variant", required=True)
    ap.add_argument("--corner", default="ff", choices=["tt", "ss", "ff", "sf", "fs"])
    ap.add_argument("--temp", type=float, default=85.0)
    ap.add_argument("--vdd", type=float, default=1.08)
    ap.add_argument("--add", action="append", help="node=cap (f or p), e.g. a=200f; repeatable")
    ap.add_argument("--class-a-sr", type=float, help="class-A slew of the worse edge (V/us) to print the ratio")
    ap.add_argument("--spiceinit", default=str(ROOT / "build" / "spiceinit"))
    ap.add_argument("--work", required=True)
    a = ap.parse_args(argv)
    if not 0.9 <= a.vdd <= 1.5:
        ap.error(f"--vdd {a.vdd} V is outside 0.9..1.5 V (the sg13_lv devices' range)")
    if not Path(a.netlist).is_file():
        ap.error(f"--netlist {a.netlist}: no such file")
    add = parse_add(a.add)
    v = rb.read_toml(a.variant)
    bias = rb.bias_of(v)
    settings = rb.bench_settings("full", bias)
    wd = Path(a.work)
    wd.mkdir(parents=True, exist_ok=True)
    shutil.copy(a.spiceinit, wd / ".spiceinit")
    # bounded by counts like every bench (run_benches.with_point_limit; a hit is among ngspice_failures)
    (wd / "step.cir").write_text(rb.with_point_limit(deck(str(Path(a.netlist).resolve()), a.cell, v, a.corner,
                                                          a.temp, a.vdd, add, settings, wd)))
    r = subprocess.run(["ngspice", "-b", "step.cir"], cwd=wd, capture_output=True, text=True)
    log = r.stdout + r.stderr
    (wd / "step.log").write_text(log)
    bad = [str(h[0]) for h in rb.ngspice_failures(log)]
    if r.returncode != 0 or "RESULT done" not in log or bad:
        raise SystemExit(f"slew_nodes: ngspice failed ({', '.join(bad) or r.returncode}); log {wd / 'step.log'}")
    d = rb.read_wrdata(wd / "step.dat")
    s = settings["step"]
    t0, half, step = float(s["T0"]), float(s["HALF"]), float(s["STEP"])
    t = d[:, 0]
    m = rb.step_metrics(t, d[:, 1], t0, half, step)
    out = {"condition": f"{a.corner} {a.temp:g} C {a.vdd:g} V", "added_f": add,
           "sr_pos": m["sr_pos"], "sr_neg": m["sr_neg"]}
    vo = d[:, 1]
    i_cl = bias["cl"] * np.gradient(vo, t)
    cols = {n: d[:, 5 + 2 * i] for i, n in enumerate(NODES)}  # wrdata: (t, value) pairs; out, inp first
    for edge, ta, tb, sgn in (("pos", t0, t0 + half, 1), ("neg", t0 + half, t0 + 2 * half, -1)):
        w = (t >= ta) & (t < tb)
        out[f"boost_{edge}"] = float(np.max(sgn * i_cl[w]) / (float(v["mirror_ratio_k"]) * bias["itail"]))
        for n, y in cols.items():
            yw, tw = y[w], t[w]
            y0 = yw[0]
            k = int(np.argmax(np.abs(yw - y0)))
            swing = float(yw[k] - y0)
            j = int(np.argmax(np.abs(yw - y0) >= 0.5 * abs(swing))) if swing != 0 else 0
            out[f"{n}_{edge}_swing_mv"] = swing * 1e3
            out[f"{n}_{edge}_t_half_us"] = float((tw[j] - ta) * 1e6)
    if a.class_a_sr:
        out["sr_ratio"] = min(out["sr_pos"], out["sr_neg"]) / a.class_a_sr
    print(json.dumps(out, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
