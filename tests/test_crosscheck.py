"""Unit tests of tools/crosscheck.py (issue 21): the measurement helpers on synthetic data with known
answers, the judging of pairs and of the worst-case columns on synthetic results (an untouched set passes;
each planted fault, a NaN and a missing figure fail), and the deck templates (they exist and fill)."""
import copy
import json
import math
import re
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import benchplan  # noqa: E402
import crosscheck as xc  # noqa: E402
import run_benches as rb  # noqa: E402
sys.path.insert(0, str(ROOT / "tests" / "faults"))
import crosscheck_damage as damage  # noqa: E402  (the deliberate test bugs)
import spec_check  # noqa: E402

CONDS = ["tt_27", "ss_m40"]
VARIANT = ROOT / "variants" / "default.toml"


class Helpers(unittest.TestCase):
    def test_forced_crossing_offset_and_slope(self):
        """The open loop solved from the output: x = x0 - (y - x0) / A + q (y - x0)^2 meets y = x at x0 with
        gain A there, found on the fit for a 53 dB and a 75 dB OTA (inputs nanovolts apart)."""
        vcm = 0.6
        y = np.arange(vcm - 50e-3, vcm + 50e-3 + 1e-9, 0.1e-3)
        for a, x0 in ((450.0, vcm - 1.234e-3), (5800.0, vcm - 0.885e-3)):
            x = x0 - (y - x0) / a + 2e-3 * (y - x0) ** 2
            off, gain = xc.forced_crossing(y, x, vcm, 200)
            self.assertAlmostEqual(off * 1e3, (x0 - vcm) * 1e3, places=6)
            self.assertAlmostEqual(gain / a, 1.0, places=5)
        # no crossing inside the sweep (the offset beyond it), or a non-inverting slope: errors
        with self.assertRaises(ValueError):
            xc.forced_crossing(y, vcm + 0.2 - (y - vcm) / 450, vcm, 200)
        with self.assertRaises(ValueError):
            xc.forced_crossing(y, y * 0 + vcm + (y - vcm) * 0.5, vcm, 200)

    def test_zero_current_input_extrapolates_both_servo_gains(self):
        y = np.linspace(0.55, 0.65, 11)
        x0 = 0.6 - (y - 0.6) / 450
        g = 80e-6  # the OTA's output current per volt of input
        i1, i2 = np.full(11, 1e-8), np.full(11, 1e-9)
        d1 = np.column_stack([y, y, y, x0 + i1 / g, y, i1])
        d2 = np.column_stack([y, y, y, x0 + i2 / g, y, i2])
        got, yy = xc.zero_current_input(d1, d2)
        self.assertLess(np.max(np.abs(got - x0)), 1e-15)
        with self.assertRaises(ValueError):  # the same current twice: nothing to extrapolate
            xc.zero_current_input(d1, d1)
        with self.assertRaises(ValueError):  # the sweeps do not force the same outputs
            xc.zero_current_input(d1, np.column_stack([y + 1e-3, y + 1e-3, y, x0, y, i2]))

    def test_tau_fit_both_edges(self):
        tau, t0, half = 3.6e-6, 5e-6, 250e-6
        t = np.arange(0, t0 + 2 * half, half / 5000)
        up = np.where(t < t0, 0.0, 1.0 - np.exp(-(t - t0) / tau))
        v = 0.599 + 2e-3 * np.where(t < t0 + half, up, up * np.exp(-(t - t0 - half) / tau))
        for te in (t0, t0 + half):
            got, r2, n = xc.tau_fit(t, v, te, te + half)
            self.assertAlmostEqual(got / tau, 1.0, places=3)
            self.assertGreater(r2, 0.9999)

    def test_sine_amplitude_ignores_offset_and_drift(self):
        f0 = 10.0
        t = np.arange(0, 0.3, 1 / f0 / 500)
        v = 0.6 + 1e-3 * t + 2.5e-3 * np.sin(2 * math.pi * f0 * t + 0.3)
        self.assertAlmostEqual(xc.sine_amplitude(t, v, f0, 2) / 2.5e-3, 1.0, places=9)
        # a harmonic of 0.4 % moves it by less than a tenth of the harmonic (the drift column is not
        # orthogonal to it over two periods)
        v3 = v + 1e-5 * np.sin(2 * math.pi * 3 * f0 * t)
        self.assertLess(abs(xc.sine_amplitude(t, v3, f0, 2) - 2.5e-3), 1e-6)

    def test_converged_integral_of_flicker_plus_white(self):
        exact = math.sqrt(1e-12 * math.log(1e5) + 4e-16 * (1e5 - 1))
        grids = []
        for ppd in xc.NOISE_PPDS:
            f = np.logspace(0, 5, 5 * ppd + 1)
            grids.append((ppd, f, np.sqrt(1e-12 / f + 4e-16)))
        val, hist, ok = xc.converged_integral(grids)
        self.assertTrue(ok)
        self.assertLess(abs(val / exact - 1), 1e-3)
        # the coarse grid alone is not declared converged
        self.assertFalse(xc.converged_integral(grids[:1])[2])

    def test_fourier_thd_parse(self):
        log = ("Fourier analysis for v(out):\n  No. Harmonics: 11, THD: 0.00846335 %, Gridsize: 200, "
               "Interpolation Degree: 1\n\nHarmonic Frequency ...\n")
        pct, nh = xc.fourier_thd(log)
        self.assertEqual(nh, 11)
        self.assertAlmostEqual(20 * math.log10(pct / 100), -81.45, places=2)
        with self.assertRaises(ValueError):
            xc.fourier_thd(log + log)

    def test_spice_number(self):
        self.assertEqual(xc.spice_number("100k"), 1e5)
        self.assertEqual(xc.spice_number("1meg"), 1e6)
        self.assertAlmostEqual(xc.spice_number("2u"), 2e-6)
        self.assertEqual(xc.spice_number(1), 1.0)


