#!/usr/bin/env python3
"""Run the ngspice benches of benches/*.cir on one OTA netlist, at corners and in Monte Carlo.

  run_benches.py run --netlist build/default/nlcm_ota_default.spice --cell nlcm_ota_default \
      --variant variants/default.toml --out build/default/results.json [--mode full|short]
      [--label schematic|post-layout] [--role ota|class_a] [--sizing S] [--schematic N]
      [--spiceinit build/spiceinit] [--jobs N]
  run_benches.py derive-class-a --variant variants/default.toml --out build/default/class_a/
      (writes <out>/<name>_class_a.toml: same 2Ib, K, lengths, load; topology = class_a; no faults)
  run_benches.py mc-repeat --netlist ... --cell ... --variant ...   (bit-identical repeat check)

Every bench is a template (tokens @NAME@) that .includes the netlist given here, so an
extracted netlist with the same subckt pins (inp inn out ibias vdd vss) runs through the
same benches. Bias: ideal current 2Ib/bias_ratio from vdd into ibias; supply and Vcm per condition
of the plan (tools/benchplan.py); load = load_class_pf. The measurement helpers below are pure
functions (unit-tested in tests/).

A bench result is a figure only if its run proved itself: no ngspice failure signature in the log
(ngspice_failures), the deck's RESULT done, Kirchhoff at the operating point on both rails
(opcheck_eval: the supply current equals the bias sources plus every device current on vdd, and the
ground-rail source's current every device current on vss, each within 1 %, in every bench and every
Monte Carlo run), and at tt 27 C every device in the region of the hand analysis
(region_check). Anything else is recorded in results["errors"] and fails its rows at the gate.
Every run is bounded by counts, never by a wall clock: each analysis stops at MAX_ANALYSIS_POINTS
accepted points (with_point_limit), and a run that reaches the limit is an error of that run.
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
# The condition grid and the Monte Carlo sets live in tools/benchplan.py (the gate reads the same plan).
import benchplan  # noqa: E402  (tools/ is this script's folder)

BENCHES = list(benchplan.ALL_BENCHES)


def cond_name(corner, temp):
    return benchplan.Condition(corner, temp).name


def conditions(mode):
    """(corner, temp) of the process/temperature conditions of a mode (nominal supply and Vcm)."""
    return [(c.corner, c.temp) for c in benchplan.plan(mode).conditions if c.kind == "pvt"]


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
    """Numeric table written by ngspice wrdata: a 2-D float array (rows x columns). Blank lines are passed
    over, and so are lines of names only before the first row of numbers (a header: wr_vecnames). A line that
    holds text after the first row of numbers (a number replaced by text, a message written into the table),
    one before it that mixes numbers and text (a first row garbled), and a row of another width than the first
    are a ValueError naming the file and the line: a table is never read with rows left out."""
    def number(token):
        try:
            float(token)
            return True
        except ValueError:
            return False

    rows, width = [], None
    with open(path) as f:
        for n, line in enumerate(f, 1):
            s = line.split()
            if not s:
                continue
            try:
                vals = [float(x) for x in s]
            except ValueError:
                if not rows and not any(number(x) for x in s):
                    continue  # a header before the data
                raise ValueError(f"{path}: line {n} is not numbers"
                                 + (" (after the first row of numbers)" if rows else " (numbers and text)")
                                 + f": {line.strip()[:80]!r}") from None
            if width is None:
                width = len(vals)
            elif len(vals) != width:
                raise ValueError(f"{path}: line {n} has {len(vals)} columns, the first row of numbers {width}")
            rows.append(vals)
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


# ------------------------------------------------------------------ count limits
# No verdict depends on a wall clock: every ngspice run is bounded by counts. The operating point and
# dc sweeps by ngspice's iteration limits (itl1, itl2, itl4, the gmin and source steps), ac and noise by
# their finite point lists, and every analysis -- above all a transient, whose step control can take
# ever smaller steps without end in an oscillating or stuck fault -- by `stop after N`, which ngspice 45
# applies to the accepted points of each analysis and interrupts it there ("condition met: stop after
# N", "<analysis> simulation interrupted"); that is an error of the run (NGSPICE_FAILURES), never a figure.
# Measured (ngspice 45, accepted points per analysis, every condition of the plan in full and short
# mode, on variants default, cl10, ts_cl47 and ts_cl47's class-A reference): the thd transient takes
# at most 24024 points (full mode, default ff 85 C; its grid is 24000), the step transient 10150 (full,
# default ff -40 C 1.32 V; grid 10000), the iout dc sweep 1201, ac_loop 401 per ac, noise 101, psrr 61;
# tools/model_benches.py on default: istep 23452, step 20531 (the tile step runs the step bench's grid).
# N is 10x the largest seen (24024), rounded up: a normal bench never comes near it.
MAX_ANALYSIS_POINTS = 250_000
_CONTROL_LINE = re.compile(r"^\s*\.control\b", re.I)
_ENDC_LINE = re.compile(r"^\s*\.endc\b", re.I)
# `reset` re-loads the circuit and drops its breakpoints (measured: a `stop after` before a reset no
# longer fires after it), so the limit is set again after every reset (the Monte Carlo loops).
_RESET_LINE = re.compile(r"^(\s*)reset\s*$", re.I)


def with_point_limit(deck_text, max_points=MAX_ANALYSIS_POINTS):
    """The deck with `stop after <max_points>` as the first command of every .control block (and again
    after every `reset` inside one). A deck without a .control block cannot be bounded: ValueError.
    ngspice fires the breakpoint when an analysis reaches max_points accepted points; one that fires on
    an analysis' very last point leaves the pause pending and interrupts the next analysis at its
    first point: either way the log carries the count-limit signature."""
    max_points = int(max_points)
    if max_points < 1:
        raise ValueError(f"count limit {max_points}: must be at least 1")
    out, inside, blocks = [], False, 0
    for line in deck_text.splitlines():
        out.append(line)
        if _CONTROL_LINE.match(line):
            inside, blocks = True, blocks + 1
            out.append(f"stop after {max_points}")
        elif _ENDC_LINE.match(line):
            inside = False
        elif inside and (m := _RESET_LINE.match(line)):
            out.append(f"{m.group(1)}stop after {max_points}")
    if not blocks:
        raise ValueError("deck has no .control block: its analyses cannot be bounded by `stop after`")
    return "\n".join(out) + "\n"


def run_ngspice(deck_text, workdir, spiceinit, max_points=MAX_ANALYSIS_POINTS):
    """ngspice -b on the deck in a fresh workdir, every analysis bounded to max_points accepted points
    (with_point_limit); returns (log, seconds). The seconds are recorded, never judged."""
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    # ngspice runs its device evaluation on 2 OpenMP threads by default; with several benches
    # per core (make -j, --jobs, other users) the spinning threads slow a 3 s transient to
    # minutes (measured), so each bench gets one thread and the parallelism is across benches.
    init = Path(spiceinit).read_text()
    (workdir / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    (workdir / "bench.cir").write_text(with_point_limit(deck_text, max_points))
    t0 = time.time()
    # one thread per ngspice: the parallelism is across benches (make -j / --jobs)
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    p = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=workdir, capture_output=True, text=True, env=env)
    text = p.stdout + "\n--- stderr ---\n" + p.stderr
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


def settle_time(tw, vw, vf, band, te):
    """1 % settling in us: the last time |v - vf| crosses the band, interpolated linearly between the last
    sample outside it and the next (the definition ngspice's `meas ... when |v - vf| = band cross=last` uses,
    benches/xc_slew.cir); 0 when no sample lies outside; None when the output is still outside the band over
    the last 2 % of the window (it never settles)."""
    err = np.abs(np.asarray(vw, float) - vf) - band
    outside = np.nonzero(err > 0)[0]
    if len(outside) == 0:
        return 0.0
    k = int(outside[-1])
    if k >= len(tw) - 1 or tw[k] >= tw[-1] - 0.02 * (tw[-1] - tw[0]):
        return None
    tc = tw[k] + (tw[k + 1] - tw[k]) * err[k] / (err[k] - err[k + 1])
    return float(tc - te) * 1e6


def eta_s(done, pending, jobs):
    """Seconds left: each pending run (key (bench, condition) or ("mc", set, seed)) priced at the mean measured
    time of the finished runs of its kind (the mean of all finished runs for a kind not yet measured), spread
    over the jobs."""
    by = {}
    for k, r in done.items():
        t = r.get("_time_s") if isinstance(r, dict) else None
        if isinstance(t, (int, float)) and t > 0:
            by.setdefault(k[0], []).append(t)
    every = [t for ts in by.values() for t in ts]
    if not every:
        return 0.0
    mean_all = sum(every) / len(every)
    cost = sum((sum(by[k[0]]) / len(by[k[0]])) if k[0] in by else mean_all for k in pending.values())
    return cost / max(1, jobs)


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
            r["settle"] = settle_time(tw, vw, vf, band, te)
            r["overshoot"] = max(0.0, float(np.max(sgn * (vw - vf))) / abs(dv) * 100.0)
        out[edge] = r
    return {
        "sr_pos": out["pos"]["sr"], "sr_neg": out["neg"]["sr"],
        "settle_pos": out["pos"]["settle"], "settle_neg": out["neg"]["settle"],
        "overshoot_pos": out["pos"]["overshoot"], "overshoot_neg": out["neg"]["overshoot"],
        # static error of the follower: output excursion minus the input step
        "step_error_mv": (out["pos"]["v_final"] - out["pos"]["v_init"] - step) * 1e3,
    }


def iout_sweep(wd):
    """The Iout-Vid table of iout.cir from -VIDMAX to +VIDMAX: its two outward sweeps from 0 merged (the
    negative one reversed, its Vid = 0 point dropped); columns as wrdata writes them (vid, iout, vid, ivdd,
    vid, ivss)."""
    p, n = read_wrdata(Path(wd) / "iout_p.dat"), read_wrdata(Path(wd) / "iout_n.dat")
    return np.concatenate([n[:0:-1], p])


def iout_metrics(vid, iout, ivdd, itail, ivss):
    """Peak output currents (sourcing: iout > 0, sinking: iout < 0), boost CB = max|Iout| / 2Ib,
    current efficiency at each peak: |Iout| over the current through the supply rail the output
    current flows in, I(vdd) when sourcing, I(vss) when sinking (the sunk current plus everything the
    OTA draws from vdd). Both are <= 1 and are the paper's CE = |Iout| / (|Iout| + quiescent)."""
    iout = np.asarray(iout, float)
    isrc = np.abs(np.asarray(ivdd, float))
    isnk = np.abs(np.asarray(ivss, float))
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
        "ce": abs(float(iout[k])) / float((isrc if k == ks else isnk)[k]),
        "ce_src": src / float(isrc[ks]),
        "ce_snk": snk / float(isnk[kn]),
        # the peak inside the sweep (not at its end, where the curve may still rise): else the datasheet
        # says where the sweep was cut
        "iout_src_peak_in_sweep": bool(0 < ks < len(iout) - 1),
        "iout_snk_peak_in_sweep": bool(0 < kn < len(iout) - 1),
        "vid_max_v": float(np.max(np.abs(np.asarray(vid, float)))),
    }


