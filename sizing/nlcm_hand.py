#!/usr/bin/env python3
"""Weak-inversion hand analysis of the NL-CM OTA (paper sections II-III) and sizing for the generator.

Two uses:
  python3 sizing/nlcm_hand.py --vds3 50m --n 1.5 --json        eq. (6) and friends for one VDS3
  python3 sizing/nlcm_hand.py --variant variants/default.toml \
        --char build/char.json --out build/default/sizing.toml  size a variant, predict its figures

The device constants (slope factor n, Early voltages, specific currents) come from our own
characterisation bench (sizing/characterise.py -> build/char.json), never from guesses.
"""
import argparse
import json
import math
import os
import struct
import subprocess
import sys
import tempfile
import tomllib

import numpy as np

VT_27C = 0.025852  # kT/q at 300.15 K


# ---------------------------------------------------------------- paper equations
def x_eq6(vds3, n, vt=VT_27C):
    """Eq. (6): x = e^(VDS3/nVt) (1 - e^(-VDS3/Vt)); assumes V_TH3 = V_TH3C (cascode in its own well)."""
    return np.exp(vds3 / (n * vt)) * (1.0 - np.exp(-vds3 / vt))


def x_shared_well(vds3, vt=VT_27C):
    """x when M3C shares the n-well (bulk at VDD) with M3, as in our layout.

    Bulk-referenced weak-inversion law I = S e^((V_GB - V_T0)/nVt) (e^(-V_SB/Vt) - e^(-V_DB/Vt)):
    M3 (source at the well):   I = S3  e^(..) (1 - e^(-VDS3/Vt))
    M3C (source VDS3 below):   I = x S3 e^(..) e^(-VDS3/Vt)     with the same gate-bulk voltage
    so x = e^(VDS3/Vt) - 1, independent of n: the body effect of M3C is what eq. 6's n accounts for.
    """
    return np.exp(vds3 / vt) - 1.0


def invert(fn, x, lo=1e-4, hi=0.3):
    """VDS3 for a given x (both x-laws are monotonic in VDS3): bisection."""
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if fn(mid) < x:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def k1eff(k, vds3, vt=VT_27C):
    """Effective mirror ratio K1eff = K / (1 - e^(-VDS3/Vt)) (eq. 2, 4)."""
    return k / (1.0 - np.exp(-vds3 / vt))


def eq7_factor(gm3c_ro3, gm3c_over_gm3=1.0):
    """Current-gain factor of eq. (7): (1 + gm3C ro3) / (gm3C ro3 - gm3C/gm3)."""
    return (1.0 + gm3c_ro3) / (gm3c_ro3 - gm3c_over_gm3)


def gm3_ro3_triode_edge(vds3, n, vt=VT_27C):
    """Intrinsic gain of M3 at the triode edge in weak inversion: gm/gds = (e^(VDS/Vt) - 1)/n."""
    return (np.exp(vds3 / vt) - 1.0) / n


# ---------------------------------------------------------------- sizing
GRID = 5  # nm
SUPPLY_DEFAULT_MV = 1200  # a variant without supply_mv (crates/nlcm/src/params.rs default_supply)
VDS3_CLASS_A_NOMINAL = 0.060  # V, see size_variant
# Sink path of the class-AB OTA (docs/milestone3.md): M6 = M5 / SINK_RATIO, M8 = SINK_RATIO x M7; the upper
# device of each self-cascode M7C/M8C is SELF_CASCODE_W times as wide as the lower one, at half its length.
SINK_RATIO = 4
SELF_CASCODE_W = 4
# Drawing and model limits the generator enforces on every device (crates/nlcm/src/params.rs, sizing.rs).
WF_MIN_NM, WF_MAX_NM, NG_MAX = 150, 10000, 64


def snap(nm):
    return int(round(nm / GRID)) * GRID


def fingers(w_total_nm, wf_max_nm, even=False):
    """Split a total width into ng equal fingers of at most wf_max, each on the grid."""
    ng = max(1, math.ceil(w_total_nm / wf_max_nm))
    if even and ng % 2:
        ng += 1
    return snap(w_total_nm / ng), ng


