#!/usr/bin/env python3
"""Characterisation bench of sg13_lv_nmos / sg13_lv_pmos for the hand analysis (ngspice, mos_tt, 27 C).

Measures what nlcm_hand.py needs, from the kit's own models:
  - slope factor n = 1 / (Vt * max gm/Id) from a gate sweep (W=2u L=1u, |Vds| = 0.6 V)
  - at each design current density (A per square W/L) of the sizing rules: gm/Id and the Early voltage
    VA = Id/gds at |Vds| = 0.6 V, the device biased by a diode-connected replica of the same size
  - strong-inversion beta per square (for eq. 11) from the same sweep at |Vgs| = 1.0 V
  - gate capacitance per um^2 (cgg / WL) for the pole at node A
  - Pelgrom coefficients from the kit's mismatch library (delvto_mm), not from the literature
Writes one JSON file (atomically).
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

VT = 0.025852
# Design current densities (A per square) chosen in docs/milestone1.md; the sizing divides by them.
DENSITIES = {
    "input_a_per_sq": ("n", 50e-9, 2.0),        # input pair: deep weak inversion (gm/Id near its maximum)
    # NL-CM load: weak inversion, where eq. 1-2 hold; 40 nA/sq (not 62.5) gives M5 the beta for a
    # sourcing peak above 150 x 2Ib and the rising slew at 1.08 V, 85 C (docs/milestone3.md)
    "load_a_per_sq": ("p", 40e-9, 1.0),
    "out_mirror_a_per_sq": ("n", 2.0e-6, 4.0),   # class-A output mirror: moderate inversion for Early voltage
    # class-AB sink mirror M7/M8, lower device of the self-cascode: weak inversion, wide enough to sink
    # 150 x 2Ib through M8 = 4 x M7 (docs/milestone3.md); its Early voltage is the self-cascode's
    "sink_mirror_a_per_sq": ("n", 0.14e-6, 2.0),
    "tail_a_per_sq": ("n", 2.0e-6, 8.0),         # tail/bias mirror: moderate inversion, long L
}
DEVICE_CURRENT = {"input_a_per_sq": 0.5e-6, "load_a_per_sq": 0.5e-6, "out_mirror_a_per_sq": 0.6e-6,
                  "sink_mirror_a_per_sq": 0.15e-6, "tail_a_per_sq": 1.0e-6}
# Upper device of the sink self-cascode: this many times the lower one's width, at half its length
# (sizing/nlcm_hand.py SELF_CASCODE_W; a test keeps the two equal).
SELF_CASCODE_W = 4


def run(netlist, spiceinit):
    with tempfile.TemporaryDirectory() as d:
        shutil.copy(spiceinit, os.path.join(d, ".spiceinit"))
        with open(os.path.join(d, "c.cir"), "w") as f:
            f.write(netlist)
        r = subprocess.run(["ngspice", "-b", "c.cir"], cwd=d, capture_output=True, text=True)
        if r.returncode != 0 or "Error" in r.stdout + r.stderr and "Errors" not in r.stdout:
            raise SystemExit(f"characterise: ngspice failed:\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
        return r.stdout


def values(out):
    return {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*(\S+)", out, re.M)}


def sweep(pol, spiceinit, w=2.0, l=1.0):
    """Gate sweep at |Vds| = 0.6 V: returns Vgs, Id, gm arrays (magnitudes)."""
    model = f"sg13_lv_{'n' if pol == 'n' else 'p'}mos"
    inst = "n.xm.nsg13_lv_nmos" if pol == "n" else "n.xm.nsg13_lv_pmos"
    if pol == "n":
        dev = f"XM d g 0 0 {model} w={w}u l={l}u ng=1 m=1\nvd d 0 0.6\nvg g 0 0\n"
    else:
        dev = f"XM d g s s {model} w={w}u l={l}u ng=1 m=1\nvs s 0 1.2\nvd d 0 0.6\nbg g 0 v=1.2-v(x)\nvg x 0 0\n"
    net = f"""* gm/Id sweep
