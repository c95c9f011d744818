#!/usr/bin/env python3
"""Measure the behavioural-model parameters of the two-stage OTA (topology two_stage) on its transistor
netlist (mos_tt, 27 C); tools/veriloga_write_ts.py writes the Verilog-A from them.

    model_extract_ts.py --variant variants/ts_cl160.toml --spice build/ts_cl160/ts_ota_ts_cl160.spice \
                        --cell ts_ota_ts_cl160 --out build/ts_cl160/model_params.json [--work DIR]

The NL-CM model's single state does not fit a Miller two-stage: the model keeps the circuit's two
stages and its compensation network. The first stage's high-impedance output d1 (gate of the output
PMOS MP, drain of M1/M4, one end of RZ) and the sink path's mirror node nd (gates of the output NMOS)
are probed *by name*: the benches use a copy of the subcircuit with them brought out as extra ports
(model_benches.Dut.probe) and hold them with ideal sources.

Benches (tools/model_benches.py; ideal sources, VDD / Ib / CL from the variant, Vcm 0.6 V):
  * Iout-Vid, output held at Vcm, d1 free, 1 mV steps over +-0.6 V: offset vos (the zero crossing),
    the supply-current law Isup(u), the peak output currents
    (the output stage's sourcing and sinking limits isrc_max / isnk_max).
  * d1 swept -0.05 ... 1.25 V at Vid = vos, output held, nd free: the zero of the output current, the
    quiescent level Vq of d1 (read off this law, not off the free sweep, where V(d1) moves ~50 mV per
    mV of Vid).
  * The sink node nd, d1 held at Vq, u = 0, nd swept: its zero, the quiescent level Vnq; the current
    into nd minus that at Vnq (the diode MND's law, nd_law) and the output current minus that at Vnq
    (the output NMOS's law, nd_out).
  * d1 held at each of the levels VROWS (-0.05 ... 1.25 V, two of them 5 mV either side of Vq), nd
    held at Vnq, output held at Vcm, Vid swept over vos +- 0.6 V: the current the first stage pushes
    into d1, F(u, V) (u = Vid - vos; the adaptive-biased large-signal law, its output conductance and
    its limits at the rails in one 2-D table), and the current the first stage's mirror MQ and MPN
    push into nd, Fn(u, V) (with d1 low, M1 in triode, the first stage's reaction reaches nd). The
    current into nd splits into Fn(u, V(d1)) plus the diode's law of V(nd): measured with d1 at 0.2,
    Vq and 1.1 V, the curves in V(nd) agree to 0.01 uA once shifted, so the two are tabulated apart.
  * d1 swept as above with nd held at Vnq: the output current P(V) (the output PMOS; the NMOS at its
    quiescent current).
  * Output swept -0.1 ... 1.3 V with d1 held low (MP on: sourcing) and high (MP off, the input at the
    sink peak: sinking): the shapes ksrc(vo), ksnk(vo) of the two halves over the output range and
    past the rails (1 at Vcm), applied to the currents' departures from the op.
  * d1 held at Vq, nd at Vnq, output held, u = 0, input common mode swept 0.3 ... 1.0 V: the
    currents into d1 and nd and the output current minus those at Vcm (the common mode at the op).
  * d1 held at Vq, nd at Vnq, output held, Vid swept at each input common mode of CM_ROWS: the
    departures from u = 0 minus those at Vcm (at large |u| the common mode matters far more; the
    model's cm_scale, on by default).
  * Two-port d1 / out (both held, nd held, inputs AC-grounded): the bridging admittance -Y12 is the
    RZ-CC branch (cc from its reactance, rz from its resistance, median over 1 kHz - 1 MHz); the rest
    of Y11 the capacitance c1 of d1, the rest of Y22 the output conductance go and capacitance cout.
    The admittance of nd (d1 held): its capacitance cnd (the output NMOS's gates) and conductance.
  * d1 held at Vq, nd at Vnq, output held, AC of the currents into d1 and nd at DC inputs on a 10 mV
    grid: the -3 dB frequency of the first stage's transconductance (w1, the d2 mirror and the FVF
    loop) and of the mirror's into nd (w2, through d2) vs u; the model's states u1, u2 obey
    du/dt = T(vd) - T(u), T' = w (at small signal; the rate's limit below). nd's own pole is the
    node's, gnd / cnd, from its law and capacitance.
  * Output-current steps (model_benches.istep), output held at Vcm, each polarity (+-0.4 V) from rest,
    the input stepped differentially and on inp alone (ISTEP_RUNS), 10 us each level: the first
    stage's adaptive bias and the mirror take their time to move at large signal (the tail and the
    FVF nodes slew on nA currents), which the small-signal poles do not hold: each state's rate is
    limited to S (du/dt = r/sqrt(1 + (r/S)^2)), the four limits (rising / falling, u1 / u2) fitted by
    least squares to the step from rest and the return with HeldSim, a Python copy of the model's
    equations with the output held. The follower step is NOT used: the slew rows of
    tools/model_compare.py are a prediction.
  * The open-loop AC bench (model_benches.ac, V(d1) probed): A0, GBW, PM, first-stage gain, for the
    record and for the check that the parts above add up to the measured gain.
No figure is hard-coded: everything in the JSON comes from these runs.
"""
import concurrent.futures as cf
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_benches as mb  # noqa: E402
import model_extract as me  # noqa: E402

