#!/usr/bin/env python3
"""Write the Verilog-A behavioural model of the two-stage OTA (topology two_stage) from the parameters
measured by tools/model_extract_ts.py.

    veriloga_write_ts.py build/<v>/model_params.json -o build/<v>/<cell>.va

A two-stage macro-model: the NL-CM model's single state (tools/veriloga_write.py) would give a Miller
OTA the GBW sqrt(gm1 gm2 / (Cc CL)) instead of gm1/Cc. The table functions (Hermite, piecewise linear,
the number format) are veriloga_write's; the fit helpers model_extract's.

Model (module `<cell>_va`, ports inp inn out ibias vdd vss as the subcircuit; vo = V(out,vss)):
  vd = V(inp,inn) - vos held inside the measured range, vc = input common mode
  states u1, u2:  du/dt = r/sqrt(1 + (r/S)^2), r = T(vd) - T(u), T' = the measured -3 dB
            frequency w(u) of the first stage's (u1: current into d1) and of the sink mirror's (u2:
            current into nd) transconductance (d1, nd and output held, DC input u); S (rising / falling
            apart): the large-signal rate limits fitted to the transistors' output-current steps (output held)
  node nd (the sink path's mirror node, the output NMOS's gates): current in = Fn(u2, V(d1)) +
            ndlaw(V(nd)) + the common mode's corrections - cnd*dV(nd)/dt; Fn: the mirror MQ and MPN,
            rows at held d1 levels (nd at Vnq); ndlaw: the diode's law (0 at Vnq)
  node d1 (the first stage's high-impedance output, the output PMOS's gate):
            current in = gm1_scale * [F(u1, V(d1)) + Fcm(vc)] + gb*(vo - V(d1)) - c1*dV(d1)/dt
            F: the measured first-stage law, rows at held d1 levels (Hermite in u, linear in V;
            V(d1) read inside the rows, beyond them the end rows' steepest conductance grail);
            Fcm(vc): the measured change of the law with the input common mode at u = 0
  RC Miller branch: rz from d1 to nz, cc from nz to the output
  output:   iout = pq + [ip]+ ksrc(vo) + [ip]- + [D]+ ksrc(vo) + [D]- ksnk(vo) + Gcm(vc), limited to
            [-isnk_max, isrc_max]; ip = P(V(d1)) - pq (P: output current vs V(d1) at u = 0, nd held at
            Vnq; pq its value at the op), D = ndout(V(nd)) the output NMOS's law (0 at Vnq); ksrc/ksnk: the measured shapes of the
            sourcing and sinking halves over the output range and past the rails, 1 at Vcm; Gcm:
            the output current's measured change with the common mode at u = 0; the limits: the
            measured peaks ([x]+ = max(x, 0), [x]- = min(x, 0))
            I(out) = iout - go*(vo - vref*V(vdd,vss)) - cout*dvo/dt; sourced from vdd, sunk into vss
  supply:   Isup(vd) (measured, output held) - max(iout, 0) from vdd to vss; ibias pin: a resistor
            that sits at the measured bias voltage at the nominal bias current.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_extract as me  # noqa: E402
from veriloga_write import cli, hermite_function, linear_function, num  # noqa: E402


def rows_expr(name, fn, rows, var_u, var_v, tmp):
    """Verilog-A statements: `name` = the rows fn<j>(u) interpolated linearly in v (extrapolated
    with the end segments). Each row function is evaluated once, into tmp<j> (OpenVAF inlines every
    call: one call per row keeps the compiled model small)."""
    n = len(rows)
    L = ["        " + " ".join(f"{tmp}{j} = {fn}{j}({var_u});" for j in range(n))]
    for j in range(n - 1):
        lo, hi = rows[j], rows[j + 1]
        cond = "if" if j == 0 else "else if"
        test = f"({var_v} <= {num(hi)})" if j < n - 2 else "(1)"
        a = f"({var_v} - ({num(lo)})) / {num(hi - lo)}"
        L.append(f"        {cond} {test} begin aa = {a}; {name} = {tmp}{j} + aa * ({tmp}{j + 1} - {tmp}{j}); end")
    return "\n".join(L)


def cm_blend(name, fn, vrows, var_u, var_c, tmp):
    """Verilog-A statements: `name` = the rows fn<i>(u), one per input common mode of vrows, blended
    in Vc with the smoothstep weight w = a^2 (3 - 2a) between neighbouring rows: continuous with a
    continuous derivative in Vc (zero at the rows, so also at the held ends); Vc held inside."""
    n = len(vrows)
    L = ["        " + " ".join(f"{tmp}{j} = {fn}{j}({var_u});" for j in range(n)),
         f"        cb = min(max({var_c}, {num(vrows[0])}), {num(vrows[-1])});"]
    for j in range(n - 1):
        lo, hi = vrows[j], vrows[j + 1]
        cond = "if" if j == 0 else "else if"
        test = f"(cb <= {num(hi)})" if j < n - 2 else "(1)"
        L.append(f"        {cond} {test} begin aa = (cb - ({num(lo)})) / {num(hi - lo)}; aa = aa * aa * (3.0 - 2.0 * aa); "
                 f"{name} = {tmp}{j} + aa * ({tmp}{j + 1} - {tmp}{j}); end")
    return "\n".join(L)


def cm_factor(p, key, u, vc):
    """Python mirror of cm_blend: the common-mode correction `key` (cm_dfirst / cm_dsink) at states u and
    input common mode vc, as the written .va evaluates it."""
    lu = np.array(p["law_u"])
    vr = np.array(p["cm_rows"])
    rows = [me.hermite_eval(lu, np.array(r), me.monotone_slopes(lu, np.array(r)), u) for r in p[key]]
    cb = min(max(vc, vr[0]), vr[-1])
    j = int(min(max(np.searchsorted(vr, cb) - 1, 0), len(vr) - 2))
    a = (cb - vr[j]) / (vr[j + 1] - vr[j])
    a = a * a * (3 - 2 * a)
    return rows[j] + a * (rows[j + 1] - rows[j])


def write(p, source="model_params.json"):
    cell = p["cell"]
    lu = np.array(p["law_u"])
    rows = p["rows_v"]
    funcs = []
    isup = np.array(p["law_isup"])
    funcs.append(hermite_function("isup", lu, isup, me.monotone_slopes(lu, isup),
                                  "core supply current (A) vs u, output held at Vcm"))
    pu = np.array(p["pole_u"])
    for name, key in (("tpole1", "pole_w1"), ("tpole2", "pole_w2")):
        w = np.array(p[key])
        funcs.append(hermite_function(name, pu, me.pole_integral(pu, w), w,
                                      f"T(u): integral of the measured transconductance pole ({key}, rad/s)"))
    for j, v in enumerate(rows):
        fr = np.array(p["first"][j])
        funcs.append(hermite_function(f"first{j}", lu, fr, me.monotone_slopes(lu, fr),
                                      f"first-stage current into d1 (A) vs u, d1 held at {v:.6g} V"))
    for j, v in enumerate(rows):
        dr = np.array(p["sink_in"][j])
        funcs.append(hermite_function(f"sinkin{j}", lu, dr, me.monotone_slopes(lu, dr),
                                      f"current of the mirror MQ and MPN into nd (A) vs u, d1 held at {v:.6g} V, nd at Vnq"))
    nv = np.array(p["nd_v"])
    for name, key, what in (("ndlaw", "nd_law", "current into nd vs V(nd) minus that at Vnq (A): the diode MND"),
                            ("ndout", "nd_out", "output current vs V(nd) minus that at Vnq (A): the output NMOS")):
        y = np.array(p[key])
        funcs.append(hermite_function(name, nv, y, me.monotone_slopes(nv, y), what))
    pv, pi = np.array(p["pmos_v"]), np.array(p["pmos_i"])
    funcs.append(hermite_function("outpmos", pv, pi, me.monotone_slopes(pv, pi),
                                  "output current vs V(d1) at u = 0 (A): the output PMOS"))
    vk = np.array(p["vo_k"])
    for name in ("ksrc", "ksnk"):
        k = np.array(p[name])
        funcs.append(hermite_function(name, vk, k, me.monotone_slopes(vk, k),
                                      f"{name}: shape of the {'sourcing' if name == 'ksrc' else 'sinking'} half vs Vout (1 at Vcm)"))
    for key, fn, what in (("cm_dfirst", "cmdf", "the first stage's departure from u = 0 (current into d1; d1 at Vq)"),
                          ("cm_dsink", "cmdn", "the sink mirror's departure from u = 0 (current into nd; d1 at Vq, nd at Vnq)")):
        for i, (vc, k) in enumerate(zip(p["cm_rows"], p[key])):
            k = np.array(k)
            funcs.append(hermite_function(f"{fn}{i}", lu, k, me.monotone_slopes(lu, k),
                                          f"{what} at input common mode {vc:.6g} V minus that at Vcm (A)"))
    funcs.append(linear_function("cmfirst", p["cm_v"], p["cm_first"], "first stage: common-mode shift at u = 0 (A) vs Vc"))
    funcs.append(linear_function("cmout", p["cm_v"], p["cm_out"], "output: common-mode shift at u = 0 (A) vs Vc"))
    funcs.append(linear_function("cmsink", p["cm_v"], p["cm_sink"], "nd: common-mode shift at u = 0 (A) vs Vc"))
    ngr = float(max(abs(p["nd_law"][1] - p["nd_law"][0]), abs(p["nd_law"][-1] - p["nd_law"][-2])) / (nv[1] - nv[0]))
    vref = p["vcm"] / p["vdd"]
    return f"""// Behavioural model of {cell} ({p['topology']}: two-stage Miller, class-AB), written by