.lib cornerMOSlv.lib mos_tt
{dev}
.control
save @{inst}[ids] @{inst}[gm] @{inst}[cgg]
dc vg 0 1.2 0.005
wrdata sweep.txt abs(@{inst}[ids]) abs(@{inst}[gm]) abs(@{inst}[cgg])
.endc
.end
"""
    with tempfile.TemporaryDirectory() as d:
        shutil.copy(spiceinit, os.path.join(d, ".spiceinit"))
        open(os.path.join(d, "c.cir"), "w").write(net)
        r = subprocess.run(["ngspice", "-b", "c.cir"], cwd=d, capture_output=True, text=True)
        path = os.path.join(d, "sweep.txt")
        if not os.path.exists(path):
            raise SystemExit(f"characterise: sweep of {model} failed:\n{r.stdout[-1500:]}")
        a = np.loadtxt(path)
    vgs, ids, gm, cgg = a[:, 0], a[:, 1], a[:, 3], a[:, 5]
    return vgs, ids, gm, cgg, w * l


def at_density(pol, density, l_um, current, spiceinit):
    """gm/Id and VA of a device sized W/L = current/density, biased by a diode replica, |Vds| = 0.6 V."""
    w_um = current / density * l_um
    model = f"sg13_lv_{pol}mos"
    inst = f"@n.xm.nsg13_lv_{pol}mos"
    if pol == "n":
        dev = (f"XR g g 0 0 {model} w={w_um}u l={l_um}u ng=1 m=1\nir 0 g {current}\n"
               f"XM d g 0 0 {model} w={w_um}u l={l_um}u ng=1 m=1\nvd d 0 0.6\n")
    else:
        dev = (f"vs s 0 1.2\nXR g g s s {model} w={w_um}u l={l_um}u ng=1 m=1\nir g 0 {current}\n"
               f"XM d g s s {model} w={w_um}u l={l_um}u ng=1 m=1\nvd d 0 0.6\n")
    net = f"""* density point
.lib cornerMOSlv.lib mos_tt
{dev}
.control
op
let idm = abs({inst}[ids])
let gmm = abs({inst}[gm])
let gdsm = abs({inst}[gds])
print idm gmm gdsm
.endc
.end
"""
    v = values(run(net, spiceinit))
    return {"w_um": w_um, "l_um": l_um, "id": v["idm"], "gm_over_id": v["gmm"] / v["idm"], "va": v["idm"] / v["gdsm"]}


def self_cascode_va(density, l_um, current, spiceinit):
    """VA = Id/gds at Vds = 0.6 V of the sink self-cascode (lower W/L = current/density at l_um, upper
    SELF_CASCODE_W times as wide at l_um/2, both gates on one node), biased by a diode-connected replica."""
    w = current / density * l_um
    wc, lc = SELF_CASCODE_W * w, l_um / 2
    net = f"""* self-cascode point
.lib cornerMOSlv.lib mos_tt
XR1 r1 g 0 0 sg13_lv_nmos w={w}u l={l_um}u ng=1 m=1
XR2 g g r1 0 sg13_lv_nmos w={wc}u l={lc}u ng=1 m=1
ir 0 g {current}
XM1 m1 g 0 0 sg13_lv_nmos w={w}u l={l_um}u ng=1 m=1
XM2 d g m1 0 sg13_lv_nmos w={wc}u l={lc}u ng=1 m=1
vd d 0 0.6
.control
op
let idm = abs(i(vd))
print idm
alter vd dc=0.61
op
let idp = abs(i(vd))
print idp
.endc
.end
"""
    v = values(run(net, spiceinit))
    return {"w_um": w, "l_um": l_um, "id": v["idm"], "va": v["idm"] * 0.01 / (v["idp"] - v["idm"])}


def triode_ratio(density, l_um, current, spiceinit):
    """r(VDS) = Id(|Vds| = 0.6 V) / Id(|Vds| = VDS) of the load PMOS at one gate voltage.

    This is the measured K1eff/K of eq. (2)-(4): ideal weak inversion gives 1/(1 - e^(-VDS/Vt)); the
    model adds drain-induced barrier lowering, which raises the output device's current further.
    """
    w_um = current / density * l_um
    net = f"""* triode ratio