def size_variant(v, char):
    """Widths from current densities chosen for the inversion level each device needs (see docs/milestone1.md)."""
    L = v["lengths_nm"]
    ib = v["tail_current_pa"] * 1e-12 / 2  # per side
    k = float(v["mirror_ratio_k"])
    topo = v["topology"]
    if v.get("cascode_ratio_x") is not None:
        x = float(v["cascode_ratio_x"])
        vds3 = invert(x_shared_well, x)
    elif v.get("vds3_mv") is not None:
        vds3 = v["vds3_mv"] * 1e-3
        x = float(x_shared_well(vds3))
    else:
        # class_a given neither (nlcm check refuses that for class_ab): it has no cascode and no NL-CM, so
        # x and VDS3 enter nothing but the informative rows; use the default variant's 60 mV for them.
        vds3 = VDS3_CLASS_A_NOMINAL
        x = float(x_shared_well(vds3))
    d = char["design_densities"]
    dev = {}

    def put(name, w_nm, l_nm, wf_max, even=False, ng=None):
        if ng is None:
            wf, ng_ = fingers(w_nm, wf_max, even)
        else:
            wf, ng_ = snap(w_nm / ng), ng
        dev[name] = {"wf_nm": wf, "l_nm": l_nm, "ng": ng_, "m": 1}

    # Input pair: deep weak inversion (max gm/Id) -> W/L = Ib / J_input.
    w_in = ib / d["input_a_per_sq"] * L["input"]
    put("M1", w_in, L["input"], 5000, even=True)
    if dev["M1"]["ng"] < 4 and w_in / 4 >= 300:
        # the pair's 1-D common centroid (D A A B B B B A A D, layout/array.rs) needs 4 fingers per side:
        # with 2 (low tail currents of the family's K = 4 members) MC.1 measured 300 nm of centroid offset
        put("M1", w_in, L["input"], 5000, ng=4)
    dev["M2"] = dict(dev["M1"])
    # Load M3/M4: weak inversion so that eq. 1/2 hold; M3C/M4C = x times M3; M5/M6 = K times M3.
    # The layout draws every matched set as a common centroid of two-finger units (fingers sharing
    # their drain; crates/nlcm/src/layout/array.rs): M3, M4, M5, M6 in one array need an even number
    # of units each (a multiple of 4 fingers), so do M3C and M4C; M7 and M8 an even finger count.
    w3 = ib / d["load_a_per_sq"] * L["load"]
    put("M3", w3, L["load"], 2500)
    ng3 = 4 * math.ceil(dev["M3"]["ng"] / 4)
    # M5/M6 = K times M3 on the same finger: with a non-integer K, M3 takes more (narrower) fingers
    # until K x its fingers is a whole number of unit pairs (at most 16 fingers for M3); else M5 gets
    # its own finger (then M3/M4 and M5/M6 are two matched arrays).
    if abs(k - round(k)) >= 1e-9:
        for cand in range(ng3, 17, 4):
            if abs(k * cand / 4 - round(k * cand / 4)) < 1e-6 and w3 / cand >= 300:
                ng3 = cand
                break
    if topo == "class_ab" and abs(k - round(k)) < 1e-9:
        # M6 = M5 / SINK_RATIO must itself be whole two-finger units (the NL-CM array's common centroid):
        # K x M3's fingers a multiple of 2 SINK_RATIO (default_min: 4 -> 8 fingers)
        while (round(k) * ng3) % (2 * SINK_RATIO) and w3 / (ng3 + 4) >= 300:
            ng3 += 4
    put("M3", w3, L["load"], 2500, ng=ng3)
    dev["M4"] = dict(dev["M3"])
    if topo == "class_ab":
        ngc = max(ng3, math.ceil(x * ng3 * dev["M3"]["wf_nm"] / 10000))
        put("M3C", x * ng3 * dev["M3"]["wf_nm"], L["cascode"], 10000, ng=4 * math.ceil(ngc / 4))
        put("M4C", x * ng3 * dev["M3"]["wf_nm"], L["cascode"], 10000, ng=dev["M3C"]["ng"])
    # M5/M6: same finger as M3, K times the fingers when K x ng3 is a whole number of unit pairs, else scaled width.
    if abs(k * ng3 / 4 - round(k * ng3 / 4)) < 1e-6:
        dev["M5"] = dict(dev["M3"], ng=int(round(k * ng3)))
    else:
        put("M5", k * ng3 * dev["M3"]["wf_nm"], L["output"], 2500)
    iq_out = k * ib * (float(k1eff(1.0, vds3)) if topo == "class_ab" else 1.0)
    if topo == "class_ab":
        # Two-way class-AB drive (docs/milestone3.md): the sink path is a 1:N mirror. M6 is M5 / N, so the
        # boosted M6 current that the diode M7 must absorb is N times smaller and node e stays low enough
        # for M6 to keep its drive; M8 = N x M7 gives the sink current back. M7/M8 are self-cascodes (a
        # wide, short upper device on the same gate) so that the wide M8 the sink current needs keeps the
        # output resistance (the sg13_lv NMOS Early voltage is 2-4 V in weak inversion at any length).
        n_snk = SINK_RATIO
        w5 = dev["M5"]["wf_nm"] * dev["M5"]["ng"]
        if dev["M5"]["ng"] % n_snk == 0:
            dev["M6"] = dict(dev["M5"], ng=dev["M5"]["ng"] // n_snk)
        else:
            put("M6", w5 / n_snk, L["output"], 2500)
        w7 = iq_out / n_snk / d["sink_mirror_a_per_sq"] * L["out_mirror"]
        put("M7", w7, L["out_mirror"], 5000, even=w7 >= 300)
        put("M7C", SELF_CASCODE_W * dev["M7"]["wf_nm"] * dev["M7"]["ng"], snap(L["out_mirror"] / 2), 5000,
            even=True)
        dev["M8"] = dict(dev["M7"], ng=n_snk * dev["M7"]["ng"])
        dev["M8C"] = dict(dev["M7C"], ng=n_snk * dev["M7C"]["ng"])
    else:
        # class A (the paper's Fig. 1 reference): plain M6 = M5 and a simple M7/M8 mirror at the
        # quiescent density of the NL-CM's output mirror input, moderate inversion.
        dev["M6"] = dict(dev["M5"])
        w7 = iq_out / d["out_mirror_a_per_sq"] * L["out_mirror"]
        # an even finger count (common centroid) unless the halves would fall below the 150 nm model minimum
        put("M7", w7, L["out_mirror"], 5000, even=w7 >= 300)
        dev["M8"] = dict(dev["M7"])
    # Bias diode MB carries 2Ib/bias_ratio; tail MT is bias_ratio fingers of MB's finger.
    ibias = 2 * ib / v["bias_ratio"]
    wb = ibias / d["tail_a_per_sq"] * 2 * L["tail"]  # MB/MT are stacks of two L["tail"] devices (design.rs): effective L = 2 L
    put("MB", wb, L["tail"], 5000, ng=1)
    dev["MT"] = dict(dev["MB"], ng=v["bias_ratio"])
    # One dummy finger at each end of the input-pair row (layout), same finger as the pair.
    dev["MD"] = dict(dev["M1"], ng=2)
    return x, vds3, dev


def predict(v, char, x, vds3, dev):
    """Predicted figures of the spec rows from the hand model (weak-inversion equations + measured gds)."""
    vt = VT_27C
    ib = v["tail_current_pa"] * 1e-12 / 2
    k = float(v["mirror_ratio_k"])
    cl = v["load_class_pf"] * 1e-12
    n_n, n_p = char["nmos"]["n"], char["pmos"]["n"]
    ab = v["topology"] == "class_ab"
    gm1 = char["input_gm_over_id"] * ib
    if ab:
        # K1eff as measured on the model (triode factor and DIBL), eq. (2)'s form otherwise.
        tr = char["load_triode_ratio"]
        ke = k * float(np.interp(vds3, tr["vds_v"], tr["ratio"]))
        ke_eq2 = float(k1eff(k, vds3))
        g3ro3 = float(gm3_ro3_triode_edge(vds3, n_p))
        fac = float(eq7_factor(g3ro3))
    else:
        ke, ke_eq2, g3ro3, fac = k, k, float("inf"), 1.0
    gm = gm1 * ke * fac
    gbw = gm / (2 * math.pi * cl)
    iq_out = k * ib * (ke / k if ab else 1.0)
    # Output conductance: M5 (PMOS, VA_p) || M8 (NMOS: the self-cascode's measured VA in class AB, the
    # plain device's at the output-mirror density in class A).
    va_n = char["va_sink_selfcascode"] if ab else char["va_out_nmos"]
    gout = iq_out / char["va_out_pmos"] + iq_out / va_n
    a0 = gm / gout
    ibias = 2 * ib / v["bias_ratio"]
    # The M6/M7 branch carries 1/SINK_RATIO of the output current in class AB.
    iq = 2 * ib + iq_out * (1 + (1 / SINK_RATIO if ab else 1)) + ibias
    # Slew: class-A limited to K 2Ib / CL; class-AB eq. (11) at full drive (tanh -> 1) in strong inversion.
    sr_a = k * 2 * ib / cl
    beta3 = char["pmos"]["kp_a_per_v2"] * dev["M3"]["wf_nm"] * dev["M3"]["ng"] / dev["M3"]["l_nm"]
    sr_ab_eq11 = 2 * ib**2 * k / (beta3 * vds3**2 * cl)
    # Eq. (11) at the quiescent VDS3 understates the boost: during slewing VDS3 collapses (M3C's gate
    # rises with node B) and M1 closes like a switch, so node A falls with the tail node to the compliance
    # of the tail stack (measured, tail_stack_vmin_v). The current is then bounded by M5's gate drive:
    # Iout,src = beta5/2 (VDD - V_A,min - |Vtp|)^2 (strong inversion). The sink side is the same drive on
    # M6 = M5/N times the mirror's N (docs/milestone3.md), as long as node e stays below VDD - VSD6,sat.
    vdd = v["supply_mv"] * 1e-3
    v_a_min = char["tail_stack_vmin_v"]
    beta5 = char["pmos"]["kp_a_per_v2"] * dev["M5"]["wf_nm"] * dev["M5"]["ng"] / dev["M5"]["l_nm"]
    beta6 = char["pmos"]["kp_a_per_v2"] * dev["M6"]["wf_nm"] * dev["M6"]["ng"] / dev["M6"]["l_nm"]
    vov5 = max(vdd - v_a_min - char["pmos"]["vth_v"], 0.0)
    iout_src = beta5 / 2 * vov5**2 if ab else k * 2 * ib
    iout_snk = SINK_RATIO * beta6 / 2 * vov5**2 if ab else k * 2 * ib
    iout_max = max(iout_src, iout_snk)
    sr_ab_drive = iout_max / cl
    # Offset sigma (Pelgrom, kit's mismatch coefficients): input pair + load pair referred to the input.
    avt_n, avt_p = char["avt_n_mv_um"], char["avt_p_mv_um"]

    def sig(avt, d_):
        return avt / math.sqrt(d_["wf_nm"] * d_["ng"] * d_["l_nm"] * 1e-6)

    gm3_over_gm1 = char["load_gm_over_id"] / char["input_gm_over_id"]
    s_in = math.sqrt(2) * sig(avt_n, dev["M1"])
    s_load = math.sqrt(2) * sig(avt_p, dev["M3"]) * gm3_over_gm1
    # M7/M8 referred (the lower device of each self-cascode sets the mirror; M8 is N times M7's area, so
    # the pair's relative error is sigma(M7) sqrt(1 + 1/N))
    gm_id7 = char["sink_gm_over_id"] if ab else char["outmirror_gm_over_id"]
    s_out = sig(avt_n, dev["M7"]) * math.sqrt(1 + (1 / SINK_RATIO if ab else 1)) * (gm_id7 * iq_out) / gm
    sigma = math.sqrt(s_in**2 + s_load**2 + s_out**2)
    # Phase margin from eq. (9): pole at node A, C_A from the gate/junction caps (char per um^2 gate).
    ca = char["cgate_f_per_um2"] * sum(
        dev[n]["wf_nm"] * dev[n]["ng"] * dev[n]["l_nm"] * 1e-6 for n in (["M3", "M5"] + (["M4C"] if ab else []))
    ) + char["cjunction_f"]
    gm3c = ib / (n_p * vt)
    if ab:
        wpa = gm3c * (g3ro3 - 1) / ((1 + g3ro3) * ca)
    else:
        wpa = ib / (n_p * vt) / ca
    pm = 90.0 - math.degrees(math.atan(2 * math.pi * gbw / wpa)) if wpa > 0 else -90.0
    # MT and MB are drawn twice (series stacks MT/MTS, MB/MBS; design.rs), so they count twice.
    gate_area = sum(d_["wf_nm"] * d_["ng"] * d_["l_nm"] * 1e-6 * (2 if n in ("MT", "MB") else 1)
                    for n, d_ in dev.items())
    return {
        "x": x, "vds3_mv": vds3 * 1e3, "k1eff": ke, "k1eff_eq2": ke_eq2, "gm3_ro3": g3ro3, "eq7_factor": fac,
        "gm1_us": gm1 * 1e6, "gm_us": gm * 1e6, "gbw_khz": gbw / 1e3,
        "dc_gain_db": 20 * math.log10(abs(a0)), "iq_ua": iq * 1e6, "iq_out_ua": iq_out * 1e6,
        "sr_class_a_v_per_ms": sr_a * 1e-3, "sr_eq11_v_per_ms": sr_ab_eq11 * 1e-3,
        "iout_max_ua": iout_max * 1e6, "iout_src_ua": iout_src * 1e6, "iout_snk_ua": iout_snk * 1e6,
        "boost_cb": iout_max / (2 * ib), "sr_drive_v_per_ms": sr_ab_drive * 1e-3,
        "sr_ratio": sr_ab_drive / sr_a,
        "offset_sigma_mv": sigma, "offset_3sigma_mv": 3 * sigma,
        "pole_a_khz": wpa / (2 * math.pi) / 1e3, "phase_margin_deg": pm,
        "c_a_ff": ca * 1e15, "gate_area_um2": gate_area,
    }


# ---------------------------------------------------------------- validation
class Refused(Exception):
    """A parameter set the hand analysis cannot build; the message names the user's field."""


# Which user field sets each device's width, its range, whether a larger value widens the device, and
# which other fields also set it (the same mapping as crates/nlcm/src/params.rs, FieldAxis).
TAIL = ("tail_current_pa", 10_000, 100_000_000, True, True)
AXES = {
    "M1": TAIL + ("lengths_nm.input",),
    "M3": TAIL + ("lengths_nm.load",),
    "M3C": None,  # the x field, see axis()
    "M5": ("mirror_ratio_k", 1e-6, 16.0, False, True, "tail_current_pa or lengths_nm.load"),
    "M7": ("mirror_ratio_k", 1e-6, 16.0, False, True, "tail_current_pa or lengths_nm.out_mirror"),
    "M7C": ("mirror_ratio_k", 1e-6, 16.0, False, True, "tail_current_pa or lengths_nm.out_mirror"),
    "M6": ("mirror_ratio_k", 1e-6, 16.0, False, True, "tail_current_pa or lengths_nm.load"),
    "M8": ("mirror_ratio_k", 1e-6, 16.0, False, True, "tail_current_pa or lengths_nm.out_mirror"),
    "M8C": ("mirror_ratio_k", 1e-6, 16.0, False, True, "tail_current_pa or lengths_nm.out_mirror"),
    "MB": ("bias_ratio", 1, 64, True, False, "tail_current_pa or lengths_nm.tail"),
}
DESCRIBE = {
    "M1": "the input pair M1/M2 (W = Ib / 50 nA/sq x lengths_nm.input, an even number of fingers of at most 5 um)",
    "M3": "the NL-CM load M3/M4 (W = Ib / 40 nA/sq x lengths_nm.load, fingers of at most 2.5 um, a multiple of 4 fingers)",
    "M3C": "the cascodes M3C/M4C (W = x . W3, fingers of at most 10 um, at least as many as M3, a multiple of 4)",
    "M5": "the output devices M5/M6 (K . W3: K times M3's fingers when that is a multiple of 4)",
    "M7": "the output mirror M7/M8 (class AB: W = K . Ib . K1eff / 4 / 0.14 uA/sq x lengths_nm.out_mirror; class A: W = K . Ib / 2 uA/sq x lengths_nm.out_mirror; an even number of fingers of at most 5 um)",
    "M6": "the sink-side output device M6 (M5 / 4 in class AB)",
    "M7C": "the upper devices M7C/M8C of the sink self-cascodes (4 x W7, an even number of fingers of at most 5 um)",
    "M8": "the sink mirror's output M8 (class AB: 4 x M7's fingers)",
    "M8C": "the upper device M8C of the sink self-cascode (class AB: 4 x M7C's fingers)",
    "MB": "the bias diode MB (one finger, W = 2Ib/bias_ratio / 2 uA/sq x 2 lengths_nm.tail, stacked with MBS; MT is bias_ratio such fingers)",
}


def axis(v, dev):
    if dev == "M3C":
        if v.get("cascode_ratio_x") is not None:
            return ("cascode_ratio_x", 1.0, 32.0, False, True, "tail_current_pa or lengths_nm.load")
        return ("vds3_mv", 25, 90, True, True, "tail_current_pa or lengths_nm.load")
    return AXES[dev]


def show(field, val):
    return {"tail_current_pa": f"{int(val)} pA", "vds3_mv": f"{int(val)} mV", "cascode_ratio_x": f"x = {val:g}",
            "mirror_ratio_k": f"K = {val:g}"}.get(field, f"{int(val)}")


def _narrow(d_):
    return d_["wf_nm"] < WF_MIN_NM


def _large(d_):
    return d_["wf_nm"] > WF_MAX_NM or d_["ng"] > NG_MAX


def _field_limit(v, char, dev, ax, narrow):
    """Value of the field nearest to the present one at which `dev` loses this fault (monotonic), or None."""
    field, lo, hi, integer, widens_up = ax[:5]
    up = narrow == widens_up

    def bad(val):
        w = dict(v, **{field: int(val) if integer else float(val)})
        d_ = size_variant(w, char)[2][dev]
        return _narrow(d_) if narrow else _large(d_)

    a, b = float(v[field]), float(hi if up else lo)
    if bad(b):
        return None
    if integer:
        while abs(b - a) > 1:
            m = math.floor((a + b) / 2)
            m = a + math.copysign(1, b - a) if m == a else m
            a, b = (m, b) if bad(m) else (a, m)
        return int(b)
    for _ in range(100):
        m = 0.5 * (a + b)
        a, b = (m, b) if bad(m) else (a, m)
    scale = 10.0 ** (2 - math.floor(math.log10(abs(b))))
    r = (math.ceil if up else math.floor)(b * scale) / scale
    for _ in range(10):
        if not bad(r):
            return r
        r = (round(r * scale) + (1 if up else -1)) / scale
    return b


def check_sizing(v, char, x, vds3, dev):
    """Refuse what the generator cannot draw (finger width outside the model range, more than 64 fingers)
    and what the hand analysis cannot predict (Gm <= 0 on the vds3_mv path); the message names the user's
    field, its value and its limit, worded as `nlcm check` words it."""
    for name in ("M1", "M3", "M3C", "M5", "M6", "M7", "M7C", "M8", "M8C", "MB"):
        d_ = dev.get(name)
        if d_ is None or not (_narrow(d_) or _large(d_)):
            continue
        ax = axis(v, name)
        field, others = ax[0], ax[5]
        narrow = _narrow(d_)
        if narrow:
            what = f"below the {WF_MIN_NM} nm minimum finger width of the sg13_lv models"
        elif d_["ng"] > NG_MAX:
            what = f"more than the {NG_MAX} fingers a device may have"
        else:
            what = f"above the {WF_MAX_NM} nm maximum finger width of the sg13_lv models"
        lim = _field_limit(v, char, name, ax, narrow)
        if lim is None:
            tail = f"no `{field}` in its range fixes it: change {others}"
        else:
            tail = (f"`{field}` must be {'at least' if narrow == ax[4] else 'at most'} {show(field, lim)} "
                    f"with the other parameters as they are (or change {others})")
        raise Refused(f"parameter `{field}`: {show(field, v[field])} gives {DESCRIBE[name]} {d_['ng']} finger(s) "
                      f"of {d_['wf_nm']} nm, {what}; {tail}")
    if v["topology"] == "class_ab" and v.get("vds3_mv") is not None:
        # Same limit as nlcm check, with the measured slope factor instead of its bound n <= 1.6: eq. 7's
        # gm3 ro3 = (e^(VDS3/Vt) - 1)/n must exceed 1, i.e. VDS3 > Vt ln(1 + n). (cascode_ratio_x is
        # exempt: x = 1 is the brief's planted fault, whose right-half-plane pole the benches must catch.)
        n_p = char["pmos"]["n"]
        vmin = VT_27C * math.log(1.0 + n_p)
        if vds3 <= vmin:
            raise Refused(f"parameter `vds3_mv`: {v['vds3_mv']} mV is below {math.ceil(vmin * 1e3)} mV: the hand "
                          f"analysis predicts a negative Gm below Vt ln(1 + n) (eq. 7: gm3 ro3 = (e^(VDS3/Vt) - 1)/n "
                          f"falls to 1 with the measured n = {n_p:.3f}, pole at node A in the right half-plane)")


def check_predicted(pred, topology):
    # gm3 ro3 is infinite by construction in class A (no triode-edge device); every other row must be finite
    bad = [k for k, val in pred.items() if not math.isfinite(val) and not (k == "gm3_ro3" and topology == "class_a")]
    if bad:
        raise Refused(f"the hand analysis gives non-finite {', '.join(bad)} for these parameters")


def nlcm_binary():
    return os.environ.get("NLCM", os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                               "target", "release", "nlcm"))


