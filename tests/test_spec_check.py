"""Unit tests of tools/spec_check.py on synthetic results (limits are read from a spec written here
or from spec/spec.toml; nothing here depends on the values of the real limits)."""
import contextlib
import io
import json
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import run_benches as rb  # noqa: E402
import spec_check as sc  # noqa: E402
import benchplan as bp  # noqa: E402

SPEC = """
[[row]]
id = "gbw"
unit = "kHz"
kind = "min"
brief = 10.0
limit = 20.0
temp_scale = "inv_T"
where = "corners"

[[row]]
id = "iq"
unit = "uA"
kind = "max"
brief = 2.5
limit = 2.5
where = "corners"

[[row]]
id = "sr_ratio"
unit = "x"
kind = "min"
brief = 10.0
limit = 10.0
where = "corners"

[[row]]
id = "offset_3sigma"
unit = "mV"
kind = "max"
brief = 10.0
limit = 10.0
where = "mc"

[[row]]
id = "area"
unit = "um2"
kind = "max"
brief = 1500.0
limit = 1500.0
where = "layout"

[[row]]
id = "thd"
unit = "dB"
kind = "report"
paper = "-61.2"
where = "corners"
"""


SHORT = bp.plan("short")


def results(gbw_hot=19.0, iq=2.0, sr=0.3, off=5.0, mode="short"):
    """A complete results set of the plan of `mode` (every condition, every bench, every MC set)."""
    plan = bp.plan(mode)
    conds = {}
    for c in plan.conditions:
        conds[c.name] = {"temp": c.temp, "gbw": gbw_hot if c.temp == 85 else (30.0 if c.temp < 0 else 25.0), "iq": iq, "sr_pos": sr,
                         "sr_neg": sr * 1.5, "thd": -60.0}
    mc = {m.name: {"section": m.section, "temp": 27, "n": m.n, "offset_3sigma": off, "runs": [{}] * m.n,
                   "offset_mean_mv": 1.0, "offset_sigma_mv": (off - 1) / 3, "offset_3sigma_ci95": [off - 1, off + 1],
                   "pm_worst": 80.0, "pm_mean": 85.0, "pm_sigma": 1.0, "iq_max": iq, "iq_mc": {"mean": iq, "sigma": 0.01},
                   "gbw_mc": {"sigma": 0.5}, "offset_distinct": m.n} for m in plan.mc}
    return {"meta": {"mode": mode, "label": "schematic", "cell": "nlcm_ota_v"}, "conditions": conds, "mc": mc,
            "errors": {}}


def class_a(mode="short"):
    return {"meta": {"mode": mode}, "conditions": {c.name: {"sr_pos": 0.01 if c.temp < 85 else 0.02,
                                                            "sr_neg": 0.012 if c.temp < 85 else 0.02}
                                                   for c in bp.plan(mode, "class_a").conditions}, "errors": {}}


CLASS_A = class_a()
CLEAN = {"area_um2": 1000.0, "drc_errors": 0, "lvs_klayout_match": True, "lvs_netgen_match": True,
         "guard_ring_pass": True, "matching_pass": True}


class Limits(unittest.TestCase):
    def test_inv_t_scaling(self):
        row = {"id": "gbw", "limit": 20.0, "temp_scale": "inv_T"}
        self.assertAlmostEqual(sc.scaled_limit(row, 27.0), 20.0)
        self.assertAlmostEqual(sc.scaled_limit(row, 85.0), 20.0 * 300.15 / 358.15)
        self.assertAlmostEqual(sc.scaled_limit(row, -40.0), 20.0 * 300.15 / 233.15)
        self.assertEqual(sc.scaled_limit({"id": "x", "limit": 3.0}, 85.0), 3.0)

    def test_judge(self):
        self.assertEqual(sc.judge("min", 11.0, 10.0), ("PASS", 1.0))
        self.assertEqual(sc.judge("min", 9.0, 10.0), ("FAIL", -1.0))
        self.assertEqual(sc.judge("max", 9.0, 10.0), ("PASS", 1.0))
        self.assertEqual(sc.judge("max", None, 10.0), ("FAIL", None))
        self.assertEqual(sc.judge("report", -60.0, None), ("REPORT", None))
        # non-finite is never a figure, for limit and report rows alike
        for bad in (float("inf"), float("-inf"), float("nan"), None, "x"):
            self.assertEqual(sc.judge("min", bad, 10.0)[0], "FAIL")
            self.assertEqual(sc.judge("report", bad, None)[0], "FAIL")


