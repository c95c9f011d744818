#!/usr/bin/env python3
"""Measure the behavioural-model parameters of one variant on its transistor netlist (mos_tt, 27 C).

    model_extract.py --variant variants/default.toml --spice build/default/nlcm_ota_default.spice \
                     --cell nlcm_ota_default --out build/default/model_params.json [--work DIR]

Benches (tools/model_benches.py; ideal sources, VDD / Ib / CL from the variant, Vcm 0.6 V):
  * AC, open loop into CL: DC gain A0; unloaded output impedance -> rout (at 0.1 Hz) and cout
    (Im(1/Zout)/w, median over 1-10 kHz); gm = A0/rout. V(a)/Vid gives the node-A pole (reported).
  * Iout-Vid, output held, input common mode = output voltage, 1 mV steps over +-0.6 V, at output
    levels 0.3 ... 1.0 V: the class-AB output-current law (the 0.6 V row, shifted by its zero crossing
    = the offset), how the boost depends on the output level (the other rows, as ratios), and the
    supply current.
  * Transconductance pole vs Vid (AC of the held-output current at DC offsets, 10 mV grid) at the
    same output levels: the model's state u obeys du/dt = T(vd) - T(u) with T' = that pole, so its
    small-signal pole is the measured one at every operating point (at Vid = 0 the OTA's
    non-dominant pole, node A; near the boost threshold the NL-CM's slow critical region).
  * Output-current step, output held at Vcm, Vid 0 -> +0.4 -> 0 -> -0.4 -> 0 V: the boost current
    above the linear part, Fb(u) = F(u) - Fl(u), reaches the output through a first-order lag whose
    time constants (growing / releasing, sourcing / sinking) are fitted by least squares to this
    current waveform. The follower step is NOT used here, so the slew-rate comparison in
    tools/model_compare.py is a prediction.
No figure is hard-coded: everything in the JSON comes from these runs.
"""
import argparse
import concurrent.futures as cf
import json
import math
import os
import sys
import tempfile
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_benches as mb  # noqa: E402

ROWS_V = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]  # output / common-mode levels of the 2-D tables
POLE_STEP = 0.01  # V, grid of the pole table
TAU_GRID = np.logspace(-9, -5, 25)  # s, candidates of the lag fit


def linear_part(u, gm, itail):
    """The class-A part of the law: slope gm at the origin, saturating at the tail current."""
    return itail * np.tanh(gm * u / itail)


def ratio_row(fb_row, fb_ref, eps):
    """Boost at another output level relative to the 0.6 V boost (regularised where both are ~0)."""
    return (fb_row * fb_ref + eps * eps) / (fb_ref * fb_ref + eps * eps)


def pole_integral(u, w):
    """T(u) = integral of the piecewise-linear w(u) (trapezoid; exact for the Hermite in the .va)."""
    return np.concatenate([[0.0], np.cumsum((w[1:] + w[:-1]) / 2 * np.diff(u))])


class StateSim:
    """Held-output simulation of the model's two states (for the lag fit). Vectorised over
    candidate parameter sets; mirrors the equations written by tools/veriloga_write.py."""

    def __init__(self, p):
        self.p = p
        self.lu = np.array(p["law_u"])
        self.li = np.array(p["law_iout"])
        self.pu = np.array(p["pole_u"])
        i6 = ROWS_V.index(0.6)
        self.pw = np.array(p["pole_w"][i6])
        self.pt = pole_integral(self.pu, self.pw)
        self.dense_u = np.arange(self.pu[0] - 0.5, self.pu[-1] + 0.5, 0.0005)
        self.dense_t = self.T_exact(self.dense_u)

    def T_exact(self, x):
        """The Hermite (slopes w) through the integral: the integral of the linear w."""
        pu, pt, pw = self.pu, self.pt, self.pw
        i = np.clip(np.searchsorted(pu, x) - 1, 0, len(pu) - 2)
        h = pu[i + 1] - pu[i]
        t = np.clip((x - pu[i]) / h, 0, 1)
        y = pt[i] + h * (pw[i] * t + (pw[i + 1] - pw[i]) * t * t / 2)
        y = np.where(x < pu[0], pt[0] + pw[0] * (x - pu[0]), y)
        return np.where(x > pu[-1], pt[-1] + pw[-1] * (x - pu[-1]), y)

    def T(self, x):
        return np.interp(x, self.dense_u, self.dense_t)

    def W(self, x):
        return np.interp(x, self.pu, self.pw)

    def run(self, t, vid, taus):
        p = self.p
        gs, gn, rs, rn = [np.atleast_1d(np.asarray(x, float)) for x in taus]
        n = max(len(gs), len(gn), len(rs), len(rn))
        u = np.zeros(n)
        z = np.zeros(n)
        out = np.empty((len(t), n))
        dt = t[1] - t[0]
        for k in range(len(t)):
            vd = vid[k] - p["vos"]
            u = u + (self.T(vd) - self.T(u)) * dt / (1 + self.W(u) * dt)
            fl = linear_part(u, p["gm"], p["itail"])
            tg = np.interp(u, self.lu, self.li) - fl
            e = tg - z
            tau = np.where(tg * e > 0, np.where(tg > 0, gs, gn), np.where(z > 0, rs, rn))
            z = z + e * (1 - np.exp(-dt / tau))
            out[k] = fl + z
        return out


