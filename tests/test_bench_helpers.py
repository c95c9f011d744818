"""Unit tests of the measurement helpers of tools/run_benches.py, on synthetic data with known answers."""
import math
import re
import shutil
import tempfile
import sys
import tomllib
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import run_benches as rb  # noqa: E402


def two_pole(f, a0, p1, p2, rhp2=False, sign=1.0):
    s = 2j * np.pi * np.asarray(f)
    return sign * a0 / ((1 + s / (2 * np.pi * p1)) * ((1 - s / (2 * np.pi * p2)) if rhp2 else (1 + s / (2 * np.pi * p2))))


F = np.logspace(-2, 8, 1001)


class TianProbe(unittest.TestCase):
    def test_matches_exact_loop_gain_with_loading_on_both_sides(self):
        # OTA: current -gm*v_b into node a with output impedance Za; input side loads with Zb.
        gm = 2e-5
        s = 2j * np.pi * F
        za = 1 / (1 / 5e6 + s * 160e-12)
        zb = 1 / (1 / 2e6 + s * 3e-12)
        # run 1: V(b) - V(a) = 1
        vb = 1 / (1 + za * (gm + 1 / zb))
        va = vb - 1
        # run 2: 1 A into b, source shorted
        v = 1 / (gm + 1 / za + 1 / zb)
        i_probe = v / za + gm * v
        t = rb.tian_loop_gain(va, vb, i_probe)
        exact = gm * za * zb / (za + zb)
        np.testing.assert_allclose(t, exact, rtol=1e-9)

    def test_voltage_injection_alone_would_be_wrong_here(self):
        # the loading makes Tv differ from T: the test above really exercises the current run
        gm, za, zb = 2e-5, 5e6, 2e6
        vb = 1 / (1 + za * (gm + 1 / zb))
        tv = -(vb - 1) / vb
        self.assertGreater(abs(tv - gm * za * zb / (za + zb)) / (gm * za * zb / (za + zb)), 0.1)


class LoopMetrics(unittest.TestCase):
    def test_two_pole_stable(self):
        a0, p1, p2 = 100.0, 250.0, 4e6
        m = rb.loop_metrics(F, two_pole(F, a0, p1, p2))
        self.assertAlmostEqual(m["dc_gain_db"], 40.0, places=3)
        # exact unity crossing and margin of the two-pole function
        fc = [x for x in np.logspace(3, 6, 200001) if abs(two_pole(x, a0, p1, p2)) < 1][0]
        self.assertAlmostEqual(m["ugf_hz"] / fc, 1.0, places=3)
        pm_exact = 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))
        self.assertAlmostEqual(m["pm_deg"], pm_exact, places=1)
        self.assertAlmostEqual(m["p2_hz"] / 4e6, 1.0, delta=0.05)  # -135 deg ~ at p2 when p2 >> p1
        self.assertEqual(m["flags"], [])

    def test_low_margin_two_pole(self):
        m = rb.loop_metrics(F, two_pole(F, 1000.0, 100.0, 1e5))
        self.assertLess(m["pm_deg"], 60.0)
        self.assertGreater(m["pm_deg"], 0.0)

    def test_rhp_pole_gives_negative_margin_not_276(self):
        # RHP pole below the crossover: wrapped phase reading would be ~ +270 deg
        t = two_pole(F, 100.0, 250.0, 2e3, rhp2=True)
        m = rb.loop_metrics(F, t)
        self.assertIn("rhp_pole_or_phase_rise", m["flags"])
        self.assertLess(m["pm_deg"], 0.0)

    def test_positive_feedback_at_dc(self):
        m = rb.loop_metrics(F, two_pole(F, 100.0, 250.0, 4e6, sign=-1.0))
        self.assertIn("positive_feedback_at_dc", m["flags"])
        self.assertLess(m["pm_deg"], -90.0)

    def test_unwrap_starts_in_principal_range(self):
        h = np.exp(1j * np.radians(np.array([-190.0, -200.0, -210.0])))
        ph = rb.unwrapped_phase_deg(h)
        np.testing.assert_allclose(ph, [170.0, 160.0, 150.0], atol=1e-9)
        ph = rb.unwrapped_phase_deg(np.exp(1j * np.radians(np.linspace(0, -400, 50))))
        self.assertAlmostEqual(ph[-1], -400.0, places=6)