class Evaluate(unittest.TestCase):
    def setUp(self):
        self.rows = tomllib.loads(SPEC)["row"]
        self.gate = sc.Gate(self.rows, "short")

    def ev(self, res, ca=CLASS_A, layout=CLEAN):
        return self.gate.evaluate(res, ca, layout)

    def status(self, entries, row, cond=None):
        return [e["status"] for e in entries if e["row"] == row and (cond is None or e["condition"] == cond)]

    def test_all_pass(self):
        e = self.ev(results())
        self.assertNotIn("FAIL", [x["status"] for x in e])
        self.assertEqual(self.gate.completeness(results(), "schematic"), [])
        self.assertEqual(self.gate.completeness_class_a(CLASS_A), [])

    def test_every_planned_condition_is_judged(self):
        e = self.ev(results())
        step_conds = [c.name for c in SHORT.conditions if "step" in c.benches]
        self.assertEqual(sorted(x["condition"] for x in e if x["row"] == "sr_ratio"), sorted(step_conds))
        self.assertEqual(len([x for x in e if x["row"] == "iq"]), len(SHORT.conditions))
        self.assertEqual(len([x for x in e if x["row"] == "offset_3sigma"]), len(SHORT.mc))

    def test_temperature_scaled_limit_decides(self):
        self.assertEqual(self.status(self.ev(results(gbw_hot=19.0)), "gbw", "ff_85"), ["PASS"])
        self.assertEqual(self.status(self.ev(results(gbw_hot=16.0)), "gbw", "ff_85"), ["FAIL"])

    def test_sr_ratio_uses_worse_edges(self):
        e = self.ev(results(sr=0.3))
        tt = [x for x in e if x["row"] == "sr_ratio" and x["condition"] == "tt_27"][0]
        self.assertAlmostEqual(tt["measured"], 0.3 / 0.01)
        ff = [x for x in e if x["row"] == "sr_ratio" and x["condition"] == "ff_85"][0]
        self.assertAlmostEqual(ff["measured"], 0.3 / 0.02)
        self.assertEqual(self.status(self.ev(results(sr=0.15)), "sr_ratio", "ff_85"), ["FAIL"])

    def test_missing_class_a_or_figure_fails(self):
        self.assertEqual(set(self.status(self.ev(results(), ca=None), "sr_ratio")), {"FAIL"})
        r = results()
        del r["conditions"]["tt_27"]["iq"]
        self.assertEqual(self.status(self.ev(r), "iq", "tt_27"), ["FAIL"])

    def test_missing_condition_fails_with_cause(self):
        r = results()
        del r["conditions"]["ff_85"]
        self.assertEqual(self.status(self.ev(r), "iq", "ff_85"), ["FAIL"])
        self.assertIn("schematic: planned condition ff_85 missing", self.gate.completeness(r, "schematic"))
        ca = class_a()
        del ca["conditions"]["ss_m40_vdd1p08"]
        self.assertIn("class-A reference: planned condition ss_m40_vdd1p08 missing", self.gate.completeness_class_a(ca))

    def test_only_typical_left_fails(self):
        r = results()
        r["conditions"] = {"tt_27": r["conditions"]["tt_27"]}
        causes = self.gate.completeness(r, "schematic")
        self.assertEqual(len(causes), len(SHORT.conditions) - 1)

    def test_short_monte_carlo_fails(self):
        r = results()
        r["mc"]["tt_mismatch"]["n"] = 2
        r["mc"]["tt_mismatch"]["runs"] = [{}, {}]
        self.assertIn("FAIL", self.status(self.ev(r), "offset_3sigma"))
        self.assertTrue(any("tt_mismatch has 2 runs" in c for c in self.gate.completeness(r, "schematic")))
        del r["mc"]["ss_mismatch"]
        self.assertTrue(any("ss_mismatch missing" in c for c in self.gate.completeness(r, "schematic")))

    def test_infinite_figure_fails(self):
        r = results()
        r["conditions"]["tt_27"]["gbw"] = float("inf")
        self.assertEqual(self.status(self.ev(r), "gbw", "tt_27"), ["FAIL"])
        r = results()
        r["conditions"]["tt_27"]["thd"] = float("nan")  # a report row too
        self.assertEqual(self.status(self.ev(r), "thd", "tt_27"), ["FAIL"])
        r = results()
        r["mc"]["ff_mismatch"]["pm_worst"] = None
        r["mc"]["ff_mismatch"]["offset_3sigma"] = float("inf")
        self.assertEqual(self.status(self.ev(r), "offset_3sigma", "mc ff_mismatch n=20"), ["FAIL"])

    def test_bench_error_fails_its_rows_only_there(self):
        r = results()
        r["errors"] = {"ac_loop_ss_m40": "ngspice run failed: simulation aborted"}
        e = self.ev(r)
        self.assertEqual(self.status(e, "gbw", "ss_m40"), ["FAIL"])
        self.assertEqual(self.status(e, "iq", "ss_m40"), ["PASS"])
        self.assertTrue(any("ac_loop_ss_m40 failed" in c for c in self.gate.completeness(r, "schematic")))

    def test_other_form_fails(self):
        self.assertTrue(any("'full' form" in c for c in self.gate.completeness(results(mode="full"), "schematic")))

    def test_area(self):
        self.assertEqual(self.status(self.ev(results(), layout={"area_um2": 1600.0}), "area"), ["FAIL"])
        self.assertEqual(self.status(self.ev(results(), layout={"area_um2": 1400.0}), "area"), ["PASS"])
        self.assertEqual(self.status(self.ev(results(), layout=None), "area"), ["FAIL"])


