#!/usr/bin/env python3
"""Run the ngspice benches of benches/*.cir on one OTA netlist, at corners and in Monte Carlo.

  run_benches.py run --netlist build/default/nlcm_ota_default.spice --cell nlcm_ota_default \
      --variant variants/default.toml --out build/default/results.json [--mode full|short]
      [--label schematic] [--spiceinit build/spiceinit] [--jobs N]
  run_benches.py derive-class-a --variant variants/default.toml --out build/default/class_a/
      (writes <out>/<name>_class_a.toml: same 2Ib, K, lengths, load; topology = class_a; no faults)
  run_benches.py mc-repeat --netlist ... --cell ... --variant ...   (bit-identical repeat check)

Every bench is a template (tokens @NAME@) that .includes the netlist given here, so an
extracted netlist with the same subckt pins (inp inn out ibias vdd vss) runs through the
same benches. Bias: ideal current 2Ib/bias_ratio from vdd into ibias; Vcm = VDD/2; load =
load_class_pf. The measurement helpers below are pure functions (unit-tested in tests/).
"""
import argparse
import concurrent.futures as cf
import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCH_DIR = ROOT / "benches"

# ------------------------------------------------------------------ conditions
CORNERS_27 = ["tt", "ss", "ff", "sf", "fs"]
TEMP_CORNERS = ["tt", "ss", "ff"]
# Short form for CI: typical plus the two extreme process/temperature corners.
SHORT_CONDITIONS = [("tt", 27), ("ss", -40), ("ff", 85)]
MC_SECTION = "mos_tt_mismatch"
MC_TEMP = 27
MC_SEEDS_FULL = [101, 102, 103]  # 3 x 20 = 60 runs
MC_SEEDS_SHORT = [101]           # 20 runs (the first chunk of the full set: identical runs)
MC_RUNS_PER_SEED = 20


def cond_name(corner, temp):
    return f"{corner}_{'m' if temp < 0 else ''}{abs(int(temp))}"


def conditions(mode):
    if mode == "short":
        return list(SHORT_CONDITIONS)
    out = [(c, 27) for c in CORNERS_27]
    out += [(c, t) for c in TEMP_CORNERS for t in (-40, 85)]
    return out


# ------------------------------------------------------------------ variant / bias
def read_toml(path):
    with open(path, "rb") as f:
        return tomllib.load(f)


def bias_of(variant):
    """Bench bias from a variant table (units: V, A, F)."""
    vdd = variant.get("supply_mv", 1200) / 1000.0
    itail = variant["tail_current_pa"] * 1e-12
    return {
        "vdd": vdd,
        "vcm": vdd / 2.0,
        "itail": itail,
        "ibias": itail / variant["bias_ratio"],
        "cl": variant["load_class_pf"] * 1e-12,
    }


def _toml_value(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(v)
    if isinstance(v, str):
        return json.dumps(v)
    raise TypeError(f"cannot write {v!r}")


def dump_toml(d):
    """Minimal TOML writer for variant tables (scalars and one level of sub-tables)."""
    lines, tables = [], []
    for k, v in d.items():
        if isinstance(v, dict):
            tables.append((k, v))
        else:
            lines.append(f"{k} = {_toml_value(v)}")
    for k, v in tables:
        lines.append("")
        lines.append(f"[{k}]")
        for kk, vv in v.items():
            if isinstance(vv, dict):
                raise TypeError("nested tables are not supported")
            lines.append(f"{kk} = {_toml_value(vv)}")
    return "\n".join(lines) + "\n"


def class_a_of(variant):
    """The class-A reference of a variant: same 2Ib, K, lengths, load, supply; class_a topology (no
    cascodes: vds3_mv / x are kept only because the sizing script reads them), no planted faults."""
    a = {k: v for k, v in variant.items() if k != "faults"}
    a["name"] = f"{variant['name']}_class_a"
    a["topology"] = "class_a"
    return a


# ------------------------------------------------------------------ ngspice plumbing
def render(template, subs):
    def rep(m):
        key = m.group(1)
        if key not in subs:
            raise KeyError(f"template token @{key}@ has no value")
        return str(subs[key])
    return re.sub(r"@([A-Z0-9_]+)@", rep, template)


def parse_results(stdout):
    """RESULT lines of a bench: {key: [float, ...]} (several values per key are kept in order)."""
    out = {}
    for line in stdout.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0] == "RESULT":
            try:
                vals = [float(p) for p in parts[2:]]
            except ValueError:
                continue
            out.setdefault(parts[1], []).append(vals if len(vals) > 1 else vals[0])
    return out