class SecondMethodsOfIssue30(unittest.TestCase):
    """The converged step's settling, the small step's times against the loop's closed loop, the settling
    bracket."""

    def test_settle_time_interpolates_the_last_crossing(self):
        t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 100.0]) * 1e-6
        v = np.array([0.0, 0.5, 0.99, 1.006, 0.998, 1.0])  # band 4 mV around 1.0: leaves it last at 1.006
        got = rb.settle_time(t, v, 1.0, 0.004, 0.0)
        self.assertAlmostEqual(got, 3.0 + (0.006 - 0.004) / (0.006 - 0.002), places=9)
        self.assertEqual(rb.settle_time(t, np.ones(6), 1.0, 0.004, 0.0), 0.0)
        # still outside at the end of the window: never settles
        self.assertIsNone(rb.settle_time(t, v * np.array([1, 1, 1, 1, 1, 1.01]), 1.0, 0.004, 0.0))

    def test_error_crossings_of_an_exponential(self):
        tau, te, half = 2e-6, 5e-6, 200e-6
        t = np.concatenate([np.linspace(0, te, 50, endpoint=False), te + np.geomspace(1e-10, half, 20000)])
        v = 0.6 + 2e-3 * np.where(t < te, 0.0, 1.0 - np.exp(-(t - te) / tau))
        got = xc.error_crossings(t, v, te, te + half)
        for lv, g in zip(xc.STEP_LEVELS, got):
            self.assertAlmostEqual(g / (-tau * math.log(lv)), 1.0, places=4)
        with self.assertRaises(ValueError):
            xc.error_crossings(t, np.full_like(t, 0.6) + 1e-3 * (t > te) * 0.5, te, te + half, levels=(1.5,))

    def test_closed_loop_prediction_of_a_two_pole_loop(self):
        """The follower's closed loop of a loop a0 / ((1 + s/p1)(1 + s/p2)) at phase margins from 60 to 89 deg,
        given as its AC response: the predicted crossing times are the exact step response's (poles of
        s^2 + (p1 + p2) s + p1 p2 (1 + a0))."""
        a0 = 400.0
        f = np.logspace(-2, 8, 501)
        for p2_over in (1.8, 3.0, 11.0, 50.0):
            with self.subTest(p2_over=p2_over):
                wu_guess = 2 * math.pi * 100e3
                p1, p2 = wu_guess / a0, p2_over * wu_guess
                s = 2j * math.pi * f
                t = a0 / ((1 + s / p1) * (1 + s / p2))
                poles, res, dinf, f3, err = xc.closed_loop_model(f, t / (1 + t))
                self.assertLess(err, 1e-6)
                got = xc.predicted_crossings(poles, res, dinf, 2 * math.pi * f3, 1e-3)
                b, c = p1 + p2, p1 * p2 * (1 + a0)
                d = complex(b * b - 4 * c) ** 0.5
                s1, s2 = (-b + d) / 2, (-b - d) / 2
                tt = np.linspace(0, 60 / (2 * math.pi * f3), 400001)
                e = ((s1 * np.exp(s2 * tt) - s2 * np.exp(s1 * tt)) / (s1 - s2)).real
                for lv, g in zip(xc.STEP_LEVELS, got):
                    want = tt[np.nonzero(e <= lv)[0][0]]
                    self.assertLess(abs(g / want - 1), 2e-3, (lv, g, want))

    def test_gbw_step_second_scales_with_the_step_and_refuses_another_shape(self):
        ugf = 224e3
        figs = {("xc_ol_ac", "ota"): {"gbw_khz": ugf / 1e3}, ("xc_step_small", "ota"): small_step_figs(ugf)}
        self.assertAlmostEqual(xc._gbw_step_second(figs, "xc_step_small") / (ugf / 1e3), 1.0, places=6)
        # the transient twice as fast as its AC closed loop reads twice the GBW (and fails the pair)
        figs[("xc_step_small", "ota")] = small_step_figs(2 * ugf, ugf)
        m2 = xc._gbw_step_second(figs, "xc_step_small")
        self.assertAlmostEqual(m2 / (2 * ugf / 1e3), 1.0, places=6)
        p = next(p for p in xc.PAIRS if p.id == "gbw_step")
        self.assertEqual(xc.judge_pair(p, ugf / 1e3, m2)[1], "FAIL")
        # the even-order part of the step (one edge early, the other as late) cancels
        st = small_step_figs(ugf)
        st["t_pos_us"] = [x * 0.985 for x in st["t_pos_us"]]
        st["t_neg_us"] = [x / 0.985 for x in st["t_neg_us"]]
        figs[("xc_step_small", "ota")] = st
        self.assertAlmostEqual(xc._gbw_step_second(figs, "xc_step_small") / (ugf / 1e3), 1.0, places=6)
        # both edges' late crossings 4 % slower than the early ones: not the loop's shape
        st = small_step_figs(ugf)
        for e in ("pos", "neg"):
            st[f"t_{e}_us"] = [x * (1.04 if i > 3 else 1.0) for i, x in enumerate(st[f"t_{e}_us"])]
        figs[("xc_step_small", "ota")] = st
        with self.assertRaises(ValueError):
            xc._gbw_step_second(figs, "xc_step_small")

    def test_step_shape_spread_at_its_boundary(self):
        """The levels' time ratios may spread by STEP_SHAPE_SPREAD: just inside passes, just past fails, with
        the late levels slower and with them faster."""
        ugf, eps = 224e3, 1e-6
        for sign in (1, -1):
            for k, ok in ((1 - eps, True), (1 + eps, False)):
                st = small_step_figs(ugf)
                f = (1 + xc.STEP_SHAPE_SPREAD * k) ** sign
                for e in ("pos", "neg"):
                    st[f"t_{e}_us"] = [x * (f if i == 6 else 1.0) for i, x in enumerate(st[f"t_{e}_us"])]
                figs = {("xc_ol_ac", "ota"): {"gbw_khz": ugf / 1e3}, ("xc_step_small", "ota"): st}
                if ok:
                    xc._gbw_step_second(figs, "xc_step_small")
                else:
                    with self.assertRaises(ValueError):
                        xc._gbw_step_second(figs, "xc_step_small")

    def test_right_half_plane_pole_is_an_error(self):
        wu = 2 * math.pi * 100e3
        with self.assertRaises(ValueError):
            xc.predicted_crossings(np.array([-wu, 0.5 * wu]), np.array([wu, 1e-2 * wu]), 0.0, wu, 1e-3)
        # a numerical doublet at the origin whose term stays below 1e-4 of the final value over the window
        got = xc.predicted_crossings(np.array([-wu, 1e-9 * wu]), np.array([wu, 1e-12 * wu]), 0.0, wu, 1e-3)
        self.assertAlmostEqual(got[2] * wu / math.log(2), 1.0, places=3)

    def test_settling_bracket_at_its_boundaries(self):
        p = next(p for p in xc.PAIRS if p.id == "settle_neg")
        lo, hi, m2 = 0.571, 0.875, 0.60
        eps = 1e-6
        for m1, want in ((lo * (1 - p.tol) * (1 + eps), "PASS"), (lo * (1 - p.tol) * (1 - eps), "FAIL"),
                         (hi * (1 + p.tol) * (1 - eps), "PASS"), (hi * (1 + p.tol) * (1 + eps), "FAIL"),
                         (2 * m2, "FAIL"), (0.5 * lo, "FAIL"), (-m2, "FAIL")):
            self.assertEqual(xc.judge_pair(p, m1, m2, (lo, hi))[1], want, m1)
        # a bracket that does not hold its own figure, or is not finite, fails
        self.assertEqual(xc.judge_pair(p, m2, m2, (0.7, 0.9))[1], "FAIL")
        self.assertEqual(xc.judge_pair(p, m2, m2, (float("nan"), 0.9))[1], "FAIL")