def nlcm_check(variant, test_faults=False):
    """The generator's own rules first (`nlcm check --hash`): returns the parameter hash to record, or
    raises Refused with its message. `test_faults`: the variant may plant faults (a test input of
    tests/cases/; `nlcm check --test-faults`)."""
    exe = nlcm_binary()
    try:
        r = subprocess.run([exe, "check", variant, "--hash"] + (["--test-faults"] if test_faults else []),
                           capture_output=True, text=True)
    except OSError as e:
        raise Refused(f"cannot run {exe} ({e.strerror}); build it with `cargo build --release`") from None
    if r.returncode != 0:
        msg = r.stderr.strip().removeprefix("nlcm: error: ").removeprefix(f"{variant}: ")
        raise Refused(msg or f"nlcm check exited with {r.returncode}")
    h = r.stdout.strip()
    if not h.startswith("fnv1a64:"):
        raise Refused(f"nlcm check --hash printed {h!r}, not a parameter hash")
    return h


def toml_str(s):
    """A TOML basic string: quotes, backslashes and control characters escaped (valid for any name)."""
    out = []
    for c in s:
        if c in '"\\':
            out.append("\\" + c)
        elif ord(c) < 0x20 or ord(c) == 0x7F:
            out.append(f"\\u{ord(c):04X}")
        else:
            out.append(c)
    return '"' + "".join(out) + '"'