class StepMetrics(unittest.TestCase):
    def make(self, slope, tau, t0=5e-6, half=200e-6, step=0.4, v0=0.4, ring=False):
        t = np.linspace(0, t0 + 2 * half, 200001)
        v = np.full_like(t, v0)
        for te, sgn in ((t0, 1), (t0 + half, -1)):
            m = t >= te
            x = t[m] - te
            start = v0 if sgn > 0 else v0 + step
            if ring:  # damped ringing toward the final value
                y = sgn * step * (1 - np.exp(-x / tau) * np.cos(2 * np.pi * x / (4 * tau)))
            else:  # pure linear slewing
                y = np.where(x < step / slope, sgn * slope * x, sgn * step)
            v[m] = start + y
        return t, v

    def test_linear_slew(self):
        t, v = self.make(slope=0.5e6, tau=None)  # 0.5 V/us
        r = rb.step_metrics(t, v, 5e-6, 200e-6, 0.4)
        self.assertAlmostEqual(r["sr_pos"], 0.5, places=3)
        self.assertAlmostEqual(r["sr_neg"], 0.5, places=3)
        self.assertAlmostEqual(r["settle_pos"], 0.4 / 0.5e6 * 1e6 * (1 - 0.01), delta=0.01)
        self.assertAlmostEqual(r["overshoot_pos"], 0.0, places=6)
        self.assertAlmostEqual(r["step_error_mv"], 0.0, places=6)

    def test_ringing_overshoot_and_settling(self):
        tau = 5e-6
        t, v = self.make(slope=None, tau=tau, ring=True)
        r = rb.step_metrics(t, v, 5e-6, 200e-6, 0.4)
        x = np.linspace(0, 200e-6, 2000001)
        y = 1 - np.exp(-x / tau) * np.cos(2 * np.pi * x / (4 * tau))
        self.assertAlmostEqual(r["overshoot_pos"], (y.max() - 1) * 100, places=2)
        last_out = x[np.nonzero(np.abs(y - 1) > 0.01)[0][-1]] * 1e6
        self.assertAlmostEqual(r["settle_pos"], last_out, delta=0.01)

    def test_output_not_following(self):
        t = np.linspace(0, 405e-6, 4001)
        r = rb.step_metrics(t, np.zeros_like(t), 5e-6, 200e-6, 0.4)
        self.assertEqual(r["sr_pos"], 0.0)
        self.assertIsNone(r["settle_pos"])


