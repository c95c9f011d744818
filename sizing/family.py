#!/usr/bin/env python3
"""The variant family (issue 10): K in {1, 2, 4} x load class {10, 47, 160} pF.

For every member this module chooses, from the hand analysis of sizing/nlcm_hand.py plus two measured
inputs, the two things the family needs beyond the default:

  1. the tail current 2Ib (and the bias ratio) for EQUAL POWER: the Iq row (2.5 uA, bias included) must
     hold at every corner and in the highest run of every Monte Carlo set (iq_mc), with a guard band;
  2. the SMALLEST channel lengths on the ladders below that still hold the offset (Pelgrom), gain
     (Early voltage measured here per length), phase margin (pole at node A, plus the output-mirror
     doublet), Iq-over-mismatch (Pelgrom on the tail mirror) and area rows, each with its guard band.

The reasons and every calibration constant are in docs/family.md ("Hand analysis"). A verifying
sign-off of every member (`make family`) is the second step; tools/shrink_lengths.py (greedy search of
full sign-offs) is the exception, not the method.

  family.py char  --spiceinit build/spiceinit --out build/family_char.json   Early voltage vs L (ngspice)
  family.py write --char build/char.json --lchar build/family_char.json --dir variants/family
  family.py show  --char build/char.json --lchar build/family_char.json     the choice, as a table

Every variant file is written to a temporary name and renamed; a member the rules cannot build is an
error naming the member and the rule, and nothing is written.
"""
import argparse
import itertools
import json
import math
import os
import re
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import nlcm_hand as nh  # noqa: E402

FAMILY_K = (1, 2, 4)
FAMILY_CL_PF = (10, 47, 160)

# Circuit choices shared with the default (docs/milestone2.md section 5): VDS3 = 55 mV, 1.2 V.
VDS3_MV = 40   # milestone 3 (docs/milestone3.md): the default's VDS3
# The one member whose sign-off overruled the hand choice (the exception, with its measurement):
# k4_cl10 at 40 mV measured PM 65.4 deg schematic but 58.7 deg post-layout (ff -40 C 1.32 V; the
# extraction costs it 6.7 deg at node A, the K = 4 output devices' gates). A larger VDS3 lowers K1eff
# and with it GBW (1147 -> 973 kHz by hand, limit 342) at the same pole A: hand PM +5.1 deg at 45 mV,
# while node B's internal slewing stays at rho_B 0.24 (post-layout slew ratio 15.1 at 0.20) and the
# offset by hand rises 10.1 -> 10.5 mV (measured 7.8 mV post-layout at 40 mV).
VDS3_EXCEPTIONS = {"k4_cl10": 45}


def vds3_of(k, cl):
    return VDS3_EXCEPTIONS.get(member_name(k, cl), VDS3_MV)
SUPPLY_MV = 1200

# Length ladders (nm). load = cascode = output move together (params.rs: eq. 6 needs equal lengths).
LADDERS = {
    "input": (1000, 1500, 2000, 3000),
    "load": (500, 700, 1000),
    "out_mirror": (2000, 3000, 4000, 6000),
    "tail": (4000, 6000, 7000, 8000),
}
# Output-mirror lengths below the ladder, tried only when no set on the ladders holds every row by hand.
# A shorter M7/M8 moves the node-e doublet up (fe = gm7 / C_e, C_e ~ L^2 at fixed density) at the cost of
# offset (Pelgrom and 1/VA); at K = 4 and 10 pF, GBW reaches 0.8 fe at 2 um and the doublet takes 17 deg
# (first family run: k4_cl10 measured PM 59.9 deg at ff -40 C 1.32 V, 0.1 deg under the limit).
SHORT_MIRROR_LADDER = (1000, 1500)
BIAS_RATIOS = (8, 12, 16)
# The generator draws the tail stacks (MT/MTS, MB/MBS) as the common-centroid block only when a finger
# is at least a tap wide (layout/block.rs tail_block: wf >= TAP_W = CNT_W + 2 CNT_ACT_ENC = 300 nm) and
# L >= 1 um; narrower, they fall back to a split row whose centroid MC.1 refuses (second family run:
# k4_cl10 at bias ratio 12, 2Ib 0.44 uA, MB 0.22 um: MT+MTS 2.1 um off MB+MBS). Such a candidate is
# not buildable as a matched layout and is not chosen.
TAIL_BLOCK_MIN_WF_NM = 300
TAIL_STEP_PA = 10_000  # 2Ib is chosen on a 10 nA grid

# ---- limits and guard bands (the spec table's limits, never moved here)
IQ_LIMIT_UA = 2.5
OFFSET_LIMIT_MV = 10.0
GAIN_LIMIT_DB = 36.0
PM_LIMIT_DEG = 60.0
AREA_LIMIT_UM2 = 1500.0
MC_GUARD = 0.10        # Monte Carlo rows keep 10 % of their limit (3-sigma from 60 runs: ~9 % standard error)
IQ_MC_Z = 3.0          # highest-run Iq held as (ff mismatch mean) + 3 sigma <= 2.5 uA
PM_GUARD_DEG = 10.0    # the hand PM must clear 60 deg by this (the model has no extraction, no mirror zero shift)