def fnv1a64(data):
    """FNV-1a, 64 bit (crates/nlcm/src/params.rs fnv1a64): a fingerprint, not a security measure."""
    h = 0xcbf29ce484222325
    for b in data:
        h = ((h ^ b) * 0x100000001b3) & 0xFFFFFFFFFFFFFFFF
    return h


CONTENT_HASH_TAG = "nlcm-sizing-content-v1"


def content_hash(doc):
    """Hash of a sizing file's content (crates/nlcm/src/sizing.rs content_hash, which `nlcm generate` checks):
    one line `<dotted path>=<type>:<value>` per value in sorted key order, the top-level content_hash left
    out; integers in decimal, floats as the hex of their IEEE-754 bits, strings with their UTF-8 byte length,
    booleans, arrays with their length and then their items. `doc` is the file as tomllib reads it."""
    lines = [CONTENT_HASH_TAG]

    def walk(path, v):
        if isinstance(v, dict):
            for k in sorted(v):
                if not path and k == "content_hash":
                    continue
                walk(f"{path}.{k}" if path else k, v[k])
        elif isinstance(v, bool):
            lines.append(f"{path}=b:{'true' if v else 'false'}")
        elif isinstance(v, int):
            lines.append(f"{path}=i:{v}")
        elif isinstance(v, float):
            lines.append(f"{path}=f:{struct.unpack('>Q', struct.pack('>d', v))[0]:016x}")
        elif isinstance(v, str):
            lines.append(f"{path}=s:{len(v.encode())}:{v}")
        elif isinstance(v, list):
            lines.append(f"{path}=a:{len(v)}")
            for i, x in enumerate(v):
                walk(f"{path}[{i}]", x)
        else:
            raise TypeError(f"{path}: {type(v).__name__} in a sizing file")
    walk("", doc)
    canon = "\n".join(lines) + "\n"
    return f"fnv1a64:{fnv1a64(canon.encode()):016x}"


