#!/usr/bin/env python3
"""Hand sizing of the two-stage class-AB OTA (docs/two-stage-milestone.md) and of its class-A reference.

  python3 sizing/two_stage_hand.py --variant designs/two_stage/variants/ts_cl160.toml \
      --char build/char.json --out-dir designs/two_stage [--json]

writes <out-dir>/ts_ota_<name>.spice (the OTA), <out-dir>/ts_ota_<name>_class_a.spice (the conventional
two-stage Miller OTA at the same current, the slew row's reference), <out-dir>/<name>_sizing.toml (the hand
predictions of every row, the device and passive sizes and the parameter hash: the generator's input,
crates/nlcm/src/two_stage.rs) and <out-dir>/<name>_class_a_sizing.toml (the reference's sizes). The
generator's netlists must equal these reference netlists (designs/two_stage/) (a cargo test); both have the NL-CM's pins:
inp inn out ibias vdd vss.

The circuit (docs/two-stage-milestone.md section 2):
  stage 1  NMOS pair M1/M2 (each a self-cascode stack M1 over M1S, gates on the input) with the PMOS mirror
           M3 (diode, on the inn side) / M4 -> high-impedance node d1;
           adaptive bias: a folded flipped voltage follower holds the current of the minimum-selector stack
           MR2 (gate inn) over MR1 (gate inp), from the common source s to node y, at I_Y; a fast input edge
           starves the stack, y rises, MC (gate y, source s) and the fold MCD/MCM/MTD raise the tail MT:
           the pair current grows as exp(|vid|/nVt), bounded by MT, not by a quiescent tail.
  stage 2  push-pull: MP (PMOS, gate d1) sources; MN (NMOS, self-cascode MN over MNS) sinks, its gate nd is
           the diode MND/MNDS fed by a standing current (MPN) plus MQ = 3 x M3, a copy of the inn-side pair
           current, which becomes large on a falling edge.
  Miller   RZ (kit rhigh) in series with CC (kit cap_cmim) from d1 to out.
  bias     ibias -> MB/MBS (NMOS self-cascode diode) -> MNP/MNPS -> PMOS diode MPB -> MPY (I_Y), MPN.
The device constants (gm/Id, Early voltages, A_VT, gate capacitance, slope factor) come from
sizing/characterise.py (build/char.json), as in sizing/nlcm_hand.py.
"""
import argparse
import json
import math
import os
import subprocess
import sys
import tempfile
import tomllib

if os.path.dirname(os.path.abspath(__file__)) not in sys.path:
    sys.path.append(os.path.dirname(os.path.abspath(__file__)))
from nlcm_hand import seal  # noqa: E402  (the content hash the generator verifies)

MP_DENSITY_A_PER_SQ = 62.5e-9  # output PMOS current density, A per square (weak inversion)
VT = 0.025852          # kT/q at 300.15 K
RSH_RHIGH = 1360.0     # ohm/sq, kit cornerRES.lib res_typ (rsh_rhigh); weff = w - 0.04 um (resistors_mod.lib)
C_MIM = 1.5e-15        # F/um^2, kit cornerCAP.lib cap_typ (cap_carea)
GRID_UM = 0.005

