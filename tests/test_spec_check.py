"""Unit tests of tools/spec_check.py on synthetic results (limits are read from a spec written here
or from spec/spec.toml; nothing here depends on the values of the real limits)."""
import contextlib
import hashlib
import io
import json
import math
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

# The files a CLI run derives identity from (tests write them into a scratch build folder).
VARIANT_TOML = ('name = "v"\ntopology = "class_ab"\nsupply_mv = 1200\ntail_current_pa = 1_000_000\n'
                'bias_ratio = 16\nload_class_pf = 160\n')
CA_TOML = VARIANT_TOML.replace('name = "v"', 'name = "v_class_a"').replace("class_ab", "class_a")
NETLISTS = {"schematic": ("nlcm_ota_v.spice", "* nlcm_ota_v\n"), "post-layout": ("nlcm_ota_v_pex.spice", "* extracted\n"),
            "class_a": ("class_a/nlcm_ota_v_class_a.spice", "* nlcm_ota_v_class_a\n")}
SIZING = 'variant = "v"\n[predicted]\ngbw_khz = 25.0\niq_ua = 2.0\ndc_gain_db = 50.0\n'
BIAS = rb.bias_of(tomllib.loads(VARIANT_TOML))


def sha(text):
    return hashlib.sha256(text.encode()).hexdigest()


def identity(label="schematic"):
    name, vt = ("v_class_a", CA_TOML) if label == "class_a" else ("v", VARIANT_TOML)
    return {"variant": name, "variant_sha256": sha(vt), "cell": f"nlcm_ota_{name}",
            "netlist_sha256": sha(NETLISTS[label][1]), "bias": dict(BIAS)}


def write_build(d, sizing=SIZING):
    """The variant file, its class-A reference's, the netlists and the hand sizing, as generate leaves them."""
    b = d / "build" / "v"
    (b / "class_a").mkdir(parents=True, exist_ok=True)
    (d / "v.toml").write_text(VARIANT_TOML)
    (b / "class_a" / "v_class_a.toml").write_text(CA_TOML)
    for f, text in NETLISTS.values():
        (b / f).write_text(text)
    if sizing is not None:
        (b / "sizing.toml").write_text(sizing)
    return b


def mc_runs(ms, off, iq, pm_worst=80.0):
    """Runs of one set whose offsets have mean 1 mV and sigma (off - 1)/3 (so |mean| + 3 sigma = off),
    highest Iq iq and worst PM pm_worst."""
    n, s = ms.n, (off - 1.0) / 3.0
    a = math.sqrt((n - 1) / n)
    runs, i = [], 0
    for seed in ms.seeds:
        for k in range(ms.runs_per_seed):
            runs.append({"seed": seed, "run": k, "offset_mv": 1.0 + s * (a if i % 2 == 0 else -a),
                         "iq": iq if i == 0 else iq - 0.01, "pm": pm_worst if i == 0 else 85.0,
                         "gbw": 25.0, "dc_gain": 50.0})
            i += 1
    return runs


def results(gbw_hot=19.0, iq=2.0, sr=0.3, off=5.0, mode="short", label="schematic"):
    """A complete results set of the plan of `mode` (every condition, every bench, every MC set), with the
    identity of the scratch variant and the Monte Carlo summaries computed from their runs."""
    plan = bp.plan(mode)
    conds = {}
    for c in plan.conditions:
        conds[c.name] = {"corner": c.corner, "section": f"mos_{c.corner}", "temp": c.temp, "vdd": c.vdd,
                         "vcm": c.vcm, "gbw": gbw_hot if c.temp == 85 else (30.0 if c.temp < 0 else 25.0),
                         "iq": iq, "sr_pos": sr, "sr_neg": sr * 1.5, "thd": -60.0}
    mc = {m.name: rb.mc_summary(m, mc_runs(m, off, iq)) for m in plan.mc}
    meta = dict(identity(label), mode=mode, label=label)
    return {"meta": meta, "conditions": conds, "mc": mc, "errors": {}}


def class_a(mode="short"):
    return {"meta": dict(identity("class_a"), mode=mode),
            "conditions": {c.name: {"corner": c.corner, "section": f"mos_{c.corner}", "temp": c.temp, "vdd": c.vdd,
                                    "vcm": c.vcm, "sr_pos": 0.01 if c.temp < 85 else 0.02,
                                    "sr_neg": 0.012 if c.temp < 85 else 0.02}
                           for c in bp.plan(mode, "class_a").conditions}, "errors": {}}


