#!/usr/bin/env python3
"""Measure the behavioural-model parameters of one variant on its transistor netlist (mos_tt, 27 C).

    model_extract.py --variant variants/default.toml --spice build/default/nlcm_ota_default.spice \
                     --cell nlcm_ota_default --out build/default/model_params.json [--work DIR]

Benches (tools/model_benches.py; ideal sources, VDD / Ib / CL from the variant, Vcm 0.6 V):
  * AC, open loop into CL: DC gain A0; unloaded output impedance -> rout (at 0.1 Hz) and cout
    (Im(1/Zout)/w, median over 1-10 kHz); gm = A0/rout. V(a)/Vid gives the node-A pole (reported).
  * Iout-Vid, output held at Vcm, 1 mV steps over +-0.6 V, at input common modes 0.3 ... 1.0 V:
    the class-AB output-current law. The 0.6 V row (the usual Iout-Vid bench) gives the offset (its
    zero crossing) and the supply current; each row minus its linear part
    Fl(u) = itail*tanh(gm*u/itail) is the boost Fb(u) at that common mode (the model interpolates).
  * Transconductance pole vs Vid (AC of the held-output current at DC offsets, 10 mV grid) at the
    same common modes: the model's state u obeys du/dt = T(vd) - T(u) with T' = that pole, so its
    small-signal pole is the measured one at every operating point (at Vid = 0 the OTA's
    non-dominant pole, node A; near the boost threshold the NL-CM's slow critical region).
  * Output-current steps, output held at Vcm, input common mode 0.4 / 0.6 / 0.8 V, Vid 0 -> +0.4 -> 0 -> -0.4 -> 0 V: the
    boost grows at a rate that depends on the boost current itself (read off the steps as dI/dt
    vs I), softly limited by a lag near its target; it releases with another lag. The lag time
    constants (sourcing and sinking apart) are fitted by least squares to the three waveforms. The follower step is NOT used here, so the slew-rate
    comparison in tools/model_compare.py is a prediction.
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

ROWS_V = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]  # input common-mode levels of the 2-D tables
# (the boost and the NL-CM poles depend on the input common mode -- through the tail and the input
# pair -- far more than on the output voltage, whose effect the model keeps in rout)
POLE_STEP = 0.01  # V, grid of the pole table
TAU_GRID = np.logspace(-9, -5, 25)  # s, candidates of the lag fit
ISTEP_V = [0.4, 0.6, 0.8]  # output levels of the current-step fit


def monotone_slopes(x, y, pin_zero=None):
    """Fritsch-Carlson slopes (no overshoot between knots); the knot at x = 0 takes `pin_zero`."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    n = len(x)
    h = np.diff(x)
    s = np.diff(y) / h
    d = np.zeros(n)
    d[0], d[-1] = s[0], s[-1]
    for i in range(1, n - 1):
        if s[i - 1] * s[i] > 0:
            w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
            d[i] = (w1 + w2) / (w1 / s[i - 1] + w2 / s[i])
    if pin_zero is not None:
        d[np.argmin(np.abs(x))] = pin_zero
    return d


def hermite_eval(x, y, d, q):
    """Cubic Hermite through (x, y) with slopes d at q, linear with the end slopes outside: the
    same function as the Verilog-A written by tools/veriloga_write.py."""
    x, y, d, q = (np.asarray(a, float) for a in (x, y, d, q))
    i = np.clip(np.searchsorted(x, q) - 1, 0, len(x) - 2)
    h = x[i + 1] - x[i]
    s = (y[i + 1] - y[i]) / h
    c2 = (3 * s - 2 * d[i] - d[i + 1]) / h
    c3 = (d[i] + d[i + 1] - 2 * s) / (h * h)
    dx = q - x[i]
    v = y[i] + dx * (d[i] + dx * (c2 + dx * c3))
    v = np.where(q < x[0], y[0] + d[0] * (q - x[0]), v)
    return np.where(q > x[-1], y[-1] + d[-1] * (q - x[-1]), v)


