"""The variant family (issue 10): the hand-analysis choice of sizing/family.py and the overview gate of
tools/family.py (a member with missing, short-form, stale or non-finite data is never PASS)."""
import json
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))  # nlcm_hand, characterise
sys.path.append(str(ROOT / "tools"))  # benchplan (run_benches imports it); appended: no `family` clash


def _load(name, path):
    # sizing/family.py and tools/family.py share a file name: load each by path
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


fam = _load("family_sizing", ROOT / "sizing" / "family.py")

# The members this test re-derives: the diagonal that family-ci also takes through the flow (one per K and
# per load class); `make family-variants-check` compares all nine and `make family` runs it.
DIAGONAL = [(1, 10), (2, 47), (4, 160)]
_CHOICE = {}


def choose(k, cl, char, lchar):
    if (k, cl) not in _CHOICE:
        _CHOICE[(k, cl)] = fam.choose(k, cl, char, lchar)
    return _CHOICE[(k, cl)]


CHAR = ROOT / "build" / "char.json"
LCHAR = ROOT / "build" / "family_char.json"


# make test builds build/char.json and build/family_char.json first: without them the class fails, naming the file
class Choice(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.char = json.loads(CHAR.read_text())
        cls.lchar = json.loads(LCHAR.read_text())
        fam.calibrate(cls.char, cls.lchar)

    # These two re-derive members by hand analysis (the diagonal, and K = 1, 2, 4 at 160 pF): both together
    # 67 CPU-s, 36 s wall on 2 cores (/usr/bin/time, taskset -c 2,3, 2026-12-17); make test runs them.
    def test_committed_variants_are_the_generators_choice(self):
        # variants/family/*.toml must be exactly what `make family-variants` writes from today's hand analysis
        for k, cl in DIAGONAL:
                ch = choose(k, cl, self.char, self.lchar)
                f = ROOT / "variants" / "family" / f"{fam.member_name(k, cl)}.toml"
                self.assertEqual(f.read_text(), fam.render(ch), f"{f.name} is stale: run `make family-variants`")

    def test_equal_power_holds_iq_with_guard_and_uses_the_budget(self):
        for k in fam.FAMILY_K:
            ch = choose(k, 160, self.char, self.lchar)
            p = ch["pred"]
            self.assertLessEqual(p["iq_mc_ua"], fam.IQ_LIMIT_UA)
            self.assertLessEqual(p["iq_corner_ua"], fam.IQ_LIMIT_UA)
            self.assertLessEqual(ch["tail_pa"], 1_000_000)
            # one 10 nA step more would break the guard band (the budget is used, not left idle)
            res, _ = fam.hand(k, 160, ch["tail_pa"] + fam.TAIL_STEP_PA, ch["bias_ratio"], ch["lengths"],
                              self.char, self.lchar)
            if ch["tail_pa"] < 1_000_000 and res is not None:
                q = res[2]
                self.assertTrue(q["iq_mc_ua"] > fam.IQ_LIMIT_UA or q["iq_corner_ua"] > fam.IQ_LIMIT_UA)
        # K > 1 at equal power: 2Ib falls with K
        t = [choose(k, 160, self.char, self.lchar)["tail_pa"] for k in fam.FAMILY_K]
        self.assertEqual(t, sorted(t, reverse=True))

    def test_violations_name_the_row(self):
        res, err = fam.hand(2, 160, 1_000_000, 8, {"input": 1000, "load": 500, "out_mirror": 2000, "tail": 4000},
                            self.char, self.lchar)
        self.assertIsNotNone(res, err)
        bad = fam.violations(res[2])
        self.assertTrue(any(b.startswith("offset") for b in bad), bad)
        self.assertTrue(any(b.startswith("iq_mc") for b in bad), bad)

    def test_tail_narrower_than_a_tap_is_refused(self):
        # MB one finger of 2Ib / bias_ratio at the tail density: at ratio 16 and L 4 um it is below 300 nm,
        # which the generator cannot draw as the common-centroid tail block
        res, err = fam.hand(2, 160, 1_000_000, 16, {"input": 1000, "load": 500, "out_mirror": 2000, "tail": 4000},
                            self.char, self.lchar)
        self.assertIsNone(res)
        self.assertIn("narrower than a tap", err)

    def test_unbuildable_candidate_is_refused_with_the_field(self):
        res, err = fam.hand(4, 160, 100_000, 16, {"input": 2000, "load": 1000, "out_mirror": 4000, "tail": 4000},
                            self.char, self.lchar)
        self.assertIsNone(res)
        self.assertIn("tail_current_pa", err)


class DrawnArea(unittest.TestCase):
    """The chooser's drawn area comes from `nlcm area`: the size `nlcm generate` writes into the LEF, and the same
    refusal over 2:1 (exit 2), which drawn_area reads as no drawable candidate (inf)."""

    def test_area_is_the_lef_size_and_refuses_like_generate(self):
        import re
        import subprocess
        import tomllib
        nlcm = str(ROOT / "target" / "release" / "nlcm")
        char = json.loads(CHAR.read_text())
        fam._AREA_CACHE.clear()
        with tempfile.TemporaryDirectory() as d:
            for vfile in ("variants/family/k4_cl47.toml", "variants/family/k1_cl10.toml"):
                sf = os.path.join(d, "s.toml")
                fam.nh.size_to_file(str(ROOT / vfile), str(CHAR), sf)
                out = os.path.join(d, Path(vfile).stem)
                g = subprocess.run([nlcm, "generate", str(ROOT / vfile), "--sizing", sf, "--out", out],
                                   capture_output=True, text=True)
                self.assertEqual(g.returncode, 0, g.stderr)
                lef = Path(out, f"nlcm_ota_{Path(vfile).stem}.lef").read_text()
                w, h = map(float, re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef).groups())
                a = subprocess.run([nlcm, "area", str(ROOT / vfile), "--sizing", sf], capture_output=True, text=True)
                self.assertEqual((a.returncode, a.stdout), (0, f"SIZE {w:.3f} BY {h:.3f}\n"), vfile)
                v = tomllib.loads(Path(ROOT, vfile).read_text())
                self.assertAlmostEqual(fam.drawn_area(v, char), w * h, places=6)
            # a candidate over 2:1: k4_cl160 with the input pair 10 um long (drawn 231 x 45 um, measured)
            v = tomllib.loads(Path(ROOT, "variants/family/k4_cl160.toml").read_text())
            v["lengths_nm"] = dict(v["lengths_nm"], input=10000)
            vf = os.path.join(d, "long.toml")
            Path(vf).write_text(fam.render({"variant": v, "pred": None, "log": {}, "k": v["mirror_ratio_k"],
                                             "cl": v["load_class_pf"]}, header=False))
            sf = os.path.join(d, "long_s.toml")
            fam.nh.size_to_file(vf, str(CHAR), sf)
            g = subprocess.run([nlcm, "generate", vf, "--sizing", sf, "--out", os.path.join(d, "g2")],
                               capture_output=True, text=True)
            a = subprocess.run([nlcm, "area", vf, "--sizing", sf], capture_output=True, text=True)
            for r in (g, a):
                self.assertEqual(r.returncode, 2, r.stderr)
                self.assertIn("above 2:1", r.stderr)
            self.assertEqual(a.stdout, "")
            self.assertIn("the layout of nlcm_ota_k4_cl160 is 231.400 x", a.stderr)
            self.assertEqual(fam.drawn_area(v, char), float("inf"))


