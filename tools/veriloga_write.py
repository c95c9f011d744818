#!/usr/bin/env python3
"""Write the Verilog-A behavioural model of one variant from its measured parameters.

    veriloga_write.py build/<v>/model_params.json -o build/<v>/<cell>.va

Why a Python writer and not a Rust template: every number in the model is a *measurement* of the
transistor netlist (tools/model_extract.py runs ngspice and fits with numpy), not a function of
the variant's typed parameters. The Rust generator stays simulation-free and deterministic; the
model is a downstream view of the simulated netlist, written next to the measurements that
define it, in one language, so the fit and the model cannot drift apart (the fit's simulator,
model_extract.StateSim, and the equations below are kept side by side).

Model (module `<cell>_va`, ports inp inn out ibias vdd vss as the subcircuit; vo = V(out,vss)):
  vd = V(inp,inn) - vos
  vc = input common mode (the 2-D tables' second axis: rows at rows_v, linear between rows)
  state u:  du/dt = T(vd; vc) - T(u; vc), T' = measured transconductance pole w(u; vc): the
            small-signal pole is the measured one at every operating point; at u = 0, vc = 0.6 V
            it is the non-dominant pole at node A.
  law:      F(u; vc) = measured Iout-Vid curves at the common modes rows_v = Fl(u) + Fb(u; vc),
            Fl(u) = itail*tanh(gm*u/itail) the linear part, Fb the boost (Hermite, zero slope at 0)
  state z:  the boost current, approaching Fb(u; vc) with a soft slew limit
            dz/dt = S(|z|)*tanh((Fb-z)/(S*tau_grow)) while |z| grows, (Fb-z)/tau_rel while it
            releases; S = growth rate measured on output-current steps; the time constants are
            fitted (sourcing and sinking apart) to those steps at three output levels
  iout  = (gm/gm_meas) * (Fl(u) + z)
  I(out) = iout - (vo - vref*V(vdd,vss))/rout - cout*dvo/dt; sourced from vdd, sunk into vss
  supply: Isup(u) (measured) - max(iout, 0) from vdd to vss; ibias pin: a resistor that sits at
  the measured bias voltage at the nominal bias current.
"""
import argparse
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_extract as me  # noqa: E402

IZ = 1e-4  # A per volt of the internal node z



def num(v):
    """A real literal for Verilog-A: 10 significant digits, always with a '.' or an exponent. OpenVAF
    parses a literal without one as an integer, and one above 2^31 (a steep table coefficient, seen
    on default_min: 2486978992) crashes it."""
    s = f"{v:.10g}"
    return s if any(ch in s for ch in ".eEn") else s + ".0"

def hermite_function(name, x, y, d, comment):
    """Verilog-A analog function: cubic Hermite through (x, y) with slopes d, linear outside."""
    L = [f"    // {comment}", f"    analog function real {name};", "        input xx;", "        real xx, dx;",
         "        begin",
         f"            if (xx <= {num(x[0])}) {name} = {num(y[0])} + {num(d[0])}*(xx - ({num(x[0])}));"]
    for i in range(len(x) - 1):
        h = x[i + 1] - x[i]
        s = (y[i + 1] - y[i]) / h
        c2 = (3 * s - 2 * d[i] - d[i + 1]) / h
        c3 = (d[i] + d[i + 1] - 2 * s) / (h * h)
        L.append(f"            else if (xx <= {num(x[i + 1])}) begin dx = xx - ({num(x[i])}); "
                 f"{name} = {num(y[i])} + dx*({num(d[i])} + dx*({num(c2)} + dx*({num(c3)}))); end")
    L.append(f"            else {name} = {num(y[-1])} + {num(d[-1])}*(xx - ({num(x[-1])}));")
    L += ["        end", "    endfunction", ""]
    return "\n".join(L)


def linear_function(name, x, y, comment):
    """Verilog-A analog function: piecewise linear through (x, y), constant outside."""
    L = [f"    // {comment}", f"    analog function real {name};", "        input xx;", "        real xx;",
         "        begin", f"            if (xx <= {num(x[0])}) {name} = {num(y[0])};"]
    for i in range(len(x) - 1):
        s = (y[i + 1] - y[i]) / (x[i + 1] - x[i])
        L.append(f"            else if (xx <= {num(x[i + 1])}) {name} = {num(y[i])} + {num(s)}*(xx - ({num(x[i])}));")
    L.append(f"            else {name} = {num(y[-1])};")
    L += ["        end", "    endfunction", ""]
    return "\n".join(L)


def blend(fn, arg, rows_v, wvar="wr"):
    return " + ".join(f"{wvar}{j}*{fn}{j}({arg})" for j in range(len(rows_v)))