CLASS_A = class_a()
CLEAN = {"area_um2": 1000.0, "drc_errors": 0, "lvs_klayout_match": True, "lvs_netgen_match": True,
         "guard_ring_pass": True, "matching_pass": True,
         **{k: v for k, v in identity().items() if k != "bias"}}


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
        del ca["conditions"]["ff_85"]
        self.assertIn("class-A reference: planned condition ff_85 missing", self.gate.completeness_class_a(ca))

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
    def run_cli(self, res, extra=(), post=None, class_a=CLASS_A, layout=CLEAN, keep=None, raw=None, sizing=SIZING):
        """The gate on files in a scratch build folder; raw: results text written as it is (not json.dumps)."""
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            (d / "spec.toml").write_text(SPEC)
            b = write_build(d, sizing)
            if raw is not None:
                (b / "results_short.json").write_text(raw)
            elif res is not None:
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

    def test_no_verdict_inverting_mode(self):
        """The gate has no planted-fault mode (issue 33: "this must fail" lives in the test harness,
        tests/faults/bench/harness.py): --expect-fail is not an option."""
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            sc.main(["--variant", "x", "--expect-fail", "iq"])

    def test_bench_errors_fail(self):
        r = results()
        r["errors"] = {"thd_tt_27": "timed out"}
        rc, rep, out = self.run_cli(r)
        self.assertEqual(rc, 1)
        self.assertIn("thd", rep["failed_rows"])
        self.assertIn("bench thd_tt_27 failed", out)

    def test_post_layout_column_and_its_completeness(self):
        rc, rep, out = self.run_cli(results(), post=results(gbw_hot=15.0, label="post-layout"))
        self.assertEqual(rc, 1)
        self.assertEqual(rep["failed_rows"], [])
        self.assertEqual(rep["post_layout_failed_rows"], ["gbw"])
        p = results(label="post-layout")
        p["errors"] = {"step_ff_85": "ngspice run failed: timestep too small"}
        del p["conditions"]["tt_27"]["gbw"]
        rc, rep, out = self.run_cli(results(), post=p)
        self.assertEqual(rc, 1)
        self.assertIn("post-layout: bench step_ff_85 failed", out)
        self.assertIn("gbw", rep["post_layout_failed_rows"])