def row_weights(vc):
    """Hat-function weights of the common-mode rows (clamped to the row range)."""
    v = min(max(vc, ROWS_V[0]), ROWS_V[-1])
    dv = ROWS_V[1] - ROWS_V[0]
    return np.array([max(0.0, 1.0 - abs(v - r) / dv) for r in ROWS_V])


def linear_part(u, gm, itail):
    """The class-A part of the law: slope gm at the origin, saturating at the tail current."""
    return itail * np.tanh(gm * u / itail)


def grid_descent(cost, start, grid, passes=2, refine=0):
    """Least-squares fit of a few parameters on one candidate grid: coordinate descent, each parameter
    in turn set to the grid point of least cost(cand), where cost takes the parameter list with one entry
    replaced by the whole grid (vectorised) and returns one cost per grid point. Used by both extractors.
    refine > 0 (a log-spaced grid): then `passes` more rounds on `refine` points spanning one grid step
    either side of each parameter, so that the result does not hang on the grid's spacing."""
    prm = list(start)
    for _ in range(passes):
        for k in range(len(prm)):
            cand = list(prm)
            cand[k] = grid
            prm[k] = float(grid[int(np.argmin(cost(cand)))])
    if refine:
        step = float(np.log10(grid[1] / grid[0]))
        for _ in range(passes):
            for k in range(len(prm)):
                cand = list(prm)
                local = prm[k] * np.logspace(-step, step, refine)
                cand[k] = local
                prm[k] = float(local[int(np.argmin(cost(cand)))])
    return prm


def pole_integral(u, w):
    """T(u) = integral of the piecewise-linear w(u) (trapezoid; exact for the Hermite in the .va)."""
    return np.concatenate([[0.0], np.cumsum((w[1:] + w[:-1]) / 2 * np.diff(u))])


class StateSim:
    """Simulation of the model's two states at input common mode `vo` (for the lag fit),
    vectorised over candidate parameter sets. Mirrors the equations that tools/veriloga_write.py
    writes: u follows du/dt = T(vd) - T(u); the boost z approaches Fb(u) with a soft slew limit
    S(|z|)*tanh(e/(S*tau)) while it grows (S: the measured growth rate at that current) and with
    tau_rel while it releases; iout = Fl(u) + z."""

    def __init__(self, p, vo):
        self.p = p
        w = row_weights(vo)
        self.grid = np.arange(-1.2, 1.2, 0.0005)
        pu = np.array(p["pole_u"])
        lu = np.array(p["law_u"])
        self.t = np.zeros_like(self.grid)
        self.w = np.zeros_like(self.grid)
        self.fb = np.zeros_like(self.grid)
        for j, wj in enumerate(w):
            if wj == 0:
                continue
            pw = np.array(p["pole_w"][j])
            self.t += wj * hermite_eval(pu, pole_integral(pu, pw), pw, self.grid)
            self.w += wj * np.interp(self.grid, pu, pw)
            fb = np.array(p["boost"][j])
            self.fb += wj * hermite_eval(lu, fb, monotone_slopes(lu, fb, 0.0), self.grid)

    def run(self, t, vid, prm):
        """prm: (tau_grow_src, tau_grow_snk, tau_rel_src, tau_rel_snk), each a scalar or an array
        of candidates. Returns iout (len(t) x candidates)."""
        p = self.p
        tgs, tgn, trs, trn = [np.atleast_1d(np.asarray(x, float)) for x in prm]
        n = max(len(x) for x in (tgs, tgn, trs, trn))
        si, ssr = np.array(p["slew_src_i"]), np.array(p["slew_src_r"])
        ni, snr = np.array(p["slew_snk_i"]), np.array(p["slew_snk_r"])
        u = np.zeros(n)
        z = np.zeros(n)
        out = np.empty((len(t), n))
        dt = t[1] - t[0]
        g, T, W, FB = self.grid, self.t, self.w, self.fb
        for k in range(len(t)):
            vd = vid[k] - p["vos"]
            u = u + (np.interp(vd, g, T) - np.interp(u, g, T)) * dt / (1 + np.interp(u, g, W) * dt)
            tg = np.interp(u, g, FB)
            e = tg - z
            src = tg > 0
            sl = np.where(src, np.interp(np.abs(z), si, ssr), np.interp(np.abs(z), ni, snr))
            tau = np.where(src, tgs, tgn)
            grow = sl * np.tanh(e / (sl * tau)) * dt / (1 + dt / tau)
            rel = e * (1 - np.exp(-dt / np.where(z > 0, trs, trn)))
            z = z + np.where(tg * e > 0, grow, rel)
            out[k] = linear_part(u, p["gm"], p["itail"]) + z
        return out