class Cli(unittest.TestCase):
    def run_cli(self, res, extra=(), post=None, class_a=CLASS_A, layout=CLEAN, keep=None):
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            (d / "spec.toml").write_text(SPEC)
            (d / "v.toml").write_text('name = "v"\nsupply_mv = 1200\n')
            b = d / "build" / "v"
            (b / "class_a").mkdir(parents=True)
            if res is not None:
                (b / "results_short.json").write_text(json.dumps(res))
            if class_a is not None:
                (b / "class_a" / "results_short.json").write_text(json.dumps(class_a))
            if layout is not None:
                (b / "layout.json").write_text(json.dumps(layout))
            if keep is not None:
                (b / "report_short.json").write_text(keep)
            args = ["--variant", "v", "--variant-file", str(d / "v.toml"), "--spec", str(d / "spec.toml"),
                    "--build", str(d / "build"), "--suffix", "_short", *extra]
            if post is not None:
                (d / "post.json").write_text(json.dumps(post))
                args += ["--post-layout", str(d / "post.json")]
            buf = io.StringIO()
            with contextlib.redirect_stdout(buf), contextlib.redirect_stderr(buf):
                try:
                    rc = sc.main(args)
                except Exception as e:  # noqa: BLE001 - the test looks at what is left on disk
                    rc = f"crash {e}"
            rep = b / "report_short.json"
            return rc, (json.loads(rep.read_text()) if rep.exists() else None), buf.getvalue()

    def test_pass_exit_zero(self):
        rc, rep, out = self.run_cli(results())
        self.assertEqual(rc, 0, out)
        self.assertEqual(rep["status"], "PASS")

    def test_fail_exit_nonzero_and_rows_named(self):
        rc, rep, _ = self.run_cli(results(iq=3.0, off=12.0))
        self.assertEqual(rc, 1)
        self.assertEqual(rep["failed_rows"], ["iq", "offset_3sigma"])

    def test_incomplete_fails_with_cause_named(self):
        r = results()
        del r["conditions"]["ff_85"]
        rc, rep, out = self.run_cli(r)
        self.assertEqual(rc, 1)
        self.assertEqual(rep["status"], "FAIL")
        self.assertIn("planned condition ff_85 missing", out)

    def test_missing_layout_fails_in_short_form(self):
        rc, rep, out = self.run_cli(results(), layout=None)
        self.assertEqual(rc, 1)
        self.assertIn("layout.json missing", out)

    def test_layout_verification_fails_when_unclean(self):
        rc, rep, out = self.run_cli(results(), layout=dict(CLEAN, drc_errors=2, lvs_netgen_match=False))
        self.assertEqual(rc, 1)
        self.assertIn("layout: drc_errors = 2", rep["causes"])
        self.assertIn("layout: lvs_netgen_match = False", rep["causes"])

    def test_stale_report_never_survives(self):
        stale = json.dumps({"status": "PASS"})
        rc, rep, _ = self.run_cli(None, keep=stale)          # no results at all
        self.assertEqual(rc, 1)
        self.assertEqual(rep["status"], "FAIL")
        r = results()
        r["mc"]["tt_mismatch"] = None                        # damaged enough to crash a naive reader
        rc, rep, _ = self.run_cli(r, keep=stale)
        self.assertTrue(rep is None or rep["status"] == "FAIL")
        self.assertNotEqual(rc, 0)

    def test_expect_fail_needs_a_measured_number(self):
        rc, _, out = self.run_cli(results(iq=3.0), ["--expect-fail", "iq"])
        self.assertEqual(rc, 0)
        self.assertIn("EXPECTED FAULT CAUGHT", out)
        rc, _, out = self.run_cli(results(iq=3.0), ["--expect-fail", "gbw"])
        self.assertEqual(rc, 1)
        rc, _, _ = self.run_cli(results(), ["--expect-fail", "iq"])
        self.assertEqual(rc, 1)
        r = results()
        del r["conditions"]["tt_27"]["iq"]                   # fails, but not on a number
        rc, _, out = self.run_cli(r, ["--expect-fail", "iq"])
        self.assertEqual(rc, 1, out)

    def test_bench_errors_fail(self):
        r = results()
        r["errors"] = {"thd_tt_27": "timed out"}
        rc, rep, out = self.run_cli(r)
        self.assertEqual(rc, 1)
        self.assertIn("thd", rep["failed_rows"])
        self.assertIn("bench thd_tt_27 failed", out)

    def test_post_layout_column_and_its_completeness(self):
        rc, rep, out = self.run_cli(results(), post=results(gbw_hot=15.0))
        self.assertEqual(rc, 1)
        self.assertEqual(rep["failed_rows"], [])
        self.assertEqual(rep["post_layout_failed_rows"], ["gbw"])
        p = results()
        p["errors"] = {"step_ff_85": "ngspice run failed: timestep too small"}
        del p["conditions"]["tt_27"]["gbw"]
        rc, rep, out = self.run_cli(results(), post=p)
        self.assertEqual(rc, 1)
        self.assertIn("post-layout: bench step_ff_85 failed", out)
        self.assertIn("gbw", rep["post_layout_failed_rows"])