def rejection_db(f, a_sig, a_dist, f0=None):
    """20 log10 |a_sig / a_dist| at the lowest frequency (f0 None) or at f0 (log interpolation)."""
    r = 20 * np.log10(np.abs(np.asarray(a_sig)) / np.abs(np.asarray(a_dist)))
    return float(r[0]) if f0 is None else _interp_log(f, r, f0)


def powerlaw_integral(f, psd):
    """Integral of a positive density over f, each segment between two points taken as the power law
    through them (exact for 1/f and white segments, and converged on a 10 points/decade grid: 38.74 uV
    against 38.74 at 160 points/decade on the default at tt 27 C)."""
    f = np.asarray(f, float)
    s = np.asarray(psd, float)
    lr = np.log(f[1:] / f[:-1])
    k = np.log(s[1:] / s[:-1]) / lr
    flat = np.abs(k + 1.0) < 1e-9
    seg = np.where(flat, s[:-1] * f[:-1] * lr, (s[1:] * f[1:] - s[:-1] * f[:-1]) / np.where(flat, 1.0, k + 1.0))
    return float(np.sum(seg))


def noise_metrics(f, dens, total_v=None, f1k=1e3):
    """Input-referred density at 1 kHz (log-log interpolation) and integrated noise: the density squared
    integrated in power-law segments (powerlaw_integral). ngspice's own total (total_v, kept as
    noise_int_ngspice) is not the figure: it refers each interval's output noise to the input with the gain
    at the interval's upper end only, which the falling gain above the dominant pole makes too high by about
    one grid step's gain ratio (tools/crosscheck.py, issue 21: +9.2 % at 10 points/decade, +4.4 % at 20,
    against the converged integral); the plain trapezoid in f (noise_int_trapz) is kept for comparison."""
    f = np.asarray(f, float)
    d = np.asarray(dens, float)
    d1k = 10 ** _interp_log(f, np.log10(d), f1k)
    integ = float(np.sqrt(np.trapezoid(d ** 2, f)))
    out = {"noise_1k": d1k * 1e9, "noise_int": math.sqrt(powerlaw_integral(f, d ** 2)) * 1e6,
           "noise_int_trapz": integ * 1e6}
    if total_v is not None:
        out["noise_int_ngspice"] = total_v * 1e6
    return out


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
STEP_POINTS_SHORT, STEP_POINTS_FULL = 6000, 12000
# The step's own count limit: STEP_POINT_FACTOR x its grid (TSTOP / TSTEP). Measured (issue 30 sign-offs of
# default, k4_cl47 and xc_k3_cl47, full mode, every condition, schematic and post-layout): at most 13678
# accepted points on the 12000-point grid (1.14 x). A loop that rings or oscillates (the planted bench fault
# that halves the compensation) takes 69000-113000 points on the short grid before it ends; stopped at 3 x it
# is reported as a failed step (no figure) after a tenth of the time.
STEP_POINT_FACTOR = 3