# ---- calibration measured on the default sign-off (schematic, full grid, milestone 3 circuit)
# Iq: worst corner of the grid / tt nominal (2.078 / 1.967 uA), and the ff mismatch set's mean / tt
# nominal (2.014 / 1.967 uA).
IQ_CORNER_FACTOR = 2.078 / 1.967
IQ_FF_FACTOR = 2.014 / 1.967
# The hand Iq (eq. 2 with the measured r at VDS3) against the simulated tt 27 C Iq of the members that were
# signed off (second family run, schematic): k1 1.98 / 1.921, k2_cl47 2.22 / 2.169, k2_cl10 2.26 / 2.169 uA.
# The hand model misses the output branches' DIBL at the shorter NL-CM lengths of the family (0.5-0.7 um
# against the default's 1 um) by 2.4-4.2 %; the worst ratio scales every member's hand Iq before its guard
# bands. (K = 2 failed iq_mc post-layout by 0.016 uA without it.)
IQ_HAND_CAL = 2.26 / 2.169
# sigma(Iq)/Iq of the default's ff mismatch set: 0.055 / 2.014 uA; of it the NL-CM and output devices give
# 0.022 uA of the milestone-2 circuit (milestone2 section 4 attribution, sqrt(0.015^2 + 0.016^2)), kept as
# the same relative share; the tail mirror the rest.
# (issue 10, second family run: post-layout the ff set of k2_cl47 drew sigma 0.092 uA against 0.069
# schematic; the default's post-layout set 0.0568 / 1.997 uA is the reference, since post-layout is the gate.)
IQ_SIGMA_REL_REF = 0.0568 / 1.997
IQ_SIGMA_REL_OTHER = 0.022 / 2.308
IQ_SIGMA_REL_TAIL_REF = math.sqrt(IQ_SIGMA_REL_REF ** 2 - IQ_SIGMA_REL_OTHER ** 2)
TAIL_REF = {"tail_current_pa": 1_000_000, "bias_ratio": 16, "tail_nm": 8000}
# Offset: the hand Pelgrom sigma (nlcm_hand.predict) against the measured sigma of the default's sets
# (1.53 mV hand vs 1.70 mV worst post-layout set) and the systematic part (|mean| of the ff set 2.70 mV),
# which comes from the output mirror's drain-voltage difference and scales as 1/VA of M7/M8.
OFFSET_SIGMA_CAL = 1.70 / 1.50   # milestone 3: hand 1.50 mV, measured 1.60 (schematic) and ~1.70 post-layout
OFFSET_SYS_REF_MV = 1.99         # |mean| of the ff set, milestone 3 (the self-cascodes equalise M7/M8's VDS)
# DC gain: the grid's worst (ss 85 C, 1.08 V, CM 0.4 V) sits 2.4 dB below tt 27 C on the default
# (39.86 vs 42.3 dB); the hand model takes ro at density points. Allowance 4 dB (docs/milestone1.md 4).
GAIN_ALLOW_DB = 4.0
# GBW: the limit itself is 0.92 x the hand prediction (docs/milestone1.md 4), so a member must have a hand
# GBW of at least limit(CL) / 0.92 -- the rule that set the limit, applied to the member.
GBW_LIMIT_KHZ_160 = 21.4
GBW_ALLOW = 0.92
# Slew ratio: the hand figure (M5's gate drive) overstates the worst grid point (ss 85 C, 1.08 V); the
# default's measured worst / hand ratio scales the member's hand figure, which must clear 10 by 10 %.
SR_LIMIT = 10.0
SR_WORST_REF = 35.6      # default, schematic worst (ss 85 C, 1.08 V), milestone 3
# Internal slewing (issue 10 item 3, docs/family.md): rho_b = time for the tail current to move node B
# far enough / the output's 10-90 % time at 11 x the class-A slew. Measured post-layout slew ratio at
# ff 85 C 1.08 V against rho_b: 14.4 at 0.11 (k1_cl10), 12.1 at 0.17 (k2_cl10 with 0.7 um NL-CM),
# 11.25 at 0.23 (cl10, milestone 2), 9.5 at 0.32 (k2_cl10 with 1 um): the ratio keeps 10 % over its
# limit below about 0.24; the rule takes 0.20.
RHO_B_MAX = 0.20
# Area: layout area / hand gate area of the default (1361 um2 measured, milestone 2), for the log only;
# the choice uses the area the generator draws (drawn_area).
AREA_PER_GATE_REF = None  # computed in calibrate() from the default variant
SR_CAL = None             # SR_WORST_REF / hand sr_ratio of the default, calibrate()


def member_name(k, cl):
    """k<K>_cl<CL>, an identifier for any K (issue 31: K = 3.0 gave "k3.0_cl47", which nlcm refuses as a
    name): an integral K as an integer, a fractional one with p for the point (k2p5_cl47)."""
    ks = f"{float(k):g}".replace(".", "p")
    return f"k{ks}_cl{cl:g}" if isinstance(cl, float) else f"k{ks}_cl{cl}"