class ClassAReference(unittest.TestCase):
    def test_each_member_reference_has_its_current_and_k(self):
        rb = _load("run_benches_fam", ROOT / "tools" / "run_benches.py")
        for f in sorted((ROOT / "variants" / "family").glob("*.toml")):
            v = rb.read_toml(f)
            a = rb.class_a_of(v)
            self.assertEqual(a["topology"], "class_a")
            for key in ("tail_current_pa", "mirror_ratio_k", "bias_ratio", "load_class_pf", "lengths_nm", "supply_mv"):
                self.assertEqual(a[key], v[key], f"{f.name}: class-A reference differs in {key}")


class Overview(unittest.TestCase):
    """tools/family.py on planted member files."""

    def setUp(self):
        self.ft = _load("family_tool", ROOT / "tools" / "family.py")
        self.tmp = Path(tempfile.mkdtemp())
        self.ft.ROOT = self.tmp
        (self.tmp / "variants" / "family").mkdir(parents=True)
        (self.tmp / "build" / "family").mkdir(parents=True)
        shutil.copy(ROOT / "variants" / "family" / "k1_cl47.toml", self.tmp / "variants" / "family" / "m.toml")
        b = self.tmp / "build" / "m"
        (b / "class_a").mkdir(parents=True)
        e = {"row": "iq", "condition": "tt_27", "measured": 2.3, "limit": 2.5, "margin": 0.2, "status": "PASS"}
        self.rep = {"mode": "full", "status": "PASS", "entries": [e], "post_layout_entries": [dict(e)],
                    "failed_rows": [], "post_layout_failed_rows": []}
        self.res = {"conditions": {"tt_27": {"iq": 2.3, "gbw": 80.0, "sr_pos": 1.0, "sr_neg": 0.8,
                                             "boost_src": 140.0, "boost_snk": 35.0}}}
        (b / "results.json").write_text(json.dumps(self.res))
        (b / "layout.json").write_text(json.dumps({"area_um2": 1200.0}))
        (b / "report.json").write_text(json.dumps(self.rep))
        (self.tmp / "build" / "family" / "m.rc").write_text("0 100\n")

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def status(self):
        return self.ft.member("m")["status"]

    def test_complete_member_passes(self):
        m = self.ft.member("m")
        self.assertEqual(m["status"], "PASS", m["causes"])
        self.assertAlmostEqual(m["fom_s"], 80.0 / 1e3 * 47 / (2.3 * 1.2))

    def test_missing_report_is_incomplete(self):
        (self.tmp / "build" / "m" / "report.json").unlink()
        self.assertEqual(self.status(), "INCOMPLETE")

    def test_missing_signoff_record_is_incomplete(self):
        (self.tmp / "build" / "family" / "m.rc").unlink()
        self.assertEqual(self.status(), "INCOMPLETE")

    def test_short_form_is_incomplete(self):
        self.rep["mode"] = "short"
        (self.tmp / "build" / "m" / "report.json").write_text(json.dumps(self.rep))
        self.assertEqual(self.status(), "INCOMPLETE")

    def test_no_post_layout_column_is_incomplete(self):
        self.rep["post_layout_entries"] = None
        (self.tmp / "build" / "m" / "report.json").write_text(json.dumps(self.rep))
        self.assertEqual(self.status(), "INCOMPLETE")

    def test_stale_report_is_incomplete(self):
        r = self.tmp / "build" / "m" / "results.json"
        t = os.stat(self.tmp / "build" / "m" / "report.json").st_mtime
        os.utime(r, (t + 10, t + 10))
        self.assertEqual(self.status(), "INCOMPLETE")

    def test_non_finite_tt_figure_is_incomplete(self):
        self.res["conditions"]["tt_27"]["gbw"] = float("inf")
        (self.tmp / "build" / "m" / "results.json").write_text(json.dumps(self.res))
        t = os.stat(self.tmp / "build" / "m" / "results.json").st_mtime
        os.utime(self.tmp / "build" / "m" / "report.json", (t + 1, t + 1))
        self.assertEqual(self.status(), "INCOMPLETE")

    def test_failed_signoff_exit_overrides_a_passing_report(self):
        (self.tmp / "build" / "family" / "m.rc").write_text("2 100\n")
        self.assertEqual(self.status(), "FAIL")

    def test_failing_report_is_fail_and_the_tool_exits_nonzero(self):
        self.rep["status"] = "FAIL"
        self.rep["failed_rows"] = ["iq"]
        (self.tmp / "build" / "m" / "report.json").write_text(json.dumps(self.rep))
        self.assertEqual(self.status(), "FAIL")
        out = self.tmp / "docs" / "family.md"
        out.parent.mkdir()
        rc = self.ft.main(["--members", "m", "--out", str(out), "--choices", str(self.tmp / "none.json")])
        self.assertEqual(rc, 1)
        self.assertIn("failed rows: iq", out.read_text())

    def test_worst_without_margin_is_fail(self):
        es = [{"row": "pm", "condition": "tt_27", "limit": 60, "margin": None, "status": "PASS"}]
        self.assertEqual(self.ft.worst(es, "pm")[2], "FAIL")


if __name__ == "__main__":
    unittest.main()