def read_wrdata(path):
    """Numeric table written by ngspice wrdata: a 2-D float array (rows x columns)."""
    rows = []
    with open(path) as f:
        for line in f:
            s = line.split()
            if not s:
                continue
            try:
                rows.append([float(x) for x in s])
            except ValueError:
                continue  # header line
    return np.array(rows, dtype=float)


def complex_cols(a, k):
    """k-th complex vector of a wrdata table of complex vectors (columns: f re im per vector)."""
    return a[:, 3 * k + 1] + 1j * a[:, 3 * k + 2]


def split_runs(a):
    """Split an appended wrdata table into runs, where the scale (column 0) restarts."""
    if len(a) == 0:
        return []
    cut = [0] + [i for i in range(1, len(a)) if a[i, 0] < a[i - 1, 0]] + [len(a)]
    return [a[cut[i]:cut[i + 1]] for i in range(len(cut) - 1)]


def run_ngspice(deck_text, workdir, spiceinit, timeout=600):
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    # ngspice runs its device evaluation on 2 OpenMP threads by default; with several benches
    # per core (make -j, --jobs, other users) the spinning threads slow a 3 s transient to
    # minutes (measured), so each bench gets one thread and the parallelism is across benches.
    init = Path(spiceinit).read_text()
    (workdir / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    (workdir / "bench.cir").write_text(deck_text)
    t0 = time.time()
    # one thread per ngspice: the parallelism is across benches (make -j / --jobs)
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    try:
        p = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=workdir, capture_output=True, text=True,
                           timeout=timeout, env=env)
        text = p.stdout + "\n--- stderr ---\n" + p.stderr
    except subprocess.TimeoutExpired as e:
        out = e.stdout.decode(errors="replace") if isinstance(e.stdout, bytes) else (e.stdout or "")
        text = out + f"\nERROR: bench timed out after {timeout} s (killed)\n"
    dt = time.time() - t0
    (workdir / "ngspice.log").write_text(text)
    return text, dt


# ------------------------------------------------------------------ measurement helpers
def tian_loop_gain(v_a, v_b, i_probe):
    """Loop gain T from Tian's two injections at one point of the loop.

    Probe: voltage source V(b,a) (+ at b, the side that drives the amplifier input, - at a,
    the amplifier output) and a current source into b. Run 1 (voltage injection) gives
    Tv = -v_a / v_b; run 2 (1 A into b) gives the current through the source from b to a,
    i_probe, so Ti = i_a / i_b = i_probe / (1 - i_probe). T = (Tv Ti - 1) / (Tv + Ti + 2),
    positive at DC for negative feedback (closed loop = T / (1 + T))."""
    tv = -np.asarray(v_a) / np.asarray(v_b)
    ti = np.asarray(i_probe) / (1.0 - np.asarray(i_probe))
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def unwrapped_phase_deg(h):
    """Phase of h in degrees, unwrapped from the lowest frequency, the first point in (-180, 180]."""
    ph = np.degrees(np.unwrap(np.angle(h)))
    return ph - 360.0 * np.round((ph[0] - 1e-9) / 360.0)


def _interp_log(f, y, f0):
    """y at f0, linear in log f."""
    lf = np.log10(f)
    return float(np.interp(math.log10(f0), lf, y))


def _crossing(x, y, level, start=0, rising=False):
    """First x (linear interpolation) after index start where y crosses level (falling by default)."""
    for i in range(max(start, 1), len(y)):
        a, b = y[i - 1], y[i]
        hit = (a < level <= b) if rising else (a > level >= b)
        if hit:
            return x[i - 1] + (level - a) * (x[i] - x[i - 1]) / (b - a)
    return None