# ---- design choices (docs/two-stage-milestone.md section 3 gives the reasons)
UNIT_N_BIAS = (1.0, 4.0)   # NMOS bias unit W, L [um]; every bias mirror is a self-cascode pair of units
UNIT_P_BIAS = (2.0, 4.0)   # PMOS bias unit
MB_UNITS, MNP_UNITS = 4, 1            # I_PB = I_B / 4
MPB_UNITS, MPY_UNITS = 2, 1           # I_Y = I_PB / 2
L_PAIR = 2.0               # each half of the pair's self-cascode stack (composite 4 um)
L_LOAD = 4.0               # M3/M4/MQ
W_LOAD = 2.0
MQ_RATIO = 3               # sink-path copy of the inn-side current
MN_UNIT = (0.8, 4.0)       # MND/MN unit (self-cascode pairs of units)
MPN_UNITS = 4              # standing current of the sink diode MND: 2 x I_Y; MN : MND follows from the budget
L_MP = 1.0                 # MP: PMOS Early voltage 19 V at L = 1 um (char.json load density point)
# folded-FVF fold: MC narrow and long (its V_GS keeps y above s, hot included), MTD/MT long (ff 85 C leakage)
MC = (0.15, 4.0)
MCD = (1.0, 1.0)           # MCD/MCM PMOS fold mirror (inside the loop: its mismatch does not matter)
MTD = (0.5, 4.0)
MT = (0.5, 2.0)            # K = (W/L)_MT / (W/L)_MTD = 2
CY = (2.0, 2.0)            # MOS capacitor from y to s: the FVF loop's dominant pole, bootstrapped to s
RZ_W = 0.5
IQ_BUDGET = 2.5e-6         # the specification's row
IQ_TARGET = 1.75e-6        # nominal design point, 30 % below the row: corners +8 %, Monte Carlo 3 sigma +18 % (sigma 6 % of the class-AB ratio chain), hand model 6 % low (first short-form run)
OFFSET_BUDGET_PAIR_MV = 6.0  # 3 sigma of the pair alone (of the 10 mV row)
MIM_SIDE_MAX_UM = 31.6     # 1000 um^2 of MIM, drawn over the devices (Metal5/TopMetal1), inside 1500 um^2
PM_RHO = 0.42              # GBW / p2 (hand): PM 90 - atan(0.42) = 67 deg before the feed-forward zero


def snap(x):
    return round(round(x / GRID_UM) * GRID_UM, 3)


def read(path, loader):
    with open(path, "rb") as f:
        return loader(f)