def fill_nan(x, y):
    ok = np.isfinite(y)
    if ok.sum() < len(y) // 2:
        raise RuntimeError("transconductance pole could not be measured at most points")
    return np.interp(x, x[ok], y[ok])


def extract(variant, spice, cell, work):
    c = mb.Conditions.from_variant(variant)
    dut = mb.Dut.transistor(spice, cell)
    t_start = time.time()
    p = {"cell": cell, "variant": os.path.basename(variant), "topology": c.topology, "vdd": c.vdd,
         "ibias": c.ibias, "itail": c.itail, "cl": c.cl, "vcm": mb.VCM, "rows_v": ROWS_V}

    with cf.ThreadPoolExecutor(max_workers=min(8, os.cpu_count() or 1)) as ex:
        f_ac = ex.submit(mb.ac, dut, c, os.path.join(work, "ac"), True)
        f_io = {v: ex.submit(mb.iout, dut, c, os.path.join(work, f"iout_{v}"), 0.6, 0.001, v) for v in ROWS_V}
        f_gp = {v: ex.submit(mb.gm_poles, dut, c, os.path.join(work, f"poles_{v}"), v, 0.6, POLE_STEP) for v in ROWS_V}
        f_st = ex.submit(mb.istep, dut, c, os.path.join(work, "istep"))
        ac, io, gp, st = f_ac.result(), {v: f.result() for v, f in f_io.items()}, \
            {v: f.result() for v, f in f_gp.items()}, f_st.result()

    # ---- small signal
    m = mb.ac_metrics(ac)
    f, Z, Va = ac["f"], ac["Z"], ac["Va"]
    rout = float(Z[0].real)
    band = (f >= 1e3) & (f <= 1e4)
    cout = float(np.median((1 / Z[band]).imag / (2 * np.pi * f[band])))
    fa_node = mb.crossing(f, np.abs(Va) / abs(Va[0]), 2 ** -0.5)
    if not (rout > 0 and cout > 0):
        raise RuntimeError(f"AC extraction failed: rout={rout} cout={cout}")
    gm = abs(ac["A"][0]) / rout
    p.update(a0_db=m["dc_gain_db"], gbw_hz=m["gbw_hz"], pm_deg=m["pm_deg"], rout=rout, cout=cout, gm=gm,
             fa_node_hz=fa_node, vbias_op=ac["vbias_op"])

    # ---- the class-AB law at the nominal output level, its offset and the supply current
    r6 = io[0.6]
    vid, iout, idd = r6["vid"], r6["iout"], r6["idd"]
    idx = np.nonzero((iout[:-1] < 0) & (iout[1:] >= 0))[0]
    if len(idx) != 1:
        raise RuntimeError(f"Iout-Vid curve crosses zero {len(idx)} times; expected once")
    i = idx[0]
    vos = float(np.interp(0.0, iout[i:i + 2], vid[i:i + 2]))
    u = vid - vos
    lo, hi = float(u[0]), float(u[-1])
    fine = np.arange(0, 0.15, 0.005)
    coarse = np.arange(0.15, 0.6, 0.025)
    knots = np.unique(np.round(np.concatenate([-coarse, -fine, fine, coarse, [lo, hi]]), 6))
    knots = knots[(knots >= lo) & (knots <= hi)]
    p.update(vos=vos, iq=float(np.interp(0.0, u, idd)),
             iout_src_max_ua=float(iout.max() * 1e6), iout_snk_max_ua=float(-iout.min() * 1e6))
    p["law_u"] = knots.tolist()
    p["law_iout"] = np.interp(knots, u, iout).tolist()
    p["law_isup"] = np.interp(knots, u, idd).tolist()

    # ---- dependence of the boost on the output level (ratios to the 0.6 V row)
    ru = np.unique(np.round(np.concatenate([-np.arange(0, 0.6, 0.025), np.arange(0, 0.6, 0.025), [lo, hi]]), 6))
    ru = ru[(ru >= lo) & (ru <= hi)]
    eps = 2 * c.itail
    fl = linear_part(ru, gm, c.itail)
    fb6 = np.interp(ru, u, iout) - fl
    p["ratio_u"] = ru.tolist()
    p["ratio_eps"] = eps
    p["ratio"] = []
    for v in ROWS_V:
        r = io[v]
        fr = np.interp(ru, r["vid"] - vos, r["iout"])
        fr = fr - np.interp(0.0, r["vid"] - vos, r["iout"])  # the row's own offset current removed
        p["ratio"].append(ratio_row(fr - fl, fb6, eps).tolist())

    # ---- transconductance pole rows
    pu = gp[0.6]["vid"] - vos
    p["pole_u"] = pu.tolist()
    p["pole_w"] = [(2 * np.pi * fill_nan(gp[v]["vid"], gp[v]["f3"])).tolist() for v in ROWS_V]
    p["fpa"] = float(np.interp(0.0, pu, np.array(p["pole_w"][ROWS_V.index(0.6)])) / (2 * np.pi))

    # ---- boost lag, fitted to the output-current step
    sim = StateSim(p)
    t = np.arange(0, st["t"][-1], 1e-8)
    vd = np.interp(t, st["t"], st["vid"])
    meas = np.interp(t, st["t"], st["iout"])
    scale = float(np.abs(meas).max())
    taus = [1e-6, 1e-6, 1e-7, 1e-7]
    for _ in range(1):
        for k in range(4):
            cand = list(taus)
            cand[k] = TAU_GRID
            cost = np.sqrt(np.mean((sim.run(t, vd, cand) - meas[:, None]) ** 2, axis=0)) / scale
            j = int(np.argmin(cost))
            taus[k] = float(TAU_GRID[j])
    p.update(tau_grow_src=taus[0], tau_grow_snk=taus[1], tau_rel_src=taus[2], tau_rel_snk=taus[3],
             istep_fit_rms=float(cost[j]))
    p["extract_wall_s"] = round(time.time() - t_start, 2)
    return p


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--variant", required=True)
    ap.add_argument("--spice", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--work")
    a = ap.parse_args()
    work = a.work or tempfile.mkdtemp(prefix="model_extract_")
    p = extract(a.variant, a.spice, a.cell, work)
    tmp = a.out + ".tmp"
    with open(tmp, "w") as f:
        json.dump(p, f, indent=1, sort_keys=True)
    os.replace(tmp, a.out)
    print(f"model_extract: {a.cell}: A0 {p['a0_db']:.2f} dB, gm {p['gm'] * 1e6:.4g} uS, rout {p['rout'] / 1e6:.4g} MOhm, "
          f"cout {p['cout'] * 1e15:.3g} fF, pole A {p['fpa'] / 1e6:.3g} MHz (V(a): {p['fa_node_hz'] / 1e6:.3g} MHz), "
          f"vos {p['vos'] * 1e3:.3g} mV, Iq {p['iq'] * 1e6:.3g} uA, Iout +{p['iout_src_max_ua']:.1f}/-{p['iout_snk_max_ua']:.1f} uA, "
          f"boost lag grow {p['tau_grow_src'] * 1e9:.3g}/{p['tau_grow_snk'] * 1e9:.3g} ns release "
          f"{p['tau_rel_src'] * 1e9:.3g}/{p['tau_rel_snk'] * 1e9:.3g} ns (fit rms {100 * p['istep_fit_rms']:.1f} %), "
          f"{p['extract_wall_s']} s")


if __name__ == "__main__":
    main()