def step_point_limit(step_settings):
    """Count limit of the step's transient: STEP_POINT_FACTOR x its grid of TSTOP / TSTEP points."""
    npts = round(float(step_settings["TSTOP"]) / float(step_settings["TSTEP"]))
    return STEP_POINT_FACTOR * npts


def bench_settings(mode, bias):
    """Per-bench template values that depend on the run mode and the bias."""
    step = 0.4
    # half period: three class-A slew times of the step plus 50 us for the linear tail
    half = 3.0 * step * bias["cl"] / bias["itail"] + 50e-6
    half = math.ceil(half * 1e6 / 10.0) * 10e-6
    t0 = 5e-6
    short = mode == "short"
    # The step's time points are chosen by ngspice's truncation-error control (benches/step.cir: gear, reltol
    # 1e-6, trtol 1; issue 30), at most TSTOP / npts_step apart. Measured against a trapezoidal reltol 1e-7 run
    # over 100000 points: at 6000 every slew within 0.05 % and every 1 % settling within 0.5 % (xc_k3_cl47 at
    # tt 27 C, the default at tt 27 C and ff 85 C). The fixed 40000-point grid of issue 21 (reltol 1e-4) had
    # converged on the default but read a 47 pF variant's settling 9 % late. The full form keeps twice the
    # short form's points.
    npts_step = STEP_POINTS_SHORT if short else STEP_POINTS_FULL
    fsig, nper_sim, nper_fft = 1e3, (6 if short else 12), (2 if short else 6)
    return {
        "ac_loop": {"PPD": 20 if short else 40},
        "step": {"STEP": step, "T0": f"{t0:.6g}", "HALF": f"{half:.6g}", "PERIOD": f"{2 * half:.6g}",
                 "TSTOP": f"{t0 + 2 * half:.6g}", "TSTEP": f"{(t0 + 2 * half) / npts_step:.6g}"},
        # the sweep reaches the largest differential input with both inputs inside the rails (VIDMAX set per
        # condition in _bench_subs: 2 min(Vcm, VDD - Vcm)); the two-stage's sourcing curve still rose at the old
        # 0.6 V end (issue 22). Whether the peak lies inside the sweep is recorded, and the datasheet says so.
        "iout": {"VIDSTEP": "5m" if short else "1m"},
        "psrr": {"PPD": 10},
        # 100 points per decade, integrated by the trapezoid of the density squared: converged (issue 22:
        # ngspice's own total at 10-20 points per decade read 4-7 % high; measured here on the default at
        # tt 27 C: 38.758 uV at 20, 38.7300 at 100, 38.7291 at 200 and 38.7289 at 400 points per decade)
        "noise": {"PPD": 100, "FLO": 1, "FHI": "100k"},
        "thd": {"AMP": 0.1, "FSIG": f"{fsig:g}", "TSTOP": f"{nper_sim / fsig:.6g}",
                "TSTEP": f"{1 / fsig / (1000 if short else 2000):.6g}", "NPER": nper_fft},
        "op": {},
        "mc": {"PPD": 10},
    }


# Figures per condition (keys of results["conditions"][cond]; units as in spec/spec.toml).
FIGURES = {
    "op": ["iq", "offset_mv", "iq_out_stage_ua"],
    "ac_loop": ["dc_gain", "gbw", "pm", "p2_khz", "dc_gain_ol", "gbw_ol", "pm_ol", "p2_ol_khz"],
    "step": ["sr_pos", "sr_neg", "settle_pos", "settle_neg", "overshoot_pos", "overshoot_neg", "step_error_mv"],
    "iout": ["iout_src_max_ua", "iout_snk_max_ua", "iout_max_ua", "boost", "boost_src", "boost_snk", "ce", "ce_src", "ce_snk",
             "boost_src_q", "boost_snk_q"],
    "psrr": ["psrr_p", "psrr_n", "cmrr", "psrr_p_1k", "psrr_n_1k", "cmrr_1k"],
    "noise": ["noise_1k", "noise_int"],
    "thd": ["thd"],
}
FIGURES = {k: b for b, ks in FIGURES.items() for k in ks}


def analyse(bench, wd, res, settings, bias):
    """Figures of one bench run from its data files (units as in spec/spec.toml)."""
    wd = Path(wd)
    if bench == "op":
        out = {"iq": res["iq_a"][0] * 1e6, "offset_mv": res["vos_v"][0] * 1e3}
        if res.get("iq_out_stage_a"):
            # the output stage's own quiescent current: the PMOS output device(s), drain on out
            out["iq_out_stage_ua"] = sum(res["iq_out_stage_a"]) * 1e6
        return out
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
        d = iout_sweep(wd)
        return iout_metrics(d[:, 0], d[:, 1], d[:, 3], bias["itail"], d[:, 5])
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


# ------------------------------------------------------------------ a run proves itself
# ngspice prints the deck's "RESULT done" even after an analysis failed (a transient that aborted,
# an op that did not converge): the log is searched for these signatures, and any hit makes the
# whole bench an error, never a figure. "Note: Starting dynamic gmin stepping" is the normal path
# of the PSP op and is not a failure; its failure message is.
COUNT_LIMIT = "count limit"
COUNT_LIMIT_RX = re.compile(r"condition met: stop|^\s*\w+ simulation interrupted\s*$|pause requested", re.I)
_COUNT_LIMIT_N = re.compile(r"condition met: stop\s+after\s+(\d+)", re.I)
NGSPICE_FAILURES = [
    (re.compile(r"simulation\(s\) aborted", re.I), "simulation aborted"),
    (re.compile(r"timestep too small", re.I), "timestep too small"),
    (re.compile(r"gmin stepping failed", re.I), "gmin stepping failed"),
    (re.compile(r"source stepping failed", re.I), "source stepping failed"),
    (re.compile(r"no convergence|did not converge|failed to converge|iteration limit reached", re.I),
     "no convergence"),
    (re.compile(r"singular matrix", re.I), "singular matrix"),
    (re.compile(r"^\s*error\b|\berror:", re.I | re.M), "ngspice error"),
    (re.compile(r"is not available or has zero length", re.I), "missing vector"),
    # the count limit of with_point_limit fired: the analysis stopped short of its end (or, fired on its
    # last point, the next analysis was interrupted); named with the limit by ngspice_failures
    (COUNT_LIMIT_RX, COUNT_LIMIT),
]


RECOVERED = re.compile(r"gmin stepping completed|source stepping completed", re.I)
SOURCE_DONE = re.compile(r"source stepping completed", re.I)


HOMOTOPY_LINE = re.compile(r"gmin stepping|source stepping|singular matrix|^\s*$", re.I)
SOURCE_FAILED = re.compile(r"source stepping failed", re.I)