class OtherHelpers(unittest.TestCase):
    def test_thd_of_known_harmonics(self):
        f0, fs = 1e3, 2e6
        t = np.arange(0, 6e-3 + 0.5 / fs, 1 / fs)
        v = 0.6 + 0.1 * np.sin(2 * np.pi * f0 * t) + 1e-4 * np.sin(2 * np.pi * 2 * f0 * t) \
            + 1e-4 * np.cos(2 * np.pi * 3 * f0 * t)
        thd, a1 = rb.thd_db(t, v, f0, 4)
        self.assertAlmostEqual(thd, 20 * math.log10(math.sqrt(2) * 1e-4 / 0.1), places=6)
        self.assertAlmostEqual(a1, 0.1, places=9)

    def test_iout_sweep_merges_the_two_outward_sweeps(self):
        with tempfile.TemporaryDirectory() as d:
            def write(name, vids):
                rows = [f"{v:.6e} {v * 1e-3:.6e} {v:.6e} {-1e-6:.6e} {v:.6e} {1e-6:.6e}" for v in vids]
                Path(d, name).write_text("\n".join(rows) + "\n")
            write("iout_p.dat", [0.0, 0.1, 0.2])
            write("iout_n.dat", [0.0, -0.1, -0.2])
            t = rb.iout_sweep(d)
        self.assertEqual(list(t[:, 0]), [-0.2, -0.1, 0.0, 0.1, 0.2])  # ascending, Vid = 0 once
        self.assertAlmostEqual(t[0, 1], -0.2e-3)

    def test_iout(self):
        vid = np.linspace(-1, 1, 5)
        iout = np.array([-50e-6, -1e-6, 0, 2e-6, 100e-6])
        ivdd = np.array([-15e-6, -3e-6, -2e-6, -4e-6, -101e-6])
        ivss = -ivdd - iout  # Kirchhoff (ngspice signs): what enters from vdd and from the output leaves through vss
        r = rb.iout_metrics(vid, iout, ivdd, 1e-6, ivss)
        self.assertAlmostEqual(r["boost"], 100.0)
        self.assertAlmostEqual(r["iout_snk_max_ua"], 50.0)
        self.assertAlmostEqual(r["ce"], 100 / 101)
        self.assertAlmostEqual(r["ce_src"], 100 / 101)
        # sinking 50 uA while drawing 15 uA from vdd: 65 uA through vss, CE = 50/65 (not 50/15 > 1)
        self.assertAlmostEqual(r["ce_snk"], 50 / 65)

    def test_rejection_and_noise(self):
        f = np.logspace(-2, 4, 61)
        self.assertAlmostEqual(rb.rejection_db(f, 100 * np.ones(61), 0.1 * np.ones(61)), 60.0)
        self.assertAlmostEqual(rb.rejection_db(f, 100 / (1 + 1j * f / 250), 0.1 * np.ones(61), 1e3),
                               20 * math.log10(100 / abs(1 + 4j) / 0.1), places=6)
        fn = np.linspace(1, 1e5, 100001)
        n = rb.noise_metrics(fn, 100e-9 * np.ones_like(fn))
        self.assertAlmostEqual(n["noise_1k"], 100.0, places=6)
        self.assertAlmostEqual(n["noise_int"], 100e-9 * math.sqrt(1e5 - 1) * 1e6, places=6)

    def test_noise_integral_in_power_law_segments(self):
        # exact on a coarse log grid for pure 1/f and white densities, and within 0.1 % of the closed form
        # for their sum at 10 points per decade (the short form's grid)
        f = np.logspace(0, 5, 51)
        self.assertAlmostEqual(rb.powerlaw_integral(f, 1e-12 / f) / (1e-12 * math.log(1e5)), 1.0, places=12)
        self.assertAlmostEqual(rb.powerlaw_integral(f, 4e-14 * np.ones_like(f)) / (4e-14 * (1e5 - 1)), 1.0, places=12)
        exact = 1e-12 * math.log(1e5) + 4e-16 * (1e5 - 1)
        self.assertLess(abs(rb.powerlaw_integral(f, 1e-12 / f + 4e-16) / exact - 1), 1e-3)
        # ngspice's own total is kept beside the figure, never instead of it
        n = rb.noise_metrics(f, np.sqrt(1e-12 / f), total_v=1.0)
        self.assertAlmostEqual(n["noise_int"], math.sqrt(1e-12 * math.log(1e5)) * 1e6, places=9)
        self.assertEqual(n["noise_int_ngspice"], 1e6)

    def test_wrdata_parsing(self):
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "x.dat"
            p.write_text(" 1 2 3 1 4 5\n 2 6 7 2 8 9\n 1 1 1 1 1 1\n 2 2 2 2 2 2\n")
            a = rb.read_wrdata(p)
            self.assertEqual(a.shape, (4, 6))
            np.testing.assert_array_equal(rb.complex_cols(a[:2], 1), [4 + 5j, 8 + 9j])
            runs = rb.split_runs(a)
            self.assertEqual([len(r) for r in runs], [2, 2])

    def test_parse_results(self):
        r = rb.parse_results("x\nRESULT iq_a 2.3e-06\nRESULT mc_vos_v 0 -0.003\nRESULT mc_vos_v 1 0.001\nRESULT bad x\n")
        self.assertEqual(r["iq_a"], [2.3e-06])
        self.assertEqual(r["mc_vos_v"], [[0.0, -0.003], [1.0, 0.001]])
        self.assertNotIn("bad", r)

    def test_render(self):
        self.assertEqual(rb.render("a @X@ b @Y_1@", {"X": 1, "Y_1": "z"}), "a 1 b z")
        with self.assertRaises(KeyError):
            rb.render("@MISSING@", {})

    def test_every_template_token_is_filled(self):
        variant = rb.read_toml(ROOT / "variants" / "default.toml")
        bias = rb.bias_of(variant)
        for mode in ("full", "short"):
            st = rb.bench_settings(mode, bias)
            common = {k: 1 for k in ("NETLIST", "CELL", "SECTION", "TEMP", "VDD", "VCM", "IBIAS", "CL", "SEED", "NRUNS",
                                     "OPCHECK", "VIDMAX")}  # VIDMAX: per condition (_bench_subs)
            for bench in rb.BENCHES + ["mc"]:
                rb.render((ROOT / "benches" / f"{bench}.cir").read_text(), dict(common, **st[bench]))

    def test_bias_and_class_a(self):
        v = rb.read_toml(ROOT / "variants" / "default.toml")
        b = rb.bias_of(v)
        self.assertAlmostEqual(b["ibias"], v["tail_current_pa"] * 1e-12 / v["bias_ratio"])
        self.assertAlmostEqual(b["vcm"], v["supply_mv"] / 2000)
        vf = dict(v, faults={"layout": "cap_node_a"})
        a = rb.class_a_of(vf)
        self.assertEqual(a["topology"], "class_a")
        self.assertNotIn("faults", a)
        self.assertEqual(a["tail_current_pa"], v["tail_current_pa"])
        self.assertEqual(a["mirror_ratio_k"], v["mirror_ratio_k"])
        self.assertEqual(tomllib.loads(rb.dump_toml(a)), a)

    def test_every_deck_declares_its_opcheck(self):
        for bench in rb.BENCHES + ["mc"]:
            text = (ROOT / "benches" / f"{bench}.cir").read_text()
            groups = rb.opcheck_groups(text)
            self.assertIn("@OPCHECK@", text)
            for g in groups:
                self.assertRegex(text, rf"(?m)^{g['supply']} ")
                for i in g["insts"] + g["bias"]:
                    self.assertRegex(text, rf"(?m)^{i} ")

    def test_conditions(self):
        full = rb.conditions("full")
        self.assertEqual(len(full), 11)
        self.assertIn(("ss", -40), full)
        self.assertEqual(rb.cond_name("ff", -40), "ff_m40")
        short = rb.conditions("short")
        self.assertIn(("tt", 27), short)
        self.assertGreaterEqual(len(short), 3)