// tools/veriloga_write_ts.py from {os.path.basename(source)}: every number below was measured on the
// transistor netlist by tools/model_extract_ts.py (mos_tt 27 C, VDD {p['vdd']} V, Ibias {p['ibias']:.4g} A,
// CL {p['cl']:.4g} F; internal node d1 probed by name). Do not edit.
// Measured there: A0 {p['a0_db']:.4g} dB, GBW {p['gbw_hz']:.6g} Hz, PM {p['pm_deg']:.4g} deg, Iq {p['iq']:.5g} A,
// Iout +{p['iout_src_max_ua']:.4g}/-{p['iout_snk_max_ua']:.4g} uA.
`include "constants.vams"
`include "disciplines.vams"

module {cell}_va(inp, inn, out, ibias, vdd, vss);
    inout inp, inn, out, ibias, vdd, vss;
    electrical inp, inn, out, ibias, vdd, vss;
    electrical u1, u2, d1, nz, nd;

    parameter real gm1_scale = 1.0 from (0:inf);          // scales the first-stage law (1 = as measured)
    parameter real fp1_scale = 1.0 from (0:inf);          // scales the first stage's pole table
    parameter real fp2_scale = 1.0 from (0:inf);          // scales the sink path's pole table
    parameter real cm_scale = 1.0 from [0:inf);           // the large-signal common-mode corrections (1 = as measured)
    parameter real vlim_t = 0.025 from (0:inf);           // Newton step limit on d1 below vlim_k (V; no effect when converged)
    parameter real vlim_k = 0.6;                          // the knee (V)
    parameter real su1_p = {num(p['su1_p'])} from (0:inf); // rate limits of the states (V/s), fitted
    parameter real su1_n = {num(p['su1_n'])} from (0:inf);
    parameter real su2_p = {num(p['su2_p'])} from (0:inf);
    parameter real su2_n = {num(p['su2_n'])} from (0:inf);
    parameter real cc = {num(p['cc'])} from (0:inf);      // Miller capacitor (F)
    parameter real rz = {num(p['rz'])} from (0:inf);      // its series resistor (Ohm)
    parameter real c1 = {num(p['c1'])} from [0:inf);      // capacitance of d1 (F)
    parameter real cnd = {num(p['cnd'])} from (0:inf);    // capacitance of nd, the sink path's mirror node (F)
    parameter real vnq = {num(p['vnq'])};                 // nd at rest (V)
    parameter real ngrail = {num(max(ngr, 1e-9))} from (0:inf); // nd beyond its tabulated range (S)
    parameter real gb = {num(p['gb'])} from [0:inf);      // DC conductance d1 - out (S)
    parameter real grail = {num(p['grail'])} from (0:inf); // d1 beyond the held levels (S)
    parameter real go = {num(p['go'])} from (0:inf);      // output conductance at the op (S)
    parameter real pq = {num(p['pq'])};                   // output current at the op, d1 at Vq (A)
    parameter real cout = {num(p['cout'])} from [0:inf);  // output capacitance without the load (F)
    parameter real isrc_max = {num(p['isrc_max'])} from (0:inf); // output stage: peak sourcing current (A)
    parameter real isnk_max = {num(p['isnk_max'])} from (0:inf); // output stage: peak sinking current (A)
    parameter real vos = {num(p['vos'])};                  // input offset at Vout = Vcm (V)
    parameter real vcm = {num(p['vcm'])};                  // common mode of the tables (V)
    parameter real vref = {num(vref)};                     // output reference, fraction of V(vdd,vss)
    parameter real ib0 = {num(p['ibias'])} from (0:inf);  // nominal bias current (A)
    parameter real vb0 = {num(p['vbias_op'])} from (0:inf); // bias pin voltage at ib0 (V)