def design(v, char):
    """Sizes and currents of the OTA and of its class-A reference from the hand analysis."""
    ib = v["tail_current_pa"] * 1e-12 / v["bias_ratio"]           # I_B into pin ibias
    cl = v["load_class_pf"] * 1e-12
    va_tail = char["va_tail_nmos"]           # NMOS, moderate inversion, long: the bias mirrors
    va_out_n = char["va_out_nmos"]           # NMOS output-mirror density, L = 4 um
    va_p = char["va_out_pmos"]               # PMOS, L = 1 um
    gmid_in = char["input_gm_over_id"]
    gmid_p = char["load_gm_over_id"]
    # bias: MNP sits at ~VDD - |V_GS,p| while MB is a diode at ~0.2 V: Early correction (1 + dV/VA)
    dv_bias = v["supply_mv"] / 1000 - 0.30 - 0.18
    i_pb = ib * MNP_UNITS / MB_UNITS * (1 + dv_bias / va_tail)
    i_unit_p = i_pb / MPB_UNITS
    i_y = i_unit_p * MPY_UNITS
    # the output stage gets what the budget leaves; the small branches first (iterated once)
    cc = C_MIM * MIM_SIDE_MAX_UM ** 2
    i1 = 6e-9
    for _ in range(5):
        i_c = (i_y + 2 * i1) / ((MT[0] / MT[1]) / (MTD[0] / MTD[1]) - 1)
        i_nd_min = MQ_RATIO * i1
        small = ib + i_pb + i_y + 2 * i1 + 2 * i_c + MQ_RATIO * i1
        i_out = IQ_TARGET - small
        gm_p = i_out * gmid_p
        p2 = gm_p / (2 * math.pi * cl)
        gbw = PM_RHO * p2
        gm1 = 2 * math.pi * gbw * cc
        i1 = gm1 / gmid_in
    # pair area from the offset budget (Pelgrom), width from it at the composite length
    area1 = (3 * char["avt_n_mv_um"] * math.sqrt(2) / OFFSET_BUDGET_PAIR_MV) ** 2
    w1 = snap(area1 / (2 * L_PAIR))
    w1 = max(w1, 0.5)
    w1 = math.ceil(w1 * 2) / 2       # 0.5 um steps
    wr = snap(w1 * i_y / i1)         # minimum-selector stack: I_stack = I_Y, I1 = I_Y W1 / WR (same L)
    wr = round(wr * 2) / 2
    i1 = i_y * w1 / wr
    # sink path: MND carries Ibn + 3 I1; MN = r x MND (+ Early of MN's higher drain), r from the budget
    early_mn = 1 + (v["supply_mv"] / 2000 - 0.27) / (2 * va_out_n)   # self-cascode: twice the length
    ibn = MPN_UNITS * i_unit_p
    i_nd = ibn + MQ_RATIO * i1
    mn_ratio = round(i_out / (early_mn * i_nd))
    i_out = mn_ratio * early_mn * i_nd
    # MP at its own weak-inversion density (gm/Id 25.8 /V): W/L = I_out / J. (Its own constant: the NL-CM
    # load density of sizing/characterise.py moved to 40 nA/sq in milestone 3 for the NL-CM's drive.)
    wp = snap(i_out / MP_DENSITY_A_PER_SQ * L_MP)
    ngp = math.ceil(wp / 10.0)
    wp = ngp * math.ceil(wp / ngp)
    gm_p = i_out * gmid_p
    rz = 1.5 / gm_p
    rz_l = snap(rz * (RZ_W - 0.04) / RSH_RHIGH)
    i_c = (i_y + 2 * i1) / ((MT[0] / MT[1]) / (MTD[0] / MTD[1]) - 1)
    cur = {"i_b": ib, "i_pb": i_pb, "i_y": i_y, "i1": i1, "i_c": i_c, "ibn": ibn, "i_nd": i_nd, "i_out": i_out}
    nb, pb = UNIT_N_BIAS, UNIT_P_BIAS
    D = {}   # name: (d, g, s, b, model, w, l, ng, m)

    def n(name, d, g, s, w, l, m=1, ng=1):
        D[name] = (d, g, s, "vss", "sg13_lv_nmos", w, l, ng, m)

    def p(name, d, g, s, w, l, m=1, ng=1):
        D[name] = (d, g, s, "vdd", "sg13_lv_pmos", w, l, ng, m)

    n("XMB", "ibias", "ibias", "b1", *nb, m=MB_UNITS)
    n("XMBS", "b1", "ibias", "vss", *nb, m=MB_UNITS)
    n("XMNP", "pb", "ibias", "p1", *nb, m=MNP_UNITS)
    n("XMNPS", "p1", "ibias", "vss", *nb, m=MNP_UNITS)
    p("XMPB", "pb", "pb", "vdd", *pb, m=MPB_UNITS)
    p("XMPY", "y", "pb", "vdd", *pb, m=MPY_UNITS)
    n("XMC", "dc", "y", "s", *MC)
    p("XMCD", "dc", "dc", "vdd", *MCD)
    p("XMCM", "td", "dc", "vdd", *MCD)
    n("XMTD", "td", "td", "vss", *MTD)
    n("XMT", "s", "td", "vss", *MT)
    n("XMR2", "y", "inn", "z", wr, L_PAIR)
    n("XMR1", "z", "inp", "s", wr, L_PAIR)
    n("XM1", "d1", "inp", "a1", w1, L_PAIR)
    n("XM1S", "a1", "inp", "s", w1, L_PAIR)
    n("XM2", "d2", "inn", "a2", w1, L_PAIR)
    n("XM2S", "a2", "inn", "s", w1, L_PAIR)
    p("XM3", "d2", "d2", "vdd", W_LOAD, L_LOAD)
    p("XM4", "d1", "d2", "vdd", W_LOAD, L_LOAD)
    p("XMQ", "nd", "d2", "vdd", W_LOAD, L_LOAD, m=MQ_RATIO)
    p("XMPN", "nd", "pb", "vdd", *pb, m=MPN_UNITS)
    n("XMND", "nd", "nd", "n1", *MN_UNIT)
    n("XMNDS", "n1", "nd", "vss", *MN_UNIT)
    n("XMN", "out", "nd", "n2", *MN_UNIT, m=mn_ratio)
    n("XMNS", "n2", "nd", "vss", *MN_UNIT, m=mn_ratio)
    p("XMP", "out", "d1", "vdd", wp, L_MP, ng=ngp)
    n("XCY", "s", "y", "s", *CY)        # MOS capacitor: gate y, source/drain s
    passives = {"XRZ": ("d1", "nz", "vss", "rhigh", RZ_W, rz_l),
                "XCC": ("nz", "out", None, "cap_cmim", MIM_SIDE_MAX_UM, MIM_SIDE_MAX_UM)}
    # ---- class-A reference: the conventional two-stage Miller OTA, same pair, load, MP, CC, RZ, same total
    # current; tail = one bias unit (I_PB), the rest of the budget in the NMOS current source of the output.
    A = {}
    for k in ("XMB", "XMBS", "XM1", "XM1S", "XM2", "XM2S", "XM3", "XM4", "XMP"):
        A[k] = D[k]
    A["XMT"] = ("s", "ibias", "t1", "vss", "sg13_lv_nmos", *nb, 1, MNP_UNITS)
    A["XMTS"] = ("t1", "ibias", "vss", "vss", "sg13_lv_nmos", *nb, 1, MNP_UNITS)
    i_t = i_pb          # same mirror ratio and drain voltage class as MNP
    iq_ab = predict_iq(cur)
    i_out_a = iq_ab - ib - i_t
    i_unit_n = ib / MB_UNITS * (1 + (v["supply_mv"] / 2000 - 0.2) / (2 * va_tail))
    mna = round(i_out_a / i_unit_n)
    A["XMN"] = ("out", "ibias", "n2", "vss", "sg13_lv_nmos", *nb, 1, mna)
    A["XMNS"] = ("n2", "ibias", "vss", "vss", "sg13_lv_nmos", *nb, 1, mna)
    cur_a = {"i_b": ib, "i_t": i_t, "i_out": mna * i_unit_n}
    return D, A, passives, cur, cur_a, {"mn_ratio": mn_ratio, "cc": cc, "rz": rz, "rz_l": rz_l, "gm_p": gm_p, "w1": w1, "wr": wr}