if __name__ == "__main__":
    unittest.main()


NETLIST = """.subckt ota inp inn out ibias vdd vss
XM3 c a vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1
XM5 out a vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1
XM1 a inp tail vss sg13_lv_nmos w=20u l=2u ng=4 m=1
XMT tail ibias vss vss sg13_lv_nmos w=4u l=8u ng=8 m=1
Rleak vdd vss 200k
.ends ota
"""


SPICEINIT = ROOT / "build" / "spiceinit"


class RunProvesItself(unittest.TestCase):
    def test_failure_signatures(self):
        ok = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nRESULT done 1\n"
        self.assertEqual(rb.ngspice_failures(ok), [])
        for line, what in (("tran simulation(s) aborted", "simulation aborted"),
                           ("doAnalyses: TRAN:  Timestep too small; initial timepoint", "timestep too small"),
                           ("Warning: gmin stepping failed", "gmin stepping failed"),
                           ("Warning: source stepping failed", "source stepping failed"),
                           ("Error: no such vector v(x)", "ngspice error"),
                           ("Warning: singular matrix:  check node a\nRESULT x 1", "singular matrix"),
                           ("doAnalyses: iteration limit reached", "no convergence")):
            self.assertEqual(rb.ngspice_failures(ok + line + "\n")[0][0], what, line)
        recovered = ("Warning: singular matrix:  check nodes n.x1.xmb#GP and vss#branch\n\n"
                     "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
        self.assertEqual(rb.ngspice_failures(recovered), [])
        handed = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                  "Warning: True gmin stepping failed\nNote: Starting source stepping\n")
        self.assertEqual(rb.ngspice_failures(handed + "Note: Source stepping completed\n"), [])
        self.assertEqual(rb.ngspice_failures(handed + "Warning: source stepping failed\n")[0][0], "gmin stepping failed")
        # the longer chain seen at the two-stage's Iout-Vid sweep (tt -40 C, 1.08 V, CM 0.4 V): dynamic gmin
        # failed, true gmin failed, source stepping with a singular-matrix warning, then completed: recovered
        chain = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                 "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                 "Note: Starting source stepping\nWarning: singular matrix:  check node n.x1.xrz.nr1#i2\n\n")
        self.assertEqual(rb.ngspice_failures(chain + "Note: Source stepping completed\n"), [])
        self.assertTrue(rb.ngspice_failures(chain + "Warning: source stepping failed\n"))
        self.assertTrue(rb.ngspice_failures(chain + "tran simulation(s) aborted\nNote: Source stepping completed\n"))

    def test_real_aborted_transient_is_caught(self):
        """A real deck that aborts but still prints RESULT done (tests/cases/ngspice/aborted_tran.cir)."""
        with tempfile.TemporaryDirectory() as d:
            text, _ = rb.run_ngspice((ROOT / "tests/cases/ngspice/aborted_tran.cir").read_text(), Path(d) / "w",
                                     SPICEINIT)
        self.assertIn("done", rb.parse_results(text))
        whats = {w for w, _ in rb.ngspice_failures(text)}
        self.assertIn("simulation aborted", whats)
        self.assertIn("timestep too small", whats)

    def test_count_limit_signature(self):
        """The count limit having fired is a failure named with its limit; an error that merely says
        'Simulation interrupted' is not taken for it."""
        fired = "1 : condition met: stop  after 50\ndoAnalyses: pause requested\ntran simulation interrupted\n"
        hits = rb.ngspice_failures("RESULT done 1\n" + fired)
        self.assertEqual(len(hits), 3, hits)
        self.assertEqual({w for w, _ in hits}, {"exceeded 50 analysis points (count limit)"})
        self.assertEqual(rb.count_limit_failures(fired), hits)
        err = "Error: unknown subckt: x1 inp out out ibias vdd vss cell\n    Simulation interrupted due to error!\n"
        self.assertEqual([w for w, _ in rb.ngspice_failures(err)], ["ngspice error"])
        self.assertEqual(rb.count_limit_failures(err), [])

    def test_point_limit_follows_every_control_line(self):
        deck = ("* two control blocks\nR1 a 0 1k\n.control\nop\n.endc\nV1 a 0 1\n.CONTROL\nrepeat 2\n"
                "  reset\n  tran 1n 1u\nend\n.endc\n.end\n")
        out = rb.with_point_limit(deck, 123).splitlines()
        ctrl = [i for i, l in enumerate(out) if l.strip().lower() == ".control"]
        self.assertEqual(len(ctrl), 2)
        for i in ctrl:
            self.assertEqual(out[i + 1], "stop after 123")
        # `reset` re-loads the circuit and drops its breakpoints: the limit is set again after it
        k = out.index("  reset")
        self.assertEqual(out[k + 1], "  stop after 123")
        self.assertEqual(sum(l.strip() == "stop after 123" for l in out), 3)
        # nothing else changes
        self.assertEqual([l for l in out if l.strip() != "stop after 123"], deck.splitlines())
        default = rb.with_point_limit(deck).splitlines()
        self.assertEqual(default[default.index(".control") + 1], f"stop after {rb.MAX_ANALYSIS_POINTS}")
        with self.assertRaises(ValueError):
            rb.with_point_limit("* no control block\nR1 a 0 1k\n.op\n.end\n")
        # every bench of benches/ gets the limit as the first command of its .control block
        for b in rb.BENCHES + ["mc"]:
            text = rb.with_point_limit((rb.BENCH_DIR / f"{b}.cir").read_text()).splitlines()
            i = next(i for i, l in enumerate(text) if l.strip() == ".control")
            self.assertEqual(text[i + 1], f"stop after {rb.MAX_ANALYSIS_POINTS}", b)

    def test_real_count_limit(self):
        """tests/cases/ngspice/too_many_points.cir: a transient of about 10000 points. Under a limit of
        1000 it is interrupted (the deck still prints RESULT done) and the run fails, named as the count
        limit; also after a `reset`; under the default limit it runs to its end with no failure."""
        deck = (ROOT / "tests/cases/ngspice/too_many_points.cir").read_text()
        with tempfile.TemporaryDirectory() as d:
            for tag, text in (("plain", deck), ("reset", deck.replace(".control\n", ".control\nreset\n", 1))):
                log, _ = rb.run_ngspice(text, Path(d) / tag, SPICEINIT, max_points=1000)
                res = rb.parse_results(log)
                self.assertIn("done", res, tag)
                self.assertLessEqual(res["npts"][0], 1000, tag)
                whats = {w for w, _ in rb.ngspice_failures(log)}
                self.assertEqual(whats, {"exceeded 1000 analysis points (count limit)"}, tag)
            log, _ = rb.run_ngspice(deck, Path(d) / "default", SPICEINIT)
        self.assertEqual(rb.ngspice_failures(log), [])
        res = rb.parse_results(log)
        self.assertIn("done", res)
        self.assertGreater(res["npts"][0], 10000)
        self.assertLess(res["npts"][0], rb.MAX_ANALYSIS_POINTS)

    def test_step_has_its_own_count_limit(self):
        """The step's transient is bounded to STEP_POINT_FACTOR (3) x its grid, in both modes; a 0 or garbled
        grid raises instead of giving no limit."""
        bias = {"cl": 160e-12, "itail": 1e-6}
        for mode, n in (("short", rb.STEP_POINTS_SHORT), ("full", rb.STEP_POINTS_FULL)):
            s = rb.bench_settings(mode, bias)["step"]
            self.assertEqual(rb.step_point_limit(s), 3 * n, mode)
        self.assertEqual(rb.STEP_POINT_FACTOR, 3)
        s = dict(rb.bench_settings("short", bias)["step"], TSTEP="0")
        self.assertRaises(ZeroDivisionError, rb.step_point_limit, s)
        s = dict(rb.bench_settings("short", bias)["step"], TSTOP="x")
        self.assertRaises(ValueError, rb.step_point_limit, s)

    def test_devices_and_opcheck_snippet(self):
        devs = rb.dut_devices(NETLIST, "ota")
        self.assertEqual([d["name"] for d in devs], ["XM3", "XM5", "XM1", "XMT"])
        snip = rb.opcheck_snippet([{"supply": "Vdd", "bias": ["Ib"], "insts": ["X1"]}], devs)
        self.assertIn("echo RESULT opk_sup_0 $&i(vdd)", snip)
        self.assertIn("@n.x1.xm3.nsg13_lv_pmos[ids]", snip)
        self.assertNotIn("xm1", snip)  # only devices with drain or source on vdd

    def test_kirchhoff_identity(self):
        g = [{"supply": "Vdd", "bias": ["Ib"], "insts": ["X1"]}]
        good = {"opk_sup_0": [-2.36e-6], "opk_dev_0": [0.534e-6, 0.496e-6, 0.630e-6, 0.575e-6]}
        rec, err = rb.opcheck_eval(good, g, 0.125e-6)
        self.assertIsNone(err)
        self.assertLess(rec[0]["rel"], 0.01)
        # a 200 kOhm leak from vdd to vss draws 6 uA the devices do not explain
        leak = dict(good, opk_sup_0=[-2.36e-6 - 1.2 / 200e3])
        _, err = rb.opcheck_eval(leak, g, 0.125e-6)
        self.assertIn("Kirchhoff", err)
        _, err = rb.opcheck_eval({"opk_sup_0": [-1e-6]}, g, 0.125e-6)
        self.assertIn("missing", err)
        # Monte Carlo: one value per run; run 1 leaks
        mc = {"opk_sup_0": [-2.36e-6, -8.36e-6], "opk_dev_0": good["opk_dev_0"] * 2}
        self.assertIsNone(rb.opcheck_eval(mc, g, 0.125e-6, run=0)[1])
        self.assertIsNotNone(rb.opcheck_eval(mc, g, 0.125e-6, run=1)[1])

    def test_region_check_and_binding(self):
        sch = rb.dut_devices(NETLIST, "ota")
        ext = [dict(sch[0], name="X7", d="vdd", s="c"), dict(sch[1], name="X9")]  # a flipped finger binds too
        b = rb.bind_devices(ext, sch)
        self.assertEqual(b, {"X7": "XM3", "X9": "XM5"})
        # two dummies alike but for their bulk (MDL on the PMOS, MDK on the NMOS side): the bulk
        # decides; without it neither binds
        dl = {"name": "XMDL", "d": "vdd", "g": "vss", "s": "vdd", "b": "vdd", "model": "sg13_lv_pmos"}
        dk = {"name": "XMDK", "d": "vdd", "g": "vss", "s": "vdd", "b": "vss", "model": "sg13_lv_nmos"}
        ext2 = [dict(dk, name="X28"), dict(dl, name="X30"), dict(dl, name="X31", b="")]
        self.assertEqual(rb.bind_devices(ext2, [dl, dk]), {"X28": "XMDK", "X30": "XMDL", "X31": None})
        res = {"opdev_X7": [[0.5e-6, 0.0635, 0.111, 0.34, 0.35]], "opdev_X9": [[0.6e-6, 0.60, 0.111, 0.34, 0.35]]}
        table, err = rb.region_check(res, ext, b, "class_ab", 60)
        self.assertIsNone(err, err)
        self.assertEqual(table["X7"]["region"], "triode_edge")
        # M3 pushed into saturation (e.g. narrowed): the hand analysis' region is lost
        res["opdev_X7"] = [[0.5e-6, 0.150, 0.111, 0.34, 0.35]]
        _, err = rb.region_check(res, ext, b, "class_ab", 60)
        self.assertIn("X7 (XM3): sat", err)

    def test_chi2_and_sigma_interval(self):
        # chi-square quantiles (tables): k = 19: 8.907 / 32.852; k = 59: 39.662 / 82.117
        self.assertAlmostEqual(rb.chi2_ppf(0.025, 19), 8.907, places=2)
        self.assertAlmostEqual(rb.chi2_ppf(0.975, 19), 32.852, places=2)
        self.assertAlmostEqual(rb.chi2_ppf(0.025, 59), 39.662, places=2)
        self.assertAlmostEqual(rb.chi2_ppf(0.975, 59), 82.117, places=2)
        lo, hi = rb.ci95_sigma(1.0, 60)
        self.assertAlmostEqual(lo, 0.848, places=2)
        self.assertAlmostEqual(hi, 1.220, places=2)

    def test_kirchhoff_on_each_rail_real_op(self):
        """tests/cases/ngspice/kcl_rails.cir through ngspice: clean, both rails balance; a 1 MOhm leak from out
        to vss inside the cell fails the vss identity alone (vdd holds: the PMOS feeds the leak); one from vdd to
        out fails the vdd identity alone (vss holds). ngspice and the kit's models must be there: this test
        does not skip."""
        self.assertTrue(SPICEINIT.exists(), f"{SPICEINIT} missing (make build/spiceinit)")
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice not on PATH")
        tpl = (ROOT / "tests/cases/ngspice/kcl_rails.cir").read_text()
        groups = rb.opcheck_groups(tpl)
        self.assertEqual([(g["rail"], g["supply"]) for g in groups], [("vdd", "Vdd"), ("vss", "Vss")])
        got = {}
        with tempfile.TemporaryDirectory() as d:
            for tag, leak in (("clean", ""), ("out_vss", "Rleak out vss 1meg"), ("vdd_out", "Rleak vdd out 1meg")):
                cell = tpl.replace("@LEAK@", leak)
                devs = rb.dut_devices(cell, "kclcell")
                deck = rb.render(cell, {"LEAK": leak, "OPCHECK": rb.opcheck_snippet(groups, devs)})
                log, _ = rb.run_ngspice(deck, Path(d) / tag, SPICEINIT)
                self.assertEqual(rb.ngspice_failures(log), [], tag)
                res = rb.parse_results(log)
                self.assertIn("done", res, tag)
                self.assertEqual(len(res["opk_dev_0"]), 1, tag)  # XMP on vdd
                self.assertEqual(len(res["opk_dev_1"]), 2, tag)  # XMB and XMN on vss
                got[tag] = rb.opcheck_eval(res, groups, 1e-6)
        recs, err = got["clean"]
        self.assertIsNone(err, err)
        self.assertTrue(all(r["rel"] < 1e-3 for r in recs), recs)
        for tag, rail in (("out_vss", "vss"), ("vdd_out", "vdd")):
            recs, err = got[tag]
            self.assertIsNotNone(err, tag)
            self.assertEqual(err.count("Kirchhoff at "), 1, err)
            self.assertIn(f"Kirchhoff at V{rail[1:]} ({rail})", err)
            for r in recs:
                self.assertEqual(r["rel"] > 0.05, r["rail"] == rail, (tag, r))