class Descriptions(unittest.TestCase):
    def test_pairs_are_complete_and_tight(self):
        ids = [p.id for p in xc.PAIRS]
        self.assertEqual(len(ids), len(set(ids)))
        for p in xc.PAIRS:
            self.assertIn(p.deck, xc.DECKS, p.id)
            self.assertTrue(p.m1 is not None or p.key in rb.FIGURES, p.id)
            self.assertIn(p.first_bench, benchplan.ALL_BENCHES, p.id)
            self.assertTrue(p.reason and p.method1 and p.method2, p.id)
            self.assertGreater(p.tol, 0, p.id)
            # a factor of 2 either way fails every ratio pair; 6 dB (a factor 2) fails every dB pair
            if p.compare == "ratio":
                self.assertLess(p.tol, 0.5, p.id)
                for m1 in (1.0, -1.0):
                    self.assertEqual(xc.judge_pair(p, 2 * m1, m1)[1], "FAIL", p.id)
                    self.assertEqual(xc.judge_pair(p, 0.5 * m1, m1)[1], "FAIL", p.id)
                    self.assertEqual(xc.judge_pair(p, -m1, m1)[1], "FAIL", p.id)  # flipped sign
            elif p.unit == "dB":
                self.assertLess(p.tol, 20 * math.log10(2), p.id)

    def test_every_tolerance_at_its_boundary(self):
        """Each pair's tolerance is a gate (issue 23): just inside passes, just past fails, on both sides."""
        eps = 1e-6
        for p in xc.PAIRS:
            for m1 in (2.0, -2.0):
                for side in (1, -1):
                    if p.compare == "ratio":
                        inside, past = m1 * (1 + side * p.tol * (1 - eps)), m1 * (1 + side * p.tol * (1 + eps))
                    else:
                        inside, past = m1 + side * p.tol * (1 - eps), m1 + side * p.tol * (1 + eps)
                    self.assertEqual(xc.judge_pair(p, m1, inside)[1], "PASS", (p.id, m1, side))
                    self.assertEqual(xc.judge_pair(p, m1, past)[1], "FAIL", (p.id, m1, side))

    def test_every_datasheet_corner_row_has_a_second_measurement(self):
        rows = spec_check.load_spec(ROOT / "spec" / "spec.toml")
        keys = {p.key for p in xc.PAIRS}
        for r in rows:
            if r["where"] == "corners":
                self.assertIn(r["id"], keys, f"datasheet row {r['id']} has no second measurement")