def buildable(D, A):
    """None if every device of both netlists is in the generator's ranges (crates/nlcm/src/sizing.rs
    check_mos_size: finger 150 nm..10 um, 1..64 fingers, m 1..128), else what is not."""
    for devs in (D, A):
        for k, (d, g, s, b, model, w, l, ng, m) in devs.items():
            wf = int(round(w / ng * 1000))
            if not (150 <= wf <= 10000 and 1 <= ng <= 64 and 1 <= m <= 128):
                return f"it gives {k[1:]} fingers of {wf} nm, {ng} fingers, m = {m} (the generator draws 150..10000 nm, 1..64, 1..128)"
    return None


def predict_iq(c):
    """Every branch from vdd: bias pin, PMOS bias diode, I_Y, pair (2 I1), fold (2 I_C), MQ, MPN, MP."""
    return c["i_b"] + c["i_pb"] + c["i_y"] + 2 * c["i1"] + 2 * c["i_c"] + MQ_RATIO * c["i1"] + c["ibn"] + c["i_out"]


def predict(v, char, D, passives, cur, cur_a, x):
    cl = v["load_class_pf"] * 1e-12
    gmid_in, gmid_p = char["input_gm_over_id"], char["load_gm_over_id"]
    va_in, va_p, va_out_n = char["density_points"]["input_a_per_sq"]["va"], char["va_out_pmos"], char["va_out_nmos"]
    gm1 = cur["i1"] * gmid_in
    cc, gm_p = x["cc"], x["gm_p"]
    gbw = gm1 / (2 * math.pi * cc)
    p2 = gm_p / (2 * math.pi * cl)
    # feed-forward through the sink path: i_MN = MN_RATIO * MQ_RATIO * (gm2/2) vid
    gm_ff = x["mn_ratio"] * MQ_RATIO * gm1 / 2
    z_ff = gbw * gm_p / gm_ff
    # mirror pole at d2: gm3 over the gates of M3, M4 and MQ (2/3 of Cox WL each), doublet: half its lag
    c_d2 = (2 + MQ_RATIO) * W_LOAD * L_LOAD * char["cgate_f_per_um2"] * 2 / 3
    p_d2 = cur["i1"] * gmid_p / (2 * math.pi * c_d2)
    pm = 90 - math.degrees(math.atan(gbw / p2)) + math.degrees(math.atan(gbw / z_ff)) \
        - 0.5 * math.degrees(math.atan(gbw / p_d2))
    # unity-gain crossing with p2 below it: |T| = GBW/f / sqrt(1 + (f/p2)^2) -> f_u
    fu = gbw
    for _ in range(50):
        fu = gbw / math.sqrt(1 + (fu / p2) ** 2)
    # DC gain: stage 1 = gm1 r(d1): self-cascoded pair (composite L 4 um: VA taken as 2 x the 2 um figure)
    a1 = gmid_in / (1 / (2 * va_in) + 1 / va_p)
    a2 = gmid_p / (1 / va_p + 1 / (2 * va_out_n))
    a0 = 20 * math.log10(a1 * a2)
    # slew: class-A reference worse edge min(I_T/CC, I_out,A/CL); the OTA: see the milestone (adaptive loop)
    sr_a_rise = cur_a["i_t"] / cc
    sr_a_fall = cur_a["i_out"] / cl
    sr_a = min(sr_a_rise, sr_a_fall)
    # large-signal ceilings of the OTA (square law of the devices that carry the boost, gate at ~0.8 V)
    beta_t = char["nmos"]["kp_a_per_v2"] * MT[0] / MT[1]
    i_t_max = beta_t / 2 * (0.8 - char["nmos"]["vth_v"]) ** 2
    sr_ab_rise_ceiling = i_t_max / cc
    sr_ab_fall_ceiling = x["mn_ratio"] * MQ_RATIO * i_t_max / cl
    # the adaptive loop's own speed: y must rise ~ nVt ln(boost) above its rest against CY and the gates on y,
    # charged by I_Y: t_boost = C_y dV / I_Y; over the 10-90 % of a 0.4 V step this is the limit at 160 pF
    c_y = CY[0] * CY[1] * char["cgate_f_per_um2"] + MC[0] * MC[1] * char["cgate_f_per_um2"]
    dv_y = char["nmos"]["n"] * VT * math.log(30)
    t_boost = c_y * dv_y / cur["i_y"]
    # offset (3 sigma): pair (two stacked halves = one device of W1 x 2 L), load referred by gm3/gm1
    a_n, a_p = char["avt_n_mv_um"], char["avt_p_mv_um"]
    s_pair = a_n * math.sqrt(2) / math.sqrt(x["w1"] * 2 * L_PAIR)
    s_load = a_p * math.sqrt(2) / math.sqrt(W_LOAD * L_LOAD) * (gmid_p / gmid_in)
    off3 = 3 * math.hypot(s_pair, s_load)
    gate_area = sum(w * l * m for (_, _, _, _, _, w, l, ng, m) in D.values())
    return {
        "iq_ua": predict_iq(cur) * 1e6, "i1_na": cur["i1"] * 1e9, "i_y_na": cur["i_y"] * 1e9,
        "i_c_na": cur["i_c"] * 1e9, "ibn_na": cur["ibn"] * 1e9, "i_out_ua": cur["i_out"] * 1e6,
        "gm1_us": gm1 * 1e6, "gm_p_us": gm_p * 1e6, "cc_pf": cc * 1e12, "rz_kohm": x["rz"] * 1e-3,
        "gbw_gm1_cc_khz": gbw * 1e-3, "gbw_khz": fu * 1e-3, "p2_khz": p2 * 1e-3, "z_ff_khz": z_ff * 1e-3,
        "p_d2_khz": p_d2 * 1e-3, "pm_deg": pm, "a1_db": 20 * math.log10(a1), "a2_db": 20 * math.log10(a2),
        "dc_gain_db": a0, "sr_a_rise_v_us": sr_a_rise * 1e-6, "sr_a_fall_v_us": sr_a_fall * 1e-6,
        "sr_a_v_us": sr_a * 1e-6, "sr_ab_rise_ceiling_v_us": sr_ab_rise_ceiling * 1e-6,
        "sr_ab_fall_ceiling_v_us": sr_ab_fall_ceiling * 1e-6, "t_boost_us": t_boost * 1e6,
        "offset_3sigma_mv": off3, "gate_area_um2": gate_area,
        "mim_area_um2": MIM_SIDE_MAX_UM ** 2, "iq_class_a_ua": (cur_a["i_b"] + cur_a["i_t"] + cur_a["i_out"]) * 1e6,
    }