class RealSpec(unittest.TestCase):
    def test_every_spec_row_is_measured_by_the_benches(self):
        """Each row of spec/spec.toml maps onto a figure the runner produces (or a derived one)."""
        rows = sc.load_spec(ROOT / "spec" / "spec.toml")
        produced = set(rb.FIGURES) | {"sr_ratio"}
        self.assertLessEqual(set(sc.ROW_BENCH), produced)
        for r in rows:
            if r["where"] == "corners":
                self.assertIn(r["id"], produced, f"spec row {r['id']} has no bench figure")
            elif r["where"] == "mc":
                self.assertIn(r["id"], sc.MC_KEYS, f"spec row {r['id']} has no MC statistic")
            else:
                self.assertEqual(r["where"], "layout")


if __name__ == "__main__":
    unittest.main()


class LoadScale(unittest.TestCase):
    def test_gbw_limit_scales_with_load_class(self):
        import spec_check as sc
        row = {"id": "gbw", "limit": 21.4, "temp_scale": "inv_T", "load_scale": "inv_CL", "load_ref_pf": 160}
        self.assertAlmostEqual(sc.scaled_limit(row, 27, 160.0), 21.4 * 300.15 / 300.15)
        self.assertAlmostEqual(sc.scaled_limit(row, 27, 10.0), 21.4 * 16)
        self.assertAlmostEqual(sc.scaled_limit(row, 85, 47.0), 21.4 * 160 / 47 * 300.15 / 358.15)
        with self.assertRaises(ValueError):
            sc.scaled_limit(dict(row, load_scale="cl"), 27, 10.0)