class MergeParallel(unittest.TestCase):
    def test_identical_fingers_fold_into_m(self):
        net = (".subckt ota inp inn out ibias vdd vss\n"
               "X0 c a vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n"
               "X1 c a vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n"
               "X2 c a vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u\n"
               "X3 vdd a c vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n"
               "C0 a vss 1f\n.ends ota\nXtop a b c ota\n")
        m = rb.merge_parallel(net, "ota")
        devs = rb.dut_devices(m, "ota")
        # only fingers equal in every net and parameter merge: the edge finger (other AD) and the
        # flipped finger (drain and source swapped) stay single
        self.assertEqual(len(devs), 3)
        self.assertIn("X0 c a vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u m=2", m)
        self.assertIn("C0 a vss 1f", m)
        self.assertIn("Xtop a b c ota", m)
        self.assertEqual(m.index(".ends ota") > m.index("X3 "), True)


DEFAULT_NET = ROOT / "build" / "default" / "nlcm_ota_default.spice"


class PlantedOnTheRealNetlist(unittest.TestCase):
    """The run-proving checks on the generated default netlist: clean as generated; a 200 kOhm leak
    from vdd to vss inside the cell fails Kirchhoff; M3 and M4 drawn 4x narrower leave the triode
    edge (their VDS rises above vdss) and fail the region check."""

    def run_op(self, text, tag):
        import benchplan as bp
        v = rb.read_toml(ROOT / "variants" / "default.toml")
        bias = rb.bias_of(v)
        with tempfile.TemporaryDirectory() as d:
            net = Path(d) / "dut.spice"
            net.write_text(text)
            devs = rb.dut_devices(text, "nlcm_ota_default")
            sch = rb.dut_devices(DEFAULT_NET.read_text(), "nlcm_ota_default")
            sizing = ROOT / "build" / "default" / "sizing.toml"
            ctx = {"netlist": str(net), "cell": "nlcm_ota_default", "bias": bias,
                   "settings": rb.bench_settings("short", bias), "workroot": Path(d) / tag, "spiceinit": SPICEINIT,
                   "devices": devs, "binding": rb.bind_devices(devs, sch), "topology": "class_ab",
                   "vds3_mv": rb._sizing_vds3(sizing), "region_cond": "tt_27"}
            return rb.job_bench("op", bp.Condition("tt", 27), ctx)

    def test_clean_leak_and_narrow_load(self):
        text = DEFAULT_NET.read_text()
        r = self.run_op(text, "clean")
        self.assertNotIn("_error", r, r.get("_error"))
        r = self.run_op(text.replace(".ends", "Rleak vdd vss 200k\n.ends", 1), "leak")
        self.assertIn("Kirchhoff", r.get("_error", ""))
        narrow = re.sub(r"^(XM[34] .* w=)([0-9.]+)u", lambda m: f"{m.group(1)}{float(m.group(2)) / 4:g}u", text, flags=re.M)
        self.assertNotEqual(narrow, text)
        r = self.run_op(narrow, "narrow")
        self.assertIn("region check", r.get("_error", ""))
        self.assertIn("XM3", r["_error"])