def fmt_u(x):
    return f"{x:.3f}".rstrip("0").rstrip(".") + "u"


def netlist(cell, devs, passives, title):
    out = [f"* {title}", "* written by sizing/two_stage_hand.py from the hand analysis (docs/two-stage-milestone.md);",
           "* kit device instances only: sg13_lv_nmos/pmos, cap_cmim (Miller capacitor), rhigh (zero-nulling resistor).",
           "* The passive models are the kit's typical sections (the benches sweep the MOS corners).",
           ".lib cornerCAP.lib cap_typ", ".lib cornerRES.lib res_typ",
           f".subckt {cell} inp inn out ibias vdd vss"]
    for k, (d, g, s, b, model, w, l, ng, m) in devs.items():
        out.append(f"{k} {d} {g} {s} {b} {model} w={fmt_u(w)} l={fmt_u(l)} ng={ng} m={m}")
    for k, (a, b, bulk, model, w, l) in passives.items():
        if model == "cap_cmim":
            out.append(f"{k} {a} {b} cap_cmim w={fmt_u(w)} l={fmt_u(l)}")
        else:
            out.append(f"{k} {a} {b} {bulk} {model} w={fmt_u(w)} l={fmt_u(l)}")
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def nlcm_hash(variant_text, test_faults=False):
    """`nlcm check --hash` of a variant text: the generator's own checks first, then the parameter hash the
    sizing file records (crates/nlcm/src/two_stage.rs, TsParams::canonical). `test_faults`: the variant may
    plant faults (a test input of tests/cases/; `nlcm check --test-faults`)."""
    exe = os.environ.get("NLCM", os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                              "target", "release", "nlcm"))
    with tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False) as f:
        f.write(variant_text)
    try:
        r = subprocess.run([exe, "check", f.name, "--hash"] + (["--test-faults"] if test_faults else []),
                           capture_output=True, text=True)
    except OSError as e:
        sys.exit(f"cannot run {exe} ({e.strerror}); build it with `cargo build --release`")
    finally:
        os.unlink(f.name)
    if r.returncode != 0 or not r.stdout.startswith("fnv1a64:"):
        msg = r.stderr.strip().removeprefix("nlcm: error: ").removeprefix(f"{f.name}: ")
        print(f"two_stage_hand: error: nlcm check refused the variant: {msg}; nothing written", file=sys.stderr)
        sys.exit(2)
    return r.stdout.strip()