{chr(10).join(funcs)}
    real vdl, vo, vc, vd, uu1, uu2, r1, r2, s1, s2, v1, aa, cb, f1, kf, kd, fn, vn, ip, dep, iout, isrc, cs;
    real {', '.join([f'ra{j}' for j in range(len(rows))] + [f'rb{j}' for j in range(len(rows))])};
    real {', '.join([f'ka{j}' for j in range(len(p['cm_rows']))] + [f'kb{j}' for j in range(len(p['cm_rows']))])};

    analog begin
        cs = 1e-9;
        vo = V(out, vss);
        vc = 0.5 * (V(inp, vss) + V(inn, vss));
        // the tables end where the benches did: the input is held inside them (beyond, both the
        // stages are limited; an extrapolated law could make the follower settle at a false state)
        vd = min(max(V(inp, inn) - vos, {num(lu[0])}), {num(lu[-1])});
        uu1 = V(u1);
        uu2 = V(u2);
        r1 = fp1_scale * (tpole1(vd) - tpole1(uu1));
        s1 = (r1 > 0.0) ? su1_p : su1_n;
        r2 = fp2_scale * (tpole2(vd) - tpole2(uu2));
        s2 = (r2 > 0.0) ? su2_p : su2_n;
        // written as h*du/dt = r, h = sqrt(1 + (r/S)^2): du/dt = r/h tends to +-S at large r, and at the
        // operating point (no ddt) the state's equation is r = 0 itself, with the full slope (a rate
        // limit on the right-hand side would leave Newton no slope far from the balance)
        I(u1) <+ cs * sqrt(1.0 + (r1 / s1) * (r1 / s1)) * ddt(V(u1)) - cs * r1;
        I(u2) <+ cs * sqrt(1.0 + (r2 / s2) * (r2 / s2)) * ddt(V(u2)) - cs * r2;

        // Newton's step on d1 is limited below the knee vlim_k (junction-style, logarithmic in V(vdd,d1)):
        // the laws are steep there and would trap the follower's DC operating point; exact once converged
        vdl = V(vdd, vss) - $limit(V(vdd, d1), "pnjlim", vlim_t, V(vdd, vss) - vlim_k);
        v1 = min(max(vdl, {num(rows[0])}), {num(rows[-1])});
{rows_expr('f1', 'first', rows, 'uu1', 'v1', 'ra')}
        // the common mode's effect at large |u| (the tail and the adaptive bias follow the inputs'
        // level): the measured change of the departures from u = 0 (d1 at Vq, nd at Vnq; 0 at Vcm and
        // at u = 0, where cmfirst / cmsink take it)
{cm_blend('kf', 'cmdf', p['cm_rows'], 'uu1', 'vc', 'ka')}
{cm_blend('kd', 'cmdn', p['cm_rows'], 'uu2', 'vc', 'kb')}
        f1 = f1 + cm_scale * kf - grail * (vdl - v1);
        I(vss, d1) <+ gm1_scale * (f1 + cmfirst(vc));
        I(d1, out) <+ gb * V(d1, out);
        I(d1, vss) <+ c1 * ddt(V(d1, vss));
        I(d1, nz) <+ V(d1, nz) / rz;
        I(nz, out) <+ cc * ddt(V(nz, out));

        // the sink path's node nd: the mirror MQ (gate d2, state u2) and MPN push Fn(u2, V(d1)) in, the
        // diode MND takes its law of V(nd) out; its capacitance (the output NMOS's gates) sets the pace
        vn = min(max(V(nd, vss), {num(nv[0])}), {num(nv[-1])});
{rows_expr('fn', 'sinkin', rows, 'uu2', 'v1', 'rb')}
        fn = fn + cm_scale * kd + cmsink(vc) + ndlaw(vn) - ngrail * (V(nd, vss) - vn);
        I(vss, nd) <+ fn;
        I(nd, vss) <+ cnd * ddt(V(nd, vss));

        // the output PMOS's and the output NMOS's departures from the op, each shaped over the output
        // range by its measured law (at the op itself the output conductance is go alone)
        // (the MP's fall below its op current, to the NMOS's standing current, is not shaped)
        ip = outpmos(v1) - pq;
        dep = ndout(vn);
        iout = pq + max(ip, 0.0) * ksrc(vo) + min(ip, 0.0) + max(dep, 0.0) * ksrc(vo) + min(dep, 0.0) * ksnk(vo)
               + cmout(vc);
        iout = min(isrc_max, max(-isnk_max, iout));
        isrc = max(iout, 0.0);
        I(vdd, out) <+ isrc;
        I(out, vss) <+ isrc - iout;
        I(out, vss) <+ go * (vo - vref * V(vdd, vss));
        I(out, vss) <+ cout * ddt(vo);
        I(vdd, vss) <+ max(isup(vd) - isrc, 0.0);
        I(ibias, vss) <+ ib0 * V(ibias, vss) / vb0;
    end
endmodule
"""


def main():
    cli(write, "veriloga_write_ts", accept=lambda p: p.get("topology") == "two_stage")


if __name__ == "__main__":
    main()