def _recovered(lines, i, done):
    """The homotopy chain after line i (gmin steps, source steps, their singular-matrix warnings) ends in
    `done` ('... completed') before any 'source stepping failed' and before a line outside the chain."""
    for l in lines[i + 1:i + 13]:
        if done.search(l):
            return True
        if SOURCE_FAILED.search(l) or not HOMOTOPY_LINE.search(l):
            return False
    return False


def ngspice_failures(text):
    """Failure signatures found in an ngspice log: [(what, the line), ...] (empty: the run worked).
    A singular-matrix warning that the op solver then got past by gmin or source stepping (the
    'completed' note within the next lines) is a recovered start, not a failure; the operating point
    is then proven by the Kirchhoff check like every other."""
    hits = []
    lines = text.splitlines()
    n = _COUNT_LIMIT_N.search(text)
    count_limit = (f"exceeded {n.group(1)} analysis points (count limit)" if n
                   else "exceeded its analysis points (count limit)")
    for i, line in enumerate(lines):
        if line.startswith("RESULT "):
            continue
        for rx, what in NGSPICE_FAILURES:
            if rx.search(line):
                if what == "singular matrix" and _recovered(lines, i, RECOVERED):
                    break
                # gmin stepping that failed and handed over to source stepping, which completed: the op
                # was found by ngspice's next homotopy (seen on the two-stage's extracted netlist in the
                # Monte Carlo, every finger its own instance, and at the first point of its Iout-Vid sweep at
                # the low supply and CM ends: dynamic gmin, true gmin, then source stepping with a singular-
                # matrix warning on the way); proven by the Kirchhoff check like any other
                if what == "gmin stepping failed" and _recovered(lines, i, SOURCE_DONE):
                    break
                hits.append((count_limit if what == COUNT_LIMIT else what, line.strip()[:160]))
                break
    return hits


def count_limit_failures(text):
    """The hits of ngspice_failures that are the count limit (with_point_limit) having fired, for the
    runners that keep their own failure lists (tools/model_benches.py, tile_bench.py, ...)."""
    return [h for h in ngspice_failures(text) if h[0].endswith("(count limit)")]


SUBCKT_DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
KCL_TOL = 0.01  # the identity holds to solver tolerance; 1 % catches any path the devices do not explain
OFF_CURRENT_A = 1e-12  # region check: a device meant to be off carries less than this (leakage is ~1e-15 A)
VDS3_TOL = 0.35  # M3/M4 region band around the chosen VDS3 (EXPECTED_REGION below)


def dut_devices(netlist_text, cell):
    """Transistors of the DUT subcircuit: [{name, d, g, s, b, model}] (X-cards of the kit's MOS subckts)."""
    devs, inside = [], False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == cell.lower()
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if inside and low.startswith("x"):
            f = line.split()
            model = next((x for x in f[5:] if x.lower() in SUBCKT_DEVICE_MODELS), None)
            if model is not None and len(f) >= 6:
                devs.append({"name": f[0], "d": f[1], "g": f[2], "s": f[3], "b": f[4], "model": model.lower()})
    return devs


def merge_parallel(netlist_text, cell):
    """The DUT netlist with identical parallel transistors (same nets, model and every parameter but
    the instance name; e.g. the fingers of one extracted device) folded into one instance with m = count.
    Exact for corner benches (no mismatch is drawn: m scales every current and charge of one device);
    the Monte Carlo keeps one instance per finger, since each finger draws its own mismatch."""
    out, groups, order, inside = [], {}, [], False
    for raw in netlist_text.splitlines():
        low = raw.strip().lower()
        f = raw.split()
        if low.startswith(".subckt"):
            inside = low.split()[1] == cell.lower()
        elif low.startswith(".ends"):
            for key in order:
                name, n = groups[key]
                out.append(f"{name} {key}" + (f" m={n}" if n > 1 else ""))
            order.clear()
            groups.clear()
            inside = False
        model = next((x for x in f[5:] if x.lower() in SUBCKT_DEVICE_MODELS), None) if inside and low.startswith("x") else None
        if model is None or any(x.lower().startswith("m=") for x in f[1:]):
            out.append(raw)
            continue
        key = " ".join(f[1:])
        if key in groups:
            groups[key][1] += 1
        else:
            groups[key] = [f[0], 1]
            order.append(key)
    return "\n".join(out) + "\n"


OPCHECK_VDD = "* opcheck:"
OPCHECK_VSS = "* opcheck-vss:"


def opcheck_groups(template):
    """The Kirchhoff groups of a bench deck, the vdd groups first:
    '* opcheck: <supply source> <bias sources,> <DUT instances,>' (rail vdd: what the supply source delivers
    goes into the bias sources and the DUT devices on vdd) and
    '* opcheck-vss: <ground-rail source> <DUT instances,>' (rail vss: what the ground-rail source takes
    comes from the DUT devices on vss; every DUT instance on that node is named). A deck without either
    kind of line, or with such a line of another form, raises ValueError naming it."""
    vdd, vss = [], []
    for n, line in enumerate(template.splitlines(), 1):
        if line.startswith(OPCHECK_VDD):
            f = line[len(OPCHECK_VDD):].split()
            if len(f) != 3:
                raise ValueError(f"line {n}: '{line.strip()}' is not '{OPCHECK_VDD} <supply> <bias,> <instances,>'")
            vdd.append({"rail": "vdd", "supply": f[0], "bias": f[1].split(","), "insts": f[2].split(",")})
        elif line.startswith(OPCHECK_VSS):
            f = line[len(OPCHECK_VSS):].split()
            if len(f) != 2:
                raise ValueError(f"line {n}: '{line.strip()}' is not '{OPCHECK_VSS} <ground-rail source> <instances,>'")
            vss.append({"rail": "vss", "supply": f[0], "bias": [], "insts": f[1].split(",")})
        elif line.lower().startswith("* opcheck") and not line.lower().startswith("* opcheck ("):
            raise ValueError(f"line {n}: '{line.strip()}' names no rail this runner reads "
                             f"('{OPCHECK_VDD}' or '{OPCHECK_VSS}')")
    if not vdd:
        raise ValueError(f"bench deck has no '{OPCHECK_VDD}' line (Kirchhoff at vdd)")
    if not vss:
        raise ValueError(f"bench deck has no '{OPCHECK_VSS}' line (Kirchhoff at vss)")
    return vdd + vss


def _dev_vec(inst, dev, q):
    return f"@n.{inst.lower()}.{dev['name'].lower()}.n{dev['model']}[{q}]"


OP_QUANTITIES = ("ids", "vds", "vdss", "vgs", "vth")


def opcheck_snippet(groups, devices, with_devices=False):
    """ngspice lines printing, after an op, each group's rail source current and the drain current of every
    DUT device with drain or source (not both) on the DUT's pin of that rail, vdd or vss (PSP reports
    ids >= 0 in either polarity and with drain and source named either way); with_devices also prints
    each device's operating point for the region check."""
    lines = []
    for k, g in enumerate(groups):
        rail = g.get("rail", "vdd")
        lines.append(f"echo RESULT opk_sup_{k} $&i({g['supply'].lower()})")
        for inst in g["insts"]:
            for d in devices:
                if (d["d"] == rail) != (d["s"] == rail):
                    lines.append(f"echo RESULT opk_dev_{k} $&{_dev_vec(inst, d, 'ids')}")
    if with_devices:
        inst = groups[0]["insts"][0]
        for d in devices:
            vals = " ".join(f"$&{_dev_vec(inst, d, q)}" for q in OP_QUANTITIES)
            lines.append(f"echo RESULT opdev_{d['name']} {vals}")
    return "\n".join(lines)