class Templates(unittest.TestCase):
    def test_decks_exist_and_fill(self):
        bias = rb.bias_of(rb.read_toml(VARIANT))
        for mode in ("short", "full"):
            plan = benchplan.plan(mode)
            for deck in xc.DECKS.values():
                path = ROOT / "benches" / f"{deck.name}.cir"
                self.assertTrue(path.exists(), path)
                text = path.read_text()
                groups = rb.opcheck_groups(text)  # every deck proves its operating point
                for cond in (plan.cond("tt_27"), plan.conditions[-1]):
                    subs = rb._bench_subs("/x/dut.spice", "cellx", cond, bias, deck.settings(mode, bias, cond))
                    subs["OPCHECK"] = rb.opcheck_snippet(groups, [])
                    filled = rb.render(text, subs)
                    self.assertNotRegex(filled, r"@[A-Z0-9_]+@", deck.name)
                    self.assertIn('.include "/x/dut.spice"', filled)
                    self.assertIn("RESULT done", filled)
                    self.assertIn("stop after", rb.with_point_limit(filled))  # every analysis count-bounded


# ------------------------------------------------------------------ synthetic data set
HALF_US = 250.0


def small_step_figs(ugf_hz, pred_hz=None):
    """xc_step_small's figures of a single-pole follower with unity-gain frequency ugf_hz (its transient)
    and pred_hz (its AC closed loop, the prediction; default the same): the remaining error exp(-wu t) falls
    through each level at -ln(level) / wu."""
    times = lambda f: [-math.log(lv) / (2 * math.pi * f) * 1e6 for lv in xc.STEP_LEVELS]  # noqa: E731
    t = times(ugf_hz)
    return {"levels": list(xc.STEP_LEVELS), "half_us": HALF_US, "t_pos_us": t, "t_neg_us": list(t),
            "t_pred_us": times(pred_hz or ugf_hz)}