class StepBenchStatement(unittest.TestCase):
    """The datasheet names the step bench's integration from the deck the sign-off ran (issue 30): the
    error-controlled bench says so, a fixed grid gives only its points, no deck gives nothing."""

    def test_datasheet_names_the_step_integration(self):
        import datasheet  # noqa: E402  (matplotlib: only here)
        template = (ROOT / "benches" / "step.cir").read_text()
        with tempfile.TemporaryDirectory() as d:
            b = Path(d)
            self.assertEqual(datasheet.step_points(b), "")
            deck = b / "runs_schematic_full" / "step_tt_27" / "bench.cir"
            deck.parent.mkdir(parents=True)
            s = rb.bench_settings("full", {"cl": 160e-12, "itail": 1e-6})["step"]
            deck.write_text(template.replace("@TSTEP@", s["TSTEP"]).replace("@TSTOP@", s["TSTOP"]))
            got = datasheet.step_points(b)
            self.assertIn("the converged step of issue 30", got)
            self.assertIn(f"at most {rb.STEP_POINTS_FULL} time points apart", got)
            deck.write_text(deck.read_text().replace("option method=gear reltol=1e-6 trtol=1",
                                                     "option method=gear reltol=1e-4"))
            self.assertEqual(datasheet.step_points(b), f", over {rb.STEP_POINTS_FULL} time points")