def seal(text):
    """The sizing text with its content hash recorded (`content_hash = "..."` after params_hash, or after
    variant): what the generator verifies, so that an edit of the file is refused."""
    h = content_hash(tomllib.loads(text))
    out, done = [], False
    lines = text.splitlines()
    key = "params_hash" if any(l.startswith("params_hash") for l in lines) else "variant"
    for line in lines:
        if line.startswith("content_hash"):
            continue
        out.append(line)
        if not done and line.split("=")[0].strip() == key:
            out.append(f'content_hash = "{h}"')
            done = True
    return "\n".join(out) + "\n"


def to_toml(v, x, dev, pred, params_hash=None):
    name = toml_str(v["name"])
    out = [f"# Sizing of variant {name} by sizing/nlcm_hand.py -- computed, do not edit",
           f"variant = {name}"]
    if params_hash is not None:
        out.append(f"params_hash = {toml_str(params_hash)}")
    out += [f"x = {x:.6f}", "", "[predicted]"]
    out += [f"{k} = {val:.6g}" for k, val in pred.items()]
    for name in sorted(dev):
        d_ = dev[name]
        out += ["", f"[devices.{name}]", f"wf_nm = {d_['wf_nm']}", f"l_nm = {d_['l_nm']}", f"ng = {d_['ng']}", f"m = {d_['m']}"]
    return seal("\n".join(out) + "\n")