def loop_metrics(f, t, rise_tol_deg=45.0):
    """DC gain, unity-gain frequency, phase margin and second pole of a loop gain T(f).

    The phase is unwrapped from the lowest frequency. A loop that is positive feedback at
    DC (|phase(0)| > 90 deg) gets PM = -|phase(0)|. If, below the crossover, the phase rises
    more than rise_tol_deg above its running minimum, or runs more than 90 deg above the
    minimum-phase estimate from the magnitude slope (Bode: phase ~ 90 deg x dln|T|/dln f),
    a right-half-plane pole is flagged and the margin is counted the other way round
    (PM - 360, i.e. a 276 deg reading becomes -84 deg). Second pole: where the phase has
    dropped 135 deg below its DC value (the dominant pole gives 90)."""
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    mag = np.abs(t)
    ph = unwrapped_phase_deg(t)
    mag_db = 20 * np.log10(mag)
    res = {"dc_gain_db": float(mag_db[0]), "flags": []}
    lf = np.log(f)
    # unity crossing of |T| (falling), interpolated in log f
    fc = None
    for i in range(1, len(f)):
        if mag[i - 1] >= 1.0 > mag[i]:
            x = (0.0 - mag_db[i - 1]) / (mag_db[i] - mag_db[i - 1])
            fc = math.exp(lf[i - 1] + x * (lf[i] - lf[i - 1]))
            ic = i
            break
    res["ugf_hz"] = fc if fc is not None else 0.0
    p2 = _crossing(lf, ph, ph[0] - 135.0)
    res["p2_hz"] = math.exp(p2) if p2 is not None else None
    if abs(ph[0]) > 90.0:
        res["flags"].append("positive_feedback_at_dc")
        res["pm_deg"] = -abs(float(ph[0]))
        return res
    if fc is None:
        res["flags"].append("no_unity_crossing")
        res["pm_deg"] = 180.0 if mag[0] < 1.0 else None
        return res
    ph_c = float(np.interp(math.log(fc), lf, ph))
    pm = 180.0 + ph_c
    seg = slice(0, ic + 1)
    run_min = np.minimum.accumulate(ph[seg])
    rise = float(np.max(ph[seg] - run_min))
    slope = np.gradient(np.log(np.maximum(mag, 1e-300)), lf)
    excess = float(np.max((ph - ph[0] - 90.0 * slope)[seg]))
    res["phase_rise_deg"] = rise
    res["phase_excess_deg"] = excess
    if rise > rise_tol_deg or excess > 90.0:
        res["flags"].append("rhp_pole_or_phase_rise")
        pm = pm - 360.0
    res["pm_deg"] = pm
    return res


