#!/usr/bin/env python3
"""Cross-check (issue 21): every figure the datasheet reports, measured a second way.

  crosscheck.py run --netlist build/default/nlcm_ota_default.spice --cell nlcm_ota_default \
      --variant variants/default.toml --results build/default/results_short.json \
      --conditions tt_27,ss_m40 | all-pvt | all  [--report build/default/report_short.json] \
      [--class-a-results build/default/class_a/results_short.json] \
      --jobs 2 --out build/default/crosscheck_short.json [--md docs/crosscheck/default.md]
  crosscheck.py judge --crosscheck build/default/crosscheck_short.json [--results R] [--report P] [--out F]
      (judges the stored second runs again against the given results and report, without simulating;
      tests/faults/crosscheck_damage.py uses it on damaged copies)

Method 1 is the figure of the results file (tools/run_benches.py, benches/*.cir). Method 2 is another
deck (benches/xc_*.cir) analysed another way, run here at the same condition; PAIRS below describes each
pair: the figure, the deck, how the second figure is extracted from the deck's run, the tolerance and
why it is that wide. A pair is judged only where the plan (tools/benchplan.py) runs the first figure's
bench; where it does, a missing, failed or non-finite figure on either side is a FAIL.

The worst check: for each limited row of the specification (min/max, at the corners or over the Monte
Carlo sets), the min, typical (tt 27 C) and max over the per-condition figures of the results file, and
the worst margin, recomputed here, must equal what the gate's report (tools/spec_check.py) holds and what
the datasheet's summarise() (tools/datasheet.py) prints from it: a typical value in a worst-case column,
a condition left out or a figure altered between results and report fails.

Every ngspice run goes through run_benches.run_ngspice (count-limited analyses) and its failure
signatures (ngspice_failures) and Kirchhoff check (opcheck_eval) make a run an error, never a figure.
Exit 1 on any FAIL, missing or non-finite value; 2 on unusable arguments.
"""
import argparse
import concurrent.futures as cf
import copy
import dataclasses
import hashlib
import json
import math
import re
import shutil
import sys
import time
from pathlib import Path
from typing import Callable

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import benchplan  # noqa: E402
import run_benches as rb  # noqa: E402  (ngspice plumbing, failure signatures, Kirchhoff, bench settings)
import spec_check  # noqa: E402  (the gate's rows, limits, worse edge, Monte Carlo recomputation)

BENCH_DIR = ROOT / "benches"