def write(p, source="model_params.json"):
    cell = p["cell"]
    rv = p["rows_v"]
    lu = np.array(p["law_u"])
    funcs = []
    funcs.append(hermite_function("isup", lu, np.array(p["law_isup"]), me.monotone_slopes(lu, np.array(p["law_isup"])),
                                  "core supply current (A), same sweep"))
    pu = np.array(p["pole_u"])
    for j, v in enumerate(rv):
        w = np.array(p["pole_w"][j])
        funcs.append(hermite_function(f"tpole{j}", pu, me.pole_integral(pu, w), w,
                                      f"T(u) at Vcm = {v} V: integral of the measured transconductance pole (rad/s)"))
    for j, v in enumerate(rv):
        fb = np.array(p["boost"][j])
        funcs.append(hermite_function(f"boost{j}", lu, fb, me.monotone_slopes(lu, fb, 0.0),
                                      f"boost Fb(u) = Iout - Fl(u) (A) at input common mode {v} V, Iout-Vid bench"))
    for name in ("src", "snk"):
        funcs.append(linear_function(f"slew{name}", p[f"slew_{name}_i"], p[f"slew_{name}_r"],
                                     f"boost growth rate (A/s) vs boost current (A), {name}, current steps"))
    weights = []
    dv = rv[1] - rv[0]
    for j, v in enumerate(rv):
        weights.append(f"        wr{j} = max(0.0, 1.0 - abs(voc - {v}) / {dv:.6g});")
    vref = p["vcm"] / p["vdd"]
    decl_w = ", ".join(f"wr{j}" for j in range(len(rv)))
    return f"""// Behavioural model of {cell} ({p['topology']}), written by tools/veriloga_write.py from
// {os.path.basename(source)}: every number below was measured on the transistor netlist by
// tools/model_extract.py (mos_tt 27 C, VDD {p['vdd']} V, Ibias {p['ibias']:.4g} A, CL {p['cl']:.4g} F). Do not edit.
// Measured there: A0 {p['a0_db']:.4g} dB, GBW {p['gbw_hz']:.6g} Hz, PM {p['pm_deg']:.4g} deg, Iq {p['iq']:.5g} A,
// Iout +{p['iout_src_max_ua']:.4g}/-{p['iout_snk_max_ua']:.4g} uA, node-A pole from V(a) {p['fa_node_hz']:.4g} Hz.
`include "constants.vams"
`include "disciplines.vams"

module {cell}_va(inp, inn, out, ibias, vdd, vss);
    inout inp, inn, out, ibias, vdd, vss;
    electrical inp, inn, out, ibias, vdd, vss;
    electrical u, z;

    parameter real gm = {num(p['gm'])} from (0:inf);      // small-signal transconductance (S)
    parameter real rout = {num(p['rout'])} from (0:inf);  // output resistance (Ohm)
    parameter real cout = {num(p['cout'])} from [0:inf);  // output capacitance without the load (F)
    parameter real vos = {num(p['vos'])};                  // input offset at Vout = Vcm (V)
    parameter real fpa = {num(p['fpa'])} from (0:inf);    // non-dominant pole at node A (Hz); scales the pole table
    parameter real slew_scale = 1.0 from (0:inf);         // scales the measured growth rates (1 = as measured)
    parameter real tau_grow_src = {num(p['tau_grow_src'])} from (0:inf); // boost growth lag (s)
    parameter real tau_grow_snk = {num(p['tau_grow_snk'])} from (0:inf);
    parameter real tau_rel_src = {num(p['tau_rel_src'])} from (0:inf);
    parameter real tau_rel_snk = {num(p['tau_rel_snk'])} from (0:inf);
    parameter real itail = {num(p['itail'])} from (0:inf); // class-A current limit of Fl (A)
    parameter real vref = {num(vref)};                     // rout reference, fraction of V(vdd,vss)
    parameter real ib0 = {num(p['ibias'])} from (0:inf);  // nominal bias current (A)
    parameter real vb0 = {num(p['vbias_op'])} from (0:inf); // bias pin voltage at ib0 (V)

{chr(10).join(funcs)}
    real vo, vc, voc, vd, uu, tvd, tu, fl, tg, zz, ee, sl, tau, rate, iout, isrc, cs, {decl_w};

    analog begin
        cs = 1e-9;
        vo = V(out, vss);
        vc = 0.5 * (V(inp, vss) + V(inn, vss));
        voc = min(max(vc, {rv[0]}), {rv[-1]});
{chr(10).join(weights)}
        vd = V(inp, inn) - vos;
        uu = V(u);
        tvd = {blend('tpole', 'vd', rv)};
        tu = {blend('tpole', 'uu', rv)};
        I(u) <+ cs * ddt(V(u)) - cs * (fpa / {num(p['fpa'])}) * (tvd - tu);

        fl = itail * tanh({num(p['gm'])} * uu / itail);
        tg = {blend('boost', 'uu', rv)};
        zz = {IZ} * V(z);
        ee = tg - zz;
        if (tg * ee > 0.0) begin
            sl = slew_scale * ((tg > 0.0) ? slewsrc(abs(zz)) : slewsnk(abs(zz)));
            tau = (tg > 0.0) ? tau_grow_src : tau_grow_snk;
            rate = sl * tanh(ee / (sl * tau));
        end else begin
            rate = ee / ((zz > 0.0) ? tau_rel_src : tau_rel_snk);
        end
        I(z) <+ cs * ddt(V(z)) - cs * rate / {IZ};
        iout = (gm / {num(p['gm'])}) * (fl + zz);
        isrc = max(iout, 0.0);
        I(vdd, out) <+ isrc;
        I(out, vss) <+ isrc - iout;
        I(out, vss) <+ (vo - vref * V(vdd, vss)) / rout;
        I(out, vss) <+ cout * ddt(vo);
        I(vdd, vss) <+ max(isup(uu) - isrc, 0.0);
        I(ibias, vss) <+ ib0 * V(ibias, vss) / vb0;
    end
endmodule
"""


def cli(write_fn, name, accept=lambda p: True):
    """The command line of a writer (this one and tools/veriloga_write_ts.py): read the measured
    parameters, refuse a set `accept` rejects, write the .va atomically."""
    ap = argparse.ArgumentParser(description=sys.modules["__main__"].__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("params")
    ap.add_argument("-o", "--out", required=True)
    a = ap.parse_args()
    with open(a.params) as f:
        p = json.load(f)
    if not accept(p):
        raise SystemExit(f"{name}: {a.params} is not a parameter set of this writer (topology {p.get('topology')!r})")
    text = write_fn(p, a.params)
    tmp = a.out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, a.out)
    print(f"{name}: {a.out}")


def main():
    cli(write, "veriloga_write")


if __name__ == "__main__":
    main()