NODE = "d1"  # the first stage's output / the output PMOS's gate (crates/nlcm/src/two_stage.rs)
# the sink path's mirror node: drains of MQ (gate d2) and MPN, the diode MND/MNDS, the gates of the output
# NMOS MN/MNS. Its capacitance (the 28-finger output NMOS's gates) charged by the MQ-minus-diode current
# is what sets the falling edge: the model keeps it as a node (an earlier rate-limited copy of vd fitted
# to held-output steps predicted the follower's falling slew 28 % low)
SINK = "nd"
# levels of nd for the sink node's law and the output NMOS's (nd sits near 0.24 V at rest, 0.55 V
# at the falling edge's peak)
NLO, NHI, NSTEP = -0.05, 1.25, 0.002
# levels of d1 for F(u, V), plus two at Vq +- DQ; 50 mV apart where the first stage's law and the
# output PMOS change fastest (d1 low: MP on hard, M1 near triode)
VROWS = [-0.05] + [round(0.05 * k, 3) for k in range(12)] + [round(0.1 * k, 3) for k in range(6, 13)] + [1.25]
DQ = 0.005  # V: the op sits between the rows Vq - DQ and Vq + DQ (local slope = the output conductance)
POLE_STEP = 0.01
CM_LO, CM_HI, CM_STEP = 0.3, 1.0, 0.01  # V, input common-mode sweep (u = 0)
# input common modes of the large-signal rows (d1 held at Vq, Vid swept at each); the model blends
# between them (C1 in Vc) and holds Vc inside them
CM_ROWS = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]

CM_ROW_STEP = 0.002  # V, their Vid step
VO_LO, VO_HI, VO_STEP = -0.1, 1.3, 0.005  # V, output sweep (past the rails)
SLEW_GRID = np.logspace(4, 8.5, 19)  # V/s, candidates of the states' slew limits
SLEW_REFINE = 21  # then 21 points across one grid step either side (the fit does not hang on the grid)
FIT_DT = 4e-9  # s, step of the fit's simulation: converged (2 ns fits the same limits to 4 digits; 10 ns puts su1_p 6 % higher)
SETTLE_STEPS, SETTLE_DT = 200, 1e-6  # the fit's simulation first finds the DC state (implicit, long steps)
ISTEP_HOLD = 10e-6  # s, each level of the output-current steps used for the fit
# (first level, step on inp alone), input common mode and output at Vcm: each polarity from rest, the
# input stepped differentially (0 -> v -> 0 -> -v -> 0) and on inp alone (inn at Vcm: the common mode
# moves by half the step, as it does at a follower's edge, where the tail and the adaptive bias follow
# it). The fit uses the step from rest and the return to it; the output never moves, so the slew rows
# of tools/model_compare.py stay a prediction.
ISTEP_RUNS = [(0.4, False), (-0.4, False), (0.4, True), (-0.4, True)]


def law_knots(lo, hi):
    fine = np.arange(0, 0.1, 0.005)
    mid = np.arange(0.1, 0.3, 0.01)
    coarse = np.arange(0.3, 0.6, 0.025)
    k = np.unique(np.round(np.concatenate([-coarse, -mid, -fine, fine, mid, coarse, [lo, hi]]), 6))
    return k[(k >= lo) & (k <= hi)]


def median_band(f, y, lo, hi):
    band = (f >= lo) & (f <= hi)
    return float(np.median(y[band]))