.lib cornerMOSlv.lib mos_tt
vs s 0 1.2
XR g g s s sg13_lv_pmos w={w_um}u l={l_um}u ng=1 m=1
ir g 0 {current}
XM d g s s sg13_lv_pmos w={w_um}u l={l_um}u ng=1 m=1
vd d 0 0.6
.control
dc vd 1.19 0.6 -0.005
wrdata tri.txt abs(i(vd))
.endc
.end
"""
    with tempfile.TemporaryDirectory() as d:
        shutil.copy(spiceinit, os.path.join(d, ".spiceinit"))
        open(os.path.join(d, "c.cir"), "w").write(net)
        subprocess.run(["ngspice", "-b", "c.cir"], cwd=d, capture_output=True, text=True)
        a = np.loadtxt(os.path.join(d, "tri.txt"))
    vds = 1.2 - a[:, 0]
    ids = a[:, 1]
    return {"vds_v": [round(float(v), 4) for v in vds], "ratio": [float(ids[-1] / i) for i in ids]}


def tail_stack_vmin(density, l_um, current, spiceinit):
    """Compliance of the tail mirror's series stack (two devices of W/L = current/density at l_um each,
    biased by a stacked diode replica): the drain voltage at which it still carries 90 % of its current
    at 0.6 V. It is the lowest the tail node, and with M1 closed node A, can fall during slewing."""
    w = current / density * l_um * 2  # the stack's effective length is 2 l_um (design.rs)
    net = f"""* tail stack compliance
.lib cornerMOSlv.lib mos_tt
XR1 g g r1 0 sg13_lv_nmos w={w}u l={l_um}u ng=1 m=1
XR2 r1 g 0 0 sg13_lv_nmos w={w}u l={l_um}u ng=1 m=1
ir 0 g {current}
XM1 d g m1 0 sg13_lv_nmos w={w}u l={l_um}u ng=1 m=1
XM2 m1 g 0 0 sg13_lv_nmos w={w}u l={l_um}u ng=1 m=1
vd d 0 0.6
.control
dc vd 0 0.6 0.002
wrdata vmin.txt abs(i(vd))
.endc
.end
"""
    with tempfile.TemporaryDirectory() as d:
        shutil.copy(spiceinit, os.path.join(d, ".spiceinit"))
        open(os.path.join(d, "c.cir"), "w").write(net)
        subprocess.run(["ngspice", "-b", "c.cir"], cwd=d, capture_output=True, text=True)
        a = np.loadtxt(os.path.join(d, "vmin.txt"))
    vd, i = a[:, 0], a[:, 1]
    return float(vd[np.argmax(i >= 0.9 * i[-1])])


def input_vgs(density, l_um, current, spiceinit):
    w_um = current / density * l_um
    net = f"""* vgs