def synthetic():
    """(doc, results, class_a, report): results over the whole short plan, class-A results, the gate's own
    report entries of them, and a cross-check document whose second runs agree with the results."""
    plan = benchplan.plan("short")
    plan_a = benchplan.plan("short", "class_a")
    conds, ca_conds = {}, {}
    for i, c in enumerate(plan.conditions):
        k = 1.0 + 0.01 * i
        rec = {"corner": c.corner, "section": f"mos_{c.corner}", "temp": c.temp, "vdd": c.vdd, "vcm": c.vcm,
               "kind": c.kind}
        rec.update(iq=1.9 * k, offset_mv=-0.9 * k, dc_gain=53.0 * k, gbw=44.0 / k, pm=89.0 - 0.1 * i)
        if "step" in c.benches:
            rec.update(sr_pos=0.47 * k, sr_neg=0.70 * k, settle_pos=5.6 * k, settle_neg=6.1 * k,
                       overshoot_pos=0.0, overshoot_neg=28.0)
        if "iout" in c.benches:
            rec.update(boost_src=230.0 * k, boost_snk=208.0 * k, boost_src_q=230.0 * k / 0.7, boost_snk_q=208.0 * k / 0.7,
                       ce_src=0.99, ce_snk=0.79,
                       psrr_p=68.0, psrr_n=55.0, cmrr=82.0, noise_1k=300.0 * k, noise_int=38.7 * k)
        if "thd" in c.benches:
            rec["thd"] = -81.0
        conds[c.name] = rec
    for c in plan_a.conditions:
        ca_conds[c.name] = {"corner": c.corner, "section": f"mos_{c.corner}", "temp": c.temp, "vdd": c.vdd,
                            "vcm": c.vcm, "sr_pos": 0.0062, "sr_neg": 0.0063}
    mc = {}
    rng = np.random.default_rng(1)  # fixed seed
    for ms in plan.mc:
        runs = [{"seed": s, "run": r, "offset_mv": float(rng.normal(-0.7, 1.1)), "iq": float(1.95 + 0.02 * rng.normal()),
                 "pm": float(89.1 + 0.05 * rng.normal()), "gbw": 44.0, "dc_gain": 53.0}
                for s in ms.seeds for r in range(ms.runs_per_seed)]
        mc[ms.name] = rb.mc_summary(ms, runs)
    results = {"meta": {"mode": "short"}, "conditions": conds, "errors": {}, "mc": mc}
    class_a = {"meta": {"mode": "short"}, "conditions": ca_conds, "errors": {}}
    rows = spec_check.load_spec(ROOT / "spec" / "spec.toml")
    gate = spec_check.Gate(rows, "short", 1.2, cl_pf=160.0, pred=None)
    report = {"entries": gate.evaluate(results, class_a, {"area_um2": 1000.0})}
    # second runs: every figure 0.2 % above the first (within every tolerance)
    second = {}
    for cname in CONDS:
        c, ca = conds[cname], ca_conds[cname]
        figs = {
            "xc_iq": {"iq_dc": c["iq"], "iq_branches": c["iq"] * 0.9999, "iq_out_stage_ua": 0.7},
            "xc_ol_dc": {"offset_mv": c["offset_mv"] + 1e-4, "dc_gain_db": c["dc_gain"] + 0.01},
            "xc_step_small": small_step_figs(c["gbw"] * 1e3 * 1.002, c["gbw"] * 1e3),
            "xc_ol_ac": {"gbw_khz": c["gbw"] * 1.001, "pm_deg": c["pm"] + 0.01},
            "xc_slew": dict({k: c[k] * 1.002 for k in ("sr_pos", "sr_neg", "settle_pos", "settle_neg", "overshoot_pos",
                                                       "overshoot_neg")},
                            **{f"settle_{e}_{b}": c[f"settle_{e}"] * f for e in ("pos", "neg")
                               for b, f in (("lo", 0.995), ("hi", 1.01))}),
        }
        if "iout" in plan.cond(cname).benches:
            figs["xc_iout_ramp"] = dict({k: c[k] for k in ("boost_src", "boost_snk", "ce_src", "ce_snk")},
                                        src_ua=c["boost_src"] * 1.0, snk_ua=c["boost_snk"] * 1.0)  # 2Ib = 1 uA
            figs["xc_psrr_dc"] = {k: c[k] + 0.01 for k in ("psrr_p", "psrr_n", "cmrr")}
            figs["xc_noise"] = {"noise_1k": c["noise_1k"], "noise_int": c["noise_int"] * 0.999}
        if "thd" in plan.cond(cname).benches:
            figs["xc_thd"] = {"thd": c["thd"] + 0.01}
        for deck, f in figs.items():
            second[xc.run_key(deck, "ota", cname)] = {"deck": deck, "role": "ota", "condition": cname, "figures": f}
        second[xc.run_key("xc_slew", "class_a", cname)] = {
            "deck": "xc_slew", "role": "class_a", "condition": cname,
            "figures": {"sr_pos": ca["sr_pos"] * 1.001, "sr_neg": ca["sr_neg"] * 1.001}}
    doc = {"meta": {"mode": "short", "vdd_nom": 1.2, "cl_pf": 160.0, "conditions": list(CONDS)},
           "run_causes": [], "second": second}
    return doc, results, class_a, report