class DatasheetStatusIsTheVerdict(unittest.TestCase):
    """Issue 31: the datasheet's status is the sign-off's verdict, every part of it. A failing cross-check
    planted on a copy (its document's status FAIL), one made of other results, a missing one, and a layout
    part not run each turn the page's status to FAIL naming the part; all parts passing give PASS."""

    def setUp(self):
        import datasheet  # noqa: E402
        import hashlib
        import json
        self.ds, self.json = datasheet, json
        self.tmp = tempfile.TemporaryDirectory()
        self.b = Path(self.tmp.name)
        (self.b / "results.json").write_text('{"conditions": {}}')
        self.sha = hashlib.sha256((self.b / "results.json").read_bytes()).hexdigest()
        self.rep = {"status": "PASS", "failed_rows": [], "post_layout_failed_rows": [], "causes": []}
        self.lay = {"drc_errors": 0, "lvs_klayout_match": True, "lvs_netgen_match": True, "guard_ring_pass": True,
                    "matching_pass": True}

    def tearDown(self):
        self.tmp.cleanup()

    def status(self, xc=None, lay=None, rep=None, two_stage=False):
        p = self.b / "crosscheck.json"
        if xc is None:
            p.unlink(missing_ok=True)
        else:
            p.write_text(self.json.dumps(xc))
        parts = self.ds.signoff_parts(self.b, rep or self.rep, self.lay if lay is None else lay, two_stage)
        return self.ds.status_text(parts, [], [])

    def test_every_part(self):
        good = {"status": "PASS", "failed": [], "meta": {"results_sha256": self.sha}}
        self.assertTrue(self.status(good).startswith("**PASS**"), self.status(good))
        bad = {"status": "FAIL", "failed": ["gbw_step at tt_27"], "meta": {"results_sha256": self.sha}}
        st = self.status(bad)
        self.assertTrue(st.startswith("**FAIL**") and "cross-check FAIL (gbw_step at tt_27)" in st, st)
        other = dict(good, meta={"results_sha256": "0" * 64})
        self.assertIn("cross-check not run (its results are not these", self.status(other))
        self.assertIn("cross-check not run (build/<v>/crosscheck.json missing)", self.status(None))
        # the two-stage's sign-off has no cross-check part (yet): not required
        self.assertTrue(self.status(None, two_stage=True).startswith("**PASS**"))
        lay = dict(self.lay)
        del lay["matching_pass"]
        self.assertIn("layout FAIL (MC.1 not run)", self.status(good, lay=lay))
        self.assertIn("layout FAIL (DRC 3)", self.status(good, lay=dict(self.lay, drc_errors=3)))
        rep = dict(self.rep, status="FAIL", failed_rows=["gbw"])
        self.assertIn("table FAIL (gbw)", self.status(good, rep=rep))
        self.assertNotIn(". ", self.status(dict(bad, failed=["a. b"])))