class HeldSim:
    """The model of tools/veriloga_write_ts.py with its output held at Vcm (the output-current step
    bench), vectorised over candidate slew limits of the two states, for their fit. Same equations:
    du/dt = r/sqrt(1 + (r/S)^2), r = T(vd) - T(u) (S = su_p rising, su_n falling); d1 with c1, gb, rz-cc to the
    held output and F(u1, V) from the rows; nd with cnd, Fn(u2, V) + the diode's law of V(nd);
    iout = pq + ip + nd_out(V(nd)) (ksrc = ksnk = 1 at Vcm), ip = P(V) - pq."""

    def __init__(self, p):
        self.p = p
        self.g = np.arange(-0.6 - 1e-3, 0.6 + 1e-3, 0.0005)
        lu = np.array(p["law_u"])
        pu = np.array(p["pole_u"])
        self.T, self.W = [], []
        for key in ("pole_w1", "pole_w2"):
            w = np.array(p[key])
            self.T.append(me.hermite_eval(pu, me.pole_integral(pu, w), w, self.g))
        self.rows = np.array(p["rows_v"])
        samp = lambda tab: np.array([me.hermite_eval(lu, np.array(r), me.monotone_slopes(lu, np.array(r)), self.g)
                                     for r in tab])
        self.F = samp(p["first"])
        self.Fn = samp(p["sink_in"])
        pv, pi = np.array(p["pmos_v"]), np.array(p["pmos_i"])
        self.pv, self.pi = pv, me.hermite_eval(pv, pi, me.monotone_slopes(pv, pi), pv)
        self.nv, self.nlaw, self.nout = np.array(p["nd_v"]), np.array(p["nd_law"]), np.array(p["nd_out"])
        self.nslope = np.gradient(self.nlaw, self.nv)
        self.ulo, self.uhi = lu[0], lu[-1]
        # the common mode's corrections (as the .va: rows blended in Vc, Vc held inside the rows)
        self.cmr = np.array(p["cm_rows"])
        self.CMF, self.CMN = samp(p["cm_dfirst"]), samp(p["cm_dsink"])

    def cm_at(self, tab, u, vc):
        """The common-mode rows `tab` at states u, blended at input common mode vc (smoothstep), as the .va."""
        cb = min(max(vc, self.cmr[0]), self.cmr[-1])
        j = int(min(max(np.searchsorted(self.cmr, cb) - 1, 0), len(self.cmr) - 2))
        a = (cb - self.cmr[j]) / (self.cmr[j + 1] - self.cmr[j])
        a = a * a * (3 - 2 * a)
        lo, hi = np.interp(u, self.g, tab[j]), np.interp(u, self.g, tab[j + 1])
        return lo + a * (hi - lo)

    def rows_at(self, tab, u, v):
        """tab rows at states u (per candidate), linear in v between the rows; value and slope in v."""
        vc = np.clip(v, self.rows[0], self.rows[-1])
        j = np.clip(np.searchsorted(self.rows, vc) - 1, 0, len(self.rows) - 2)
        k = np.clip(np.searchsorted(self.g, u), 1, len(self.g) - 1)
        a = (u - self.g[k - 1]) / (self.g[k] - self.g[k - 1])
        idx = np.arange(len(u))
        lo = tab[j, k - 1] * (1 - a) + tab[j, k] * a
        hi = tab[j + 1, k - 1] * (1 - a) + tab[j + 1, k] * a
        h = self.rows[j + 1] - self.rows[j]
        b = (vc - self.rows[j]) / h
        return lo + b * (hi - lo), (hi - lo) / h, idx

    def run(self, t, vid, vcs, vo, s1p, s1n, s2p, s2n):
        """Output current (A; time x candidate) with the output held at vo, inputs vid(t), vc(t); the
        nodes start at the DC state of the first input (as the transistor bench, from its op)."""
        p = self.p
        cmv = p["cm_v"]
        s1p, s1n, s2p, s2n = np.broadcast_arrays(*[np.atleast_1d(np.asarray(x, float)) for x in (s1p, s1n, s2p, s2n)])
        n = len(s1p)
        c1, cc, rz, gb, pq, gr = p["c1"], p["cc"], p["rz"], p["gb"], p["pq"], p["grail"]
        vd0 = min(max(vid[0] - p["vos"], self.ulo), self.uhi)
        u1 = np.full(n, vd0)
        u2 = np.full(n, vd0)
        v = np.full(n, p["vq"])
        vz = v.copy()
        vn = np.full(n, p["vnq"])
        cnd, nv = p["cnd"], self.nv
        out = np.empty((len(t), n))
        dt0 = t[1] - t[0]
        g, T1, T2 = self.g, self.T[0], self.T[1]
        kso = np.interp(vo, p["vo_k"], p["ksrc"])
        ksn = np.interp(vo, p["vo_k"], p["ksnk"])
        goterm = p["go"] * (vo - p["vcm"])
        # DC state first: implicit Euler on the nodes with long steps at the first input (states at vd0)
        for i in range(-SETTLE_STEPS, len(t)):
            dt = SETTLE_DT if i < 0 else dt0
            vc = vcs[max(i, 0)]
            if i >= 0:
                vd = min(max(vid[i] - p["vos"], self.ulo), self.uhi)
                tv1, tv2 = np.interp(vd, g, T1), np.interp(vd, g, T2)
                r1 = tv1 - np.interp(u1, g, T1)
                r2 = tv2 - np.interp(u2, g, T2)
                sl1 = np.where(r1 > 0, s1p, s1n)
                sl2 = np.where(r2 > 0, s2p, s2n)
                u1 = u1 + dt * r1 / np.sqrt(1 + (r1 / sl1) ** 2)
                u2 = u2 + dt * r2 / np.sqrt(1 + (r2 / sl2) ** 2)
            f, dfv, _ = self.rows_at(self.F, u1, v)
            vcl = np.clip(v, self.rows[0], self.rows[-1])
            f = f - gr * (v - vcl) + self.cm_at(self.CMF, u1, vc) + np.interp(vc, cmv, p["cm_first"])
            dfv = np.where(v == vcl, dfv, -gr)
            # implicit Euler on d1 (c1, F, gb to the held output, rz to nz) and nz (cc to the held output)
            gz = 1 / rz
            rhs = f + gb * (vo - v) - gz * (v - vz)
            gv = -dfv + gb + gz
            v = v + dt * rhs / (c1 + dt * gv)
            vz = vz + dt * gz * (v - vz) / (cc + dt * gz)
            # implicit Euler on nd: cnd, Fn(u2, V(d1)) + the diode's law (its slope the node's conductance)
            fn, _, _ = self.rows_at(self.Fn, u2, v)
            vnc = np.clip(vn, nv[0], nv[-1])
            fn = fn + np.interp(vnc, nv, self.nlaw) + self.cm_at(self.CMN, u2, vc) + np.interp(vc, cmv, p["cm_sink"])
            gn = -np.interp(vnc, nv, self.nslope)
            vn = vn + dt * fn / (cnd + dt * gn)
            if i < 0:
                continue
            ip = np.interp(np.clip(v, self.pv[0], self.pv[-1]), self.pv, self.pi) - pq
            dep = np.interp(np.clip(vn, nv[0], nv[-1]), nv, self.nout)
            io = (pq + np.maximum(ip, 0) * kso + np.minimum(ip, 0) + np.maximum(dep, 0) * kso + np.minimum(dep, 0) * ksn
                  + np.interp(vc, cmv, p["cm_out"]))
            out[i] = np.clip(io, -p["isnk_max"], p["isrc_max"]) - goterm
        return out


