#!/usr/bin/env python3.13
"""Gradient sensitivity of a drawn layout: a linear threshold-voltage gradient across the cell,
applied to every drawn finger by its position, and the offset and quiescent current it adds.

  python3.13 tools/gradient_offset.py --dir build/<v> --cell nlcm_ota_<v> --variant variants/<v>.toml
        [--grad-uv-per-um 100] [--spiceinit build/spiceinit] [--json out.json]

Fingers and their positions: the kit KLayout LVS database of the layout (<dir>/lvs_klayout/<cell>.lvsdb,
extracted from the GDS; each schematic device's fingers at their gate centres, see
flow/matching_check.py). The simulation netlist <cell>.spice is rewritten with every device split
into its fingers (ng = 1 instances of the finger width), each finger's gate fed through its own DC
source of dVT = g * (position - cell centre): for an NMOS the source lowers the gate by dVT, for a PMOS
it raises it by dVT, i.e. |VT| rises by dVT in both (a threshold shift is a gate-voltage shift for the
channel). Runs the op bench's unity-gain follower (tt, 27 C, nominal supply, Vcm = VDD/2, the bias
current of the variant) with no gradient, with the gradient along x, and along y, and reports the
offset v(out) - v(inp) and Iq added by each axis. The split netlist without gradient is the reference,
so the numbers are the gradient's alone.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "tools"))
import matching_check  # noqa: E402
import run_benches as rb  # noqa: E402  (the count limit of every ngspice run)

import klayout.db as kdb  # noqa: E402

DECK = """* gradient bench: unity-gain follower (as benches/op.cir)
.include "{netlist}"
.lib cornerMOSlv.lib mos_tt
.temp 27
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias {ibias}
Vinp inp 0 {vcm}
X1 inp out out ibias vdd vss {cell}
.control
op
let iq = -i(vdd)
let vos = v(out) - v(inp)
echo RESULT iq_a $&iq
echo RESULT vos_v $&vos
.endc
.end
"""


def cell_centre(gds, cell):
    ly = kdb.Layout()
    ly.read(gds)
    b = kdb.Region(ly.cell(cell).begin_shapes_rec(ly.layer(189, 0))).bbox()
    return (b.left + b.right) / 2, (b.bottom + b.top) / 2


def split_netlist(text, cell, fingers, centre, grad_v_per_nm, axis, centres=None):
    """Netlist text with each X device of the cell split into gradient-shifted fingers; with
    `centres` ({device: (x, y)}) a device's fingers take the gradient about that point instead of
    the cell centre (the gradient inside each matched set only)."""
    out, inside = [], False
    for line in text.splitlines():
        t = line.split()
        if t and t[0].lower() == ".subckt" and t[1] == cell:
            inside = True
        elif t and t[0].lower() == ".ends":
            inside = False
        if not inside or not t or not t[0].upper().startswith("X"):
            out.append(line)
            continue
        name = t[0][1:]
        d, g, s, b, model = t[1:6]
        kv = dict(p.split("=", 1) for p in t[6:])
        ng, m = int(kv["ng"]), int(kv.get("m", "1"))
        pos = sorted(fingers.get(name, []))
        if len(pos) != ng * m:
            raise SystemExit(f"gradient_offset: {name} has {ng * m} fingers in the netlist, {len(pos)} in the layout")
        w = float(re.sub(r"u$", "", kv["w"])) / ng
        sign = -1.0 if "nmos" in model else 1.0
        c = (centres or {}).get(name, centre)
        for k, (x, y) in enumerate(pos):
            r = (x - c[0]) if axis == "x" else (y - c[1]) if axis == "y" else 0.0
            dvt = grad_v_per_nm * r
            gi = f"g_{name}_{k}"
            out.append(f"V{name}_{k} {gi} {g} DC {sign * dvt:.9e}")
            out.append(f"X{name}_{k} {d} {gi} {s} {b} {model} w={w:.6g}u l={kv['l']} ng=1 m=1")
    return "\n".join(out) + "\n"


def run(deck, spiceinit):
    with tempfile.TemporaryDirectory(prefix="grad_") as wd:
        Path(wd, ".spiceinit").write_text(Path(spiceinit).read_text())
        # bounded by counts like every bench (run_benches.with_point_limit)
        Path(wd, "bench.cir").write_text(rb.with_point_limit(deck))
        env = dict(os.environ, OMP_NUM_THREADS="1")
        p = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=wd, capture_output=True, text=True, env=env)
    res = {}
    for line in p.stdout.splitlines():
        f = line.split()
        if len(f) == 3 and f[0] == "RESULT":
            res[f[1]] = float(f[2])
    if (set(res) != {"iq_a", "vos_v"} or re.search(r"(?m)^Error|singular|no convergence", p.stdout + p.stderr)
            or rb.count_limit_failures(p.stdout + p.stderr)):
        raise SystemExit("gradient_offset: ngspice failed:\n" + (p.stdout + p.stderr)[-3000:])
    return res


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--variant", required=True)
    ap.add_argument("--grad-uv-per-um", type=float, default=100.0, help="threshold gradient, uV per um (default 100 = 0.1 mV/um)")
    ap.add_argument("--spiceinit", default=str(ROOT / "build/spiceinit"))
    ap.add_argument("--json")
    ap.add_argument("--within-sets", action="store_true",
                    help="diagnosis: each matched set (and each other device) sees the gradient about its own "
                         "centroid, so only what is inside the arrays remains")
    a = ap.parse_args()
    d = Path(a.dir)
    v = tomllib.load(open(a.variant, "rb"))
    vdd = v.get("supply_mv", 1200) / 1000
    ibias = v["tail_current_pa"] * 1e-12 / v["bias_ratio"]
    fingers = matching_check.fingers_by_device(str(d / "lvs_klayout" / f"{a.cell}.lvsdb"))
    centre = cell_centre(str(d / f"{a.cell}.gds"), a.cell)
    text = (d / f"{a.cell}.spice").read_text()
    g = a.grad_uv_per_um * 1e-6 / 1000  # V per nm
    centres = None
    if a.within_sets:
        centres = {}
        for dev, pts in fingers.items():
            centres[dev] = (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))
        for st in json.load(open(d / f"{a.cell}.match.json"))["sets"]:
            devs = [x for m in st["members"] for x in (m if isinstance(m, list) else [m])]
            pts = [p for x in devs for p in fingers.get(x, [])]
            for x in devs:
                centres[x] = (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))
    res = {"cell": a.cell, "grad_uv_per_um": a.grad_uv_per_um, "within_sets": a.within_sets, "tt_27C": {}}
    with tempfile.TemporaryDirectory(prefix="gradnet_") as nd:
        for axis in ("none", "x", "y"):
            net = Path(nd, f"{axis}.spice")
            net.write_text(split_netlist(text, a.cell, fingers, centre, g, axis, centres))
            res["tt_27C"][axis] = run(DECK.format(netlist=net, vdd=vdd, ibias=ibias, vcm=vdd / 2, cell=a.cell), a.spiceinit)
    r0 = res["tt_27C"]["none"]
    for axis in ("x", "y"):
        r = res["tt_27C"][axis]
        res[f"added_offset_uv_{axis}"] = round((r["vos_v"] - r0["vos_v"]) * 1e6, 2)
        res[f"added_iq_na_{axis}"] = round((r["iq_a"] - r0["iq_a"]) * 1e9, 3)
    print(f"{a.cell}: gradient {a.grad_uv_per_um:g} uV/um at tt 27 C: added offset x {res['added_offset_uv_x']} uV, "
          f"y {res['added_offset_uv_y']} uV; added Iq x {res['added_iq_na_x']} nA, y {res['added_iq_na_y']} nA "
          f"(reference offset {r0['vos_v'] * 1e3:.4f} mV, Iq {r0['iq_a'] * 1e6:.4f} uA)")
    if a.json:
        Path(a.json).write_text(json.dumps(res, indent=1) + "\n")


if __name__ == "__main__":
    main()