def finite(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


# ------------------------------------------------------------------ measurement helpers (pure, unit-tested)
def edge_levels(t, v, te, tend):
    """(t, v as arrays, v0, vf) of an edge at te: v0 = mean of v over the 2 % of the window before te, vf =
    mean over its last 2 % (the window te .. tend)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    span = tend - te
    before = (t < te) & (t >= te - 0.02 * span)
    tail = (t <= tend) & (t >= tend - 0.02 * span)
    if not before.any() or not tail.any():
        raise ValueError("no samples before the edge or at the end of its window")
    return t, v, float(np.mean(v[before])), float(np.mean(v[tail]))


def tau_fit(t, v, te, tend, lo=0.05, hi=0.5):
    """Time constant of a single-pole approach after an edge at te: v0 = mean of v over the 2 % of the
    window before te, vf = mean over its last 2 %, remaining error e = (vf - v) / (vf - v0); tau from a
    least-squares line through ln e where lo < e < hi (past the fast start of the second pole, above the
    integration noise). Returns (tau, r2 of the line, number of points)."""
    t, v, v0, vf = edge_levels(t, v, te, tend)
    win = (t > te) & (t <= tend)
    e = (vf - v[win]) / (vf - v0)
    tw = t[win]
    # the first contiguous stretch of the window with lo < e < hi (a ringing response would re-enter)
    ok = (e > lo) & (e < hi)
    k = np.nonzero(ok)[0]
    if len(k) < 10:
        raise ValueError(f"{len(k)} samples with {lo} < error < {hi}: too few for a fit")
    run = k[: (np.nonzero(np.diff(k) > 1)[0][0] + 1) if np.any(np.diff(k) > 1) else len(k)]
    le = np.log(e[run])
    c = np.polyfit(tw[run], le, 1)
    resid = le - np.polyval(c, tw[run])
    r2 = 1.0 - float(np.sum(resid ** 2) / np.sum((le - le.mean()) ** 2))
    if c[0] >= 0:
        raise ValueError("the error does not decay")
    return float(-1.0 / c[0]), r2, int(len(run))


def sine_amplitude(t, v, f0, nper):
    """Amplitude of the f0 component of a uniformly sampled waveform over its last nper whole periods:
    least squares on sin, cos, a constant and a linear drift (a slow drift must not leak into it)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    t_start = t[-1] - nper / f0
    m = t >= t_start - 1e-12 / f0
    if m.sum() < 20 * nper:
        raise ValueError("too few samples in the analysed periods")
    tt, vv = t[m], v[m]
    w = 2 * math.pi * f0
    a = np.column_stack([np.sin(w * tt), np.cos(w * tt), np.ones_like(tt), tt - tt.mean()])
    c, *_ = np.linalg.lstsq(a, vv, rcond=None)
    return float(math.hypot(c[0], c[1]))


def integral_log_trapezoid(f, psd):
    """Integral of a density S(f) (V^2/Hz) over f as the trapezoid of S(f) f over ln f. This rule is not
    the one of run_benches.noise_metrics (exact power-law segments): the two agree only where the grid has
    converged."""
    f = np.asarray(f, float)
    s = np.asarray(psd, float)
    return float(np.trapezoid(s * f, np.log(f)))


def converged_integral(grids, rel=1e-3):
    """grids: [(points per decade, f, density V/rtHz)] in increasing density. The integral of the density
    squared on each (integral_log_trapezoid), and the converged value: the finest grid's, provided it
    changed by less than rel from the grid before. Returns (value_v_rms, [(ppd, value, change)], ok)."""
    hist, prev = [], None
    for ppd, f, d in grids:
        val = math.sqrt(integral_log_trapezoid(f, np.asarray(d, float) ** 2))
        ch = None if prev is None else abs(val - prev) / prev
        hist.append((ppd, val, ch))
        prev = val
    ok = len(hist) >= 2 and hist[-1][2] is not None and hist[-1][2] < rel
    return hist[-1][1], hist, ok


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(s):
    """A SPICE number with an optional scale suffix ("100k", "1meg", 5e-3)."""
    m = re.fullmatch(r"\s*([-+0-9.eE]+?)(meg|[tgkmunpf])?\s*", str(s).lower())
    if not m:
        raise ValueError(f"not a SPICE number: {s!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


FOURIER_RX = re.compile(r"Fourier analysis for (\S+):\s*\n\s*No\. Harmonics:\s*(\d+),\s*THD:\s*([-+0-9.eE]+)\s*%")


def fourier_thd(log, node="v(out)"):
    """(THD in %, number of harmonics) of ngspice's `fourier` output for node in a log."""
    hits = [(int(m.group(2)), float(m.group(3))) for m in FOURIER_RX.finditer(log) if m.group(1) == node]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} fourier results for {node} in the log (one expected)")
    return hits[0][1], hits[0][0]


# ------------------------------------------------------------------ second decks
# Each deck: its template benches/<name>.cir, its template values (beyond the common ones of
# run_benches._bench_subs) from the mode, bias and condition, and the analysis of one run into raw figures
# (units of spec/spec.toml). The pairs below pick their second figure from these.
def _step_windows(mode, bias):
    """The step bench's own edge times and half period (run_benches.bench_settings): the same definition of
    the edges, of the 2 % windows before an edge and at the end of the half period."""
    s = rb.bench_settings(mode, bias)["step"]
    t0, half = float(s["T0"]), float(s["HALF"])
    return s, t0, half


# The settling's band is held to +-2 % of itself (80 uV of the 4 mV band) on the second waveform: the two
# methods' waveforms differ by at most 7 uV near the settling instant (xc_k3_cl47 at tt 27 C: step.cir's gear
# reltol 1e-6 against trapezoidal reltol 1e-7 over 100000 points; 27-74 uV only on the fast edges, where the
# band is not crossed), so a first figure outside the bracket of the settling at 0.98 and 1.02 times the band
# is not the same waveform's settling.
SETTLE_BAND_TOL = 0.02


def settings_slew(mode, bias, cond):
    s, t0, half = _step_windows(mode, bias)
    tstop = t0 + 2 * half
    # Trapezoidal under a truncation-error control ten times tighter than step.cir's (reltol 1e-7, trtol 1),
    # at most TSTOP / 8000 apart: within 0.05 % (slews) and 0.3 % (settling) of the same integration over
    # 100000 points (xc_k3_cl47 at tt 27 C, the default at tt 27 and ff 85 C; issue 30); 3-5 s a run
    npts = 8000
    g = lambda x: f"{x:.9g}"  # noqa: E731
    band = 0.01 * float(s["STEP"])
    return {"STEP": s["STEP"], "T0": s["T0"], "HALF": s["HALF"], "PERIOD": s["PERIOD"], "TSTOP": s["TSTOP"],
            "TSTEP": g(tstop / npts), "BAND": g(band), "BANDTOL": f"{SETTLE_BAND_TOL * 100:g} %",
            "BAND_LO": g(band * (1 - SETTLE_BAND_TOL)), "BAND_HI": g(band * (1 + SETTLE_BAND_TOL)),
            "R_PRE": g(t0 - 0.02 * half), "R_TAIL": g(t0 + half - 0.02 * half), "R_END": g(t0 + half),
            "F_T0": g(t0 + half), "F_PRE": g(t0 + half - 0.02 * half), "F_TAIL": g(t0 + 2 * half - 0.02 * half),
            "F_END": g(t0 + 2 * half)}


def analyse_slew(wd, res, subs, bias):
    out = {k: res[k][0] for k in ("sr_pos", "sr_neg", "settle_pos", "settle_neg", "overshoot_pos", "overshoot_neg",
                                  "settle_pos_lo", "settle_pos_hi", "settle_neg_lo", "settle_neg_hi")}
    # no excursion beyond the final value is an overshoot of 0 (step_metrics clamps the same way)
    for k in ("overshoot_pos", "overshoot_neg"):
        out[k] = max(0.0, out[k])
    out["excursion_pos_v"] = res["excursion_pos"][0][0] - res["excursion_pos"][0][1]
    out["excursion_neg_v"] = res["excursion_neg"][0][0] - res["excursion_neg"][0][1]
    return out


SMALL_STEP = 2e-3
# the small step's ramps (rise and fall time): each edge is timed from its ramp's midpoint, where a linear
# loop's response to the ramp is its step response delayed by half the ramp (the fall starts TEDGE + HALF
# after T0; timed from T0 + HALF it read 1 ns late, 2.5 % of the 90 % level at 10 pF)
SMALL_EDGE = 1e-9


def settings_step_small(mode, bias, cond):
    # the step bench's half period (3 class-A slew times of 0.4 V + 50 us) is >> 10 tau of the loop
    # (GBW and slew both scale with 2Ib / CL); time points under truncation-error control, at most half / 5000
    s, t0, half = _step_windows(mode, bias)
    return {"SSTEP": f"{SMALL_STEP:g}", "T0": s["T0"], "HALF": s["HALF"], "PERIOD": s["PERIOD"],
            "TSTOP": s["TSTOP"], "TSTEP": f"{half / 5000:.6g}", "TEDGE": f"{SMALL_EDGE:g}"}


# the remaining error's levels at which the small step's times are read (first crossing after the edge)
STEP_LEVELS = (0.9, 0.7, 0.5, 0.3, 0.2, 0.1, 0.05)


def error_crossings(t, v, te, tend, levels=STEP_LEVELS):
    """Times after the edge at te (s) at which the remaining error e = (vf - v) / (vf - v0) first falls
    through each level (linear interpolation): v0 = mean of v over the 2 % of the window before te, vf =
    mean over its last 2 %, as tau_fit."""
    t, v, v0, vf = edge_levels(t, v, te, tend)
    win = (t >= te) & (t <= tend)
    tw, e = t[win], (vf - v[win]) / (vf - v0)
    out = []
    for lv in levels:
        k = np.nonzero(e <= lv)[0]
        if len(k) == 0 or k[0] == 0:
            raise ValueError(f"the remaining error does not fall through {lv} after the edge")
        i = int(k[0])
        out.append(float(tw[i - 1] + (e[i - 1] - lv) * (tw[i] - tw[i - 1]) / (e[i - 1] - e[i]) - te))
    return out


def analyse_step_small(wd, res, subs, bias):
    d = rb.read_wrdata(Path(wd) / "small.dat")
    t0, half = float(subs["T0"]), float(subs["HALF"])
    out = {"levels": list(STEP_LEVELS), "half_us": half * 1e6}
    ac = rb.read_wrdata(Path(wd) / "cl_ac.dat")
    poles, resid, dinf, f3db, err = closed_loop_model(ac[:, 0], ac[:, 1] + 1j * ac[:, 2])
    tp = predicted_crossings(poles, resid, dinf, 2 * math.pi * f3db, half)
    out.update(t_pred_us=[x * 1e6 for x in tp], cl_fit_error=err, cl_f3db_hz=f3db,
               cl_poles=[[p.real, p.imag] for p in poles])
    tr = float(subs["TEDGE"])
    for edge, te in (("pos", t0 + 0.5 * tr), ("neg", t0 + half + 1.5 * tr)):
        out[f"t_{edge}_us"] = [x * 1e6 for x in error_crossings(d[:, 0], d[:, 1], te, te + half - tr)]
        # the single-pole reading of issue 21, kept for the record (it reads GBW (1 + wu/p2) high)
        tau, r2, n = tau_fit(d[:, 0], d[:, 1], te, te + half)
        out[f"gbw_tau_{edge}_khz"] = 1.0 / (2 * math.pi * tau) / 1e3
    return out


# ------------------------------------------------------------------ the closed loop from the measured loop gain
def aaa(z, f, tol=1e-7, mmax=30):
    """AAA rational approximation (Nakatsukasa, Sete, Trefethen 2018) of samples f at points z, in barycentric
    form: returns (support points, their values, weights, max relative error on the samples)."""
    z = np.asarray(z, complex)
    f = np.asarray(f, complex)
    free = np.ones(len(z), bool)
    r = np.full(len(z), np.mean(f))
    zs, fs, w = [], [], None
    scale = float(np.max(np.abs(f)))
    err = math.inf
    for _ in range(mmax):
        j = int(np.argmax(np.where(free, np.abs(f - r), -1.0)))
        zs.append(z[j])
        fs.append(f[j])
        free[j] = False
        za, fa = np.array(zs), np.array(fs)
        c = 1.0 / (z[free, None] - za[None, :])
        _, _, vh = np.linalg.svd((f[free, None] - fa[None, :]) * c, full_matrices=False)
        w = vh[-1].conj()
        r = f.copy()
        r[free] = (c @ (w * fa)) / (c @ w)
        err = float(np.max(np.abs(f - r))) / scale
        if err <= tol:
            break
    return np.array(zs), np.array(fs), w, err


def aaa_poles_residues(zs, fs, w):
    """Poles, residues and value at infinity of the barycentric rational (zs, fs, w): the poles are the
    finite eigenvalues of the pencil (E, B) of the barycentric form, found as 1 / the eigenvalues of E^-1 B."""
    m = len(zs)
    bmat = np.eye(m + 1, dtype=complex)
    bmat[0, 0] = 0
    emat = np.zeros((m + 1, m + 1), complex)
    emat[0, 1:], emat[1:, 0], emat[1:, 1:] = w, 1, np.diag(zs)
    mu = np.linalg.eigvals(np.linalg.solve(emat, bmat))
    poles = np.array([1.0 / x for x in mu if abs(x) > 1e-12 * max(np.max(np.abs(mu)), 1e-300)])
    res = np.array([np.sum(w * fs / (p - zs)) / -np.sum(w / (p - zs) ** 2) for p in poles])
    return poles, res, complex(np.sum(w * fs) / np.sum(w))


def closed_loop_model(f_hz, h, fmax_over_f3db=1000.0):
    """The follower's closed loop H(f) (AC of v(out) for a unit input), as poles and residues: a rational
    fitted by AAA to H at +-j 2 pi f (frequencies normalised to the -3 dB frequency, up to fmax_over_f3db
    times it). Returns (poles, residues, H(inf), f3db_hz, fit error), poles and residues in rad/s."""
    f = np.asarray(f_hz, float)
    h = np.asarray(h, complex)
    mag = np.abs(h) / abs(h[0])
    lvl = 1 / math.sqrt(2)
    k = np.nonzero((mag[:-1] >= lvl) & (mag[1:] < lvl))[0]
    if len(k) == 0:
        raise ValueError("the closed loop does not fall 3 dB in the analysed band")
    i = int(k[0])
    lf = np.log(f)
    f3 = float(np.exp(lf[i] + (mag[i] - lvl) * (lf[i + 1] - lf[i]) / (mag[i] - mag[i + 1])))
    keep = f <= fmax_over_f3db * f3
    wn = 2 * math.pi * f3
    s = 1j * 2 * math.pi * f[keep] / wn
    zs, fs, w, err = aaa(np.concatenate([s, s.conj()]), np.concatenate([h[keep], h[keep].conj()]))
    if err > 1e-4:
        raise ValueError(f"the closed loop is not fitted by a rational of degree {len(zs) - 1} (error {err:.2g})")
    poles, res, dinf = aaa_poles_residues(zs, fs, w)
    return poles * wn, res * wn, dinf, f3, err


def predicted_crossings(poles, res, dinf, wu, half, levels=STEP_LEVELS):
    """First times (s) at which the remaining error of the model's step response falls through each level,
    with the small step's own normalisation: y(t) = H(inf) + sum r / p (exp(p t) - 1) (the step response of
    H(inf) + sum r / (s - p)), its final value the mean of y over the last 2 % of the half period (a doublet
    slower than the window stays in it, as in the transient); read on 50001 points over 50 / wu (wu: the
    loop's unity-gain frequency in rad/s; a loop with a phase margin of 60-95 deg falls through 5 % within
    4 / wu). A right-half-plane pole whose term reaches 1e-4 of the final value within the half period is
    an error (the follower would not be stable, or the fit is not the loop's); smaller ones are the fit's
    numerical doublets near the origin."""
    poles = np.asarray(poles, complex)
    res = np.asarray(res, complex)
    a = res / poles
    tail = np.linspace(0.98 * half, half, 1001)

    def y(t):
        with np.errstate(over="ignore", invalid="ignore"):
            return (dinf + (np.expm1(np.outer(t, poles)) @ a)).real
    yf = float(np.mean(y(tail)))
    if not (math.isfinite(yf) and yf > 0):
        raise ValueError(f"the predicted step's final value is {yf}")
    for p, ak in zip(poles, a):
        if p.real >= 0 and abs(ak * np.expm1(p * half)) > 1e-4 * yf:
            raise ValueError(f"closed-loop pole in the right half plane: {p:.4g} rad/s")
    t = np.linspace(0.0, 50.0 / wu, 50001)
    e = 1.0 - y(t) / yf
    out = []
    for lv in levels:
        k = np.nonzero(e <= lv)[0]
        if len(k) == 0 or k[0] == 0:
            raise ValueError(f"the predicted error does not fall through {lv}")
        i = int(k[0])
        out.append(float(t[i - 1] + (e[i - 1] - lv) * (t[i] - t[i - 1]) / (e[i - 1] - e[i])))
    return out


OL_DC_SPAN = 50e-3
OL_DC_FIT_HALF = 200


def settings_ol_dc(mode, bias, cond):
    # the output forced over Vcm +- 50 mV in 0.1 mV steps (1001 points): the crossing v(out) = v(inn) lies at
    # Vcm + offset (largest corner offset of the designs here ~2 mV); the input then spans +-50 mV / gain
    # (0.1 mV at 53 dB, 9 uV at 75 dB). An offset outside the span is a missing crossing, an error, never a figure
    return {"VLO": f"{cond.vcm - OL_DC_SPAN:.6g}", "VHI": f"{cond.vcm + OL_DC_SPAN:.6g}", "DV": "0.1m"}


def zero_current_input(d1, d2):
    """The open loop's input at zero output current, for each forced output: the two servo sweeps' inputs
    (x1, x2) and load currents (i1, i2) at the same forced v(out), extrapolated linearly to i = 0:
    x0 = (i2 x1 - i1 x2) / (i2 - i1). wrdata columns: sweep, v(out), sweep, v(inn), sweep, i(Vam)."""
    d1, d2 = np.asarray(d1, float), np.asarray(d2, float)
    if d1.shape != d2.shape or np.max(np.abs(d1[:, 1] - d2[:, 1])) > 1e-9:
        raise ValueError("the two servo sweeps do not force the same outputs")
    x1, x2, i1, i2 = d1[:, 3], d2[:, 3], d1[:, 5], d2[:, 5]
    if np.max(np.abs(np.concatenate([x1, x2]) - np.median(x1))) > 0.05:
        raise ValueError("the servo left the linear part of its range (inn more than 50 mV from its median)")
    di = i2 - i1
    if np.any(np.abs(di) < 1e-3 * np.maximum(np.abs(i1), 1e-18)):
        raise ValueError("the two servo gains left the same load current: no extrapolation")
    return (i2 * x1 - i1 * x2) / di, d1[:, 1]


def forced_crossing(y, x, x_ref, half_window):
    """Offset and DC gain from the open loop's transfer solved from the output: y the forced outputs (exact),
    x the zero-current inputs (solved to the solver's resolution, nanovolts). A quadratic x = P(y) fitted to
    the 2 half_window + 1 points around the crossing y = x (found first on a cubic over the whole sweep)
    gives the crossing y* (P(y*) = y*) and the gain -dy/dx = -1 / P'(y*); a fit, not the raw samples,
    because a 75 dB OTA's input moves 18 nV per 0.1 mV of output, about its resolution. Returns
    (offset_v = y* - x_ref, gain)."""
    y = np.asarray(y, float)
    x = np.asarray(x, float)
    yc = float(np.mean(y))

    def cross(c, lo, hi):
        """the one real root of P(u) = u in [lo, hi]"""
        roots = [r.real for r in np.roots(np.polysub(c, [1.0, 0.0])) if abs(r.imag) < 1e-12 and lo <= r.real <= hi]
        if len(roots) != 1:
            raise ValueError(f"the open loop's transfer meets v(out) = v(inn) {len(roots)} times in the sweep "
                             "(one expected)")
        return roots[0]
    # in units of the sweep's centre: u = y - yc
    u = y - yc
    c3 = np.polyfit(u, x - yc, 3)
    u0 = cross(c3, u[0], u[-1])
    k = int(np.argmin(np.abs(u - u0)))
    lo, hi = k - half_window, k + half_window + 1
    if lo < 0 or hi > len(u):
        raise ValueError("the crossing lies too near the end of the sweep for its fit window")
    c2 = np.polyfit(u[lo:hi] - u0, x[lo:hi] - yc, 2)
    # refine: P(u0 + d) = yc + u0 + d (a quadratic in d)
    roots = [r.real for r in np.roots([c2[0], c2[1] - 1.0, c2[2] - u0]) if abs(r.imag) < 1e-15]
    d = min(roots, key=abs) if roots else None
    if d is None or abs(d) > (u[1] - u[0]) * half_window:
        raise ValueError("the quadratic fit does not meet v(out) = v(inn) inside its window")
    slope = 2 * c2[0] * d + c2[1]  # dx/dy at the crossing
    if not slope < 0:
        raise ValueError(f"open-loop slope dv(inn)/dv(out) = {slope:.4g}: not an inverting input")
    return float(yc + u0 + d - x_ref), float(-1.0 / slope)


def analyse_ol_dc(wd, res, subs, bias):
    x, y = zero_current_input(rb.read_wrdata(Path(wd) / "ol_dc1.dat"), rb.read_wrdata(Path(wd) / "ol_dc2.dat"))
    # the slope from a quadratic over +-20 mV of output (401 points): over +-0.4 mV (9 points) the inputs of a
    # 75 dB two-stage span 70 nV, where the solver's own resolution read the gain 1.1 dB high; over +-10 / 20 /
    # 40 mV the two-stage's gain is 75.35 / 75.34 / 75.34 dB and k4_cl160's 53.020 / 53.019 / 53.015 dB
    off, gain = forced_crossing(y, x, float(subs["VCM"]), OL_DC_FIT_HALF)
    return {"offset_mv": off * 1e3, "dc_gain_db": 20 * math.log10(gain)}


def settings_iq(mode, bias, cond):
    return {"VLO": f"{cond.vdd - 1e-3:.6g}", "VHI": f"{cond.vdd + 1e-3:.6g}"}


def analyse_iq(wd, res, subs, bias, opcheck=None):
    vdd = res["vdd_dc_v"][0]
    if abs(vdd - float(subs["VDD"])) > 1e-9:
        raise ValueError(f"the sweep's middle point is VDD = {vdd!r}, not {subs['VDD']}")
    out = {"iq_dc": res["iq_dc_a"][0] * 1e6, "iq_branches": opcheck[0]["i_branches_ua"]}
    if res.get("iq_out_stage_a"):
        out["iq_out_stage_ua"] = sum(res["iq_out_stage_a"]) * 1e6
    return out


def settings_ol_ac(mode, bias, cond):
    return {"PPD": 50}  # ac_loop.cir: 20 (short) / 40 (full)


def analyse_ol_ac(wd, res, subs, bias):
    return {"gbw_khz": res["ugf_hz"][0] / 1e3, "pm_deg": res["pm_deg"][0], "t_dc_db": res["t_dc_db"][0]}


def settings_iout_ramp(mode, bias, cond):
    vidmax = 2 * min(cond.vcm, cond.vdd - cond.vcm)  # as iout.cir (run_benches._bench_subs): inputs inside the rails
    # 12 ms for 1.2 V: 0.1 V/ms; 2400 / 6000 accepted points at most (short / full)
    tramp = 12e-3
    return {"VIDMAX": vidmax, "TRAMP": f"{tramp:g}", "TSTEP": f"{tramp / (2400 if mode == 'short' else 6000):.6g}"}


def analyse_iout_ramp(wd, res, subs, bias):
    src, snk = res["isrc_a"][0], -res["isnk_a"][0]
    return {"boost_src": src / bias["itail"], "boost_snk": snk / bias["itail"], "src_ua": src * 1e6, "snk_ua": snk * 1e6,
            "ce_src": src / abs(res["ivdd_src_a"][0]), "ce_snk": snk / abs(res["ivss_snk_a"][0]),
            "vid_src_v": res["vid_src_v"][0], "vid_snk_v": res["vid_snk_v"][0]}


PSRR_DELTA = 30e-3


def settings_psrr_dc(mode, bias, cond):
    d = PSRR_DELTA
    g = lambda x: f"{x:.9g}"  # noqa: E731
    return {"DELTA": g(d), "VDD_LO": g(cond.vdd - d), "VDD_HI": g(cond.vdd + d), "VSS_LO": g(-d),
            "CM_LO": g(cond.vcm - d), "CM_HI": g(cond.vcm + d)}


def _servo_input(wd, name):
    """The input at zero load current at each point of one disturbance sweep (two servo gains,
    extrapolated as zero_current_input; wrdata columns: sweep, v(inn), sweep, i(Vam))."""
    a, b = rb.read_wrdata(Path(wd) / f"{name}1.dat"), rb.read_wrdata(Path(wd) / f"{name}2.dat")
    if a.shape != (3, 4) or b.shape != (3, 4) or np.max(np.abs(a[:, 0] - b[:, 0])) > 1e-12:
        raise ValueError(f"{name}: the two servo sweeps are not the same three points")
    x1, x2, i1, i2 = a[:, 1], b[:, 1], a[:, 3], b[:, 3]
    if np.any(np.abs(i2 - i1) < 1e-3 * np.maximum(np.abs(i1), 1e-18)):
        raise ValueError(f"{name}: the two servo gains left the same load current: no extrapolation")
    return a[:, 0], (i2 * x1 - i1 * x2) / (i2 - i1)


def analyse_psrr_dc(wd, res, subs, bias):
    out = {}
    for name, key in (("vdd", "psrr_p"), ("vss", "psrr_n"), ("cm", "cmrr")):
        s, x0 = _servo_input(wd, name)
        slope = (x0[2] - x0[0]) / (s[2] - s[0])
        if key == "cmrr":
            slope -= 1.0  # the input follows the common mode; what it moves beyond it is A_cm / A
        if slope == 0:
            raise ValueError(f"{key}: no measurable change of the input")
        out[key] = -20 * math.log10(abs(slope))
        out[f"{key}_slope"] = slope
    return out


NOISE_PPDS = (10, 20, 40, 80, 160)


def settings_noise(mode, bias, cond):
    s = rb.bench_settings(mode, bias)["noise"]
    return {"FLO": s["FLO"], "FHI": s["FHI"]}


def analyse_noise(wd, res, subs, bias):
    grids = []
    for ppd in NOISE_PPDS:
        d = rb.read_wrdata(Path(wd) / f"noise_ppd{ppd}.dat")
        decades = math.log10(spice_number(subs["FHI"]) / spice_number(subs["FLO"]))
        if len(d) != round(decades * ppd) + 1:
            raise ValueError(f"noise_ppd{ppd}.dat has {len(d)} points, {round(decades * ppd) + 1} expected")
        grids.append((ppd, d[:, 0], d[:, 1]))
    val, hist, ok = converged_integral(grids)
    if not ok:
        raise ValueError("integrated noise not converged to 0.1 %: " + ", ".join(
            f"{p}/dec {v * 1e6:.5g} uV" for p, v, _ in hist))
    if abs(res["onoise_1k_f"][0] - 1e3) > 1e-6:
        raise ValueError(f"the one-point noise run is at {res['onoise_1k_f'][0]} Hz")
    out = {"noise_1k": res["onoise_1k"][0] / res["h_1k"][0] * 1e9, "h_1k": res["h_1k"][0],
           "noise_int": val * 1e6,
           "noise_int_grids": [{"ppd": p, "uv": v * 1e6, "change": c} for p, v, c in hist],
           "ngspice_total_uv": {str(p): res[f"total_ppd{p}"][0] * 1e6 for p in NOISE_PPDS}}
    return out


def settings_thd(mode, bias, cond):
    s = rb.bench_settings(mode, bias)["thd"]
    fsig = float(s["FSIG"])
    # thd.cir: T/1000 (short), T/2000 (full); here T/1500 and T/3000
    return {"AMP": s["AMP"], "FSIG": s["FSIG"], "TSTOP": s["TSTOP"],
            "TSTEP": f"{1 / fsig / (1500 if mode == 'short' else 3000):.6g}"}


def analyse_thd(wd, res, subs, bias, log=None):
    pct, nh = fourier_thd(log)
    if nh != 11:
        raise ValueError(f"fourier used {nh} harmonics, 11 set (DC, fundamental, 2-10)")
    if not pct > 0:
        raise ValueError(f"fourier THD {pct} %")
    return {"thd": 20 * math.log10(pct / 100.0), "thd_pct": pct}


@dataclasses.dataclass(frozen=True)
class Deck:
    name: str                 # benches/<name>.cir
    settings: Callable        # (mode, bias, cond) -> template values
    analyse: Callable         # (workdir, RESULT values, template values, bias[, opcheck=, log=]) -> figures
    wants: tuple = ()         # extra inputs of analyse: "opcheck" (Kirchhoff records), "log" (ngspice log)


DECKS = {d.name: d for d in (
    Deck("xc_iq", settings_iq, analyse_iq, ("opcheck",)),
    Deck("xc_ol_dc", settings_ol_dc, analyse_ol_dc),
    Deck("xc_ol_ac", settings_ol_ac, analyse_ol_ac),
    Deck("xc_step_small", settings_step_small, analyse_step_small),
    Deck("xc_slew", settings_slew, analyse_slew),
    Deck("xc_iout_ramp", settings_iout_ramp, analyse_iout_ramp),
    Deck("xc_psrr_dc", settings_psrr_dc, analyse_psrr_dc),
    Deck("xc_noise", settings_noise, analyse_noise),
    Deck("xc_thd", settings_thd, analyse_thd, ("log",)),
)}


# ------------------------------------------------------------------ the pairs
def _fig(name, role="ota"):
    """Second figure `name` of the pair's deck run (role: the OTA, or its class-A reference)."""
    return lambda figs, deck: figs[(deck, role)][name]


def _sr_mixed_second(figs, deck):
    ab, a = figs[(deck, "ota")], figs[(deck, "class_a")]
    return min(ab["sr_pos"], ab["sr_neg"]) / min(a["sr_pos"], a["sr_neg"])


def _sr_ratio_second(figs, deck):
    """Edge by edge (issue 22): rising over rising, falling over falling, the smaller."""
    ab, a = figs[(deck, "ota")], figs[(deck, "class_a")]
    return min(ab["sr_pos"] / a["sr_pos"], ab["sr_neg"] / a["sr_neg"])


def _m1_gate(row):
    """Method 1 of a row the gate derives (the slew ratios): spec_check's own measurement of it."""
    def m1(results, class_a, cond):
        conds = (results.get("conditions") or {})
        ca_conds = ((class_a or {}).get("conditions") or {})
        if not isinstance(conds.get(cond), dict) or not isinstance(ca_conds.get(cond), dict):
            return None
        v, _ = spec_check.Gate._measure_raw(row, cond, "step", conds, results.get("errors") or {}, ca_conds,
                                           (class_a or {}).get("errors") or {})
        return v if finite(v) else None
    return m1


# the small step's times against the closed loop's prediction: the ratios of the seven levels (each the mean of
# both edges) may spread by this much before the step is called another response than the loop's (the pair
# then fails, named); measured 0.3-0.9 % on the five corner designs of the space
STEP_SHAPE_SPREAD = 0.03


def _gbw_step_second(figs, deck):
    """GBW from the small step: the unity-gain frequency of xc_ol_ac's loop gain scaled by how much faster
    (or slower) the transient's remaining error falls through its levels than the follower's closed loop
    (AC, its poles and residues) predicts (geometric mean of the 14 time ratios; a loop twice as fast halves
    every time)."""
    st, ac = figs[(deck, "ota")], figs[("xc_ol_ac", "ota")]
    tp = st["t_pred_us"]
    both = [(a / b, a / c) for a, b, c in zip(tp, st["t_pos_us"], st["t_neg_us"], strict=True)]
    if min(min(x) for x in both) <= 0:
        raise ValueError(f"non-positive time ratio in {both}")
    # per level, the geometric mean of the two edges: a 2 mV step is not quite linear, and its even-order
    # part (the rising edge's first 10 % up to 1.6 % early, the falling edge's as late, at 10 pF) cancels
    ratios = [math.sqrt(a * b) for a, b in both]
    spread = max(ratios) / min(ratios) - 1
    if spread > STEP_SHAPE_SPREAD:
        raise ValueError(f"the small step's shape is not the loop's: time ratios {min(ratios):.4f}..{max(ratios):.4f} "
                         f"over the levels (spread {spread * 100:.1f} % > {STEP_SHAPE_SPREAD * 100:g} %)")
    lam = math.exp(sum(math.log(r) for r in ratios) / len(ratios))
    return ac["gbw_khz"] * lam


def _settle_bracket(edge):
    """(earliest, latest) settling of the second waveform with its band widened and narrowed by
    SETTLE_BAND_TOL (xc_slew.cir)."""
    def rng(figs, deck):
        f = figs[(deck, "ota")]
        return f[f"settle_{edge}_lo"], f[f"settle_{edge}_hi"]
    return rng


def _boost_q_second(side):
    def second(figs, deck):
        return figs[(deck, "ota")][f"{side}_ua"] / figs[("xc_iq", "ota")]["iq_out_stage_ua"]
    return second


@dataclasses.dataclass(frozen=True)
class Pair:
    """One figure measured a second way. compare "ratio": |m2 / m1 - 1| <= tol (same sign required);
    "diff": |m2 - m1| <= tol in the figure's unit (dB, deg, mV, us, % points)."""
    id: str                   # unique name of the pair
    key: str                  # figure key of results["conditions"][cond] (method 1)
    deck: str                 # the second deck (DECKS)
    extract: Callable         # (figures by (deck, role), deck) -> method-2 value
    compare: str              # "ratio" | "diff"
    tol: float
    unit: str
    method1: str
    method2: str
    reason: str               # why the tolerance is this wide (and tight enough)
    roles: tuple = ("ota",)   # netlists the deck runs on
    m1: Callable = None       # (results, class_a, cond) -> method-1 value, for a derived figure
    bench: str = None         # the first figure's bench (default run_benches.FIGURES[key])
    also: tuple = ()          # further second decks the extraction reads (run on the OTA)
    bracket: Callable = None  # (figures, deck) -> (lo, hi): the second method's own spread; the first figure
                              # passes inside [lo (1 - tol), hi (1 + tol)] (ratio pairs only)

    @property
    def first_bench(self):
        return self.bench or rb.FIGURES[self.key]


PAIRS = [
    Pair("iq_dc", "iq", "xc_iq", _fig("iq_dc"), "ratio", 1e-4, "uA",
         "op.cir: -I(Vdd) at the follower's operating point",
         "xc_iq.cir: -I(Vdd) of a DC sweep of the supply, at its point at the nominal value",
         "the same equations solved by another analysis: they agree to the 6 digits ngspice prints "
         "(measured); 1e-4 names any change of circuit or bias (a device's current is ~1e-2 of Iq)"),
    Pair("iq_branches", "iq", "xc_iq", _fig("iq_branches"), "ratio", 5e-3, "uA",
         "op.cir: -I(Vdd) at the follower's operating point",
         "xc_iq.cir: the bias source plus the drain currents of every device with drain or source on vdd",
         "the drain currents leave out the devices' junction and gate leakage into vdd: 1.7e-4 of Iq at "
         "tt 27 C, 9.4e-4 at ff 85 C, 1.3e-3 at ff 85 C 1.32 V (measured); 0.5 %, half the benches' "
         "Kirchhoff limit and far below one missing branch (the smallest on vdd is ~8 % of Iq)"),
    Pair("offset", "offset_mv", "xc_ol_dc", _fig("offset_mv"), "diff", 0.01, "mV",
         "op.cir: v(out) - v(inp) of the follower",
         "xc_ol_dc.cir: the open loop's DC transfer solved from the output (out forced over Vcm +- 50 mV in "
         "0.1 mV steps, inn set by a servo at two gains and extrapolated to zero load current), v(inn) - Vcm "
         "where v(out) = v(inn)",
         "the crossing is the follower's own operating point, located by linear interpolation between "
         "points 0.1 mV of output apart (1-5 nV measured against op.cir on k4_cl160, ts_cl160); 10 uV is far "
         "below every offset measured here (0.5-2 mV), so a flipped sign (a difference of twice the offset) "
         "fails"),
    Pair("dc_gain", "dc_gain", "xc_ol_dc", _fig("dc_gain_db"), "diff", 0.1, "dB",
         "ac_loop.cir: Tian loop gain at 0.01 Hz",
         "xc_ol_dc.cir: -dv(out)/dv(inn) of the open loop's DC transfer (solved from the output) where "
         "v(out) = v(inn)",
         "0.01 Hz is 2.5 decades or more below the dominant pole (~3 Hz for the 75 dB two-stage, ~90 Hz for "
         "the default), and the slope is taken at the follower's operating point (quadratic over +-20 mV of "
         "output; 0.01 dB between +-10 and +-40 mV); 0.1 dB (1.2 %) against 6 dB for a factor 2"),
    Pair("gbw_step", "gbw", "xc_step_small", _gbw_step_second, "ratio", 0.02, "kHz",
         "ac_loop.cir: unity-gain frequency of the Tian loop gain",
         "xc_step_small.cir: the follower's 2 mV step, the times its remaining error falls through 90 ... 5 % on "
         "both edges, against the times that the same follower's AC closed loop predicts (its poles and "
         "residues, a rational fitted to v(out)/v(inp)); GBW = xc_ol_ac's unity-gain frequency x the geometric "
         "mean of the time ratios",
         "the prediction carries the loop's own poles and zeros, so no single- or two-pole assumption enters "
         "(the single-pole time constant of issue 21 read GBW (1 + wu/p2) high: 7-15 % at the 84-87 deg margins "
         "of 47 pF variants); left are the fit (relative error < 1e-4 on the samples), the 2 mV step's "
         "nonlinearity (its even part cancelled by the mean of both edges) and both integrations: 0.02-0.23 % "
         "measured on the six designs of the CI form (docs/crosscheck/methods.md); 2 % holds that and catches "
         "a factor of 2; a spread of the levels' ratios over 3 % is another response than the loop's and fails",
         also=("xc_ol_ac",)),
    Pair("gbw_ac", "gbw", "xc_ol_ac", _fig("gbw_khz"), "ratio", 0.01, "kHz",
         "ac_loop.cir: unity-gain frequency of the Tian loop gain (Python, log interpolation)",
         "xc_ol_ac.cir: loop broken at inn (L/C), inn's closed-loop load on out replicated by a second copy "
         "of the OTA in the follower's state, ngspice .meas of |T| = 1 on a 50/decade grid",
         "the same loop gain: with the replica the break loads nothing (without it GBW read C_in / CL high, "
         "0.8 % at 10 pF, and more for a longer input pair); measured within 0.02 % on k1_cl10; linear "
         "interpolation of dB over a 20/decade grid errs < 0.1 %; 1 %"),
    Pair("pm", "pm", "xc_ol_ac", _fig("pm_deg"), "diff", 0.5, "deg",
         "ac_loop.cir: Tian loop phase at the unity crossing, unwrapped in Python",
         "xc_ol_ac.cir: 180 + ngspice cph(T) at the .meas unity crossing, loop broken at inn",
         "the same loop gain; the phase at the crossing moves < 0.1 deg with the grid; 0.5 deg"),
    Pair("sr_pos", "sr_pos", "xc_slew", _fig("sr_pos"), "ratio", 0.01, "V/us",
         "step.cir: 10-90 % of the rising edge in Python, on gear's error-controlled time points (reltol 1e-6, "
         "trtol 1)",
         "xc_slew.cir: ngspice .meas trig/targ rise=1 at the same 10/90 % levels (trapezoidal, reltol 1e-7, "
         "trtol 1)",
         "both integrations converged: within 0.05 % of a 100000-point run, and within 0.07 % of each other on "
         "the six designs of the CI form (issue 30; the fixed grids of issue 21 read the slews 1.0-1.3 % low "
         "and needed 3 %); 1 % is below the rising/falling difference of every design measured (4.8 % on "
         "ts_cl160, 10-50 % on the NL-CM designs at tt 27 C), so swapped edges fail"),
    Pair("sr_neg", "sr_neg", "xc_slew", _fig("sr_neg"), "ratio", 0.01, "V/us",
         "step.cir: 10-90 % of the falling edge in Python, on gear's error-controlled time points",
         "xc_slew.cir: ngspice .meas trig/targ fall=1 at the same 10/90 % levels (trapezoidal, reltol 1e-7)",
         "as sr_pos"),
    Pair("settle_pos", "settle_pos", "xc_slew", _fig("settle_pos"), "ratio", 0.02, "us",
         "step.cir: the last crossing of the +-1 % band (1 % of the 0.4 V input step around the final value, "
         "the mean of the last 2 % of the half period), interpolated on gear's error-controlled time points "
         "(reltol 1e-6, trtol 1)",
         "xc_slew.cir: ngspice .meas when |v(out) - vf| = 4 mV cross=last (interpolated) on trapezoidal "
         "time points under a ten times tighter control (reltol 1e-7); also at 0.98 and 1.02 times the band",
         "one definition on two converged integrations: within 0.5 % of a 100000-point run (issue 30's "
         "measurements on xc_k3_cl47 and the default); the two waveforms agree to 7 uV near the settling, so "
         "the first figure is held to the second's settling with the band 2 % (80 uV) narrower and wider, "
         "then 2 %: a ringing peak that grazes the band moves the last crossing by half a period in either "
         "method (xc_k3_cl47 at tt -40 C, issue 30: 0.875 against 0.571 us), and that is one waveform's "
         "settling, not a disagreement; a factor of 2 outside the bracket fails", bracket=_settle_bracket("pos")),
    Pair("settle_neg", "settle_neg", "xc_slew", _fig("settle_neg"), "ratio", 0.02, "us",
         "step.cir: as settle_pos, falling edge", "xc_slew.cir: as settle_pos, falling edge", "as settle_pos",
         bracket=_settle_bracket("neg")),
    Pair("overshoot_pos", "overshoot_pos", "xc_slew", _fig("overshoot_pos"), "diff", 0.5, "%",
         "step.cir: largest excursion beyond the final value, % of the output step (Python)",
         "xc_slew.cir: ngspice .meas max v(out) over the half period",
         "both integrations converged (0.03 % points apart on the six designs of the CI form; the fixed grid "
         "of issue 21 clipped the undershoot peak by 0.7 % points); 0.5 % point of the 0.4 V step is 2 mV"),
    Pair("overshoot_neg", "overshoot_neg", "xc_slew", _fig("overshoot_neg"), "diff", 0.5, "%",
         "step.cir: largest excursion below the final value, % of the output step (Python)",
         "xc_slew.cir: ngspice .meas min v(out) over the half period", "as overshoot_pos"),
    Pair("sr_ratio", "sr_ratio", "xc_slew", _sr_ratio_second, "ratio", 0.01, "x",
         "spec_check: edge by edge, step.cir's rising / the class-A reference's rising, falling / falling, the smaller",
         "the same ratio from xc_slew.cir run on the OTA and on its class-A reference",
         "a ratio of two edges each within 1 % (0.07 % measured); 1 %", roles=("ota", "class_a"),
         m1=_m1_gate("sr_ratio"), bench="step"),
    Pair("sr_ratio_mixed", "sr_ratio_mixed", "xc_slew", _sr_mixed_second, "ratio", 0.01, "x",
         "spec_check: worse edge of step.cir (AB) / worse edge of step.cir (class-A reference), reported",
         "the same ratio from xc_slew.cir on both netlists", "as sr_ratio", roles=("ota", "class_a"),
         m1=_m1_gate("sr_ratio_mixed"), bench="step"),
    Pair("boost_src", "boost_src", "xc_iout_ramp", _fig("boost_src"), "ratio", 0.01, "x",
         "iout.cir: max Iout of a DC sweep of Vid (+-0.6 V), over 2Ib",
         "xc_iout_ramp.cir: ngspice .meas max i(Vout) of a quasi-static transient ramp of Vid",
         "the same peak at two samplings (5 mV DC steps, 0.5 mV ramp steps) near the end of the range, "
         "where Iout flattens; 1 % is far tighter than sourcing against sinking (~12 %)"),
    Pair("boost_snk", "boost_snk", "xc_iout_ramp", _fig("boost_snk"), "ratio", 0.01, "x",
         "iout.cir: -min Iout of the DC sweep, over 2Ib",
         "xc_iout_ramp.cir: ngspice .meas min i(Vout) of the ramp", "as boost_src"),
    Pair("boost_src_q", "boost_src_q", "xc_iout_ramp", _boost_q_second("src"), "ratio", 0.01, "x",
         "iout.cir's peak over op.cir's output PMOS current (run_benches: the two benches of the condition)",
         "xc_iout_ramp.cir's peak over the output PMOS current of xc_iq.cir's own operating point",
         "two peaks within 1 % (boost_src) over the same device's current in two decks (identical to 1e-6); "
         "a swapped base (2Ib, about 1.4x the output stage's current at the default) or edge fails"),
    Pair("boost_snk_q", "boost_snk_q", "xc_iout_ramp", _boost_q_second("snk"), "ratio", 0.01, "x",
         "iout.cir's sinking peak over op.cir's output PMOS current",
         "xc_iout_ramp.cir's sinking peak over xc_iq.cir's output PMOS current", "as boost_src_q"),
    Pair("ce_src", "ce_src", "xc_iout_ramp", _fig("ce_src"), "ratio", 0.01, "",
         "iout.cir: sourcing peak over I(Vdd) at that sweep point",
         "xc_iout_ramp.cir: .meas max i(Vout) over I(Vdd) found at the .meas max_at instant",
         "as boost_src (the efficiency is flat around the peak)"),
    Pair("ce_snk", "ce_snk", "xc_iout_ramp", _fig("ce_snk"), "ratio", 0.01, "",
         "iout.cir: sinking peak over I(Vss) at that sweep point",
         "xc_iout_ramp.cir: .meas min i(Vout) over I(Vss) at the .meas min_at instant", "as ce_src"),
    Pair("psrr_p", "psrr_p", "xc_psrr_dc", _fig("psrr_p"), "diff", 0.2, "dB",
         "psrr.cir: AC at 0.01 Hz, 20 log |A_diff / A_vdd|",
         "xc_psrr_dc.cir: DC, the output held at Vcm by a forcing source and a servo on inn; 1 / |d v(inn) / "
         "d vdd| over vdd +- 30 mV",
         "at a fixed output the input moves by A_vdd / A_diff per volt of supply, the same ratio at DC that "
         "the AC reads at 0.01 Hz (2.5 decades or more below every design's dominant pole); the input "
         "moves by 3 uV at 80 dB, solved to tens of nV, and the central difference cancels the square law "
         "(0.003-0.05 dB measured on k4_cl160 and ts_cl160); 0.2 dB (2.3 %) "
         "against 6 dB for a factor of 2 (the 10 Hz transient of issue 21 read the 75 dB two-stage's PSRR+ "
         "0.8 dB low: its dominant pole at 2 Hz)"),
    Pair("psrr_n", "psrr_n", "xc_psrr_dc", _fig("psrr_n"), "diff", 0.2, "dB",
         "psrr.cir: AC at 0.01 Hz, 20 log |A_diff / A_vss|",
         "xc_psrr_dc.cir: 1 / |d v(inn) / d vss| over vss +- 30 mV", "as psrr_p"),
    Pair("cmrr", "cmrr", "xc_psrr_dc", _fig("cmrr"), "diff", 0.2, "dB",
         "psrr.cir: AC at 0.01 Hz, 20 log |A_diff / A_cm|",
         "xc_psrr_dc.cir: 1 / |d v(inn) / d v(inp) - 1| over inp +- 30 mV (the input follows the common "
         "mode by (A + A_cm / 2) / (A - A_cm / 2))", "as psrr_p"),
    Pair("noise_1k", "noise_1k", "xc_noise", _fig("noise_1k"), "ratio", 0.01, "nV/rtHz",
         "noise.cir: open-loop input-referred .noise density at 1 kHz",
         "xc_noise.cir: closed-loop follower's output noise at 1 kHz / its AC gain there",
         "input-referred noise is the same open or closed (noise over the gain from the input); 1 kHz is "
         "a grid point of the open-loop sweep; 1 %"),
    Pair("noise_int", "noise_int", "xc_noise", _fig("noise_int"), "ratio", 0.01, "uVrms",
         "noise.cir: input-referred density integrated 1 Hz-100 kHz (run_benches.noise_metrics)",
         "xc_noise.cir: follower's input-referred density on 10..160 points/decade, log-trapezoid "
         "integral converged to < 0.1 % between the last two grids",
         "the converged integral is exact to 0.1 %; the first figure integrates 10 (short) or 20 (full) "
         "points per decade with exact power-law segments (< 0.1 % off, measured); 1 %"),
    Pair("thd", "thd", "xc_thd", _fig("thd"), "diff", 0.5, "dB",
         "thd.cir: Python FFT of the last 2 (short) / 6 (full) periods, harmonics 2-10 (trapezoidal)",
         "xc_thd.cir: ngspice fourier of the last period, harmonics 2-10 (gear, other step)",
         "measured within 0.01 dB at tt 27, ss -40 and ff 85 C; the harmonics are ~10 uV of a 100 mV "
         "output, and 0.5 dB (6 %) leaves room for another grid's integration error while a factor of 2 "
         "in the harmonics is 6 dB"),
]


# ------------------------------------------------------------------ identity and conditions
def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def identity_causes(results, netlist, variant_file, cell, label="results"):
    """The results must have been measured on this netlist, variant file and cell, else the comparison
    is of two circuits."""
    meta = results.get("meta") if isinstance(results.get("meta"), dict) else {}
    out = []
    for k, want in (("netlist_sha256", sha256(netlist)), ("variant_sha256", sha256(variant_file)), ("cell", cell)):
        if meta.get(k) != want:
            out.append(f"{label}: meta {k} = {meta.get(k)!r}, but {want!r} from the given files")
    return out


def select_conditions(spec, plan):
    names = [c.name for c in plan.conditions]
    if spec == "all":
        return list(plan.conditions)
    if spec == "all-pvt":
        return [c for c in plan.conditions if c.kind == "pvt"]
    want = [s.strip() for s in spec.split(",") if s.strip()]
    bad = [w for w in want if w not in names]
    if bad:
        raise ValueError(f"conditions {bad} are not in the {plan.mode} plan ({', '.join(names)})")
    return [plan.cond(w) for w in want]


def planned(pair, cond, plan_a):
    """The plan runs the first figure's bench at this condition (and, for the slew ratio, the class-A
    reference's step there)."""
    if pair.first_bench not in cond.benches:
        return False
    if "class_a" in pair.roles:
        return any(c.name == cond.name and pair.first_bench in c.benches for c in plan_a.conditions)
    return True


# ------------------------------------------------------------------ judging (no simulation)
def method1(pair, results, class_a, cname):
    """(value, note) of the first measurement; value None when missing, failed or not a number."""
    conds = results.get("conditions") if isinstance(results.get("conditions"), dict) else {}
    errors = results.get("errors") if isinstance(results.get("errors"), dict) else {}
    if cname not in conds:
        return None, "condition missing from the results"
    err = errors.get(f"{pair.first_bench}_{cname}")
    if err:
        return None, f"first bench failed: {err}"[:200]
    if pair.m1 is not None:
        ca_err = ((class_a or {}).get("errors") or {}).get(f"{pair.first_bench}_{cname}")
        if ca_err:
            return None, f"class-A bench failed: {ca_err}"[:200]
        v = pair.m1(results, class_a, cname)
    else:
        v = conds[cname].get(pair.key) if isinstance(conds[cname], dict) else None
    if not finite(v):
        return None, f"first figure {pair.key} = {v!r} is not a finite number"
    return float(v), ""


def judge_pair(pair, m1, m2, rng=None):
    """(value, verdict): value = m2 / m1 ("ratio") or m2 - m1 ("diff"); FAIL on a missing or non-finite
    side, and for a ratio on a zero or sign-changed first figure. rng: the second method's bracket (lo, hi)
    of a pair that has one: the first figure passes inside [lo (1 - tol), hi (1 + tol)]."""
    if not (finite(m1) and finite(m2)):
        return None, "FAIL"
    if pair.compare == "ratio":
        if m1 == 0 or (m2 / m1) <= 0:
            return (m2 / m1 if m1 else None), "FAIL"
        r = m2 / m1
        if rng is not None:
            lo, hi = rng
            if not (finite(lo) and finite(hi) and 0 < lo <= m2 <= hi and m1 > 0):
                return r, "FAIL"
            return r, ("PASS" if lo * (1 - pair.tol) <= m1 <= hi * (1 + pair.tol) else "FAIL")
        return r, ("PASS" if abs(r - 1.0) <= pair.tol else "FAIL")
    if pair.compare == "diff":
        d = m2 - m1
        return d, ("PASS" if abs(d) <= pair.tol else "FAIL")
    raise ValueError(f"pair {pair.id}: unknown compare {pair.compare!r}")


def figs_of(second, cname):
    """{(deck, role): figures} of one condition from the stored second runs (errors left out)."""
    out = {}
    for k, r in second.items():
        if r.get("condition") == cname and "figures" in r:
            out[(r["deck"], r["role"])] = r["figures"]
    return out


def run_key(deck, role, cname):
    return f"{deck}{'' if role == 'ota' else '@' + role}_{cname}"


def judge_all(pairs, cond_names, plan, plan_a, results, class_a, second):
    """Entries of every pair at every selected condition (the plan decides which are judged)."""
    entries, skipped = [], []
    for cname in cond_names:
        cond = plan.cond(cname)
        figs = figs_of(second, cname)
        for p in pairs:
            if not planned(p, cond, plan_a):
                skipped.append({"pair": p.id, "condition": cname,
                                "why": f"the plan runs no {p.first_bench} bench at {cname}"})
                continue
            m1, note1 = method1(p, results, class_a, cname)
            m2, note2, rng = None, "", None
            runs = [(p.deck, role) for role in p.roles] + [(d, "ota") for d in p.also]
            errs = [second.get(run_key(d, role, cname), {}).get("error") for d, role in runs]
            missing = [f"{d} ({role})" for d, role in runs if run_key(d, role, cname) not in second]
            if missing:
                note2 = f"second deck not run: {', '.join(missing)}"
            elif any(errs):
                note2 = "second deck failed: " + "; ".join(e for e in errs if e)[:200]
            else:
                try:
                    m2 = p.extract(figs, p.deck)
                    if p.bracket is not None:
                        rng = p.bracket(figs, p.deck)
                except (KeyError, TypeError, ValueError, ZeroDivisionError) as e:
                    note2 = f"second figure not extracted: {e}"
                    m2 = None
                if not finite(m2):
                    note2 = note2 or f"second figure {m2!r} is not a finite number"
                    m2 = None
            if p.bracket is not None and m2 is not None and rng is None:
                note2, m2 = "the second method's settling bracket is missing", None
            value, verdict = judge_pair(p, m1, m2, rng)
            entries.append({"pair": p.id, "figure": p.key, "condition": cname, "m1": m1, "m2": m2,
                            "compare": p.compare, "value": value, "tol": p.tol, "unit": p.unit,
                            "verdict": verdict, "method1": p.method1, "method2": p.method2,
                            "deck": p.deck, "reason": p.reason, "note": "; ".join(x for x in (note1, note2) if x),
                            **({"bracket": list(rng)} if rng is not None else {})})
    return entries, skipped


# ------------------------------------------------------------------ the worst check
def _results_row_values(row, plan, plan_a, results, class_a):
    """{condition: value or None} of one corners row over the plan, from the results (the gate's rule
    for the slew ratio)."""
    bench = spec_check.ROW_BENCH[row["id"]]
    conds = results.get("conditions") if isinstance(results.get("conditions"), dict) else {}
    errors = results.get("errors") if isinstance(results.get("errors"), dict) else {}
    out = {}
    for c in plan.conditions:
        if bench not in c.benches:
            continue
        rec = conds.get(c.name)
        if not isinstance(rec, dict) or f"{bench}_{c.name}" in errors:
            out[c.name] = None
        elif row["id"] in ("sr_ratio", "sr_ratio_mixed"):
            out[c.name] = _m1_gate(row["id"])(results, class_a, c.name)
        else:
            v = rec.get(row["id"])
            out[c.name] = float(v) if finite(v) else None
    return out


def _results_mc_values(row, plan, results):
    mcs = results.get("mc") if isinstance(results.get("mc"), dict) else {}
    out = {}
    for ms in plan.mc:
        s = mcs.get(ms.name)
        stats = spec_check.mc_from_runs(s, ms)[0] if isinstance(s, dict) else None
        out[f"mc {ms.name} n={ms.n}"] = stats[spec_check.MC_KEYS[row["id"]]] if stats else None
    return out


def _same(a, b, rel=1e-9):
    return finite(a) and finite(b) and abs(a - b) <= rel * max(abs(a), abs(b), 1e-300)


def worst_check(rows, plan, plan_a, results, class_a, report, cl_pf, summarise):
    """Per limited row: min / typ / max and the worst margin recomputed from the results, against the
    report's entries and the datasheet's summarise() of them. summarise: tools/datasheet.py's function."""
    out = []
    entries = report.get("entries") if isinstance(report, dict) and isinstance(report.get("entries"), list) else None
    for row in rows:
        if row["kind"] not in ("min", "max") or row["where"] not in ("corners", "mc"):
            continue
        rid = row["id"]
        rec = {"row": rid, "kind": row["kind"], "where": row["where"], "verdict": "PASS", "problems": []}
        bad = rec["problems"]
        vals = (_results_row_values(row, plan, plan_a, results, class_a) if row["where"] == "corners"
                else _results_mc_values(row, plan, results))
        miss = [c for c, v in vals.items() if not finite(v)]
        if miss:
            bad.append(f"results: no finite figure at {', '.join(miss)}")
        good = {c: v for c, v in vals.items() if finite(v)}
        rec["results_min"] = min(good.values()) if good else None
        rec["results_max"] = max(good.values()) if good else None
        rec["results_typ"] = good.get("tt_27") if row["where"] == "corners" else None
        # margins with the gate's limits (spec_check.scaled_limit: temperature law, load class)
        marg = {}
        for c, v in good.items():
            if row["where"] == "corners":
                lim = spec_check.scaled_limit(row, plan.cond(c).temp, cl_pf)
            else:
                ms = next(m for m in plan.mc if f"mc {m.name} n={m.n}" == c)
                if not ms.judged:
                    continue
                lim = spec_check.scaled_limit(row, None)
            marg[c] = v - lim if row["kind"] == "min" else lim - v
        if marg:
            wc = min(marg, key=marg.get)
            rec["results_worst"], rec["results_worst_at"] = marg[wc], wc
        if entries is None:
            bad.append("report: no entries (missing or malformed report)")
        else:
            es = [e for e in entries if isinstance(e, dict) and e.get("row") == rid]
            by = {}
            for e in es:
                if e.get("condition") in by:
                    bad.append(f"report: condition {e.get('condition')} twice")
                by[e.get("condition")] = e
            if set(by) != set(vals):
                bad.append(f"report: conditions {sorted(set(by) ^ set(vals))} differ from the plan's")
            for c, v in good.items():
                m = by.get(c, {}).get("measured")
                if c in by and not _same(m, v):
                    bad.append(f"report: {c} measured {m!r}, the results {v!r}")
            rv = [e.get("measured") for e in es if finite(e.get("measured"))]
            rec["report_min"] = min(rv) if rv else None
            rec["report_max"] = max(rv) if rv else None
            ds = summarise(es, rid) if es else None
            rec["datasheet"] = ({k: ds.get(k) for k in ("min", "typ", "max", "margin", "worst")} if ds else None)
            for what, got, want in (("report min", rec["report_min"], rec["results_min"]),
                                    ("report max", rec["report_max"], rec["results_max"]),
                                    ("datasheet min", ds and ds.get("min"), rec["results_min"]),
                                    ("datasheet max", ds and ds.get("max"), rec["results_max"])):
                if not _same(got, want):
                    bad.append(f"{what} {got!r}, the results give {want!r}")
            if row["where"] == "corners" and ds is not None and not _same(ds.get("typ"), rec["results_typ"]):
                bad.append(f"datasheet typ {ds.get('typ')!r}, the results give {rec['results_typ']!r} (tt_27)")
            if marg and ds is not None:
                if not _same(ds.get("margin"), rec["results_worst"], 1e-6) or ds.get("worst") != rec["results_worst_at"]:
                    bad.append(f"datasheet worst margin {ds.get('margin')!r} at {ds.get('worst')}, the results give "
                               f"{rec['results_worst']!r} at {rec['results_worst_at']}")
        if bad:
            rec["verdict"] = "FAIL"
        out.append(rec)
    return out


# ------------------------------------------------------------------ running the second decks
def job(deck_name, role, cond, ctx):
    """One second deck at one condition on one netlist (role). Returns the stored run record."""
    deck = DECKS[deck_name]
    nctx = ctx["roles"][role]
    template = (BENCH_DIR / f"{deck_name}.cir").read_text()
    groups = rb.opcheck_groups(template)
    subs = rb._bench_subs(nctx["netlist"], nctx["cell"], cond, nctx["bias"],
                          deck.settings(ctx["mode"], nctx["bias"], cond))
    subs["OPCHECK"] = rb.opcheck_snippet(groups, nctx["devices"])
    if deck_name == "xc_iq":  # the output stage's quiescent current, for the boost over it (a second op)
        subs["OPCHECK"] += rb.out_stage_lines(groups[0]["insts"][0], nctx["devices"])
    wd = Path(ctx["workroot"]) / run_key(deck_name, role, cond.name)
    rec = {"deck": deck_name, "role": role, "condition": cond.name}
    try:
        deck_text = rb.render(template, subs)
    except KeyError as e:
        rec["error"] = f"template: {e}"
        return rec
    text, dt = rb.run_ngspice(deck_text, wd, ctx["spiceinit"])
    rec["time_s"] = round(dt, 3)
    fails = rb.ngspice_failures(text)
    if fails:
        rec["error"] = "ngspice run failed: " + " | ".join(f"{w}: {l}" for w, l in fails[:4])
        return rec
    res = rb.parse_results(text)
    if "done" not in res:
        rec["error"] = "ngspice did not finish (no RESULT done)"
        return rec
    opc, err = rb.opcheck_eval(res, groups, nctx["bias"]["ibias"])
    rec["opcheck"] = opc
    if err:
        rec["error"] = err
        return rec
    kw = {}
    if "opcheck" in deck.wants:
        kw["opcheck"] = opc
    if "log" in deck.wants:
        kw["log"] = text
    try:
        rec["figures"] = deck.analyse(wd, res, subs, nctx["bias"], **kw)
    except Exception as e:  # a figure that cannot be measured is an error of the run, never a number
        rec["error"] = f"{type(e).__name__}: {e}"
    return rec


def _netlist_ctx(netlist, cell, variant_file, workroot, tag):
    """Snapshot of the netlist with identical parallel fingers folded, as the corner benches run it."""
    text = Path(netlist).read_text()
    merged = rb.merge_parallel(text, cell)
    snap = Path(workroot) / f"dut_{tag}.spice"
    snap.write_text(merged)
    devices = rb.dut_devices(merged, cell)
    if not devices:
        raise ValueError(f"{netlist}: no sg13_lv transistor in subckt {cell}")
    return {"netlist": str(snap), "cell": cell, "devices": devices,
            "bias": rb.bias_of(rb.read_toml(variant_file))}


# ------------------------------------------------------------------ output
def fmt(v, nd=4):
    if v is None:
        return "-"
    if isinstance(v, float):
        return f"{v:.{nd}g}"
    return str(v)


def value_text(e):
    if e["value"] is None:
        return "-"
    return f"{e['value']:.4f}" if e["compare"] == "ratio" else f"{e['value']:+.3g} {e['unit']}".strip()


def tol_text(p_or_e):
    compare, tol, unit = p_or_e["compare"], p_or_e["tol"], p_or_e["unit"]
    if compare == "ratio":
        return f"±{tol * 100:g} %" + (" of the band bracket" if p_or_e.get("bracket") else "")
    return f"±{tol:g} % points" if unit == "%" else f"±{tol:g} {unit}".strip()


def print_report(doc, file=sys.stdout, every=False):
    """The failing pairs (every pair with every=True; the whole table is in the --md page and the JSON), the
    failing worst rows and the causes."""
    p = lambda s="": print(s, file=file)  # noqa: E731
    shown = [e for e in doc["pairs"] if every or e["verdict"] != "PASS"]
    if shown:
        p(f"{'pair':<14} {'condition':<16} {'method 1':>11} {'method 2':>11} {'ratio/diff':>14} {'tolerance':>11}  verdict")
    for e in shown:
        p(f"{e['pair']:<14} {e['condition']:<16} {fmt(e['m1']):>11} {fmt(e['m2']):>11} {value_text(e):>14} "
          f"{tol_text(e):>11}  {e['verdict']}" + (f"  ({e['note']})" if e["note"] else ""))
    for w in doc.get("worst") or []:
        if w["verdict"] != "PASS":
            p(f"worst {w['row']:<14} FAIL: " + "; ".join(w["problems"])[:400])
    for c in doc.get("causes") or []:
        p(f"cause: {c}")


def run_stamp_fields(meta):
    """The page's stamp of the run that made the second figures, from the document's own record: meta.run
    when the run recorded itself (tools/run_stamp.py's fields), else meta.wall_s and meta.jobs (the ngspice
    processes it ran at once, not the cores it had) with every other field not recorded."""
    import run_stamp
    if isinstance(meta.get("run"), dict):
        return run_stamp.fields_of_record(meta["run"], "meta.run of the cross-check's JSON")
    wall = meta.get("wall_s")
    f = {k: run_stamp.NOT for k in run_stamp.FIELDS}
    if isinstance(wall, (int, float)) and math.isfinite(wall):
        f["wall time"] = f"{wall:.0f} s"
    jobs = meta.get("jobs")
    f["record"] = ("the cross-check's JSON: meta.wall_s" + (f", and meta.jobs: {jobs} ngspice processes at once"
                                                           if isinstance(jobs, int) else "")
                   + "; it records no command, commit, date or cores")
    return f


def write_md(doc, path):
    import run_stamp
    L = [f"# Cross-check of {doc['meta']['cell']} ({doc['meta']['mode']} form)", "",
         "Generated by `tools/crosscheck.py run` (issue 21): each figure of the datasheet measured a second way, "
         "by another method on another deck (`benches/xc_*.cir`), at the same condition as the first measurement "
         f"in `{doc['meta']['results']}`. Verdict: **{doc['status']}**"
         + (f" ({'; '.join(doc['failed'][:6])})" if doc["failed"] else "") + ".", "",
         run_stamp.stamp_line(run_stamp_fields(doc["meta"])), "",
         "| figure | condition | method 1 | method 2 | ratio / difference | tolerance | verdict |",
         "|---|---|---|---|---|---|---|"]
    for e in doc["pairs"]:
        L.append(f"| {e['pair']} ({e['figure']}, {e['unit'] or '-'}) | {e['condition']} | {fmt(e['m1'], 5)} | "
                 f"{fmt(e['m2'], 5)} | {value_text(e)} | {tol_text(e)} | {e['verdict']} |")
    if doc.get("skipped"):
        L += ["", "Not judged where the plan runs no first measurement: " + ", ".join(
            sorted({f"{s['pair']} at {s['condition']}" for s in doc["skipped"]})) + "."]
    L += ["", "Worst-case check (min, typ, max and worst margin of each limited row, recomputed from the results, "
          "against the gate's report and the datasheet's summary of it):", "",
          "| row | kind | min | typ | max | worst margin (at) | report min / max | verdict |", "|---|---|---|---|---|---|---|---|"]
    for w in doc.get("worst") or []:
        L.append(f"| {w['row']} | {w['kind']} | {fmt(w.get('results_min'))} | {fmt(w.get('results_typ'))} | "
                 f"{fmt(w.get('results_max'))} | {fmt(w.get('results_worst'))} ({w.get('results_worst_at', '-')}) | "
                 f"{fmt(w.get('report_min'))} / {fmt(w.get('report_max'))} | {w['verdict']} |")
    L += ["", "Methods and tolerances:", ""]
    for p in PAIRS:
        L.append(f"- **{p.id}** ({p.key}, {tol_text(dataclasses.asdict(p))}): method 1 {p.method1}; method 2 "
                 f"{p.method2}. Why: {p.reason}.")
    if doc.get("causes"):
        L += ["", "Causes:", ""] + [f"- {c}" for c in doc["causes"]]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(L) + "\n")