def fill_nan(x, y):
    """Pole row with the unmeasurable points filled from their neighbours (held at the ends).
    Far out in a class-A law the transconductance is ~0 and has no -3 dB point; there the pole
    does not matter. The points around Vid = 0 must all have been measured."""
    ok = np.isfinite(y)
    core = np.abs(x) <= 0.05
    if not ok[core].all():
        raise RuntimeError("transconductance pole not measurable near Vid = 0")
    return np.interp(x, x[ok], y[ok])


def extract(variant, spice, cell, work):
    c = mb.Conditions.from_variant(variant)
    dut = mb.Dut.transistor(spice, cell)
    t_start = time.time()
    p = {"cell": cell, "variant": os.path.basename(variant), "topology": c.topology, "vdd": c.vdd,
         "ibias": c.ibias, "itail": c.itail, "cl": c.cl, "vcm": mb.VCM, "rows_v": ROWS_V}

    with cf.ThreadPoolExecutor(max_workers=min(8, len(os.sched_getaffinity(0)))) as ex:
        f_ac = ex.submit(mb.ac, dut, c, os.path.join(work, "ac"), True)
        f_io = {v: ex.submit(mb.iout, dut, c, os.path.join(work, f"iout_{v}"), 0.6, 0.001, v) for v in ROWS_V}
        f_gp = {v: ex.submit(mb.gm_poles, dut, c, os.path.join(work, f"poles_{v}"), v, 0.6, POLE_STEP) for v in ROWS_V}
        f_st = {v: ex.submit(mb.istep, dut, c, os.path.join(work, f"istep_{v}"), vcm=v) for v in ISTEP_V}
        ac, io, gp, st = f_ac.result(), {v: f.result() for v, f in f_io.items()}, \
            {v: f.result() for v, f in f_gp.items()}, {v: f.result() for v, f in f_st.items()}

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
    p["law_iout"] = np.interp(knots, u, iout).tolist()  # the 0.6 V row, for the record
    p["law_isup"] = np.interp(knots, u, idd).tolist()

    # ---- the boost (law minus its linear part) at every common mode, on the law's knots
    p["boost"] = []
    for v in ROWS_V:
        r = io[v]
        fr = np.interp(knots, r["vid"] - vos, r["iout"])
        fr = fr - np.interp(0.0, r["vid"] - vos, r["iout"])  # the row's own offset current removed
        p["boost"].append((fr - linear_part(knots, gm, c.itail)).tolist())

    # ---- transconductance pole rows
    pu = gp[0.6]["vid"] - vos
    p["pole_u"] = pu.tolist()
    p["pole_w"] = [(2 * np.pi * fill_nan(gp[v]["vid"], gp[v]["f3"])).tolist() for v in ROWS_V]
    p["fpa"] = float(np.interp(0.0, pu, np.array(p["pole_w"][ROWS_V.index(0.6)])) / (2 * np.pi))

    # ---- boost growth rate vs boost current, read off the current steps: the level with the
    # largest final current of each polarity, up to 90 % of it (beyond, the lag takes over)
    for name, sign, seg in (("src", 1, 0), ("snk", -1, 2)):
        best = max(st.values(), key=lambda r: sign * r["iout"][np.searchsorted(r["t"], r["t0"] + (seg + 1) * r["hold"]) - 1])
        t0 = best["t0"] + seg * best["hold"] + 2e-9
        ts = np.arange(t0, t0 + best["hold"] * 0.5, 50e-9)
        cur = sign * np.interp(ts, best["t"], best["iout"])
        fin = cur[-1]
        rate = np.gradient(cur, ts)
        keep = (cur < 0.9 * fin) & (rate > 0)
        ci, cr = cur[keep], rate[keep]
        order = np.argsort(ci)
        ci, cr = ci[order], cr[order]
        grid = np.linspace(0.0, ci.max(), 16)
        p[f"slew_{name}_i"] = grid.tolist()
        p[f"slew_{name}_r"] = np.interp(grid, ci, cr).tolist()

    # ---- boost lag time constants, fitted to the output-current steps at three output levels
    data = []
    for v, r in st.items():
        t = np.arange(0, r["t"][-1], 5e-9)
        data.append((StateSim(p, v), t, np.interp(t, r["t"], r["vid"]), np.interp(t, r["t"], r["iout"])))
    scale = max(float(np.abs(d[3]).max()) for d in data)
    prm = [1e-6, 1e-6, 1e-7, 1e-7]

    def cost(cand):
        e2 = sum(np.mean((sim.run(t, vd, cand) - meas[:, None]) ** 2, axis=0) for sim, t, vd, meas in data)
        return np.sqrt(e2 / len(data)) / scale

    prm = grid_descent(cost, prm, TAU_GRID)
    p.update(tau_grow_src=prm[0], tau_grow_snk=prm[1], tau_rel_src=prm[2], tau_rel_snk=prm[3],
             istep_fit_rms=float(cost(prm)[0]))
    p["extract_wall_s"] = round(time.time() - t_start, 2)
    return p