def cm_deltas(cr, vcs, vos, knots):
    """The large-signal laws' change with the input common mode on the knots: rows (one per common
    mode of vcs) of the departure from u = 0 at that common mode minus the departure at Vcm, for the
    first stage's current into d1 and for the current into nd (d1 at Vq, nd at Vnq, output held). Zero
    at u = 0 (the common mode's effect there is cm_first / cm_sink) and on the row at Vcm."""
    get = lambda r, key: r["inode"][0] if key == "inode" else r["ihold"][key][0]
    dep = lambda r, key: (np.interp(knots, r["vid"] - vos, get(r, key)) - np.interp(0.0, r["vid"] - vos, get(r, key)))
    ref = cr[vcs.index(mb.VCM)]
    return [[(dep(r, key) - dep(ref, key)).tolist() for r in cr] for key in ("inode", SINK)]


def fit_slew(p, steps):
    """Slew limits of the states u1 (first stage) and u2 (sink path), rising and falling, fitted by
    least squares (coordinate search on a log grid) to the output-current steps of the transistors."""
    sim = HeldSim(p)
    data = []
    for st in steps:
        # the step from rest and the return to 0 only: after a sourcing step the transistors' output
        # PMOS still drives 180 uA 10 us later (d1 recovers on the first stage's quiescent current), so
        # the opposite step that follows would start from a state no bench of the model's use starts from
        t = np.arange(0, st["t0"] + 2 * st["hold"], FIT_DT)
        data.append((t, np.interp(t, st["t"], st["vid"]), np.interp(t, st["t"], st["vc"]), st["vout"],
                     np.interp(t, st["t"], st["iout"])))
    scale = max(float(np.abs(d[4]).max()) for d in data)
    prm = [1e7, 1e7, 1e7, 1e7]

    def cost(cand):
        e2 = sum(np.mean((sim.run(t, vid, vc, vo, *cand) - meas[:, None]) ** 2, axis=0) for t, vid, vc, vo, meas in data)
        return np.sqrt(e2 / len(data)) / scale

    prm = me.grid_descent(cost, prm, SLEW_GRID, refine=SLEW_REFINE)
    return prm, float(cost(prm)[0])