# ------------------------------------------------------------------ commands
def _load_json(path, what, causes):
    p = Path(path)
    if not p.exists():
        causes.append(f"{what}: {p} missing")
        return None
    try:
        data = json.loads(p.read_text())
    except (OSError, ValueError) as e:
        causes.append(f"{what}: {p} unreadable ({e})")
        return None
    if not isinstance(data, dict):
        causes.append(f"{what}: {p} is not a JSON object (a {type(data).__name__})")
        return None
    return data


def _spec_rows(variant):
    spec = ROOT / "spec" / ("two_stage.toml" if variant.get("topology") == "two_stage" else "spec.toml")
    return spec_check.load_spec(spec)


def judge_doc(doc, results, class_a, report, rows, summarise):
    """Judge (again) a cross-check document on its stored second runs: pairs and the worst check."""
    meta = doc["meta"]
    # the variant's own plan (its short form's worst conditions, spec/worst_conditions.toml)
    plan = benchplan.plan(meta["mode"], "ota", meta["vdd_nom"], meta.get("variant"))
    plan_a = benchplan.plan(meta["mode"], "class_a", meta["vdd_nom"], meta.get("variant"))
    causes = list(doc.get("run_causes") or [])
    pairs, skipped = judge_all(PAIRS, meta["conditions"], plan, plan_a, results or {}, class_a, doc["second"])
    worst = worst_check(rows, plan, plan_a, results or {}, class_a, report, meta["cl_pf"], summarise)
    failed = [f"{e['pair']} at {e['condition']}" for e in pairs if e["verdict"] != "PASS"]
    failed += [f"worst {w['row']}" for w in worst if w["verdict"] != "PASS"]
    failed += causes
    if not pairs:
        failed.append("no pair judged")
    doc.update(pairs=pairs, skipped=skipped, worst=worst, causes=causes, failed=failed,
               status="FAIL" if failed else "PASS")
    return doc