class ProgressEta(unittest.TestCase):
    def test_eta_prices_each_pending_run_by_its_kind(self):
        done = {("mc", "a", 1): {"_time_s": 30.0}, ("step", "tt_27"): {"_time_s": 2.0}, ("step", "ss_m40"): {"_time_s": 4.0}}
        pending = {1: ("step", "ff_85"), 2: ("ac_loop", "tt_27"), 3: ("mc", "b", 2)}
        # step 3 s (its mean), ac_loop 12 s (no ac_loop yet: the mean of all), mc 30 s; over 2 jobs
        self.assertAlmostEqual(rb.eta_s(done, pending, 2), (3.0 + 12.0 + 30.0) / 2)
        self.assertEqual(rb.eta_s({}, pending, 2), 0.0)
        self.assertEqual(rb.eta_s(done, {}, 2), 0.0)


class VerdictNamesTheFailedStep(unittest.TestCase):
    """Issue 31: a set-up step that breaks before the preview's verdict (cargo without a toolchain) is named,
    not the log's last line; a refusal is quoted."""

    def run_verdict(self, text):
        import io
        import time as _t
        from contextlib import redirect_stdout
        import verdict  # noqa: E402
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "preview.log"
            p.write_text(text)
            out = io.StringIO()
            with redirect_stdout(out):
                rc = verdict.main(["--variant", "x", "--build", d, "--t0", str(_t.time()), "--preview", str(p)])
        return rc, out.getvalue()

    def test_setup_step_and_refusal(self):
        rc, out = self.run_verdict("cargo build --release --locked -q\nerror: rustup could not choose a version of cargo\n"
                                   "make: *** [Makefile:60: target/release/nlcm] Error 1\ntouch .venv/stamp\n")
        self.assertEqual(rc, 1)
        self.assertIn("set-up step target/release/nlcm failed (exit 1)", out)
        self.assertIn("rustup could not choose", out)
        self.assertNotIn("touch", out)
        rc, out = self.run_verdict("row ...\npreview of v: REFUSED: core area drawn 1600 um2, limit 1500 um2\n")
        self.assertIn("refused before any bench", out)
        self.assertIn("core area drawn 1600 um2", out)
