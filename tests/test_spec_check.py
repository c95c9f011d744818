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


def results(gbw_hot=19.0, iq=2.0, sr=0.3, off=5.0):
    return {"meta": {"mode": "short", "label": "schematic"},
            "conditions": {"tt_27": {"temp": 27, "gbw": 25.0, "iq": iq, "sr_pos": sr, "sr_neg": sr * 1.5, "thd": -60.0},
                           "ff_85": {"temp": 85, "gbw": gbw_hot, "iq": iq, "sr_pos": sr, "sr_neg": sr, "thd": -61.0}},
            "mc": {"section": "mos_tt_mismatch", "temp": 27, "n": 20, "offset_3sigma": off,
                   "offset_mean_mv": 1.0, "offset_sigma_mv": (off - 1) / 3, "pm_worst": 80.0, "pm_mean": 85.0,
                   "pm_sigma": 1.0, "gbw_mc": {"sigma": 0.5}, "offset_distinct": 20},
            "errors": {}}


CLASS_A = {"conditions": {"tt_27": {"sr_pos": 0.01, "sr_neg": 0.012}, "ff_85": {"sr_pos": 0.02, "sr_neg": 0.02}}}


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


class Evaluate(unittest.TestCase):
    def setUp(self):
        self.rows = tomllib.loads(SPEC)["row"]

    def status(self, entries, row, cond=None):
        return [e["status"] for e in entries if e["row"] == row and (cond is None or e["condition"] == cond)]

    def test_all_pass_and_area_absent_is_not_a_failure(self):
        e = sc.evaluate(self.rows, results(), CLASS_A, None)
        self.assertNotIn("FAIL", [x["status"] for x in e])
        self.assertEqual(self.status(e, "area"), ["NOT MEASURED"])

    def test_temperature_scaled_limit_decides(self):
        # 19 kHz at 85 C: above 20*300.15/358.15 = 16.76 -> PASS; 16 kHz -> FAIL
        self.assertEqual(self.status(sc.evaluate(self.rows, results(gbw_hot=19.0), CLASS_A, None), "gbw", "ff_85"), ["PASS"])
        self.assertEqual(self.status(sc.evaluate(self.rows, results(gbw_hot=16.0), CLASS_A, None), "gbw", "ff_85"), ["FAIL"])

    def test_sr_ratio_uses_worse_edges(self):
        e = sc.evaluate(self.rows, results(sr=0.3), CLASS_A, None)
        tt = [x for x in e if x["row"] == "sr_ratio" and x["condition"] == "tt_27"][0]
        self.assertAlmostEqual(tt["measured"], 0.3 / 0.01)
        ff = [x for x in e if x["row"] == "sr_ratio" and x["condition"] == "ff_85"][0]
        self.assertAlmostEqual(ff["measured"], 0.3 / 0.02)
        e = sc.evaluate(self.rows, results(sr=0.15), CLASS_A, None)
        self.assertEqual(self.status(e, "sr_ratio", "ff_85"), ["FAIL"])

    def test_missing_class_a_or_figure_fails(self):
        e = sc.evaluate(self.rows, results(), None, None)
        self.assertEqual(set(self.status(e, "sr_ratio")), {"FAIL"})
        r = results()
        del r["conditions"]["tt_27"]["iq"]
        self.assertEqual(self.status(sc.evaluate(self.rows, r, CLASS_A, None), "iq", "tt_27"), ["FAIL"])

    def test_area_present(self):
        self.assertEqual(self.status(sc.evaluate(self.rows, results(), CLASS_A, {"area_um2": 1600.0}), "area"), ["FAIL"])
        self.assertEqual(self.status(sc.evaluate(self.rows, results(), CLASS_A, {"area_um2": 1400.0}), "area"), ["PASS"])
        self.assertEqual(self.status(sc.evaluate(self.rows, results(), CLASS_A, {}), "area"), ["FAIL"])


class Cli(unittest.TestCase):
    def run_cli(self, res, extra=(), post=None, class_a=CLASS_A, layout=None):
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            (d / "spec.toml").write_text(SPEC)
            b = d / "build" / "v"
            (b / "class_a").mkdir(parents=True)
            (b / "results.json").write_text(json.dumps(res))
            if class_a is not None:
                (b / "class_a" / "results.json").write_text(json.dumps(class_a))
            if layout is not None:
                (b / "layout.json").write_text(json.dumps(layout))
            args = ["--variant", "v", "--spec", str(d / "spec.toml"), "--build", str(d / "build"), *extra]
            if post is not None:
                (d / "post.json").write_text(json.dumps(post))
                args += ["--post-layout", str(d / "post.json")]
            buf = io.StringIO()
            with contextlib.redirect_stdout(buf):
                rc = sc.main(args)
            return rc, json.loads((b / "report.json").read_text()), buf.getvalue()

    def test_pass_exit_zero(self):
        rc, rep, out = self.run_cli(results())
        self.assertEqual(rc, 0)
        self.assertEqual(rep["status"], "PASS")
        self.assertIn("not measured", out.lower())

    def test_fail_exit_nonzero_and_rows_named(self):
        rc, rep, _ = self.run_cli(results(iq=3.0, off=12.0))
        self.assertEqual(rc, 1)
        self.assertEqual(rep["failed_rows"], ["iq", "offset_3sigma"])

    def test_layout_verification_rides_along_and_fails_when_unclean(self):
        clean = {"area_um2": 1000.0, "drc_errors": 0, "lvs_klayout_match": True, "lvs_netgen_match": True,
                 "guard_ring_pass": True}
        rc, rep, _ = self.run_cli(results(), layout=clean)
        self.assertEqual(rc, 0)
        self.assertEqual(rep["layout_verification"]["drc_errors"], 0)
        rc, rep, out = self.run_cli(results(), layout=dict(clean, drc_errors=2, lvs_netgen_match=False))
        self.assertEqual(rc, 1)
        self.assertIn("layout_verification", rep["failed_rows"])
        self.assertIn("drc_errors", out)

    def test_expect_fail(self):
        rc, _, out = self.run_cli(results(iq=3.0), ["--expect-fail", "iq"])
        self.assertEqual(rc, 0)
        self.assertIn("EXPECTED FAULT CAUGHT", out)
        rc, _, out = self.run_cli(results(iq=3.0), ["--expect-fail", "gbw"])
        self.assertEqual(rc, 1)
        rc, _, _ = self.run_cli(results(), ["--expect-fail", "iq"])
        self.assertEqual(rc, 1)

    def test_bench_errors_fail(self):
        r = results()
        r["errors"] = {"thd_tt_27": "timed out"}
        rc, rep, _ = self.run_cli(r)
        self.assertEqual(rc, 1)
        self.assertIn("bench_errors", rep["failed_rows"])

    def test_post_layout_column(self):
        rc, rep, out = self.run_cli(results(), post=results(gbw_hot=15.0))
        self.assertEqual(rc, 1)
        self.assertEqual(rep["failed_rows"], [])
        self.assertEqual(rep["post_layout_failed_rows"], ["gbw"])
        self.assertIn("post-layout", out)


class RealSpec(unittest.TestCase):
    def test_every_spec_row_is_measured_by_the_benches(self):
        """Each row of spec/spec.toml maps onto a figure the runner produces (or a derived one)."""
        rows = sc.load_spec(ROOT / "spec" / "spec.toml")
        produced = set(rb.FIGURES) | {"sr_ratio"}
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