def opcheck_eval(res, groups, ibias, run=None):
    """Kirchhoff on each rail of each group (opcheck_groups). vdd: the current the supply source delivers
    (-I(source) in ngspice's sign) = the bias sources + the DUT devices on vdd; vss: the current the
    ground-rail source takes (+I(source)) = the DUT devices on vss. Each within KCL_TOL of the source's
    current. run selects one Monte Carlo run (the keys then hold one value per run, the device values
    run after run). Returns (records, error); records: rail, supply, i_supply_ua, i_branches_ua, rel."""
    recs, errs = [], []
    for k, g in enumerate(groups):
        rail = g.get("rail", "vdd")
        sup = res.get(f"opk_sup_{k}")
        dev = res.get(f"opk_dev_{k}")
        if not sup or not dev:
            errs.append(f"opcheck {g['supply']} ({rail}): supply or device currents missing from the log")
            continue
        if run is None:
            if len(sup) != 1:
                errs.append(f"opcheck {g['supply']} ({rail}): {len(sup)} supply currents in the log of one run")
                continue
            i_sup, i_dev = sup[0], sum(dev)
        else:
            if len(dev) % len(sup) or not 0 <= run < len(sup):
                errs.append(f"opcheck {g['supply']} ({rail}): run {run}: {len(sup)} supply currents and "
                            f"{len(dev)} device currents in the log do not split into runs")
                continue
            per = len(dev) // len(sup)
            i_sup, i_dev = sup[run], sum(dev[run * per:(run + 1) * per])
        if rail == "vss":
            i_sum = i_dev
            what = "devices on vss"
        else:
            i_sup = -i_sup
            i_sum = i_dev + ibias * len(g["bias"])
            what = "bias + devices on vdd"
        rel = abs(i_sup - i_sum) / max(abs(i_sup), 1e-15)
        recs.append({"rail": rail, "supply": g["supply"], "i_supply_ua": i_sup * 1e6, "i_branches_ua": i_sum * 1e6,
                     "rel": rel})
        if not (math.isfinite(rel) and rel <= KCL_TOL):
            errs.append(f"Kirchhoff at {g['supply']} ({rail}): I({g['supply']}) {i_sup * 1e6:.4g} uA but {what} "
                        f"{i_sum * 1e6:.4g} uA ({rel * 100:.2f} % > {KCL_TOL * 100:.0f} %): a current path the "
                        "devices do not explain")
    return recs, ("; ".join(errs) if errs else None)


# Where the hand analysis (docs/milestone1.md) puts each device at tt, nominal supply and Vcm:
# "sat": vds >= vdss (PSP's saturation voltage); "triode_edge": vds below vdss and within +-35 % of the
# chosen VDS3 (the NL-CM's M3/M4, eq. 6; measured 58/64 mV for 55 mV, the M4 side carrying the
# systematic imbalance; M3/M4 drawn 4x narrower give x 4x larger and ~88 mV); "triode": vds below vdss (the lower device of a
# series-stacked mirror, whose vds is the source end of one long channel); "off": the tail's
# gate-grounded dummy, and the dummy fingers at the ends of the matched arrays (diffusions at one
# potential: no current).
DUMMIES_OFF = {f"X{n}": "off" for n in ("MDL", "MDO", "MDC", "MDM", "MDK", "MDT")}
EXPECTED_REGION = {
    "class_ab": {"XM1": "sat", "XM2": "sat", "XM3": "triode_edge", "XM4": "triode_edge", "XM3C": "sat",
                 "XM4C": "sat", "XM5": "sat", "XM6": "sat", "XM7": "triode", "XM8": "triode", "XM7C": "sat",
                 "XM8C": "sat", "XMT": "sat", "XMTS": "triode", "XMB": "sat", "XMBS": "triode", "XMD": "off", **DUMMIES_OFF},
    "class_a": {"XM1": "sat", "XM2": "sat", "XM3": "sat", "XM4": "sat", "XM5": "sat", "XM6": "sat",
                "XM7": "sat", "XM8": "sat", "XMT": "sat", "XMTS": "triode", "XMB": "sat", "XMBS": "triode",
                "XMD": "off", **DUMMIES_OFF},
    # The two-stage class-AB OTA and its class-A reference (docs/two-stage-milestone.md, the committed netlists of
    # designs/two_stage/ until the generator draws them): the lower halves of the self-cascode stacks (bias
    # mirrors, pair halves, minimum-selector stack, sink mirror) in triode, the MOS capacitor XCY (gate y,
    # source and drain s) carries no current.
    "two_stage": {**{k: "sat" for k in ("XMB", "XMNP", "XMPB", "XMPY", "XMC", "XMCD", "XMCM", "XMTD", "XMT",
                                        "XMR2", "XM1", "XM2", "XM3", "XM4", "XMQ", "XMPN", "XMND", "XMN", "XMP")},
                  **{k: "triode" for k in ("XMBS", "XMNPS", "XMR1", "XM1S", "XM2S", "XMNDS", "XMNS")},
                  "XCY": "off"},
    "two_stage_class_a": {**{k: "sat" for k in ("XMB", "XMT", "XM1", "XM2", "XM3", "XM4", "XMN", "XMP")},
                          **{k: "triode" for k in ("XMBS", "XMTS", "XM1S", "XM2S", "XMNS")}},
}


def bind_devices(devices, schematic):
    """Schematic device of each (possibly extracted) device, by its gate net and its source/drain
    net pair (each schematic device of the OTA has its own signature); where two schematic devices
    share that signature, by their bulk net too (the NMOS and PMOS end dummies MDK and MDL both have
    their diffusions on vdd and their gate on vss)."""
    sig, sig_b = {}, {}
    key = lambda d: (d["g"].lower(), frozenset((d["d"].lower(), d["s"].lower())))
    for d in schematic:
        sig.setdefault(key(d), []).append(d["name"])
        sig_b.setdefault(key(d) + (d.get("b", "").lower(),), []).append(d["name"])
    out = {}
    for d in devices:
        names = sig.get(key(d), [])
        if len(names) > 1:
            names = sig_b.get(key(d) + (d.get("b", "").lower(),), [])
        out[d["name"]] = names[0] if len(names) == 1 else None
    return out