def judged(doc, results, class_a, report):
    rows = spec_check.load_spec(ROOT / "spec" / "spec.toml")
    return xc.judge_doc(copy.deepcopy(doc), results, class_a, report, rows, xc._summarise())


def failed_figures(d):
    return ({e["figure"] for e in d["pairs"] if e["verdict"] != "PASS"}
            | {w["row"] for w in d["worst"] if w["verdict"] != "PASS"})


class Judging(unittest.TestCase):
    def setUp(self):
        self.doc, self.res, self.ca, self.rep = synthetic()

    def test_untouched_set_passes(self):
        d = judged(self.doc, self.res, self.ca, self.rep)
        self.assertEqual(d["status"], "PASS", d["failed"])
        # every bench runs at both conditions of the short form's typical and cold-slow corner: every pair judged
        self.assertEqual(len(d["pairs"]), 2 * len(xc.PAIRS))

    def test_each_planted_fault_is_caught_on_its_figure(self):
        for fault, plant in damage.FAULTS.items():
            with self.subTest(fault=fault):
                doc0 = judged(self.doc, self.res, self.ca, self.rep)  # the worst rows the plant reads
                res, rep = copy.deepcopy(self.res), copy.deepcopy(self.rep)
                hit = plant(res, rep, doc0)
                d = judged(self.doc, res, self.ca, rep)
                self.assertEqual(d["status"], "FAIL", fault)
                self.assertTrue(hit & failed_figures(d), f"{fault}: damaged {hit}, failed {failed_figures(d)}")

    def test_typ_as_worst_fails_the_worst_check_not_a_pair(self):
        doc0 = judged(self.doc, self.res, self.ca, self.rep)
        rep = copy.deepcopy(self.rep)
        hit = damage.typ_as_worst(self.res, rep, doc0)
        d = judged(self.doc, self.res, self.ca, rep)
        self.assertTrue(all(e["verdict"] == "PASS" for e in d["pairs"]))
        bad = [w for w in d["worst"] if w["verdict"] == "FAIL"]
        self.assertEqual({w["row"] for w in bad}, hit)
        self.assertTrue(any("datasheet" in p for p in bad[0]["problems"]), bad[0]["problems"])

    def test_min_reported_for_max_fails(self):
        # the report's max Iq (a max row) replaced by its min: the worst column shows the best case
        rep = copy.deepcopy(self.rep)
        es = [e for e in rep["entries"] if e["row"] == "iq"]
        lo = min(e["measured"] for e in es)
        max(es, key=lambda e: e["measured"])["measured"] = lo
        d = judged(self.doc, self.res, self.ca, rep)
        self.assertIn("iq", failed_figures(d))

    def test_nan_or_missing_first_figure_fails(self):
        for how in ("nan", "missing", "string", "bench_error", "condition"):
            with self.subTest(how=how):
                res = copy.deepcopy(self.res)
                if how == "nan":
                    res["conditions"]["tt_27"]["thd"] = float("nan")
                elif how == "missing":
                    del res["conditions"]["tt_27"]["thd"]
                elif how == "string":
                    res["conditions"]["tt_27"]["thd"] = "-81"
                elif how == "bench_error":
                    res["errors"]["thd_tt_27"] = "ngspice run failed"
                else:
                    del res["conditions"]["ss_m40"]
                d = judged(self.doc, res, self.ca, self.rep)
                self.assertEqual(d["status"], "FAIL", how)

    def test_nan_missing_or_failed_second_run_fails(self):
        for how in ("nan", "missing_run", "error", "missing_role"):
            with self.subTest(how=how):
                doc = copy.deepcopy(self.doc)
                k = xc.run_key("xc_thd", "ota", "tt_27")
                if how == "nan":
                    doc["second"][k]["figures"]["thd"] = float("nan")
                elif how == "missing_run":
                    del doc["second"][k]
                elif how == "error":
                    doc["second"][k] = {"deck": "xc_thd", "role": "ota", "condition": "tt_27", "error": "x"}
                else:
                    del doc["second"][xc.run_key("xc_slew", "class_a", "tt_27")]
                d = judged(doc, self.res, self.ca, self.rep)
                self.assertEqual(d["status"], "FAIL", how)

    def test_missing_report_or_run_cause_fails(self):
        self.assertEqual(judged(self.doc, self.res, self.ca, None)["status"], "FAIL")
        doc = copy.deepcopy(self.doc)
        doc["run_causes"] = ["results: meta netlist_sha256 differs"]
        self.assertEqual(judged(doc, self.res, self.ca, self.rep)["status"], "FAIL")
        # a report entry left out (a condition not judged) fails the worst check
        rep = copy.deepcopy(self.rep)
        rep["entries"] = [e for e in rep["entries"] if not (e["row"] == "gbw" and e["condition"] == "ff_85")]
        self.assertIn("gbw", failed_figures(judged(self.doc, self.res, self.ca, rep)))

    def test_judge_pair(self):
        p = next(p for p in xc.PAIRS if p.id == "pm")
        self.assertEqual(xc.judge_pair(p, 89.0, 89.3), (89.3 - 89.0, "PASS"))
        self.assertEqual(xc.judge_pair(p, 89.0, 88.0)[1], "FAIL")
        self.assertEqual(xc.judge_pair(p, float("nan"), 89.0)[1], "FAIL")
        self.assertEqual(xc.judge_pair(p, None, 89.0)[1], "FAIL")
        q = next(p for p in xc.PAIRS if p.id == "gbw_ac")
        self.assertEqual(xc.judge_pair(q, 0.0, 44.0)[1], "FAIL")
        self.assertEqual(xc.judge_pair(q, 44.0, 44.2)[1], "PASS")