def size_to_file(variant, char_path, out, print_json=False, test_faults=False):
    """Check, size and predict one variant, then write its sizing TOML atomically. Nothing is written (not
    even the output folder) unless every step succeeded. `test_faults`: a planted-fault variant of
    tests/cases/ (its [faults] table does not change the sizing; the generator applies it)."""
    params_hash = nlcm_check(variant, test_faults)  # refuses anything the generator's rules refuse
    try:
        with open(variant, "rb") as f:
            v = tomllib.load(f)
        with open(char_path) as f:
            char = json.load(f)
    except (OSError, ValueError) as e:
        raise Refused(f"cannot read input: {e}") from None
    v.setdefault("supply_mv", SUPPLY_DEFAULT_MV)  # optional, as in the generator (params.rs default_supply)
    try:
        x, vds3, dev = size_variant(v, char)
        check_sizing(v, char, x, vds3, dev)
        pred = predict(v, char, x, vds3, dev)
    except (ArithmeticError, ValueError) as e:
        # every case we know of is caught by the checks above; this names the failure instead of a traceback
        raise Refused(f"the hand analysis failed on these parameters ({type(e).__name__}: {e})") from None
    check_predicted(pred, v["topology"])
    text = to_toml(v, x, dev, pred, params_hash)
    d = os.path.dirname(os.path.abspath(out))
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=d, prefix="." + os.path.basename(out) + ".", suffix=".tmp")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(tmp, 0o666 & ~umask)  # mkstemp makes it 0600; a sizing file is an ordinary output
        os.replace(tmp, out)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    if print_json:
        print(json.dumps(pred, indent=1))