def extract(variant, spice, cell, work):
    c = mb.Conditions.from_variant(variant)
    if c.topology != "two_stage":
        raise SystemExit(f"model_extract_ts: {variant} is topology {c.topology}, not two_stage")
    t_start = time.time()
    dut = mb.Dut.transistor(spice, cell)
    pdut = mb.Dut.probe(spice, cell, [NODE, SINK], os.path.join(work, "probe"))
    p = {"cell": cell, "variant": os.path.basename(variant), "topology": c.topology, "vdd": c.vdd,
         "ibias": c.ibias, "itail": c.itail, "cl": c.cl, "vcm": mb.VCM, "probe_node": NODE, "sink_node": SINK}

    # ---- first round: the offset (free d1, output held) and the open-loop AC
    with cf.ThreadPoolExecutor(max_workers=min(4, len(os.sched_getaffinity(0)))) as ex:
        f_ac = ex.submit(mb.ac, dut, c, os.path.join(work, "ac"), NODE)
        f_io = ex.submit(mb.iout, dut, c, os.path.join(work, "iout"), 0.6, 0.001, mb.VCM, NODE)
        ac, io = f_ac.result(), f_io.result()
    vid, iout, idd = io["vid"], io["iout"], io["idd"]
    idx = np.nonzero((iout[:-1] < 0) & (iout[1:] >= 0))[0]
    if len(idx) != 1:
        raise RuntimeError(f"Iout-Vid curve crosses zero {len(idx)} times; expected once")
    i = idx[0]
    vos = float(np.interp(0.0, iout[i:i + 2], vid[i:i + 2]))
    u = vid - vos
    knots = law_knots(float(u[0]), float(u[-1]))
    p.update(vos=vos, iq=float(np.interp(0.0, u, idd)),
             isrc_max=float(iout.max()), isnk_max=float(-iout.min()),
             iout_src_max_ua=float(iout.max() * 1e6), iout_snk_max_ua=float(-iout.min() * 1e6))
    p["law_u"] = knots.tolist()
    p["law_isup"] = np.interp(knots, u, idd).tolist()
    p["law_iout_free"] = np.interp(knots, u, iout).tolist()  # for the record (d1 free)
    p["law_vd1_free"] = np.interp(knots, u, io["vp"]).tolist()
    m = mb.ac_metrics(ac)
    p.update(a0_db=m["dc_gain_db"], gbw_hz=m["gbw_hz"], pm_deg=m["pm_deg"], vbias_op=ac["vbias_op"],
             a1_db=float(20 * np.log10(abs(ac["Vp"][0]))))

    # ---- second round, d1 held: the output PMOS law P(V) at Vid = vos, and its zero, the quiescent
    # level Vq of d1 (V(d1) itself moves ~50 mV per mV of Vid there: read off P, not off the free sweep)
    ns = mb.node_sweep(pdut, c, os.path.join(work, "pmos"), NODE, VROWS[0], VROWS[-1], 0.002, vos)
    k = np.nonzero((ns["iout"][:-1] > 0) & (ns["iout"][1:] <= 0))[0]
    if len(k) != 1:
        raise RuntimeError(f"output PMOS law crosses zero {len(k)} times; expected once")
    k = k[0]
    vq = float(np.interp(0.0, ns["iout"][k:k + 2][::-1], ns["v"][k:k + 2][::-1]))
    p["vq"] = vq

    # ---- the sink node nd, d1 held at Vq, u = 0: its quiescent level Vnq (the zero of the current into
    # it), the diode's law and the output NMOS's, both as departures from Vnq
    nn = mb.node_sweep(pdut, c, os.path.join(work, "sink"), SINK, NLO, NHI, NSTEP, vos, hold={NODE: vq})
    k = np.nonzero((nn["inode"][:-1] > 0) & (nn["inode"][1:] <= 0))[0]
    if len(k) != 1:
        raise RuntimeError(f"current into {SINK} crosses zero {len(k)} times; expected once")
    k = k[0]
    vnq = float(np.interp(0.0, nn["inode"][k:k + 2][::-1], nn["v"][k:k + 2][::-1]))
    nk = np.round(np.arange(NLO, NHI + 1e-9, 0.01), 6)
    at = lambda y, x: np.interp(x, nn["v"], y)
    p.update(vnq=vnq, nd_v=nk.tolist(), nd_law=(at(nn["inode"], nk) - at(nn["inode"], vnq)).tolist(),
             nd_out=(at(nn["iout"], nk) - at(nn["iout"], vnq)).tolist())
    held = {SINK: vnq}

    # ---- third round: d1 held at the rows / at Vq
    rows = sorted({round(v, 4) for v in VROWS if abs(v - vq) > 0.03} | {round(vq - DQ, 6), round(vq + DQ, 6)})
    with cf.ThreadPoolExecutor(max_workers=min(4, len(os.sched_getaffinity(0)))) as ex:
        # nd held at Vnq throughout: the current into it is Fn(u, V(d1)), the output current P(V(d1))
        f_fs = ex.submit(mb.forced_sweeps, pdut, c, os.path.join(work, "rows"), NODE, rows, 0.6, 0.001, vos,
                         hold=held)
        f_pm = ex.submit(mb.node_sweep, pdut, c, os.path.join(work, "pmos_held"), NODE, VROWS[0], VROWS[-1], 0.002,
                         vos, hold=held)
        f_tp = ex.submit(mb.twoport, pdut, c, os.path.join(work, "twoport"), NODE, vq, vos, hold=held)
        f_tn = ex.submit(mb.twoport, pdut, c, os.path.join(work, "twoport_nd"), SINK, vnq, vos, hold={NODE: vq})
        f_gp = ex.submit(mb.gm_poles, pdut, c, os.path.join(work, "poles"), mb.VCM, 0.6, POLE_STEP,
                         {NODE: vq, SINK: vnq}, (f"vf_{NODE}", f"vf_{SINK}"), vos)
        f_cm = ex.submit(mb.cm_sweep, pdut, c, os.path.join(work, "cm"), CM_LO, CM_HI, CM_STEP, vos,
                         {NODE: vq, SINK: vnq})
        # the large-signal laws at each input common mode of CM_ROWS (d1 held at Vq, nd at Vnq, output held)
        f_cr = [ex.submit(mb.forced_sweeps, pdut, c, os.path.join(work, f"cmrow_{vc:g}"), NODE, [vq], 0.6,
                          CM_ROW_STEP, vos, vc, hold=held) for vc in CM_ROWS]
        # the output stage over the output range and past the rails: sourcing (d1 held low, MP on)
        # and sinking (d1 held high, MP off, the input at the sink path's peak)
        useq = vid - vos
        usnk = float(useq[np.argmin(iout)])
        f_os = ex.submit(mb.out_sweep, pdut, c, os.path.join(work, "out_src"), VO_LO, VO_HI, VO_STEP, vos,
                         {NODE: VROWS[1], **held})
        f_on = ex.submit(mb.out_sweep, pdut, c, os.path.join(work, "out_snk"), VO_LO, VO_HI, VO_STEP, vos + usnk,
                         {NODE: VROWS[-1]})
        fs, tp, gp, cm, pm, tn = f_fs.result(), f_tp.result(), f_gp.result(), f_cm.result(), f_pm.result(), f_tn.result()
        f_st = [ex.submit(mb.istep, dut, c, os.path.join(work, f"istep_{k}"), vstep=v, hold=ISTEP_HOLD, single=se)
                for k, (v, se) in enumerate(ISTEP_RUNS)]
        osrc, osnk, st = f_os.result(), f_on.result(), [f.result() for f in f_st]
        cr = [f.result() for f in f_cr]

    # two-port: RZ-CC branch, the DC bridging conductance gb (gate leakage of MP), c1, go, cout
    ft = tp["f"]
    yb = -tp["Y12"]
    gb = float(yb[0].real)
    zb = 1 / (yb - gb)
    cc = median_band(ft, -1 / (2 * np.pi * ft * zb.imag), 1e3, 1e6)
    rz = median_band(ft, zb.real, 1e5, 1e6)
    c1 = median_band(ft, (tp["Y11"] - yb).imag / (2 * np.pi * ft), 1e3, 1e5)
    cout = median_band(ft, (tp["Y22"] - yb).imag / (2 * np.pi * ft), 1e3, 1e5)
    go = float((tp["Y22"][0] - yb[0]).real)
    g1_ac = float((tp["Y11"][0] - yb[0]).real)
    # nd: its capacitance (to ground and to the AC-grounded output and d1) and conductance at Vnq
    fn_ = tn["f"]
    cnd = median_band(fn_, tn["Y11"].imag / (2 * np.pi * fn_), 1e3, 1e5)
    gnd_ac = float(tn["Y11"][0].real)
    vcm = mb.VCM

    # F(u, V): the first stage's current into d1, one row per held level, without gb's current
    # (the model has gb as its own branch from d1 to the output)
    uu = fs["vid"] - vos
    p["rows_v"] = rows
    p["first"] = [(np.interp(knots, uu, fs["inode"][j]) - gb * (vcm - v)).tolist() for j, v in enumerate(rows)]
    # beyond the end rows the model gives d1 the steepest conductance of the end segments
    fr = np.array(p["first"])
    p["grail"] = float(max(np.max(np.abs(fr[1] - fr[0])) / (rows[1] - rows[0]),
                           np.max(np.abs(fr[-1] - fr[-2])) / (rows[-1] - rows[-2])))
    jq = rows.index(round(vq - DQ, 6))
    # Fn(u, V): the current the first stage's mirror MQ and MPN push into nd (held at Vnq), one row per
    # held level of d1 (with d1 low, M1 in triode, the first stage's reaction reaches nd: the rows differ)
    p["sink_in"] = [np.interp(knots, uu, fs["ihold"][SINK][j]).tolist() for j in range(len(rows))]
    # P(V): the output current at u = 0 with nd held at Vnq (the output PMOS; without gb's current)
    pk = np.round(np.arange(VROWS[0], VROWS[-1] + 1e-9, 0.01), 6)
    p["pmos_v"] = pk.tolist()
    p["pmos_i"] = (np.interp(pk, pm["v"], pm["iout"]) - gb * (pk - vcm)).tolist()
    # the output range: the sourcing and sinking laws' shapes vs Vout, 1 at Vcm
    vk = np.round(np.arange(VO_LO, VO_HI + 1e-9, 0.02), 6)
    ks = np.interp(vk, osrc["vo"], osrc["iout"]) / np.interp(vcm, osrc["vo"], osrc["iout"])
    kn = np.interp(vk, osnk["vo"], osnk["iout"]) / np.interp(vcm, osnk["vo"], osnk["iout"])
    p.update(vo_k=vk.tolist(), ksrc=ks.tolist(), ksnk=kn.tolist(), usnk=usnk)
    # the input common mode's effect at u = 0 (d1 held at Vq), relative to Vcm
    p["cm_v"] = cm["vc"].tolist()
    p["cm_first"] = (cm["inode"][NODE] - np.interp(vcm, cm["vc"], cm["inode"][NODE])).tolist()
    p["cm_out"] = (cm["iout"] - np.interp(vcm, cm["vc"], cm["iout"])).tolist()
    p["cm_sink"] = (cm["inode"][SINK] - np.interp(vcm, cm["vc"], cm["inode"][SINK])).tolist()
    # ... and at large |u|, where it is far larger: per common-mode row, the first stage's departure
    # from u = 0 (current into d1) and the sink path's (current into nd) minus those at Vcm
    dfi, dde = cm_deltas(cr, CM_ROWS, vos, knots)
    p.update(cm_rows=CM_ROWS, cm_dfirst=dfi, cm_dsink=dde)

    # small-signal pieces of the laws at the op, and the gain they add up to
    du = 1e-3
    fq = lambda uq: 0.5 * (np.interp(uq, uu, fs["inode"][jq]) + np.interp(uq, uu, fs["inode"][jq + 1]))
    gm1 = float(-(fq(du) - fq(-du)) / (2 * du))
    g1 = float(-(np.interp(0.0, uu, fs["inode"][jq + 1]) - np.interp(0.0, uu, fs["inode"][jq])) / (2 * DQ))
    gm2 = float(-np.interp(vq, pk, np.gradient(np.array(p["pmos_i"]), pk)))
    # the sink path's feedforward: Fn's slope in u over the diode's conductance times the output NMOS's
    fnq = lambda uq: 0.5 * (np.interp(uq, uu, fs["ihold"][SINK][jq]) + np.interp(uq, uu, fs["ihold"][SINK][jq + 1]))
    gnd = float(-np.interp(vnq, nk, np.gradient(np.array(p["nd_law"]), nk)))
    gmn = float(-np.interp(vnq, nk, np.gradient(np.array(p["nd_out"]), nk)))
    gmff = float((fnq(du) - fnq(-du)) / (2 * du) * gmn / gnd)
    # the output current at the op (d1 = Vq, u = 0; ~0): the shapes act on the departures from it
    p["pq"] = float(np.interp(vq, pk, p["pmos_i"]))
    if not (cc > 0 and rz > 0 and c1 > 0 and cout > 0 and go > 0 and g1 > 0 and gm1 > 0 and cnd > 0 and gnd > 0):
        raise RuntimeError(f"extraction failed: cc={cc} rz={rz} c1={c1} cout={cout} go={go} g1={g1} gm1={gm1} "
                           f"cnd={cnd} gnd={gnd}")
    # open loop with the output free: d1 also sees the output through gb (A2 = output / d1)
    a2 = gm2 / go
    a1 = gm1 / (g1 + gb * a2)  # g1 here includes gb (rows measured with the output held)
    p.update(cc=cc, rz=rz, c1=c1, cout=cout, go=go, rout=1 / go, gb=gb, g1=g1, g1_ac=g1_ac, gm1=gm1, gm2=gm2,
             gmff=gmff, a0_parts_db=float(20 * np.log10(a1 * a2 + gmff / go)),
             cnd=cnd, gnd=gnd, gnd_ac=gnd_ac, gmn=gmn, f_nd_hz=float(gnd / (2 * np.pi * cnd)))

    # transconductance poles of the first stage (w1: current into d1) and of the mirror into nd (w2: MQ's
    # gate d2; nd's own pole is the node's, gnd / cnd)
    pu = gp["vid"] - vos
    p["pole_u"] = pu.tolist()
    for name, meter in (("w1", f"vf_{NODE}"), ("w2", f"vf_{SINK}")):
        g0, f3 = gp["by_meter"][meter]
        p[f"pole_{name}"] = (2 * np.pi * me.fill_nan(gp["vid"], f3)).tolist()
        p[f"f_{name}_hz"] = float(np.interp(0.0, pu, np.array(p[f"pole_{name}"])) / (2 * np.pi))
    # ---- the states' large-signal speed, fitted to the output-current steps (output held)
    t_fit = time.time()
    prm, rms = fit_slew(p, st)
    p.update(su1_p=prm[0], su1_n=prm[1], su2_p=prm[2], su2_n=prm[3], istep_fit_rms=rms,
             fit_wall_s=round(time.time() - t_fit, 2))
    p["extract_wall_s"] = round(time.time() - t_start, 2)
    return p