def region_check(res, devices, binding, topology, vds3_mv):
    """(table, error): measured region of every device against EXPECTED_REGION."""
    expect = EXPECTED_REGION.get(topology, {})
    table, bad = {}, []
    for d in devices:
        v = res.get(f"opdev_{d['name']}")
        sch = binding.get(d["name"])
        want = expect.get(sch)
        if v is None or not v or not isinstance(v[0], list):
            bad.append(f"{d['name']}: operating point missing")
            continue
        op = v[0]
        if len(op) != 5 or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
                                   for x in op):
            bad.append(f"{d['name']}: operating point unreadable: {op!r}, not 5 finite numbers (ids vds vdss vgs vth)")
            continue
        ids, vds, vdss, vgs, vth = op
        if want == "off":
            got = "off" if abs(ids) < OFF_CURRENT_A else "on"
        elif vds >= vdss:
            got = "sat"
        elif want == "triode_edge" and vds3_mv and (1 - VDS3_TOL) * vds3_mv <= vds * 1e3 <= (1 + VDS3_TOL) * vds3_mv:
            got = "triode_edge"
        else:
            got = "triode"
        table[d["name"]] = {"schematic": sch, "expected": want, "region": got, "ids_ua": ids * 1e6,
                            "vds_mv": vds * 1e3, "vdss_mv": vdss * 1e3, "vov_mv": (vgs - vth) * 1e3}
        if want is None:
            bad.append(f"{d['name']}: not bound to a schematic device with a hand-analysis region")
        elif got != want:
            bad.append(f"{d['name']} ({sch}): {got} (vds {vds * 1e3:.1f} mV, vdss {vdss * 1e3:.1f} mV), "
                       f"hand analysis: {want}")
    return table, ("region check: " + "; ".join(bad) if bad else None)


def _bench_subs(netlist, cell, cond, bias, settings):
    subs = {"NETLIST": str(Path(netlist).resolve()), "CELL": cell, "SECTION": f"mos_{cond.corner}",
            "TEMP": cond.temp, "VDD": cond.vdd, "VCM": cond.vcm, "IBIAS": f"{bias['ibias']:.6g}",
            "CL": f"{bias['cl']:.6g}"}
    subs.update(settings)
    if "VIDSTEP" in settings:
        subs["VIDMAX"] = f"{2 * min(cond.vcm, cond.vdd - cond.vcm):.6g}"
    return subs


def out_stage_lines(inst, devices):
    """ngspice lines printing the output stage's quiescent current after an op: the output PMOS, between out
    and vdd (an extracted finger may name either end its drain); RESULT iq_out_stage_a, one value a device."""
    return "".join(f"\necho RESULT iq_out_stage_a $&{_dev_vec(inst, d, 'ids')}" for d in devices
                   if {d["d"], d["s"]} == {"out", "vdd"} and "pmos" in d["model"])


def job_bench(bench, cond, ctx):
    """One bench at one condition. ctx: netlist, cell, bias, settings, workroot, spiceinit, devices,
    (region check:) topology, vds3_mv, schematic_devices; (optional) max_points, the count limit of
    every analysis (default MAX_ANALYSIS_POINTS)."""
    template = (BENCH_DIR / f"{bench}.cir").read_text()
    groups = opcheck_groups(template)
    regions = bench == "op" and ctx.get("region_cond") == cond.name
    subs = _bench_subs(ctx["netlist"], ctx["cell"], cond, ctx["bias"], ctx["settings"][bench])
    subs["OPCHECK"] = opcheck_snippet(groups, ctx["devices"], with_devices=regions)
    if bench == "op":
        subs["OPCHECK"] += out_stage_lines(groups[0]["insts"][0], ctx["devices"])
    deck = render(template, subs)
    wd = Path(ctx["workroot"]) / f"{bench}_{cond.name}"
    max_points = ctx.get("max_points", MAX_ANALYSIS_POINTS)
    if bench == "step":
        max_points = min(max_points, step_point_limit(ctx["settings"][bench]))
    text, dt = run_ngspice(deck, wd, ctx["spiceinit"], max_points)
    res = parse_results(text)
    out = {"_time_s": dt}
    fails = ngspice_failures(text)
    if fails:
        out["_error"] = "ngspice run failed: " + " | ".join(f"{w}: {l}" for w, l in fails[:4])
        if bench == "step" and any("stop after" in l or "interrupted" in l for _, l in fails):
            out["_error"] += (f" (the step stopped at {max_points} accepted points, {STEP_POINT_FACTOR} x its "
                              f"grid: a loop that settles needs at most 1.2 x; one that rings or oscillates "
                              f"has no slew or settling to measure)")
        return out
    if "done" not in res:
        out["_error"] = "ngspice did not finish (no RESULT done)"
        return out
    out["_opcheck"], err = opcheck_eval(res, groups, ctx["bias"]["ibias"])
    if err:
        out["_error"] = err
        return out
    if regions:
        out["_regions"], err = region_check(res, ctx["devices"], ctx["binding"], ctx["topology"], ctx["vds3_mv"])
        if err:
            out["_error"] = err
            return out
    try:
        figs = analyse(bench, wd, res, ctx["settings"][bench], ctx["bias"])
    except Exception as e:  # a figure that cannot be measured is reported as missing
        out["_error"] = f"{type(e).__name__}: {e}"
        return out
    out.update(figs)
    return out


def job_mc(mcset, seed, ctx, cond=None, nruns=None, tag="mc"):
    """One seed of a Monte Carlo set: per run offset, Iq, PM, GBW, DC gain; every run's Kirchhoff identity on
    each rail (vdd and vss), a run that fails it named with its rail."""
    cond = cond or benchplan.Condition("tt", mcset.temp)
    nruns = nruns or mcset.runs_per_seed
    template = (BENCH_DIR / "mc.cir").read_text()
    groups = opcheck_groups(template)
    subs = _bench_subs(ctx.get("netlist_mc", ctx["netlist"]), ctx["cell"], cond, ctx["bias"], ctx["settings"]["mc"])
    subs.update({"SECTION": mcset.section, "TEMP": mcset.temp, "SEED": seed, "NRUNS": nruns,
                 "OPCHECK": opcheck_snippet(groups, ctx.get("devices_mc", ctx["devices"]))})
    deck = render(template, subs)
    wd = Path(ctx["workroot"]) / f"{tag}_{mcset.name}_seed{seed}"
    text, dt = run_ngspice(deck, wd, ctx["spiceinit"], ctx.get("max_points", MAX_ANALYSIS_POINTS))
    res = parse_results(text)
    fails = ngspice_failures(text)
    if fails:
        return {"_error": "ngspice run failed: " + " | ".join(f"{w}: {l}" for w, l in fails[:4]), "_time_s": dt}
    if "done" not in res:
        return {"_error": "ngspice did not finish (no RESULT done)", "_time_s": dt}
    vos = [v[1] for v in res.get("mc_vos_v", [])]
    iq = [v[1] for v in res.get("mc_iq_a", [])]
    rv = split_runs(read_wrdata(wd / "mc_v.dat"))
    ri = split_runs(read_wrdata(wd / "mc_i.dat"))
    if not (len(vos) == len(iq) == len(rv) == len(ri) == nruns):
        return {"_error": f"Monte Carlo seed {seed}: {len(vos)} offsets, {len(iq)} Iq, {len(rv)}/{len(ri)} AC runs "
                          f"of {nruns} planned", "_time_s": dt}
    runs, errs = [], []
    for k, (a, b) in enumerate(zip(rv, ri)):
        m = loop_metrics(a[:, 0], tian_loop_gain(complex_cols(a, 0), complex_cols(a, 1), complex_cols(b, 0)))
        _, err = opcheck_eval(res, groups, ctx["bias"]["ibias"], run=k)
        if err:
            errs.append(f"run {k}: {err}")
        runs.append({"seed": seed, "run": k, "offset_mv": vos[k] * 1e3, "iq": iq[k] * 1e6, "pm": m["pm_deg"],
                     "gbw": m["ugf_hz"] / 1e3, "dc_gain": m["dc_gain_db"]})
    out = {"runs": runs, "_time_s": dt}
    if errs:
        out["_error"] = "; ".join(errs[:3])
    return out