class DamageScript(unittest.TestCase):
    def test_damage_script_judges_copies_and_names_the_figure(self):
        doc, res, ca, rep = synthetic()
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            for name, obj in (("results.json", res), ("class_a.json", ca), ("report.json", rep)):
                (d / name).write_text(json.dumps(obj))
            doc["meta"].update(results=str(d / "results.json"), results_sha256=xc.sha256(d / "results.json"),
                               report=str(d / "report.json"), class_a_results=str(d / "class_a.json"),
                               variant_file=str(VARIANT), cell="nlcm_ota_default")
            doc = judged(doc, res, ca, rep)
            self.assertEqual(doc["status"], "PASS", doc["failed"])
            (d / "xc.json").write_text(json.dumps(doc))
            before = (d / "results.json").read_text()
            self.assertEqual(damage.main(["--crosscheck", str(d / "xc.json"), "--scratch", str(d / "s")]), 0)
            # the stored results are untouched; every fault's damaged copy is in the scratch folder
            self.assertEqual((d / "results.json").read_text(), before)
            for fault in damage.FAULTS:
                self.assertTrue((d / "s" / fault / "results.json").exists(), fault)
            # judge on the untouched files passes, on a damaged copy fails
            self.assertEqual(xc.main(["judge", "--crosscheck", str(d / "xc.json")]), 0)
            self.assertEqual(xc.main(["judge", "--crosscheck", str(d / "xc.json"), "--results",
                                      str(d / "s" / "gbw_x2" / "results.json")]), 1)
            # a cross-check whose untouched copies do not pass cannot vouch for a caught fault
            bad = copy.deepcopy(res)
            del bad["conditions"]["tt_27"]["thd"]
            (d / "results.json").write_text(json.dumps(bad))
            self.assertEqual(damage.main(["--crosscheck", str(d / "xc.json"), "--scratch", str(d / "t")]), 1)


if __name__ == "__main__":
    unittest.main()