def _summarise():
    import datasheet  # noqa: E402  (matplotlib: imported only where the worst check runs)
    return datasheet.summarise


def cmd_run(a):
    t_start = time.time()
    causes = []
    results = _load_json(a.results, "results", causes)
    if results is None:
        print("\n".join(causes))
        return 1
    try:
        variant = rb.read_toml(a.variant)
        bias = rb.bias_of(variant)
        if not isinstance(variant.get("name"), str):
            raise KeyError("name")
    except FileNotFoundError:
        print(f"crosscheck: FAIL: variant file {a.variant} missing")
        return 1
    except (OSError, ValueError) as e:
        print(f"crosscheck: FAIL: variant file {a.variant} unreadable ({e})")
        return 1
    except KeyError as e:
        print(f"crosscheck: FAIL: variant file {a.variant}: key {e} missing or not a name")
        return 1
    except (TypeError, ZeroDivisionError) as e:
        print(f"crosscheck: FAIL: variant file {a.variant}: a bias value of the wrong type or zero ({e})")
        return 1
    meta_r = results.get("meta") or {}
    mode = meta_r.get("mode")
    if mode not in ("short", "full"):
        print(f"results: mode {mode!r}")
        return 1
    plan = benchplan.plan(mode, "ota", bias["vdd"], variant["name"])
    plan_a = benchplan.plan(mode, "class_a", bias["vdd"], variant["name"])
    try:
        conds = select_conditions(a.conditions, plan)
    except ValueError as e:
        print(f"crosscheck: {e}", file=sys.stderr)
        return 2
    causes += identity_causes(results, a.netlist, a.variant, a.cell)
    causes += spec_check.condition_causes({c.name: (results.get("conditions") or {}).get(c.name, {}) for c in conds
                                           if c.name in (results.get("conditions") or {})}, plan, "results")
    sfx = "_short" if mode == "short" else ""
    p_ca = Path(a.class_a_results or Path(a.results).parent / "class_a" / f"results{sfx}.json")
    p_rep = Path(a.report or Path(a.results).parent / f"report{sfx}.json")
    class_a = _load_json(p_ca, "class-A results", causes) if any("class_a" in p.roles for p in PAIRS) else None
    report = _load_json(p_rep, "report", causes)
    if isinstance(report, dict):
        # the gate's report must be of these results: same form and the same netlist and variant file
        ident = report.get("identity") if isinstance(report.get("identity"), dict) else {}
        for k, want in (("netlist_sha256", sha256(a.netlist)), ("variant_sha256", sha256(a.variant))):
            if ident.get(k) != want:
                causes.append(f"report {p_rep}: identity {k} = {ident.get(k)!r}, not the given files' {want!r}")
        if report.get("mode") != mode:
            causes.append(f"report {p_rep}: of the {report.get('mode')!r} form, the results of the {mode!r} form")
    workroot = Path(a.workdir or Path(a.out).parent / f"xc_runs_{mode}")
    workroot.mkdir(parents=True, exist_ok=True)
    roles = {"ota": _netlist_ctx(a.netlist, a.cell, a.variant, workroot, "ota")}
    if class_a is not None:
        ma = class_a.get("meta") or {}
        ca_net, ca_var = ma.get("netlist"), ma.get("variant_file")
        if not (ca_net and ca_var and Path(ca_net).exists() and Path(ca_var).exists()):
            causes.append(f"class-A results {p_ca}: netlist {ca_net!r} or variant file {ca_var!r} missing")
        else:
            causes += identity_causes(class_a, ca_net, ca_var, ma.get("cell"), "class-A results")
            roles["class_a"] = _netlist_ctx(ca_net, ma.get("cell"), ca_var, workroot, "class_a")
    ctx = {"mode": mode, "workroot": workroot, "spiceinit": Path(a.spiceinit), "roles": roles}
    jobs = []
    for c in conds:
        for p in PAIRS:
            if planned(p, c, plan_a):
                for d, role in [(p.deck, r) for r in p.roles] + [(d, "ota") for d in p.also]:
                    if role in roles and (d, role, c) not in jobs:
                        jobs.append((d, role, c))
    second = {}
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futs = {ex.submit(job, d, r, c, ctx): run_key(d, r, c.name) for d, r, c in jobs}
        for n, f in enumerate(cf.as_completed(futs), 1):
            second[futs[f]] = f.result()
            err = second[futs[f]].get("error")
            if err or n % max(1, len(jobs) // 8) == 0 or n == len(jobs):
                print(f"  [crosscheck] {n}/{len(jobs)} second runs, {time.time() - t_start:.0f} s"
                      + (f"; {futs[f]}: ERROR {err[:160]}" if err else ""), flush=True)
    doc = {"meta": {"results": str(a.results), "results_sha256": sha256(a.results),
                    "class_a_results": str(p_ca) if class_a is not None else None,
                    "report": str(p_rep), "netlist": str(a.netlist), "netlist_sha256": sha256(a.netlist),
                    "variant_file": str(a.variant), "variant_sha256": sha256(a.variant), "cell": a.cell,
                    "mode": mode, "vdd_nom": bias["vdd"], "cl_pf": bias["cl"] * 1e12, "variant": variant["name"],
                    "conditions": [c.name for c in conds], "jobs": a.jobs},
           "run_causes": causes, "second": dict(sorted(second.items()))}
    rows = _spec_rows(variant)
    judge_doc(doc, results, class_a, report, rows, _summarise())
    doc["meta"]["wall_s"] = round(time.time() - t_start, 1)
    # the run's record (tools/run_stamp.py: command, commit, start and end, wall time, cores), from which the
    # cross-check's page stamps its run (run_stamp_fields reads meta.run); the files listed are those of the
    # output's folder as this run found them (this JSON is written after)
    import run_stamp
    rc = 0 if doc["status"] == "PASS" else 1
    rec = run_stamp.collect(Path(a.out).resolve().parent, t_start, rc=rc,
                            line=f"crosscheck {doc['status']} ({len(jobs)} second runs, {a.jobs} jobs)")
    rec["what"] = "tools/crosscheck.py run"
    doc["meta"]["run"] = rec
    rb.write_atomic(a.out, json.dumps(doc, indent=1, allow_nan=True))
    print_report(doc, every=a.table)
    if a.md:
        write_md(doc, a.md)
    print(f"\ncrosscheck {doc['status']}: {sum(e['verdict'] == 'PASS' for e in doc['pairs'])} of {len(doc['pairs'])} "
          f"pairs pass, worst check {sum(w['verdict'] == 'PASS' for w in doc['worst'])} of {len(doc['worst'])} rows; "
          f"{len(jobs)} second runs in {doc['meta']['wall_s']} s ({a.jobs} jobs); {a.out}"
          + (f"; FAILED: {', '.join(doc['failed'][:8])}" if doc["failed"] else ""))
    return 0 if doc["status"] == "PASS" else 1


# ------------------------------------------------------------------ judging stored second runs again
def _judge_document(path):
    """The stored cross-check document that `judge` reads, or (None, why) naming the file: missing, unreadable,
    not a cross-check document (no meta or second runs), or a meta key that `run` writes missing or malformed."""
    p = Path(path)
    if not p.exists():
        return None, f"cross-check document {p} missing"
    try:
        doc = json.loads(p.read_text())
    except (OSError, ValueError) as e:
        return None, f"cross-check document {p} unreadable ({e})"
    if not isinstance(doc, dict) or not isinstance(doc.get("meta"), dict) or not isinstance(doc.get("second"), dict):
        return None, f"cross-check document {p}: not a cross-check document (no meta or no second runs)"
    meta = doc["meta"]
    want = {"mode": lambda v: v in ("short", "full"), "vdd_nom": finite, "cl_pf": finite,
            "conditions": lambda v: isinstance(v, list) and v and all(isinstance(c, str) for c in v),
            "variant_file": lambda v: isinstance(v, str) and v, "variant": lambda v: v is None or isinstance(v, str)}
    bad = [f"meta.{k} = {meta.get(k)!r}" for k, ok in want.items() if not ok(meta.get(k))]
    bad += [f"second run {k!r}" for k, r in doc["second"].items()
            if not (isinstance(r, dict) and all(isinstance(r.get(f), str) for f in ("deck", "role", "condition"))
                    and isinstance(r.get("figures", {}), dict) and isinstance(r.get("error", ""), str))]
    rc = doc.get("run_causes")
    if rc is not None and not (isinstance(rc, list) and all(isinstance(c, str) for c in rc)):
        bad.append(f"run_causes = {rc!r}")
    ca = meta.get("class_a_results")
    if ca is not None and not isinstance(ca, str):
        bad.append(f"meta.class_a_results = {ca!r}")
    if bad:
        return None, f"cross-check document {p}: malformed or missing {', '.join(bad)}"
    plan = benchplan.plan(meta["mode"], "ota", meta["vdd_nom"], meta.get("variant"))
    unplanned = [c for c in meta["conditions"] if c not in {k.name for k in plan.conditions}]
    if unplanned:
        return None, f"cross-check document {p}: meta.conditions {unplanned} not in the {meta['mode']} plan"
    return doc, None


def cmd_judge(a):
    """Judge a stored cross-check's second runs again against the given results and report files (no
    simulation): the same pairs and worst check as `run`. Exit 0 PASS, 1 FAIL. Writes the new document to
    --out; prints the failed pairs and worst rows. A document that cannot be read (missing, garbled, a meta key
    missing) is a FAIL naming it, with nothing judged; the variant file, results, class-A results or report
    missing or garbled is a cause naming the file (the pairs are judged without it)."""
    doc, why = _judge_document(a.crosscheck)
    if doc is None:
        print(f"crosscheck judge FAIL: {why}; nothing judged")
        return 1
    causes = []
    loaded = {}
    for k, given in (("results", a.results), ("report", a.report)):
        path = given or doc["meta"].get(k)
        if isinstance(path, str) and path:
            loaded[k] = _load_json(path, k, causes)
        else:
            loaded[k] = None
            causes.append(f"{k}: not named (cross-check document {a.crosscheck} has no meta.{k}, and no --{k} given)")
    results, report = loaded["results"], loaded["report"]
    p_ca = a.class_a_results or doc["meta"].get("class_a_results")
    class_a = _load_json(p_ca, "class-A results", causes) if p_ca else None
    p_var = Path(doc["meta"]["variant_file"])
    rows = []
    try:
        rows = _spec_rows(rb.read_toml(p_var))
    except FileNotFoundError:
        causes.append(f"variant file {p_var} (the cross-check document's meta.variant_file) missing: no worst check")
    except (OSError, ValueError) as e:
        causes.append(f"variant file {p_var} unreadable ({e}): no worst check")
    doc = copy.deepcopy(doc)
    doc["run_causes"] = list(doc.get("run_causes") or []) + causes
    judge_doc(doc, results, class_a, report, rows, _summarise())
    if a.out:
        rb.write_atomic(a.out, json.dumps(doc, indent=1, allow_nan=True))
    for e in doc["pairs"]:
        if e["verdict"] != "PASS":
            print(f"FAIL pair {e['pair']} ({e['figure']}) at {e['condition']}: method 1 {fmt(e['m1'])}, "
                  f"method 2 {fmt(e['m2'])}" + (f" ({e['note']})" if e["note"] else ""))
    for w in doc["worst"]:
        if w["verdict"] != "PASS":
            print(f"FAIL worst {w['row']}: " + "; ".join(w["problems"])[:300])
    for c in doc["causes"]:
        print(f"cause: {c}")
    print(f"crosscheck judge {doc['status']}: {sum(e['verdict'] == 'PASS' for e in doc['pairs'])} of "
          f"{len(doc['pairs'])} pairs pass, worst check {sum(w['verdict'] == 'PASS' for w in doc['worst'])} of "
          f"{len(doc['worst'])} rows")
    return 0 if doc["status"] == "PASS" else 1


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--netlist", required=True)
    r.add_argument("--cell", required=True)
    r.add_argument("--variant", required=True)
    r.add_argument("--results", required=True, help="results(_short).json of tools/run_benches.py (method 1)")
    r.add_argument("--conditions", default="tt_27", help="comma list of plan conditions, all-pvt or all")
    r.add_argument("--report", help="the gate's report (default: report<sfx>.json beside the results)")
    r.add_argument("--class-a-results", help="the class-A reference's results (default: class_a/ beside the results)")
    r.add_argument("--out", required=True)
    r.add_argument("--md")
    r.add_argument("--workdir")
    r.add_argument("--jobs", type=int, default=2)
    r.add_argument("--spiceinit", default=str(ROOT / "build" / "spiceinit"))
    r.add_argument("--table", action="store_true", help="print every pair (default: the failing ones; all are in --md)")
    j = sub.add_parser("judge", help="judge a stored cross-check's second runs again (no simulation)")
    j.add_argument("--crosscheck", required=True, help="a cross-check document written by run")
    j.add_argument("--results", help="results to judge (default: the document's)")
    j.add_argument("--report", help="the gate's report to judge (default: the document's)")
    j.add_argument("--class-a-results", help="the class-A reference's results (default: the document's)")
    j.add_argument("--out", help="write the judged document here")
    a = ap.parse_args(argv)
    if a.cmd == "run":
        return cmd_run(a)
    return cmd_judge(a)


if __name__ == "__main__":
    sys.exit(main())