# ---------------------------------------------------------------- Early voltage vs length (measured)
def measure_lchar(spiceinit):
    """VA of the output-mirror NMOS (2 uA/sq) and of the load/output PMOS (62.5 nA/sq) at every ladder
    length, by the characterisation bench's own density-point method (diode replica, |Vds| = 0.6 V)."""
    import characterise as ch
    out = {"out_mirror_nmos": {}, "load_pmos": {}}
    for l_nm in SHORT_MIRROR_LADDER + LADDERS["out_mirror"]:
        out["out_mirror_nmos"][str(l_nm)] = ch.at_density("n", 2.0e-6, l_nm / 1000, 0.6e-6, spiceinit)
    for l_nm in LADDERS["load"]:
        out["load_pmos"][str(l_nm)] = ch.at_density("p", 62.5e-9, l_nm / 1000, 0.5e-6, spiceinit)
    return out


# ---------------------------------------------------------------- one member's hand figures
def variant_dict(k, cl, tail_pa, bias_ratio, lengths):
    return {
        "name": member_name(k, cl), "topology": "class_ab", "supply_mv": SUPPLY_MV,
        "tail_current_pa": int(tail_pa), "bias_ratio": int(bias_ratio), "mirror_ratio_k": float(k),
        "vds3_mv": vds3_of(k, cl), "load_class_pf": int(cl),
        "lengths_nm": {"input": lengths["input"], "load": lengths["load"], "cascode": lengths["load"],
                       "output": lengths["load"], "out_mirror": lengths["out_mirror"], "tail": lengths["tail"]},
        "flavour": {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"},
    }


def _va_at(table, l_nm):
    """Early voltage at length l_nm from the measured ladder: the value itself on the ladder, else linear
    in L between the two nearest ladder lengths (clamped at the ends) for a user's length off the ladder."""
    pts = sorted((int(k), v["va"]) for k, v in table.items())
    if str(l_nm) in table:
        return table[str(l_nm)]["va"]
    lo = max((p for p in pts if p[0] <= l_nm), default=pts[0])
    hi = min((p for p in pts if p[0] >= l_nm), default=pts[-1])
    if hi[0] == lo[0]:
        return lo[1]
    return lo[1] + (hi[1] - lo[1]) * (l_nm - lo[0]) / (hi[0] - lo[0])


def char_at(char, lchar, lengths):
    """char.json with the Early voltages of the output devices taken at this member's lengths."""
    c = dict(char)
    c["va_out_nmos"] = _va_at(lchar["out_mirror_nmos"], lengths["out_mirror"])
    c["va_out_pmos"] = _va_at(lchar["load_pmos"], lengths["load"])
    return c


def iq_sigma_rel(tail_pa, bias_ratio, tail_nm, k=1.0, load_nm=1000, r=1.23):
    """sigma(Iq)/Iq over mismatch, two parts in quadrature (Pelgrom, scaled from the default's measured sets).
    Tail mirror: MB (one finger) sets it, sigma ~ 1/sqrt(W L) of MB with W = (2Ib/bias_ratio)/J x 2L at the
    fixed density J (so W L ~ 2Ib/ratio x L^2); the copy MT (ratio fingers) adds (1 + 1/ratio).
    NL-CM: the mismatch of M3/M4 against M3C/M4C moves VDS3 and with it K1eff, i.e. the output branches'
    share of Iq, K r / (1 + K r + 1/ratio); sigma ~ 1/sqrt(W3 L) with W3 L ~ Ib L_load^2. (First family run:
    the NL-CM part had been held fixed at the default's 0.95 %; k2_cl10 with a 0.7 um NL-CM then measured
    3.4 % against 2.8 % predicted and failed iq_mc, 2.569 uA.)"""
    ref = TAIL_REF
    area_rel = (tail_pa / bias_ratio * tail_nm ** 2) / (ref["tail_current_pa"] / ref["bias_ratio"] * ref["tail_nm"] ** 2)
    tail = IQ_SIGMA_REL_TAIL_REF * math.sqrt((1 + 1 / bias_ratio) / (1 + 1 / ref["bias_ratio"]) / area_rel)
    share = k * r / (1 + k * r + 1 / bias_ratio)
    share_ref = 1.23 / (1 + 1.23 + 1 / 16)
    load_area_rel = (tail_pa / ref["tail_current_pa"]) * (load_nm / 1000) ** 2
    other = IQ_SIGMA_REL_OTHER * share / share_ref / math.sqrt(load_area_rel)
    return math.sqrt(tail ** 2 + other ** 2)


def hand(k, cl, tail_pa, bias_ratio, lengths, char, lchar):
    """Sized devices and hand figures of one candidate, or (None, reason) if the rules refuse it."""
    return hand_variant(variant_dict(k, cl, tail_pa, bias_ratio, lengths), char, lchar)


def hand_variant(v, char, lchar):
    """hand() of any class-AB variant table (a user's too: tools/preview.py), with its guard-band figures."""
    k, cl = float(v["mirror_ratio_k"]), v["load_class_pf"]
    tail_pa, bias_ratio = v["tail_current_pa"], v["bias_ratio"]
    ln = v["lengths_nm"]
    lengths = {"input": ln["input"], "load": ln["load"], "out_mirror": ln["out_mirror"], "tail": ln["tail"]}
    c = char_at(char, lchar, lengths)
    try:
        x, vds3, dev = nh.size_variant(v, c)
        nh.check_sizing(v, c, x, vds3, dev)
        p = nh.predict(v, c, x, vds3, dev)
    except nh.Refused as e:
        return None, str(e)
    if dev["MB"]["wf_nm"] < TAIL_BLOCK_MIN_WF_NM:
        return None, (f"tail finger {dev['MB']['wf_nm']} nm narrower than a tap ({TAIL_BLOCK_MIN_WF_NM} nm): "
                      "the tail mirror cannot be drawn as its common-centroid block")
    # Output-mirror doublet: node e (gates of M7/M8) has pole gm7/C_e and the mirror path carries half of
    # the signal, so it adds a pole-zero pair at (fe, 2 fe): extra phase atan(f/fe) - atan(f/2fe).
    # (milestone 3: node e carries the gates of both self-cascodes M7/M7C and M8/M8C, and M7 the
    # 1/4 of the output current that M6 carries)
    c_e = c["cgate_f_per_um2"] * sum(dev[n]["wf_nm"] * dev[n]["ng"] * dev[n]["l_nm"] * 1e-6
                                     for n in ("M7", "M7C", "M8", "M8C")) + c["cjunction_f"]
    gm7 = c["sink_gm_over_id"] * p["iq_out_ua"] * 1e-6 / nh.SINK_RATIO
    fe = gm7 / (2 * math.pi * c_e)
    f = p["gbw_khz"] * 1e3
    p["pole_e_khz"] = fe / 1e3
    p["gbw_limit_khz"] = GBW_LIMIT_KHZ_160 * 160 / cl
    # Internal slewing at the edges (issue 10 item 3): to boost, node B (A) must fall until M6 (M5) carries
    # the current the slew row asks for, 11 K 2Ib (10 x class A plus 10 %), from its quiescent K Ib r; only
    # the tail current 2Ib moves it. Its capacitance is the NL-CM gate area on it (M4, M6 and the cross-
    # coupled cascode M3C, x times M3). rho = t_B / t_edge compares that time with the output's 10-90 %
    # time at the target slew, 0.32 V CL / (11 K 2Ib): rho = C_B dV_B 11 K / (0.32 V CL) -- 2Ib cancels,
    # K and C_B/CL remain: small loads and large K are where the internal node costs the boost.
    c_b = c["cgate_f_per_um2"] * sum(dev[n]["wf_nm"] * dev[n]["ng"] * dev[n]["l_nm"] * 1e-6
                                     for n in ("M4", "M6", "M3C")) + c["cjunction_f"]
    vt_hot = nh.VT_27C * (273.15 + 85) / 300.15
    dv_b = c["pmos"]["n"] * vt_hot * math.log(22.0 / (p["k1eff"] / k))
    p["c_b_ff"] = c_b * 1e15
    p["rho_b"] = c_b * dv_b * 11 * k / (0.32 * cl * 1e-12)
    p["pm_hand_deg"] = p["phase_margin_deg"] - math.degrees(math.atan(f / fe) - math.atan(f / (2 * fe)))
    p["iq_sigma_rel"] = iq_sigma_rel(tail_pa, bias_ratio, lengths["tail"], k, lengths["load"], p["k1eff"] / k)
    p["iq_corner_ua"] = p["iq_ua"] * IQ_HAND_CAL * IQ_CORNER_FACTOR
    p["iq_mc_ua"] = p["iq_ua"] * IQ_HAND_CAL * IQ_FF_FACTOR * (1 + IQ_MC_Z * p["iq_sigma_rel"])
    # systematic part: measured on the default (the self-cascode mirror has no length dependence to scale)
    sys_mv = OFFSET_SYS_REF_MV
    p["offset_hand_mv"] = sys_mv + p["offset_3sigma_mv"] * OFFSET_SIGMA_CAL
    p["area_est_um2"] = p["gate_area_um2"] * (AREA_PER_GATE_REF or 0.0)
    p["sr_ratio_worst_est"] = p["sr_ratio"] * (SR_CAL or 1.0)
    return (v, dev, p), None


def excess(p):
    """Sum of the relative amounts by which a candidate's hand figures miss their guarded limits (0: none)."""
    e = [p["iq_corner_ua"] / IQ_LIMIT_UA - 1, p["iq_mc_ua"] / IQ_LIMIT_UA - 1,
         p["offset_hand_mv"] / (OFFSET_LIMIT_MV * (1 - MC_GUARD)) - 1,
         (GAIN_LIMIT_DB + GAIN_ALLOW_DB - p["dc_gain_db"]) / GAIN_LIMIT_DB,
         (PM_LIMIT_DEG + PM_GUARD_DEG - p["pm_hand_deg"]) / PM_LIMIT_DEG,
         p["gbw_limit_khz"] / (p["gbw_khz"] * GBW_ALLOW) - 1,
         SR_LIMIT * 1.1 / p["sr_ratio_worst_est"] - 1, p["rho_b"] / RHO_B_MAX - 1]
    return sum(max(0.0, x) for x in e)


def violations(p):
    """Rows the hand figures of a candidate do not hold with their guard bands (empty: accepted)."""
    bad = []
    if p["iq_corner_ua"] > IQ_LIMIT_UA:
        bad.append(f"iq {p['iq_corner_ua']:.3f} uA at the worst corner")
    if p["iq_mc_ua"] > IQ_LIMIT_UA:
        bad.append(f"iq_mc {p['iq_mc_ua']:.3f} uA (ff mean + {IQ_MC_Z:g} sigma)")
    if p["offset_hand_mv"] > OFFSET_LIMIT_MV * (1 - MC_GUARD):
        bad.append(f"offset {p['offset_hand_mv']:.2f} mV > {OFFSET_LIMIT_MV * (1 - MC_GUARD):g}")
    if p["dc_gain_db"] - GAIN_ALLOW_DB < GAIN_LIMIT_DB:
        bad.append(f"dc_gain {p['dc_gain_db']:.1f} dB - {GAIN_ALLOW_DB:g} < {GAIN_LIMIT_DB:g}")
    if p["pm_hand_deg"] < PM_LIMIT_DEG + PM_GUARD_DEG:
        bad.append(f"pm {p['pm_hand_deg']:.1f} deg < {PM_LIMIT_DEG + PM_GUARD_DEG:g}")
    if p["gbw_khz"] * GBW_ALLOW < p["gbw_limit_khz"]:
        bad.append(f"gbw {p['gbw_khz']:.1f} kHz x {GBW_ALLOW} < {p['gbw_limit_khz']:.1f}")
    if p["sr_ratio_worst_est"] < SR_LIMIT * (1 + 0.10):
        bad.append(f"sr_ratio {p['sr_ratio_worst_est']:.1f} (worst-point estimate) < {SR_LIMIT * 1.1:g}")
    if p["rho_b"] > RHO_B_MAX:
        bad.append(f"internal slewing: node B takes {p['rho_b']:.2f} of the output edge (> {RHO_B_MAX:g})")
    return bad


# ---------------------------------------------------------------- the two choices
def equal_power_tail(k, cl, lengths, char, lchar):
    """Largest 2Ib (10 nA grid, at most the specification's 1 uA) and its bias ratio for which Iq holds at the
    worst corner and over mismatch with the guard band:
        Iq = 2Ib (1 + K r(VDS3) + 1/bias_ratio),   r = measured K1eff/K at VDS3 (eq. 2 with DIBL)
        c Iq_tt x 1.056 <= 2.5 uA    and    c Iq_tt x 1.024 x (1 + 3 sigma_rel(2Ib, ratio, L_tail)) <= 2.5 uA
    with c = IQ_HAND_CAL (hand against simulated tt Iq)
    Returns (tail_pa, bias_ratio, hand figures) or (None, None, reason)."""
    best, why = None, "no bias ratio"
    for br in BIAS_RATIOS:
        # Iq rises with 2Ib and the rules refuse only at the low end (a narrower MB), so along the 10 nA
        # grid the candidates read: refused ... held ... Iq too high. Bisect for the largest 2Ib that is
        # not "Iq too high" (the same answer as a scan from the top, in ~7 hand evaluations instead of ~90).
        def too_high(t):
            r, e = hand(k, cl, t, br, lengths, char, lchar)
            return r is not None and not (r[2]["iq_corner_ua"] <= IQ_LIMIT_UA and r[2]["iq_mc_ua"] <= IQ_LIMIT_UA)
        lo, hi = 100_000 // TAIL_STEP_PA, 1_000_000 // TAIL_STEP_PA
        if too_high(lo * TAIL_STEP_PA):
            continue
        while lo < hi:  # invariant: not too_high(lo)
            mid = (lo + hi + 1) // 2
            if too_high(mid * TAIL_STEP_PA):
                hi = mid - 1
            else:
                lo = mid
        tail = lo * TAIL_STEP_PA
        res, err = hand(k, cl, tail, br, lengths, char, lchar)
        if res is None:
            why = err
            continue
        # among ratios, the largest 2Ib (GBW and slew at equal power); ties: the larger ratio
        if best is None or tail > best[0] or (tail == best[0] and br > best[1]):
            best = (tail, br, res[2])
    if best is None:
        return None, None, why
    return best


_AREA_CACHE = {}


def prefetch_areas(variants, char):
    """Fill the area cache for many candidates at once: each drawn_area is one `nlcm area` (about 0.3 s,
    most of it in the child process), so they run side by side, one per core (FAMILY_JOBS overrides)."""
    from concurrent.futures import ThreadPoolExecutor
    jobs = int(os.environ.get("FAMILY_JOBS") or len(os.sched_getaffinity(0)) or 1)
    todo = {}
    for v in variants:
        key = json.dumps({kk: vv for kk, vv in v.items() if kk not in ("name", "load_class_pf")}, sort_keys=True)
        if key not in _AREA_CACHE:
            todo.setdefault(key, v)
    if len(todo) > 1 and jobs > 1:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            list(pool.map(lambda v: drawn_area(v, char), todo.values()))


def drawn_area(v, char):
    """Core area (um2) of the layout the generator draws for this candidate: the LEF SIZE, which is the
    prBoundary the area row measures. Sizes it with nlcm_hand and runs `nlcm area` (the layout `nlcm generate`
    draws, no file written; about 0.3 s); the area does not depend on the load class, so it is cached without
    it."""
    key = json.dumps({kk: vv for kk, vv in v.items() if kk not in ("name", "load_class_pf")}, sort_keys=True)
    if key in _AREA_CACHE:
        return _AREA_CACHE[key]
    import subprocess
    with tempfile.TemporaryDirectory() as d:
        vf, cf, sf = (os.path.join(d, n) for n in ("v.toml", "char.json", "sizing.toml"))
        with open(vf, "w") as f:
            f.write(render({"variant": v, "pred": None, "log": {}, "k": v["mirror_ratio_k"], "cl": v["load_class_pf"]},
                           header=False))
        with open(cf, "w") as f:
            json.dump(char, f)
        nh.size_to_file(vf, cf, sf)
        # `nlcm area`: the layout `generate` draws, its size printed as the LEF's SIZE, no view written and no
        # advice drawn for a refusal (a refused candidate cost 12 trial layouts under `generate`)
        r = subprocess.run([nh.nlcm_binary(), "area", vf, "--sizing", sf], capture_output=True, text=True)
        if r.returncode != 0:
            if r.returncode == 2 and re.search(r"above 2:1|above the area row's limit", r.stderr):
                # the generator refuses to draw it (over 2:1): no drawable candidate
                _AREA_CACHE[key] = math.inf
                return math.inf
            raise SystemExit(f"family: nlcm area failed on candidate {v['name']} {v['lengths_nm']}: {r.stderr.strip()}")
    m = re.fullmatch(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*", r.stdout)
    if not m:
        raise SystemExit(f"family: nlcm area printed no SIZE for candidate {v['name']}: {r.stdout.strip()!r}")
    _AREA_CACHE[key] = float(m.group(1)) * float(m.group(2))
    return _AREA_CACHE[key]


def choose(k, cl, char, lchar):
    """Smallest lengths with their equal-power tail whose hand figures hold every row with its guard band.
    Order of preference: the largest 2Ib (equal power: the Iq budget buys GBW and slew), then the least
    core area as the generator draws it (at most the area limit), then the shortest lengths. Returns a
    dict with the choice and, per length group, why one step shorter was not taken (written into the
    variant file)."""
    def candidates(mirror_ladder):
        out = []
        for li, ll, lo, lt in itertools.product(LADDERS["input"], LADDERS["load"], mirror_ladder, LADDERS["tail"]):
            lengths = {"input": li, "load": ll, "out_mirror": lo, "tail": lt}
            tail, br, p = equal_power_tail(k, cl, lengths, char, lchar)
            if tail is None:
                continue
            res, _ = hand(k, cl, tail, br, lengths, char, lchar)
            out.append((lengths, tail, br, res, violations(res[2])))
        return out
    cands = candidates(LADDERS["out_mirror"])
    if cands and not any(not c[4] for c in cands):
        cands += candidates(SHORT_MIRROR_LADDER)
    if not cands:
        raise SystemExit(f"family: member {member_name(k, cl)}: no length set on the ladders can be built")
    ok = [c for c in cands if not c[4]]
    short_of = None
    if not ok:
        # No set holds every row by hand: take the sets that miss by the least (summed relative excess over
        # the guarded limits), say so in the variant file, and let the sign-off measure it -- the hand
        # figures carry guard bands, so a near miss by hand can still hold the table.
        least = min(excess(c[3][2]) for c in cands)
        ok = [c for c in cands if excess(c[3][2]) <= least * 1.0001]
        short_of = least
    chosen = None
    for tail in sorted({c[1] for c in ok}, reverse=True):
        group = [c for c in ok if c[1] == tail]
        prefetch_areas([c[3][0] for c in group], char)
        drawn = sorted(((drawn_area(c[3][0], char), sum(c[0].values()), i) for i, c in enumerate(group)))
        fit = [d for d in drawn if d[0] <= AREA_LIMIT_UM2]
        if fit:
            chosen = group[fit[0][2]]
            chosen[3][2]["area_drawn_um2"] = fit[0][0]
            break
    if chosen is None:
        # The area row binds before the Iq row (milestone 3: the wider NL-CM load and the self-cascode sink
        # mirror): lower 2Ib below the equal-power value, in 50 nA steps, on the length sets that draw the
        # least at their equal-power tail, until one draws within the limit and still holds every row by hand.
        # (Every width scales with 2Ib at fixed densities, so the area falls with it; the member then runs
        # below the power budget, which the variant file states.)
        best_sets = sorted(ok, key=lambda c: drawn_area(c[3][0], char))[:6]
        for c in best_sets:
            lengths_c, tail_c, br_c = c[0], c[1], c[2]
            t = tail_c - 50_000
            while t >= 200_000:
                res_t, _ = hand(k, cl, t, br_c, lengths_c, char, lchar)
                if res_t is not None and (not violations(res_t[2]) or short_of is not None):
                    a = drawn_area(res_t[0], char)
                    if a <= AREA_LIMIT_UM2:
                        if chosen is None or t > chosen[1]:
                            chosen = (lengths_c, t, br_c, res_t, [])
                            res_t[2]["area_drawn_um2"] = a
                            res_t[2]["below_equal_power"] = True
                        break
                t -= 50_000
    if chosen is None:
        # No set that holds every row by hand fits the area, at any 2Ib tried: take, among the sets that do
        # fit at their equal-power tail, the one that misses the guarded rows by the least, say so in the
        # variant file, and let the sign-off measure it (as for a member with no set holding every row).
        # Drawn in order of their excess, a batch at a time, until one fits: the least excess among the sets
        # that fit is then known, and only the sets within 1e-4 of it are drawn beside it (the same choice as
        # drawing every set, at a fraction of the generator runs: issue 31's preview sweep drew 218 per K)
        by_excess = sorted(cands, key=lambda c: excess(c[3][2]))
        least, batch = None, max(1, int(os.environ.get("FAMILY_JOBS") or len(os.sched_getaffinity(0)) or 1))
        for i in range(0, len(by_excess), batch):
            part = by_excess[i:i + batch]
            prefetch_areas([c[3][0] for c in part], char)
            fits = [c for c in part if drawn_area(c[3][0], char) <= AREA_LIMIT_UM2]
            if fits:
                least = min(excess(c[3][2]) for c in fits)
                break
        if least is not None:
            near = [c for c in by_excess if excess(c[3][2]) <= least * 1.0001]
            prefetch_areas([c[3][0] for c in near], char)
            fitting = [c for c in near if drawn_area(c[3][0], char) <= AREA_LIMIT_UM2]
            c = min(fitting, key=lambda c: (-c[1], drawn_area(c[3][0], char)))
            c[3][2]["area_drawn_um2"] = drawn_area(c[3][0], char)
            chosen, short_of = c, least
    if chosen is None:
        raise SystemExit(f"family: member {member_name(k, cl)}: every length set that holds the rows by hand draws "
                         f"more than {AREA_LIMIT_UM2:g} um2")
    lengths, tail, br, res, _ = chosen
    # why each group cannot go one step shorter (others as chosen)
    log = {}
    for g, ladder in LADDERS.items():
        if g == "out_mirror" and lengths[g] < min(ladder):
            ladder = SHORT_MIRROR_LADDER + ladder
        shorter = [x for x in ladder if x < lengths[g]]
        if not shorter:
            log[g] = f"{lengths[g]} nm is the shortest on the ladder"
            continue
        trial = dict(lengths, **{g: shorter[-1]})
        t2, b2, p2 = equal_power_tail(k, cl, trial, char, lchar)
        if t2 is None:
            log[g] = f"{shorter[-1]} nm refused: {p2}"
            continue
        r2, _ = hand(k, cl, t2, b2, trial, char, lchar)
        bad = violations(r2[2])
        if bad:
            log[g] = f"{shorter[-1]} nm fails by hand: {'; '.join(bad)}"
        elif t2 < tail:
            log[g] = f"{shorter[-1]} nm holds by hand at a lower equal-power 2Ib ({t2 / 1e6:.2f} uA)"
        else:
            log[g] = f"{shorter[-1]} nm holds by hand but draws {drawn_area(r2[0], char):.0f} um2"
    return {"k": k, "cl": cl, "lengths": lengths, "tail_pa": tail, "bias_ratio": br, "variant": res[0],
            "pred": res[2], "log": log, "hand_short": None if short_of is None else "; ".join(violations(res[2]))}


def calibrate(char, lchar):
    """Layout area per hand gate area, from the default variant (1361 um2 measured, milestone 2)."""
    global AREA_PER_GATE_REF, SR_CAL
    AREA_PER_GATE_REF, SR_CAL = 1.0, 1.0
    res, err = hand(1, 160, 1_000_000, 16, {"input": 2000, "load": 1000, "out_mirror": 4000, "tail": 8000}, char, lchar)
    if res is None:
        raise SystemExit(f"family: the default cannot be sized for calibration: {err}")
    if RHO_B_MAX <= 0:
        raise SystemExit("family: RHO_B_MAX must be positive")
    AREA_PER_GATE_REF = 1361.0 / res[2]["gate_area_um2"]
    SR_CAL = SR_WORST_REF / res[2]["sr_ratio"]


# ---------------------------------------------------------------- writing
def render(ch, header=True):
    v, p = ch["variant"], ch["pred"]
    lines = [] if not header else [
        f"# Family member K = {ch['k']}, {ch['cl']} pF: written by sizing/family.py (`make family-variants`) -- do not edit.",
        "# Equal power: 2Ib is the largest (10 nA grid, at most 1 uA) for which the hand Iq",
        f"#   Iq = 2Ib (1 + K r + 1/bias_ratio) = {p['iq_ua']:.3f} uA at tt (r = K1eff/K = {p['k1eff'] / ch['k']:.3f} at VDS3 {vds3_of(ch['k'], ch['cl'])} mV)",
        f"#   holds the worst corner ({p['iq_corner_ua']:.3f} uA) and the Monte Carlo guard band: ff mean + 3 sigma = "
        f"{p['iq_mc_ua']:.3f} uA (sigma/Iq {100 * p['iq_sigma_rel']:.2f} %); docs/family.md.",
        f"# Hand figures: GBW {p['gbw_khz']:.1f} kHz, A0 {p['dc_gain_db']:.1f} dB, PM {p['pm_hand_deg']:.1f} deg "
        f"(pole A {p['pole_a_khz']:.0f} kHz, e {p['pole_e_khz']:.0f} kHz), offset {p['offset_hand_mv']:.2f} mV "
        f"(sys + 3 sigma), node-B slewing {p['rho_b']:.2f} of the edge, drawn area {p['area_drawn_um2']:.0f} um2.",
    ] + (["# AREA BINDS FIRST: 2Ib was lowered below the equal-power value until the drawn area fits 1500 um2",
          "#   (sizing/family.py choose); this member runs below the Iq budget."]
         if header and p.get("below_equal_power") else []) + ([f"# HAND ANALYSIS FINDS NO SET HOLDING EVERY ROW; the nearest misses: {ch['hand_short']}.",
          "#   The sign-off decides (docs/family.md)."] if header and ch.get("hand_short") else []) + ([
        "# Smallest lengths by hand analysis; one step shorter:"] if header else [])
    lines += [f"#   {g}: {why}" for g, why in ch["log"].items()]
    lines += [
        f'name = "{v["name"]}"',
        'topology = "class_ab"',
        f"supply_mv = {v['supply_mv']}",
        f"tail_current_pa = {v['tail_current_pa']:_}   # 2Ib (equal power, above)",
        f"bias_ratio = {v['bias_ratio']}",
        f"mirror_ratio_k = {v['mirror_ratio_k']:.1f}",
        f"vds3_mv = {v['vds3_mv']}",
        f"load_class_pf = {v['load_class_pf']}",
        "",
        "[lengths_nm]",
    ]
    lines += [f"{kk} = {vv}" for kk, vv in v["lengths_nm"].items()]
    lines += ["", "[flavour]", 'nmos = "sg13_lv_nmos"', 'pmos = "sg13_lv_pmos"']
    return "\n".join(lines) + "\n"


def atomic_write(path, text):
    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=d, prefix="." + os.path.basename(path) + ".", suffix=".tmp")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.chmod(tmp, 0o644)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def load(path, what):
    try:
        with open(path) as f:
            return json.load(f)
    except (OSError, ValueError) as e:
        raise SystemExit(f"family: cannot read {what} {path}: {e}") from None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("char")
    c.add_argument("--spiceinit", required=True)
    c.add_argument("--out", required=True)
    for name in ("write", "show"):
        s = sub.add_parser(name)
        s.add_argument("--char", required=True)
        s.add_argument("--lchar", required=True)
        if name == "write":
            s.add_argument("--dir", required=True)
        s.add_argument("--json", help="also write the choices (hand figures) as JSON")
        s.add_argument("--members", help="only these members (comma-separated, e.g. k4_cl10); default all nine")
    a = ap.parse_args(argv)
    if a.cmd == "char":
        atomic_write(a.out, json.dumps(measure_lchar(a.spiceinit), indent=1, sort_keys=True) + "\n")
        return 0
    char, lchar = load(a.char, "characterisation"), load(a.lchar, "length characterisation")
    calibrate(char, lchar)
    wanted = [(k, cl) for k in FAMILY_K for cl in FAMILY_CL_PF]
    if a.members:
        names = {member_name(k, cl): (k, cl) for k, cl in wanted}
        bad = [m for m in a.members.split(",") if m not in names]
        if bad:
            raise SystemExit(f"family: --members: unknown member(s) {', '.join(bad)}; members are {', '.join(names)}")
        wanted = [names[m] for m in a.members.split(",")]
    choices = [choose(k, cl, char, lchar) for k, cl in wanted]  # all or nothing
    for ch in choices:
        p = ch["pred"]
        print(f"{member_name(ch['k'], ch['cl']):9s} 2Ib {ch['tail_pa'] / 1e6:.2f} uA ratio {ch['bias_ratio']:2d} "
              f"L {ch['lengths']}  Iq {p['iq_ua']:.3f} (mc {p['iq_mc_ua']:.3f}) GBW {p['gbw_khz']:.1f} kHz "
              f"A0 {p['dc_gain_db']:.1f} PM {p['pm_hand_deg']:.1f} off {p['offset_hand_mv']:.2f} rho_b {p['rho_b']:.2f} area {p['area_drawn_um2']:.0f}")
    if a.json:
        atomic_write(a.json, json.dumps([{kk: vv for kk, vv in ch.items() if kk != "variant"} for ch in choices],
                                        indent=1) + "\n")
    if a.cmd == "write":
        texts = {member_name(ch["k"], ch["cl"]): render(ch) for ch in choices}
        for name, text in texts.items():
            atomic_write(os.path.join(a.dir, f"{name}.toml"), text)
        print(f"family: wrote {len(texts)} variant files to {a.dir}")
    for ch in choices:
        if ch.get("hand_short"):
            print(f"family: warning: {member_name(ch['k'], ch['cl'])}: no length set holds every row by hand; "
                  f"written with the nearest miss ({ch['hand_short']})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