def si(s):
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    s = s.strip()
    return float(s[:-1]) * mult[s[-1]] if s[-1] in mult else float(s)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--vds3", help="M3 drain-source voltage (SI suffix allowed, e.g. 50m)")
    ap.add_argument("--x", type=float, help="cascode ratio (inverse use: gives VDS3)")
    ap.add_argument("--n", type=float, default=1.5, help="slope factor for eq. 6")
    ap.add_argument("--k", type=float, default=1.0, help="mirror ratio K")
    ap.add_argument("--json", action="store_true", help="print one JSON object")
    ap.add_argument("--variant", help="variant TOML to size")
    ap.add_argument("--char", help="characterisation JSON (sizing/characterise.py)")
    ap.add_argument("--out", help="sizing TOML to write")
    ap.add_argument("--test-faults", action="store_true",
                    help="the variant may plant faults ([faults]; test inputs of tests/cases/ only, as nlcm's flag)")
    a = ap.parse_args(argv)
    if a.variant:
        if not (a.char and a.out):
            ap.error("--variant needs --char and --out")
        try:
            size_to_file(a.variant, a.char, a.out, a.json, a.test_faults)
        except Refused as e:
            print(f"nlcm_hand: error: {a.variant}: {e}; nothing written", file=sys.stderr)
            return 2
        return 0
    if a.vds3 is None and a.x is None:
        ap.error("give --vds3 or --x (or --variant)")
    if a.vds3 is not None:
        vds3 = si(a.vds3)
        if not (0 < vds3 < 0.5):
            ap.error(f"--vds3 = {vds3} V is outside (0, 0.5) V")
    else:
        vds3 = invert(lambda v_: x_eq6(v_, a.n), a.x)
    res = {
        "vds3": vds3, "n": a.n, "vt": VT_27C,
        "x": float(x_eq6(vds3, a.n)),
        "x_shared_well": float(x_shared_well(vds3)),
        "k1eff": float(k1eff(a.k, vds3)),
        "gm3_ro3": float(gm3_ro3_triode_edge(vds3, a.n)),
        "eq7_factor": float(eq7_factor(gm3_ro3_triode_edge(vds3, a.n))),
    }
    if a.json:
        print(json.dumps(res))
    else:
        for k_, v_ in res.items():
            print(f"{k_:16s} {v_:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