def ci95_sigma(sigma, n):
    """95 % confidence interval of a standard deviation estimated from n samples (chi-square with
    n - 1 degrees of freedom): (sigma sqrt((n-1)/chi2_0.975), sigma sqrt((n-1)/chi2_0.025))."""
    if n < 2:
        return (float("nan"), float("nan"))
    k = n - 1
    return (sigma * math.sqrt(k / chi2_ppf(0.975, k)), sigma * math.sqrt(k / chi2_ppf(0.025, k)))


def _gammainc_lower(a, x):
    """Regularised lower incomplete gamma P(a, x) (series / continued fraction, Numerical Recipes)."""
    if x <= 0:
        return 0.0
    if x < a + 1:
        s, term, ap = 1.0 / a, 1.0 / a, a
        for _ in range(10000):
            ap += 1
            term *= x / ap
            s += term
            if abs(term) < abs(s) * 1e-15:
                break
        return s * math.exp(-x + a * math.log(x) - math.lgamma(a))
    b, c, d = x + 1 - a, 1e300, 1.0 / (x + 1 - a)
    h = d
    for i in range(1, 10000):
        an = -i * (i - a)
        b += 2
        d = an * d + b
        d = 1e-300 if abs(d) < 1e-300 else d
        c = b + an / c
        c = 1e-300 if abs(c) < 1e-300 else c
        d = 1.0 / d
        h *= d * c
        if abs(d * c - 1) < 1e-15:
            break
    return 1.0 - h * math.exp(-x + a * math.log(x) - math.lgamma(a))


def chi2_ppf(p, k):
    """Quantile of the chi-square distribution with k degrees of freedom (bisection on the CDF)."""
    lo, hi = 0.0, max(10.0, 10.0 * k)
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if _gammainc_lower(k / 2.0, mid / 2.0) < p:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def mc_summary(mcset, runs):
    """Statistics of one Monte Carlo set (units of spec/spec.toml)."""
    off = mc_stats([r["offset_mv"] for r in runs])
    lo, hi = ci95_sigma(off["sigma"], off["n"])
    pms = [r["pm"] for r in runs]
    return {
        "section": mcset.section, "temp": mcset.temp, "judged": mcset.judged, "n": len(runs),
        "n_planned": mcset.n, "seeds": list(mcset.seeds),
        "offset_mean_mv": off["mean"], "offset_sigma_mv": off["sigma"],
        "offset_3sigma": abs(off["mean"]) + 3 * off["sigma"],
        "offset_3sigma_ci95": [abs(off["mean"]) + 3 * lo, abs(off["mean"]) + 3 * hi],
        "pm_worst": None if any(p is None for p in pms) else min(pms),
        "pm_mean": mc_stats(pms)["mean"], "pm_sigma": mc_stats(pms)["sigma"],
        "iq_max": max(r["iq"] for r in runs), "iq_mc": mc_stats([r["iq"] for r in runs]),
        "gbw_mc": mc_stats([r["gbw"] for r in runs]),
        "dc_gain_mc": mc_stats([r["dc_gain"] for r in runs]),
        "offset_distinct": len({round(r["offset_mv"], 9) for r in runs}),
        "runs": runs,
    }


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


def _sizing_vds3(path):
    if not path or not Path(path).exists():
        return None
    return read_toml(path).get("predicted", {}).get("vds3_mv")