def cli(extract_fn, name, summary):
    """The command line of an extractor (this one and tools/model_extract_ts.py): measure, write the
    parameters atomically, print `summary(cell, p)`."""
    ap = argparse.ArgumentParser(description=sys.modules["__main__"].__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--variant", required=True)
    ap.add_argument("--spice", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--work")
    a = ap.parse_args()
    work = a.work or tempfile.mkdtemp(prefix=f"{name}_")
    p = extract_fn(a.variant, a.spice, a.cell, work)
    tmp = a.out + ".tmp"
    with open(tmp, "w") as f:
        json.dump(p, f, indent=1, sort_keys=True)
    os.replace(tmp, a.out)
    print(f"{name}: {a.cell}: " + summary(p))


def summary(p):
    return (f"A0 {p['a0_db']:.2f} dB, gm {p['gm'] * 1e6:.4g} uS, rout {p['rout'] / 1e6:.4g} MOhm, "
            f"cout {p['cout'] * 1e15:.3g} fF, pole A {p['fpa'] / 1e6:.3g} MHz (V(a): {p['fa_node_hz'] / 1e6:.3g} MHz), "
            f"vos {p['vos'] * 1e3:.3g} mV, Iq {p['iq'] * 1e6:.3g} uA, Iout +{p['iout_src_max_ua']:.1f}/-{p['iout_snk_max_ua']:.1f} uA, "
            f"boost growth {p['slew_src_r'][1]:.3g}..{p['slew_src_r'][-1]:.3g}/{p['slew_snk_r'][1]:.3g}..{p['slew_snk_r'][-1]:.3g} uA/us, "
            f"lag {p['tau_grow_src'] * 1e9:.3g}/{p['tau_grow_snk'] * 1e9:.3g} ns, release "
            f"{p['tau_rel_src'] * 1e9:.3g}/{p['tau_rel_snk'] * 1e9:.3g} ns (fit rms {100 * p['istep_fit_rms']:.1f} %), "
            f"{p['extract_wall_s']} s")


def main():
    cli(extract, "model_extract", summary)


if __name__ == "__main__":
    main()