class TrustsNoLabel(Cli):
    """Issue 19: each hole the audit found, planted on otherwise passing synthetic files; each must FAIL with
    its cause named (and the report written)."""

    def fails_with(self, cause, **kw):
        rc, rep, out = self.run_cli(kw.pop("res", results()), **kw)
        self.assertEqual(rc, 1, out)
        self.assertIsNotNone(rep, "no report written")
        self.assertEqual(rep["status"], "FAIL")
        self.assertTrue(any(cause in c for c in rep["causes"]) or cause in out, f"{cause!r} not named:\n{out[-3000:]}")
        return rep, out

    def test_untouched_passes(self):
        rc, rep, out = self.run_cli(results(), post=results(label="post-layout"))
        self.assertEqual(rc, 0, out)

    # -- identity
    def test_results_of_another_variant(self):
        r = results()
        r["meta"].update(variant="cl47", variant_sha256=sha("name = 'cl47'"))
        self.fails_with("variant = 'cl47', expected 'v'", res=r)

    def test_load_comes_from_the_variant_file(self):
        r = results(gbw_hot=19.0)
        r["meta"]["bias"]["cl"] = 47e-12  # the results claim 47 pF: the limit must stay the 160 pF one
        rep, _ = self.fails_with("bias.cl = 4.7e-11, the variant file gives 1.6e-10", res=r)
        self.assertEqual(rep["failed_rows"], [])  # judged with the variant's load: every row itself passes

    def test_results_claiming_another_cell(self):
        r = results()
        r["meta"]["cell"] = "nlcm_ota_cl47"
        self.fails_with("cell = 'nlcm_ota_cl47', expected 'nlcm_ota_v'", res=r)

    def test_results_of_another_netlist(self):
        r = results()
        r["meta"]["netlist_sha256"] = sha("* another netlist\n")
        self.fails_with("netlist_sha256 = ", res=r)

    def test_layout_of_another_cell(self):
        self.fails_with("layout (", layout=dict(CLEAN, cell="nlcm_ota_k2"))

    def test_class_a_of_another_cell(self):
        ca = class_a()
        ca["meta"]["cell"] = "nlcm_ota_k2_class_a"
        self.fails_with("class-A reference (", class_a=ca)

    def test_post_layout_on_the_schematic_netlist(self):
        self.fails_with("post-layout (", post=results())  # the schematic netlist's hash, not the extracted one

    # -- conditions
    def test_relabelled_condition(self):
        r = results()
        r["conditions"]["ss_m40"] = dict(r["conditions"]["tt_27"])
        self.fails_with("condition ss_m40 records corner = 'tt', the plan has 'ss'", res=r)

    def test_unplanned_condition(self):
        r = results()
        r["conditions"]["tt_50"] = dict(r["conditions"]["tt_27"], temp=50)
        self.fails_with("unplanned condition tt_50", res=r)

    def test_duplicated_condition(self):
        r = results()
        text = json.dumps(r)
        dup = '"tt_27": ' + json.dumps(r["conditions"]["tt_27"]) + ", "
        text = text.replace('"conditions": {', '"conditions": {' + dup, 1)
        self.fails_with("key 'tt_27' appears twice", raw=text)

    # -- Monte Carlo from the runs
    def test_nan_offset_in_one_run(self):
        r = results()
        r["mc"]["tt_mismatch"]["runs"][3]["offset_mv"] = float("nan")
        rep, _ = self.fails_with("run 3 (seed 101, run 3) offset_mv = nan is not a finite number", res=r)
        self.assertIn("offset_3sigma", rep["failed_rows"])

    def test_run_over_the_iq_limit_with_the_summary_left(self):
        r = results()
        r["mc"]["ss_mismatch"]["runs"][5]["iq"] = 2.5025
        rep, _ = self.fails_with("summary iq_max = 2.0 disagrees with its runs (2.5025)", res=r)
        self.assertIn("offset_3sigma", rep["failed_rows"])  # the set is judged on nothing its runs contradict

    def test_run_over_the_iq_limit_with_its_summary(self):
        """A consistent set whose highest run is over the limit fails the row on that number."""
        rows = tomllib.loads(SPEC)["row"] + [{"id": "iq_mc", "kind": "max", "limit": 2.5, "where": "mc"}]
        gate = sc.Gate(rows, "short")
        r = results()
        ms = next(m for m in SHORT.mc if m.name == "ss_mismatch")
        runs = r["mc"]["ss_mismatch"]["runs"]
        runs[5]["iq"] = 2.5025
        r["mc"]["ss_mismatch"] = rb.mc_summary(ms, runs)
        e = [x for x in gate.evaluate(r, CLASS_A, CLEAN) if x["row"] == "iq_mc" and "ss_mismatch" in x["condition"]]
        self.assertEqual((e[0]["status"], e[0]["measured"]), ("FAIL", 2.5025))

    def test_run_under_the_pm_limit_with_the_summary_left(self):
        r = results()
        r["mc"]["ff_mismatch"]["runs"][7]["pm"] = 59.9
        self.fails_with("summary pm_worst = 80.0 disagrees with its runs (59.9)", res=r)

    def test_unplanned_run(self):
        r = results()
        r["mc"]["tt_mismatch"]["runs"][0]["seed"] = 999
        self.fails_with("runs are not the planned seeds", res=r)

    # -- plausibility
    def test_negative_iq(self):
        r = results()
        r["conditions"]["tt_27"]["iq"] = -2.0
        rep, _ = self.fails_with("iq = -2 is not > 0", res=r)
        self.assertIn("iq", rep["failed_rows"])

    def test_negative_area(self):
        rep, _ = self.fails_with("area = -1000 um2 is not > 0", layout=dict(CLEAN, area_um2=-1000.0))
        self.assertIn("area", rep["failed_rows"])

    def test_gbw_in_hz(self):
        r = results()
        for c in r["conditions"].values():
            c["gbw"] *= 1000.0
        rep, _ = self.fails_with("is not within 2x of the hand prediction", res=r)
        self.assertIn("gbw", rep["failed_rows"])

    def test_gbw_twice_too_high_at_one_condition(self):
        r = results()
        r["conditions"]["tt_27"]["gbw"] = 25.0 * 2.05
        self.fails_with("condition tt_27: implausible figure: gbw = 51.25 kHz", res=r)

    def test_pm_out_of_range(self):
        r = results()
        r["conditions"]["tt_27"]["pm"] = 270.0
        self.fails_with("pm = 270 deg is outside (-180, 180]", res=r)

    def test_no_hand_prediction(self):
        self.fails_with("no prediction to hold the figures to", sizing=None)

    # -- never a crash
    def test_string_in_pm_mean(self):
        r = results()
        r["mc"]["tt_mismatch"]["pm_mean"] = "eighty"
        self.fails_with("summary pm_mean = 'eighty' disagrees", res=r)

    def test_string_in_offset_mean(self):
        r = results()
        r["mc"]["ss_mismatch"]["offset_mean_mv"] = "1.0"
        self.fails_with("summary offset_mean_mv = '1.0' disagrees", res=r)

    def test_string_figure(self):
        r = results()
        r["conditions"]["ff_85"]["gbw"] = "19 kHz"
        self.fails_with("condition ff_85: gbw = '19 kHz' is not a finite number", res=r)

    def test_malformed_shapes(self):
        for damage in (lambda r: r.update(meta="x"), lambda r: r.update(conditions=[]), lambda r: r.update(mc=3),
                       lambda r: r["mc"].update(tt_mismatch={"n": 20, "runs": "x"}),
                       lambda r: r["conditions"].update(tt_27=None), lambda r: r.update(errors=[1])):
            r = results()
            damage(r)
            rc, rep, out = self.run_cli(r)
            self.assertEqual(rc, 1, out)
            self.assertEqual(rep["status"], "FAIL")


class RealSpec(unittest.TestCase):
    def test_every_spec_row_is_measured_by_the_benches(self):
        """Each row of spec/spec.toml maps onto a figure the runner produces (or a derived one)."""
        rows = sc.load_spec(ROOT / "spec" / "spec.toml")
        produced = set(rb.FIGURES) | {"sr_ratio", "sr_ratio_mixed"}  # derived from the step and its class-A reference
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
