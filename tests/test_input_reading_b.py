"""Inputs of five verdict and comparison tools read as what they claim to be (issue 32, part 2), beyond the
remove/garble cases of tests/test_gate_inputs.py: a cross-check document whose meta or second runs are malformed,
and the variant file of `crosscheck.py run` missing or garbled;
the planted layout fault's verdict, which counts a catch only on a measured figure past its limit; a NaN figure in
the schematic-vs-post-layout table and in the before/after page; a one-sided post-layout comparison; a layout
figure as text in the two-stage comparison. Each case runs the tool on small made-up files in a scratch folder
(no bench, no sign-off) and must see it fail naming the file, or, for the verdict, refuse the catch.
"""
import contextlib
import io
import json
import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(1, str(ROOT / "flow"))
sys.path.append(str(ROOT / "tests"))
import compare_results  # noqa: E402
import crosscheck as xc  # noqa: E402
import pex_compare  # noqa: E402
import pex_expect  # noqa: E402
import two_stage_compare  # noqa: E402
import test_crosscheck as t_xc  # noqa: E402  (its synthetic cross-check document)


def run(fn, argv):
    """(exit code, output) of a tool's main; an exception escaping it fails the test as a crash."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(out):
        try:
            rc = fn(argv)
        except SystemExit as e:
            if isinstance(e.code, str):
                print(e.code)
            rc = 1 if isinstance(e.code, str) else (e.code or 0)
    return rc, out.getvalue()


class Case(unittest.TestCase):
    def fails_naming(self, rc, out, *words):
        self.assertNotEqual(rc, 0, out[-1500:])
        line = [ln for ln in out.splitlines() if "FAIL" in ln and all(w in ln for w in words)]
        self.assertTrue(line, f"no FAIL line names {words}:\n{out[-1500:]}")


class CrosscheckDocument(Case):
    """`crosscheck.py judge` on a document that parses as JSON but is not one `run` writes."""

    def judge(self, damage):
        doc, res, ca, rep = t_xc.synthetic()
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            for name, v in (("results.json", res), ("ca.json", ca), ("report.json", rep)):
                (d / name).write_text(json.dumps(v))
            doc["meta"].update(results=str(d / "results.json"), class_a_results=str(d / "ca.json"),
                               report=str(d / "report.json"), variant_file=str(ROOT / "variants" / "default.toml"),
                               variant="default")
            damage(doc)
            (d / "xc.json").write_text(json.dumps(doc))
            return run(xc.main, ["judge", "--crosscheck", str(d / "xc.json")])

    def test_untouched_passes(self):
        rc, out = self.judge(lambda doc: None)
        self.assertEqual(rc, 0, out[-1500:])

    def test_meta_key_missing(self):
        self.fails_naming(*self.judge(lambda doc: doc["meta"].pop("conditions")), "xc.json", "meta.conditions")

    def test_meta_number_as_text(self):
        self.fails_naming(*self.judge(lambda doc: doc["meta"].update(cl_pf="160 pF")), "xc.json", "meta.cl_pf")

    def test_unplanned_condition(self):
        self.fails_naming(*self.judge(lambda doc: doc["meta"]["conditions"].append("tt_99")), "xc.json", "tt_99")

    def test_second_run_not_a_record(self):
        def damage(doc):
            k = next(iter(doc["second"]))
            doc["second"][k] = "ok"
        self.fails_naming(*self.judge(damage), "xc.json", "second run")

    def test_results_not_an_object(self):
        """A results file that is JSON but a list: a cause naming it, not a crash inside the judging."""
        def damage(doc):
            Path(doc["meta"]["results"]).write_text("[1, 2]")
        rc, out = self.judge(damage)
        self.assertNotEqual(rc, 0, out[-1500:])
        self.assertIn("results.json is not a JSON object", out)


class CrosscheckRunVariant(Case):
    """`crosscheck.py run`: its variant file missing or garbled stops it naming the file, before any deck runs."""

    def run_with(self, text):
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            (d / "results.json").write_text(json.dumps({"meta": {"mode": "short"}, "conditions": {}}))
            if text is not None:
                (d / "v.toml").write_text(text)
            return run(xc.main, ["run", "--netlist", str(d / "x.spice"), "--cell", "x", "--variant", str(d / "v.toml"),
                                 "--results", str(d / "results.json"), "--out", str(d / "xc.json")])

    def test_variant_file_removed(self):
        self.fails_naming(*self.run_with(None), "v.toml", "missing")

    def test_variant_file_truncated(self):
        self.fails_naming(*self.run_with('name = "v"\ntail_current_pa =\n'), "v.toml", "unreadable")

    def test_variant_number_replaced_by_text(self):
        text = (ROOT / "variants" / "default.toml").read_text()
        text = re.sub(r"^(tail_current_pa\s*=\s*)(\S+)", r'\1"\2 pA"', text, count=1, flags=re.M)
        self.fails_naming(*self.run_with(text), "v.toml")


class PexExpectVerdict(Case):
    """flow/pex_expect.py verdict(): the planted layout fault is caught only on a measured figure past its limit,
    with no cause of the gate on the post-layout results."""

    @staticmethod
    def report(measured, status="FAIL", causes=(), kind="min"):
        e = {"row": "gbw", "condition": "ff_85", "kind": kind, "measured": measured, "limit": 16.0, "status": status}
        return {"failed_rows": [], "post_layout_failed_rows": ["gbw"] if status == "FAIL" else [],
                "post_layout_entries": [e], "causes": list(causes)}

    def test_caught_on_a_figure_past_the_limit(self):
        self.assertTrue(pex_expect.verdict(self.report(15.0), "gbw")[0])

    def test_no_figure_is_no_catch(self):
        ok, msg = pex_expect.verdict(self.report(None), "gbw")
        self.assertFalse(ok, msg)
        self.assertIn("NOT CAUGHT", msg)

    def test_figure_as_text_is_no_catch(self):
        self.assertFalse(pex_expect.verdict(self.report("15 kHz"), "gbw")[0])

    def test_figure_on_the_passing_side_is_no_catch(self):
        """A FAIL on a figure that meets its limit (the gate failed the entry for another reason) is no catch."""
        self.assertFalse(pex_expect.verdict(self.report(17.0), "gbw")[0])
        self.assertFalse(pex_expect.verdict(self.report(15.0, kind="max"), "gbw")[0])

    def test_post_layout_cause_is_no_catch(self):
        ok, msg = pex_expect.verdict(self.report(15.0, causes=["post-layout: planned condition tt_27 missing"]), "gbw")
        self.assertFalse(ok, msg)
        self.assertIn("post-layout: planned condition tt_27 missing", msg)

    def test_visible_node_not_extracted(self):
        with tempfile.TemporaryDirectory() as d:
            ref, fault = Path(d) / "ref.json", Path(d) / "fault.json"
            ref.write_text(json.dumps({"nodes": {"b": {"total_ff": 58.6}}}))
            fault.write_text(json.dumps({"nodes": {"a": {"total_ff": 73.1}}}))
            self.fails_naming(*run(pex_expect.main, ["visible", "--ref", str(ref), "--fault", str(fault),
                                                     "--min-ff", "10"]), "ref.json", "node 'a'")


class PexCompareFigures(Case):
    def compare(self, post_gbw, p2=None):
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            cond = {"iq": 2.0, "gbw": 25.0, "pm": 80.0, "p2_khz": p2}
            (d / "s.json").write_text(json.dumps({"meta": {}, "conditions": {"tt_27": cond}}))
            (d / "p.json").write_text(json.dumps({"meta": {}, "conditions": {"tt_27": dict(cond, gbw=post_gbw)}},
                                                 allow_nan=True))
            (d / "c.json").write_text(json.dumps({"nodes": {"a": {"total_ff": 10.0}}, "fingers": 4, "capacitors": 9,
                                                  "c_total_ff": 10.0}))
            return run(pex_compare.main, ["--schematic", str(d / "s.json"), "--post", str(d / "p.json"),
                                          "--caps", str(d / "c.json"), "--out", str(d / "t.md")])

    def test_null_figure_prints_as_none_found(self):
        rc, out = self.compare(24.0)
        self.assertEqual(rc, 0, out)
        self.assertIn("| second pole (loop, -135 deg) | kHz | - | - |", out)

    def test_nan_figure_fails(self):
        self.fails_naming(*self.compare(float("nan")), "p.json", "conditions.tt_27.gbw")


class CompareResultsPage(Case):
    def compare(self, after_gbw, post=(False, False)):
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            for side, gbw, has_post in (("before", 25.0, post[0]), ("after", after_gbw, post[1])):
                (d / side / "class_a").mkdir(parents=True)
                res = {"conditions": {"tt_27": {"iq": 2.0, "gbw": gbw, "sr_pos": 0.3, "sr_neg": 0.4}}}
                (d / side / "results.json").write_text(json.dumps(res, allow_nan=True))
                (d / side / "class_a" / "results.json").write_text(
                    json.dumps({"conditions": {"tt_27": {"sr_pos": 0.01, "sr_neg": 0.012}}}))
                if has_post:
                    (d / side / "results_post.json").write_text(json.dumps(res, allow_nan=True))
            rc, out = run(compare_results.main, ["--before", str(d / "before"), "--after", str(d / "after"),
                                                 "--out", str(d / "p.md")])
            return rc, out, (d / "p.md").read_text() if (d / "p.md").exists() else ""

    def test_nan_figure_fails_and_reads_err(self):
        rc, out, page = self.compare(float("nan"))
        self.fails_naming(rc, out, "after/results.json", "conditions.tt_27.gbw")
        row = page.split("| tt_27 |")[1].splitlines()[0]
        self.assertIn("25.0 → err", row)

    def test_one_sided_post_layout_is_said(self):
        rc, out, page = self.compare(26.0, post=(False, True))
        self.assertEqual(rc, 0, out)
        self.assertIn("only the after side has results_post.json; no post-layout comparison", page)


class TwoStageLayout(Case):
    def test_layout_area_as_text(self):
        es = [{"row": "iq", "condition": "tt_27", "measured": 2.0, "limit": 2.5, "margin": 0.5, "status": "PASS",
               "kind": "max"}]
        rep = {"mode": "full", "status": "PASS", "entries": es, "post_layout_entries": es, "failed_rows": [],
               "post_layout_failed_rows": [], "causes": []}
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            for name, area in (("nl", 1200.0), ("ts", "1200 um2")):
                (d / name).mkdir()
                (d / name / "report.json").write_text(json.dumps(rep))
                (d / name / "layout.json").write_text(json.dumps({"area_um2": area}))
            (d / "verdict.md").write_text("The verdict.\n")
            rc, out = run(two_stage_compare.main, ["--load", f"47:{d / 'nl'}:{d / 'ts'}", "--verdict",
                                                   str(d / "verdict.md"), "--out", str(d / "page.md")])
            self.fails_naming(rc, out, "ts/layout.json", "area_um2")
            self.assertIn("ts/layout.json malformed", (d / "page.md").read_text())


if __name__ == "__main__":
    unittest.main()