def step_metrics(t, v, t0, half, step):
    """Slew (10-90 % of the actual output excursion), 1 % settling (band = 1 % of the input
    step around the final value, time from the input edge), overshoot in % of the excursion,
    for the rising edge at t0 and the falling edge at t0 + half."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    out = {}
    for edge, te in (("pos", t0), ("neg", t0 + half)):
        tend = te + half
        win = (t >= te) & (t <= tend)
        tw, vw = t[win], v[win]
        before = (t < te) & (t >= te - 0.02 * half)
        v0 = float(np.mean(v[before])) if np.any(before) else float(vw[0])
        tail = tw >= tend - 0.02 * half
        vf = float(np.mean(vw[tail]))
        dv = vf - v0
        sgn = 1.0 if edge == "pos" else -1.0
        r = {"v_init": v0, "v_final": vf}
        if dv * sgn <= 0.1 * step:
            # no usable excursion: the output did not follow
            r.update(sr=0.0, settle=None, overshoot=None)
        else:
            y = (vw - v0) / dv  # 0 -> 1
            t10 = _crossing(tw, y, 0.1, rising=True)
            t90 = _crossing(tw, y, 0.9, rising=True)
            r["sr"] = 0.8 * abs(dv) / (t90 - t10) / 1e6 if (t10 is not None and t90 is not None and t90 > t10) else 0.0
            band = 0.01 * step
            outside = np.nonzero(np.abs(vw - vf) > band)[0]
            if len(outside) == 0:
                r["settle"] = 0.0
            elif outside[-1] >= len(tw) - 1 - max(1, int(0.02 * len(tw))):
                r["settle"] = None  # never settles inside the window
            else:
                r["settle"] = (tw[outside[-1] + 1] - te) * 1e6
            r["overshoot"] = max(0.0, float(np.max(sgn * (vw - vf))) / abs(dv) * 100.0)
        out[edge] = r
    return {
        "sr_pos": out["pos"]["sr"], "sr_neg": out["neg"]["sr"],
        "settle_pos": out["pos"]["settle"], "settle_neg": out["neg"]["settle"],
        "overshoot_pos": out["pos"]["overshoot"], "overshoot_neg": out["neg"]["overshoot"],
        # static error of the follower: output excursion minus the input step
        "step_error_mv": (out["pos"]["v_final"] - out["pos"]["v_init"] - step) * 1e3,
    }


def iout_metrics(vid, iout, ivdd, itail):
    """Peak output currents (sourcing: iout > 0, sinking: iout < 0), boost CB = max|Iout| / 2Ib,
    current efficiency |Iout| / I(vdd) at the peak."""
    iout = np.asarray(iout, float)
    isup = np.abs(np.asarray(ivdd, float))
    ks, kn = int(np.argmax(iout)), int(np.argmin(iout))
    src, snk = float(iout[ks]), float(-iout[kn])
    k = ks if src >= snk else kn
    return {
        "iout_src_max_ua": src * 1e6,
        "iout_snk_max_ua": snk * 1e6,
        "iout_max_ua": max(src, snk) * 1e6,
        "boost": max(src, snk) / itail,
        "boost_src": src / itail,
        "boost_snk": snk / itail,
        "ce": abs(float(iout[k])) / float(isup[k]),
        "ce_src": src / float(isup[ks]),
        "ce_snk": snk / float(isup[kn]),
    }


def rejection_db(f, a_sig, a_dist, f0=None):
    """20 log10 |a_sig / a_dist| at the lowest frequency (f0 None) or at f0 (log interpolation)."""
    r = 20 * np.log10(np.abs(np.asarray(a_sig)) / np.abs(np.asarray(a_dist)))
    return float(r[0]) if f0 is None else _interp_log(f, r, f0)


def noise_metrics(f, dens, total_v=None, f1k=1e3):
    """Input-referred density at 1 kHz (log-log interpolation) and integrated noise (the
    simulator's total if given, else trapezoid of dens^2)."""
    f = np.asarray(f, float)
    d = np.asarray(dens, float)
    d1k = 10 ** _interp_log(f, np.log10(d), f1k)
    integ = float(np.sqrt(np.trapezoid(d ** 2, f)))
    return {"noise_1k": d1k * 1e9, "noise_int": (total_v if total_v is not None else integ) * 1e6,
            "noise_int_trapz": integ * 1e6}


def thd_db(t, v, f0, nper, nharm=10):
    """THD in dB from the last nper whole periods of a uniformly sampled waveform."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    dt = t[1] - t[0]
    n = int(round(nper / f0 / dt))
    if n > len(v):
        raise ValueError("waveform shorter than the analysis window")
    seg = v[-n:] - np.mean(v[-n:])
    spec = np.abs(np.fft.rfft(seg)) * 2.0 / n
    h = [spec[k * nper] for k in range(1, nharm + 1) if k * nper < len(spec)]
    return 20 * math.log10(math.sqrt(sum(x * x for x in h[1:])) / h[0]), h[0]


def mc_stats(vals):
    a = np.asarray([x for x in vals if x is not None], float)
    return {"mean": float(np.mean(a)), "sigma": float(np.std(a, ddof=1)) if len(a) > 1 else 0.0,
            "min": float(np.min(a)), "max": float(np.max(a)), "n": int(len(a))}


# ------------------------------------------------------------------ benches
def bench_settings(mode, bias):
    """Per-bench template values that depend on the run mode and the bias."""
    step = 0.4
    # half period: three class-A slew times of the step plus 50 us for the linear tail
    half = 3.0 * step * bias["cl"] / bias["itail"] + 50e-6
    half = math.ceil(half * 1e6 / 10.0) * 10e-6
    t0 = 5e-6
    short = mode == "short"
    npts_step = 6000 if short else 20000
    fsig, nper_sim, nper_fft = 1e3, (6 if short else 12), (2 if short else 6)
    return {
        "ac_loop": {"PPD": 20 if short else 40},
        "step": {"STEP": step, "T0": f"{t0:.6g}", "HALF": f"{half:.6g}", "PERIOD": f"{2 * half:.6g}",
                 "TSTOP": f"{t0 + 2 * half:.6g}", "TSTEP": f"{(t0 + 2 * half) / npts_step:.6g}"},
        "iout": {"VIDMAX": 0.6, "VIDSTEP": "5m" if short else "1m"},
        "psrr": {"PPD": 10},
        "noise": {"PPD": 10 if short else 20, "FLO": 1, "FHI": "100k"},
        "thd": {"AMP": 0.1, "FSIG": f"{fsig:g}", "TSTOP": f"{nper_sim / fsig:.6g}",
                "TSTEP": f"{1 / fsig / (1000 if short else 2000):.6g}", "NPER": nper_fft},
        "op": {},
        "mc": {"PPD": 10},
    }


BENCHES = ["op", "ac_loop", "step", "iout", "psrr", "noise", "thd"]
# Figures per condition (keys of results["conditions"][cond]; units as in spec/spec.toml).
FIGURES = {
    "op": ["iq", "offset_mv"],
    "ac_loop": ["dc_gain", "gbw", "pm", "p2_khz", "dc_gain_ol", "gbw_ol", "pm_ol", "p2_ol_khz"],
    "step": ["sr_pos", "sr_neg", "settle_pos", "settle_neg", "overshoot_pos", "overshoot_neg", "step_error_mv"],
    "iout": ["iout_src_max_ua", "iout_snk_max_ua", "iout_max_ua", "boost", "boost_src", "boost_snk", "ce"],
    "psrr": ["psrr_p", "psrr_n", "cmrr", "psrr_p_1k", "psrr_n_1k", "cmrr_1k"],
    "noise": ["noise_1k", "noise_int"],
    "thd": ["thd"],
}
FIGURES = {k: b for b, ks in FIGURES.items() for k in ks}


def analyse(bench, wd, res, settings, bias):
    """Figures of one bench run from its data files (units as in spec/spec.toml)."""
    wd = Path(wd)
    if bench == "op":
        return {"iq": res["iq_a"][0] * 1e6, "offset_mv": res["vos_v"][0] * 1e3}
    if bench == "ac_loop":
        a = read_wrdata(wd / "loop_v.dat")
        b = read_wrdata(wd / "loop_i.dat")
        f = a[:, 0]
        t = tian_loop_gain(complex_cols(a, 0), complex_cols(a, 1), complex_cols(b, 0))
        m = loop_metrics(f, t)
        ol = loop_metrics(f, complex_cols(a, 2))
        return {"dc_gain": m["dc_gain_db"], "gbw": m["ugf_hz"] / 1e3, "pm": m["pm_deg"],
                "p2_khz": m["p2_hz"] / 1e3 if m["p2_hz"] else None, "loop_flags": m["flags"],
                "dc_gain_ol": ol["dc_gain_db"], "gbw_ol": ol["ugf_hz"] / 1e3, "pm_ol": ol["pm_deg"],
                "p2_ol_khz": ol["p2_hz"] / 1e3 if ol["p2_hz"] else None}
    if bench == "step":
        d = read_wrdata(wd / "step.dat")
        s = settings
        return step_metrics(d[:, 0], d[:, 1], float(s["T0"]), float(s["HALF"]), float(s["STEP"]))
    if bench == "iout":
        d = read_wrdata(wd / "iout.dat")
        return iout_metrics(d[:, 0], d[:, 1], d[:, 3], bias["itail"])
    if bench == "psrr":
        d = read_wrdata(wd / "psrr.dat")
        f = d[:, 0]
        a = [complex_cols(d, k) for k in range(4)]
        return {"psrr_p": rejection_db(f, a[0], a[2]), "psrr_n": rejection_db(f, a[0], a[3]),
                "cmrr": rejection_db(f, a[0], a[1]),
                "psrr_p_1k": rejection_db(f, a[0], a[2], 1e3), "psrr_n_1k": rejection_db(f, a[0], a[3], 1e3),
                "cmrr_1k": rejection_db(f, a[0], a[1], 1e3)}
    if bench == "noise":
        d = read_wrdata(wd / "noise.dat")
        return noise_metrics(d[:, 0], d[:, 1], res["inoise_total_v"][0])
    if bench == "thd":
        d = read_wrdata(wd / "thd.dat")
        thd, a1 = thd_db(d[:, 0], d[:, 1], float(settings["FSIG"]), int(settings["NPER"]))
        return {"thd": thd, "thd_fund_mv": a1 * 1e3}
    raise ValueError(bench)


def job_bench(bench, corner, temp, netlist, cell, bias, settings, workroot, spiceinit, timeout=600):
    subs = {"NETLIST": str(Path(netlist).resolve()), "CELL": cell, "SECTION": f"mos_{corner}",
            "TEMP": temp, "VDD": bias["vdd"], "VCM": bias["vcm"], "IBIAS": f"{bias['ibias']:.6g}",
            "CL": f"{bias['cl']:.6g}"}
    subs.update(settings)
    deck = render((BENCH_DIR / f"{bench}.cir").read_text(), subs)
    wd = Path(workroot) / f"{bench}_{cond_name(corner, temp)}"
    text, dt = run_ngspice(deck, wd, spiceinit, timeout)
    res = parse_results(text)
    out = {"_time_s": dt}
    if "done" not in res:
        err = [l for l in text.splitlines() if "rror" in l][:5]
        out["_error"] = "ngspice did not finish: " + " | ".join(err)
        return out
    try:
        out.update(analyse(bench, wd, res, settings, bias))
    except Exception as e:  # a figure that cannot be measured is reported as missing
        out["_error"] = f"{type(e).__name__}: {e}"
    return out


def job_mc(seed, nruns, netlist, cell, bias, settings, workroot, spiceinit, tag="mc"):
    subs = {"NETLIST": str(Path(netlist).resolve()), "CELL": cell, "SECTION": MC_SECTION, "TEMP": MC_TEMP,
            "VDD": bias["vdd"], "VCM": bias["vcm"], "IBIAS": f"{bias['ibias']:.6g}",
            "CL": f"{bias['cl']:.6g}", "SEED": seed, "NRUNS": nruns}
    subs.update(settings)
    deck = render((BENCH_DIR / "mc.cir").read_text(), subs)
    wd = Path(workroot) / f"{tag}_seed{seed}"
    text, dt = run_ngspice(deck, wd, spiceinit)
    res = parse_results(text)
    if "done" not in res:
        return {"_error": "ngspice did not finish", "_time_s": dt}
    vos = [v[1] for v in res["mc_vos_v"]]
    rv = split_runs(read_wrdata(wd / "mc_v.dat"))
    ri = split_runs(read_wrdata(wd / "mc_i.dat"))
    runs = []
    for k, (a, b) in enumerate(zip(rv, ri)):
        m = loop_metrics(a[:, 0], tian_loop_gain(complex_cols(a, 0), complex_cols(a, 1), complex_cols(b, 0)))
        runs.append({"seed": seed, "run": k, "offset_mv": vos[k] * 1e3, "pm": m["pm_deg"],
                     "gbw": m["ugf_hz"] / 1e3, "dc_gain": m["dc_gain_db"]})
    return {"runs": runs, "_time_s": dt}


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def run_all(args):
    """Run every bench; an exclusive lock on <out>.lock serialises two runners that target the same
    results (e.g. two recursive makes of one variant under make -j), so they never share run folders."""
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    with open(f"{args.out}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _run_all(args)


def _run_all(args):
    variant = read_toml(args.variant)
    bias = bias_of(variant)
    settings = bench_settings(args.mode, bias)
    workroot = Path(args.workdir or (Path(args.out).parent / f"runs_{args.label}_{args.mode}"))
    spiceinit = Path(args.spiceinit)
    if not spiceinit.exists():
        sys.exit(f"no ngspice init {spiceinit} (make build/spiceinit)")
    # Snapshot the netlist: every bench of this run simulates the same file even if the checkout's
    # netlist is regenerated meanwhile (several makes share build/).
    workroot.mkdir(parents=True, exist_ok=True)
    net_text = Path(args.netlist).read_bytes()
    snap = workroot / "dut.spice"
    snap.write_bytes(net_text)
    netlist_src, args.netlist = args.netlist, str(snap)
    conds = conditions(args.mode)
    if args.timeout is None:
        args.timeout = 300.0 if args.mode == "short" else 900.0
    seeds = MC_SEEDS_SHORT if args.mode == "short" else MC_SEEDS_FULL
    t_start = time.time()
    futs, done = {}, {}

    def submit(ex, bench, c, t):
        futs[ex.submit(job_bench, bench, c, t, args.netlist, args.cell, bias, settings[bench],
                       workroot, spiceinit, args.timeout)] = (bench, cond_name(c, t))

    with cf.ThreadPoolExecutor(max_workers=args.jobs) as ex:
        for s in seeds:
            futs[ex.submit(job_mc, s, MC_RUNS_PER_SEED, args.netlist, args.cell, bias, settings["mc"],
                           workroot, spiceinit)] = ("mc", s)
        for bench in ["ac_loop", "step"] + [b for b in BENCHES if b not in ("ac_loop", "step", "thd")]:
            for c, t in conds:
                submit(ex, bench, c, t)
        by_name = {cond_name(c, t): (c, t) for c, t in conds}
        while futs:
            f = next(cf.as_completed(futs))
            key = futs.pop(f)
            done[key] = f.result()
            if key[0] == "ac_loop":
                # THD of a follower whose loop is unstable is undefined (and the oscillating
                # transient is slow): run it only on a loop with a positive phase margin.
                pm = done[key].get("pm")
                if pm is not None and pm > 0:
                    submit(ex, "thd", *by_name[key[1]])
                else:
                    done[("thd", key[1])] = {"_time_s": 0.0, "_error": f"not run: unity-gain loop unstable (PM {pm})"}
    results = {"meta": {"variant": variant["name"], "topology": variant["topology"], "label": args.label,
                        "mode": args.mode, "netlist": str(netlist_src), "cell": args.cell,
                        "netlist_sha256": hashlib.sha256(net_text).hexdigest(),
                        "bias": bias, "mc_section": MC_SECTION, "mc_seeds": seeds,
                        "mc_runs_per_seed": MC_RUNS_PER_SEED,
                        "conditions": [cond_name(c, t) for c, t in conds]},
               "conditions": {}, "errors": {}, "times_s": {}}
    for c, t in conds:
        cn = cond_name(c, t)
        row = {"corner": c, "temp": t}
        for bench in BENCHES:
            r = done[(bench, cn)]
            results["times_s"][f"{bench}_{cn}"] = round(r.pop("_time_s"), 3)
            if "_error" in r:
                results["errors"][f"{bench}_{cn}"] = r.pop("_error")
            row.update(r)
        results["conditions"][cn] = row
    runs = []
    for s in seeds:
        r = done[("mc", s)]
        results["times_s"][f"mc_seed{s}"] = round(r["_time_s"], 3)
        if "_error" in r:
            results["errors"][f"mc_seed{s}"] = r["_error"]
        runs += r.get("runs", [])
    if runs:
        off = mc_stats([r["offset_mv"] for r in runs])
        pm = mc_stats([r["pm"] for r in runs])
        results["mc"] = {
            "n": len(runs), "section": MC_SECTION, "temp": MC_TEMP,
            "offset_mean_mv": off["mean"], "offset_sigma_mv": off["sigma"],
            "offset_3sigma": abs(off["mean"]) + 3 * off["sigma"],
            "pm_worst": min((r["pm"] for r in runs), key=lambda x: -1e9 if x is None else x),
            "pm_mean": pm["mean"], "pm_sigma": pm["sigma"],
            "gbw_mc": mc_stats([r["gbw"] for r in runs]),
            "dc_gain_mc": mc_stats([r["dc_gain"] for r in runs]),
            "offset_distinct": len({round(r["offset_mv"], 9) for r in runs}),
            "runs": runs,
        }
    results["meta"]["wall_s"] = round(time.time() - t_start, 2)
    write_atomic(args.out, json.dumps(results, indent=1))
    print(f"{args.out}: {len(conds)} conditions x {len(BENCHES)} benches + {len(runs)} MC runs "
          f"in {results['meta']['wall_s']} s ({args.jobs} jobs); {len(results['errors'])} errors")
    for k, v in results["errors"].items():
        print(f"  error {k}: {v}")
    return 0


def mc_repeat(args):
    """Run the same fixed-seed MC chunk twice: the data must be bit-identical, and the offset must
    differ from run to run (mismatch is really drawn)."""
    variant = read_toml(args.variant)
    bias = bias_of(variant)
    settings = bench_settings("short", bias)["mc"]
    root = Path(args.workdir)
    a = job_mc(MC_SEEDS_SHORT[0], args.nruns, args.netlist, args.cell, bias, settings, root, args.spiceinit, "rep1")
    b = job_mc(MC_SEEDS_SHORT[0], args.nruns, args.netlist, args.cell, bias, settings, root, args.spiceinit, "rep2")
    fa = [(root / f"rep1_seed{MC_SEEDS_SHORT[0]}" / n).read_bytes() for n in ("mc_v.dat", "mc_i.dat")]
    fb = [(root / f"rep2_seed{MC_SEEDS_SHORT[0]}" / n).read_bytes() for n in ("mc_v.dat", "mc_i.dat")]
    offs = [r["offset_mv"] for r in a["runs"]]
    ok = True
    if fa != fb or offs != [r["offset_mv"] for r in b["runs"]]:
        print("FAIL: two runs with the same seed differ"); ok = False
    if len(set(offs)) != len(offs) or len(offs) != args.nruns:
        print(f"FAIL: {len(set(offs))} distinct offsets in {len(offs)} runs (mismatch not redrawn)"); ok = False
    print(f"mc-repeat: {len(offs)} runs, offsets {min(offs):.3f}..{max(offs):.3f} mV, "
          f"sigma {np.std(offs, ddof=1):.3f} mV, repeat bit-identical: {fa == fb}")
    return 0 if ok else 1


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--netlist", required=True)
    r.add_argument("--cell", required=True)
    r.add_argument("--variant", required=True, help="variant TOML (bias, load, supply)")
    r.add_argument("--out", required=True)
    r.add_argument("--mode", choices=["full", "short"], default="full")
    r.add_argument("--label", default="schematic")
    r.add_argument("--workdir")
    r.add_argument("--spiceinit", default=str(ROOT / "build" / "spiceinit"))
    r.add_argument("--jobs", type=int, default=os.cpu_count())
    r.add_argument("--timeout", type=float, help="per-bench wall limit in s (default 300 short, 900 full);"
                   " a bench that runs out (e.g. an oscillating fault in a transient) is reported as an error")
    d = sub.add_parser("derive-class-a")
    d.add_argument("--variant", required=True)
    d.add_argument("--out", required=True, help="folder")
    m = sub.add_parser("mc-repeat")
    m.add_argument("--netlist", required=True)
    m.add_argument("--cell", required=True)
    m.add_argument("--variant", required=True)
    m.add_argument("--workdir", required=True)
    m.add_argument("--nruns", type=int, default=5)
    m.add_argument("--spiceinit", default=str(ROOT / "build" / "spiceinit"))
    a = ap.parse_args(argv)
    if a.cmd == "run":
        return run_all(a)
    if a.cmd == "derive-class-a":
        v = class_a_of(read_toml(a.variant))
        Path(a.out).mkdir(parents=True, exist_ok=True)
        p = Path(a.out) / f"{v['name']}.toml"
        text = ("# Class-A reference of variant %r, derived by tools/run_benches.py -- do not edit\n"
                % read_toml(a.variant)["name"]) + dump_toml(v)
        write_atomic(p, text)
        print(p)
        return 0
    if a.cmd == "mc-repeat":
        return mc_repeat(a)


if __name__ == "__main__":
    sys.exit(main())