def summary(p):
    return (f"A0 {p['a0_db']:.2f} dB (from the parts {p['a0_parts_db']:.2f} dB, first stage "
            f"{p['a1_db']:.1f} dB), GBW {p['gbw_hz'] / 1e3:.3g} kHz, PM {p['pm_deg']:.1f} deg; gm1 {p['gm1'] * 1e9:.4g} nS, "
            f"g1 {p['g1'] * 1e12:.4g} pS (AC {p['g1_ac'] * 1e12:.4g}), gb {p['gb'] * 1e12:.3g} pS, gm2 {p['gm2'] * 1e6:.4g} uS, gmff {p['gmff'] * 1e6:.3g} uS, "
            f"rout {p['rout'] / 1e6:.4g} MOhm; cc {p['cc'] * 1e12:.4g} pF, rz {p['rz'] / 1e3:.4g} kOhm, c1 {p['c1'] * 1e15:.4g} fF, "
            f"cout {p['cout'] * 1e15:.4g} fF; cnd {p['cnd'] * 1e15:.4g} fF, gnd {p['gnd'] * 1e9:.4g} nS (AC {p['gnd_ac'] * 1e9:.4g}), "
            f"pole of nd {p['f_nd_hz'] / 1e3:.4g} kHz; poles {p['f_w1_hz'] / 1e3:.4g} / {p['f_w2_hz'] / 1e3:.4g} kHz; vos "
            f"{p['vos'] * 1e3:.3g} mV, Vq {p['vq']:.4g} V, Iq {p['iq'] * 1e6:.4g} uA, Iout +{p['iout_src_max_ua']:.1f}/"
            f"-{p['iout_snk_max_ua']:.1f} uA, {p['extract_wall_s']} s")


def main():
    me.cli(extract, "model_extract_ts", summary)


if __name__ == "__main__":
    main()