.lib cornerMOSlv.lib mos_tt
XR g g 0 0 sg13_lv_nmos w={w_um}u l={l_um}u ng=1 m=1
ir 0 g {current}
.control
op
let vgsm = v(g)
print vgsm
.endc
.end
"""
    return values(run(net, spiceinit))["vgsm"]


def avt_from_kit():
    """sigma(dVth) coefficient (mV um) of each lv device from the kit's mismatch library."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
    text = open(path).read()
    out = {}
    for pol in "np":
        m = re.search(rf"sg13g2_lv_{pol}mos_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
        if not m:
            raise SystemExit(f"characterise: delvto_mm of lv {pol}mos not found in {path}")
        out[pol] = float(m.group(1)) * 1e3  # V um -> mV um
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--spiceinit", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    if shutil.which("ngspice") is None:
        raise SystemExit("characterise: ngspice is not on PATH")
    res = {"temperature_c": 27, "corner": "mos_tt"}
    for pol in "np":
        vgs, ids, gm, cgg, area = sweep(pol, a.spiceinit)
        ok = ids > 1e-12
        gmid = np.where(ok, gm / np.maximum(ids, 1e-30), 0)
        n = 1.0 / (VT * gmid.max())
        i1 = np.argmin(abs(vgs - 1.0))
        vth_est = vgs[np.argmax(gm / np.sqrt(np.maximum(ids, 1e-30)))]
        # Strong inversion at |Vgs| = 1 V: beta from gm = beta (Vgs - Vth) and Id = beta/2 (Vgs - Vth)^2.
        beta = gm[i1] ** 2 / (2 * ids[i1])
        # Threshold by the extrapolation of sqrt(Id) at the point of largest slope (strong inversion).
        sq = np.sqrt(np.maximum(ids, 0))
        slope = np.gradient(sq, vgs)
        j = int(np.argmax(slope))
        vth = float(vgs[j] - sq[j] / slope[j])
        res[{"n": "nmos", "p": "pmos"}[pol]] = {
            "vth_v": vth,
            "n": float(n), "max_gm_over_id": float(gmid.max()),
            "kp_a_per_v2": float(beta / 2.0),  # per square (W/L = 2): beta / (W/L)
            "cgg_f_per_um2_at_0v6": float(np.interp(0.6, vgs, cgg) / area),
        }
    dens = {}
    for key, (pol, dval, l_um) in DENSITIES.items():
        dens[key] = at_density(pol, dval, l_um, DEVICE_CURRENT[key], a.spiceinit)
    res["design_densities"] = {k: DENSITIES[k][1] for k in DENSITIES}
    res["density_points"] = dens
    res["input_gm_over_id"] = dens["input_a_per_sq"]["gm_over_id"]
    res["load_gm_over_id"] = dens["load_a_per_sq"]["gm_over_id"]
    res["outmirror_gm_over_id"] = dens["out_mirror_a_per_sq"]["gm_over_id"]
    res["va_out_nmos"] = dens["out_mirror_a_per_sq"]["va"]
    res["va_tail_nmos"] = dens["tail_a_per_sq"]["va"]
    res["sink_gm_over_id"] = dens["sink_mirror_a_per_sq"]["gm_over_id"]
    sc = self_cascode_va(DENSITIES["sink_mirror_a_per_sq"][1], DENSITIES["sink_mirror_a_per_sq"][2],
                         DEVICE_CURRENT["sink_mirror_a_per_sq"], a.spiceinit)
    res["density_points"]["sink_self_cascode"] = sc
    res["va_sink_selfcascode"] = sc["va"]
    # M5 is the load's density at the output: its VA is the load point's.
    res["va_out_pmos"] = dens["load_a_per_sq"]["va"]
    # Input-pair Vgs at its quiescent current (tail node voltage for the slew estimate).
    res["input_vgs_v"] = input_vgs(DENSITIES["input_a_per_sq"][1], DENSITIES["input_a_per_sq"][2],
                                   DEVICE_CURRENT["input_a_per_sq"], a.spiceinit)
    res["tail_stack_vmin_v"] = tail_stack_vmin(DENSITIES["tail_a_per_sq"][1], DENSITIES["tail_a_per_sq"][2],
                                               DEVICE_CURRENT["tail_a_per_sq"], a.spiceinit)
    res["load_triode_ratio"] = triode_ratio(DENSITIES["load_a_per_sq"][1], DENSITIES["load_a_per_sq"][2],
                                            DEVICE_CURRENT["load_a_per_sq"], a.spiceinit)
    avt = avt_from_kit()
    res["avt_n_mv_um"], res["avt_p_mv_um"] = avt["n"], avt["p"]
    # Gate capacitance per um^2 in weak inversion (PMOS at the load point) for C_A; plus a fixed
    # allowance for junction and wiring capacitance at node A (replaced by extraction post-layout).
    res["cgate_f_per_um2"] = res["pmos"]["cgg_f_per_um2_at_0v6"]
    res["cjunction_f"] = 20e-15
    tmp = a.out + ".tmp"
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(tmp, "w") as f:
        json.dump(res, f, indent=1, sort_keys=True)
    os.replace(tmp, a.out)
    print(json.dumps({k: res[k] for k in ("nmos", "pmos", "input_gm_over_id", "va_out_nmos", "va_sink_selfcascode", "va_out_pmos", "va_tail_nmos")}, indent=1))


if __name__ == "__main__":
    sys.exit(main())