def _run_all(args):
    variant = read_toml(args.variant)
    bias = bias_of(variant)
    settings = bench_settings(args.mode, bias)
    the_plan = benchplan.plan(args.mode, args.role, bias["vdd"], variant["name"])
    workroot = Path(args.workdir or (Path(args.out).parent / f"runs_{args.label}_{args.mode}"))
    spiceinit = Path(args.spiceinit)
    if not spiceinit.exists():
        sys.exit(f"no ngspice init {spiceinit} (make build/spiceinit)")
    # A results file is only ever the complete record of this run: the old one goes first.
    Path(args.out).unlink(missing_ok=True)
    # Snapshot the netlist: every bench of this run simulates the same file even if the checkout's
    # netlist is regenerated meanwhile (several makes share build/).
    workroot.mkdir(parents=True, exist_ok=True)
    net_text = Path(args.netlist).read_bytes()
    snap = workroot / "dut.spice"
    snap.write_bytes(net_text)
    netlist_src = args.netlist
    # Corner benches simulate the netlist with identical parallel fingers folded (exact, and 2-3x faster
    # on an extracted netlist); the Monte Carlo simulates every finger (each draws its own mismatch).
    merged = merge_parallel(net_text.decode(), args.cell)
    snap_merged = workroot / "dut_merged.spice"
    snap_merged.write_text(merged)
    devices = dut_devices(merged, args.cell)
    devices_mc = dut_devices(net_text.decode(), args.cell)
    if not devices:
        sys.exit(f"{netlist_src}: no sg13_lv transistor in subckt {args.cell}")
    schematic = dut_devices(Path(args.schematic).read_text(), args.cell) if args.schematic else devices
    # Regions are held where the hand analysis puts them: tt, 27 C, nominal supply and Vcm.
    region_cond = "tt_27" if any(c.name == "tt_27" for c in the_plan.conditions) else None
    if args.mc_netlist == "merged":
        snap, devices_mc = snap_merged, devices
    ctx = {"netlist": str(snap_merged), "netlist_mc": str(snap), "devices_mc": devices_mc,
           "cell": args.cell, "bias": bias, "settings": settings, "workroot": workroot,
           "spiceinit": spiceinit, "devices": devices,
           "binding": bind_devices(devices, schematic), "topology": variant["topology"],
           "vds3_mv": _sizing_vds3(args.sizing), "region_cond": region_cond}
    t_start = time.time()
    futs, done = {}, {}

    def submit(ex, bench, cond):
        futs[ex.submit(job_bench, bench, cond, ctx)] = (bench, cond.name)

    order = ["ac_loop", "step", "iout", "psrr", "noise", "op"]
    total = sum(len(c.benches) for c in the_plan.conditions) + sum(len(m.seeds) for m in the_plan.mc)
    tag = f"{Path(args.out).parent.name} {args.label}{' class-A' if args.role == 'class_a' else ''} {args.mode}"
    # a sign-off whose other step failed leaves this file (tools/watch_fail.sh): the runner stops between runs
    stop = os.environ.get("SIGNOFF_STOP")
    stopped = None
    with cf.ThreadPoolExecutor(max_workers=args.jobs) as ex:
        for m in the_plan.mc:
            for s in m.seeds:
                futs[ex.submit(job_mc, m, s, ctx)] = ("mc", m.name, s)
        for bench in order:
            for c in the_plan.conditions:
                if bench in c.benches:
                    submit(ex, bench, c)
        while futs:
            f = next(cf.as_completed(futs))
            key = futs.pop(f)
            done[key] = f.result()
            n_done = len(done)
            # progress: a counter and the time left, from the measured run times of each kind (shown, never
            # judged; issue 31: the pace of the first runs, the long Monte Carlo sets, had said 10966 s for a
            # step of 20 minutes)
            if n_done % max(1, total // 12) == 0 or not futs:
                el = time.time() - t_start
                left = eta_s(done, futs, args.jobs)
                print(f"  [{tag}] {n_done}/{total} runs, {el:.0f} s, about {left:.0f} s left", flush=True)
            if stop and Path(stop).exists():
                stopped = Path(stop).read_text().strip()[:200]
                for g in futs:
                    g.cancel()
                break
            if key[0] == "ac_loop" and "thd" in the_plan.cond(key[1]).benches:
                # THD of a follower whose loop is unstable is undefined (and the oscillating
                # transient is slow): run it only on a loop with a positive phase margin.
                pm = done[key].get("pm")
                if pm is not None and pm > 0:
                    submit(ex, "thd", the_plan.cond(key[1]))
                else:
                    done[("thd", key[1])] = {"_time_s": 0.0, "_error": f"not run: unity-gain loop unstable (PM {pm})"}
    # identity (the gate derives the same from the variant file and the generated netlist and compares)
    if stopped is not None:
        sys.exit(f"{args.out}: stopped after {len(done)} of {total} runs: another step of the sign-off failed ({stopped})")
    results = {"meta": {"variant": variant["name"], "topology": variant["topology"], "label": args.label,
                        "mode": args.mode, "role": args.role, "netlist": str(netlist_src), "cell": args.cell,
                        "netlist_sha256": hashlib.sha256(net_text).hexdigest(),
                        "variant_file": str(args.variant),
                        "variant_sha256": hashlib.sha256(Path(args.variant).read_bytes()).hexdigest(),
                        "bias": bias, "plan": the_plan.to_json(),
                        "conditions": [c.name for c in the_plan.conditions]},
               "conditions": {}, "errors": {}, "times_s": {}, "opcheck": {}, "regions": {}}
    for c in the_plan.conditions:
        row = {"corner": c.corner, "section": f"mos_{c.corner}", "temp": c.temp, "vdd": c.vdd, "vcm": c.vcm,
               "kind": c.kind}
        for bench in c.benches:
            r = dict(done[(bench, c.name)])
            key = f"{bench}_{c.name}"
            results["times_s"][key] = round(r.pop("_time_s"), 3)
            if "_opcheck" in r:
                results["opcheck"][key] = r.pop("_opcheck")
            if "_regions" in r:
                results["regions"][c.name] = r.pop("_regions")
            if "_error" in r:
                results["errors"][key] = r.pop("_error")
            row.update(r)
        # boost over the output stage's own quiescent current (issue 22: 2Ib is not a current of every
        # topology's output stage), beside the boost over 2Ib
        q = row.get("iq_out_stage_ua")
        for e in ("src", "snk"):
            if isinstance(row.get(f"iout_{e}_max_ua"), (int, float)) and isinstance(q, (int, float)) and q > 0:
                row[f"boost_{e}_q"] = row[f"iout_{e}_max_ua"] / q
        results["conditions"][c.name] = row
    results["mc"] = {}
    nmc = 0
    for m in the_plan.mc:
        runs = []
        for s in m.seeds:
            r = done[("mc", m.name, s)]
            results["times_s"][f"mc_{m.name}_seed{s}"] = round(r["_time_s"], 3)
            if "_error" in r:
                results["errors"][f"mc_{m.name}_seed{s}"] = r["_error"]
            runs += r.get("runs", [])
        nmc += len(runs)
        if runs:
            results["mc"][m.name] = mc_summary(m, runs)
    results["meta"]["wall_s"] = round(time.time() - t_start, 2)
    write_atomic(args.out, json.dumps(results, indent=1))
    print(f"{args.out}: {len(the_plan.conditions)} conditions, {sum(len(c.benches) for c in the_plan.conditions)} "
          f"bench runs + {nmc} MC runs in {results['meta']['wall_s']} s ({args.jobs} jobs); "
          f"{len(results['errors'])} errors")
    for k, v in results["errors"].items():
        print(f"  error {k}: {v}")
    return 0


def mc_repeat(args):
    """Run the same fixed-seed MC chunk twice: the data must be bit-identical, and the offset must
    differ from run to run (mismatch is really drawn)."""
    variant = read_toml(args.variant)
    bias = bias_of(variant)
    root = Path(args.workdir)
    net = Path(args.netlist).read_text()
    ctx = {"netlist": args.netlist, "cell": args.cell, "bias": bias, "settings": bench_settings("short", bias),
           "workroot": root, "spiceinit": args.spiceinit, "devices": dut_devices(net, args.cell)}
    mset = benchplan.plan("short").mc[0]
    seed = mset.seeds[0]
    a = job_mc(mset, seed, ctx, nruns=args.nruns, tag="rep1")
    b = job_mc(mset, seed, ctx, nruns=args.nruns, tag="rep2")
    for r in (a, b):
        if "_error" in r:
            print(f"FAIL: {r['_error']}")
            return 1
    fa = [(root / f"rep1_{mset.name}_seed{seed}" / n).read_bytes() for n in ("mc_v.dat", "mc_i.dat")]
    fb = [(root / f"rep2_{mset.name}_seed{seed}" / n).read_bytes() for n in ("mc_v.dat", "mc_i.dat")]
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
    r.add_argument("--role", choices=["ota", "class_a"], default="ota",
                   help="which bench plan (tools/benchplan.py): the OTA, or its class-A reference (op + step)")
    r.add_argument("--sizing", help="sizing.toml of the variant (the hand analysis' VDS3 for the region check)")
    r.add_argument("--schematic", help="schematic netlist: extracted devices are bound to its devices by nets")
    r.add_argument("--mc-netlist", choices=("fingers", "merged"), default="fingers",
                   help="Monte Carlo on every finger (default) or on the folded netlist, one instance per device "
                        "with m = its fingers (the mismatch sigma scales with 1/sqrt(m W L): the same statistics, "
                        "and the schematic's form); the two-stage's per-finger extraction does not converge in "
                        "its operating point once mismatch is drawn (docs/two-stage-milestone.md)")
    r.add_argument("--workdir")
    r.add_argument("--spiceinit", default=str(ROOT / "build" / "spiceinit"))
    r.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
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