def class_a_variant(text, name):
    """The class-A reference's variant: the same text with its own name and topology, and no planted faults
    (the [faults] table left out: the reference is the healthy conventional OTA)."""
    out = []
    in_faults = False
    for line in text.splitlines():
        if line.strip().startswith("["):
            in_faults = line.strip() == "[faults]"
        if in_faults:
            continue
        key = line.split("=")[0].strip()
        if key == "name":
            line = f'name = "{name}_class_a"'
        elif key == "topology":
            line = 'topology = "two_stage_class_a"'
        out.append(line)
    return "\n".join(out) + "\n"


def sizing_toml(name, params_hash, devs, passives, pred=None):
    """The generator's input (crates/nlcm/src/two_stage.rs, TsSizing): sizes by device name (X dropped), sealed
    with the hash of its own content (nlcm_hand.seal), which the generator verifies."""
    out = [f"# sizing of variant {name} (sizing/two_stage_hand.py) -- computed, do not edit",
           f'variant = "{name}"', f'params_hash = "{params_hash}"']
    if pred:
        out += ["", "[predicted]"] + [f"{k} = {val:.6g}" for k, val in pred.items()]
    nm = lambda x: int(round(x * 1000))
    for k, (d, g, s, b, model, w, l, ng, m) in devs.items():
        out += ["", f"[devices.{k[1:]}]", f"wf_nm = {nm(w / ng)}", f"l_nm = {nm(l)}", f"ng = {ng}", f"m = {m}"]
    for k, (a, b, bulk, model, w, l) in passives.items():
        out += ["", f"[passives.{k[1:]}]", f"w_nm = {nm(w)}", f"l_nm = {nm(l)}"]
    return seal("\n".join(out) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--variant", required=True)
    ap.add_argument("--char", default="build/char.json")
    ap.add_argument("--out-dir", default="designs/two_stage")
    ap.add_argument("--json", action="store_true")
    ap.add_argument("--class-a-variant", help="also write the class-A reference's variant file here")
    ap.add_argument("--test-faults", action="store_true",
                    help="the variant may plant faults ([faults]; test inputs of tests/cases/ only, as nlcm's flag)")
    a = ap.parse_args(argv)
    try:
        with open(a.variant) as f:
            vtext = f.read()
    except (OSError, UnicodeDecodeError) as e:
        print(f"two_stage_hand: error: cannot read {a.variant}: {e}", file=sys.stderr)
        return 2
    # the generator's own checks first (a refusal names the field; nothing is written)
    params_hash = nlcm_hash(vtext, a.test_faults)
    v = tomllib.loads(vtext)
    v.setdefault("supply_mv", 1200)  # optional, as in the generator (params.rs default_supply)
    char = read(a.char, json.load)
    if v.get("topology") != "two_stage":
        sys.exit(f"{a.variant}: topology {v.get('topology')!r}, this script sizes 'two_stage'")
    try:
        D, A, passives, cur, cur_a, x = design(v, char)
        pred = predict(v, char, D, passives, cur, cur_a, x)
        bad = buildable(D, A)
    except (ArithmeticError, ValueError) as e:
        bad = f"the hand analysis fails ({type(e).__name__}: {e})"
    if bad:
        # (nlcm check refuses the variants outside the window this sizing builds; this is the second guard)
        ib = v["tail_current_pa"] / v["bias_ratio"] * 1e-3
        print(f"two_stage_hand: error: {a.variant}: parameter `tail_current_pa`: {ib:.1f} nA into ibias "
              f"(tail_current_pa / bias_ratio): {bad}; nothing written", file=sys.stderr)
        return 2
    cell = f"ts_ota_{v['name']}"
    os.makedirs(a.out_dir, exist_ok=True)
    with open(os.path.join(a.out_dir, f"{cell}.spice"), "w") as f:
        f.write(netlist(cell, D, passives, f"two-stage class-AB OTA, variant {v['name']}"))
    with open(os.path.join(a.out_dir, f"{cell}_class_a.spice"), "w") as f:
        f.write(netlist(f"{cell}_class_a", A, passives,
                        f"class-A reference of {v['name']}: conventional two-stage Miller OTA, same current"))
    with open(os.path.join(a.out_dir, f"{v['name']}_sizing.toml"), "w") as f:
        f.write(sizing_toml(v["name"], params_hash, D, passives, pred))
    ca_text = class_a_variant(vtext, v["name"])
    with open(os.path.join(a.out_dir, f"{v['name']}_class_a_sizing.toml"), "w") as f:
        f.write(sizing_toml(f"{v['name']}_class_a", nlcm_hash(ca_text), A, passives))
    if a.class_a_variant:
        with open(a.class_a_variant, "w") as f:
            f.write(ca_text)
    if a.json:
        print(json.dumps(pred, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
