"""The one fixed list of planted layout faults (tests/faults/list.toml) and its harness (tests/faults/run_faults.py).

- the list holds exactly the faults named here, each with its design, view, damage script, checks and the checks
  that must fail; every script it names exists and opens with the deliberate-test-bug line saying what it breaks;
  flow/layout.mk runs the harness on every design of the list (layout-ci-faults-<design>);
- the harness fails, naming the cause, when the list is missing, cut short or garbled, when a fault's damage script
  is missing, garbled, without its mark, exits non-zero or changes nothing (on a scratch copy of tests/faults/ with
  made-up views: no layout tool runs here);
- its judge of flow/layout_check.py's record: exactly the listed checks failed, each on a run that finished.
The runs on the real designs (KLayout, Magic, Netgen) are make layout-ci's, not this test's.
"""
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "faults"))
import run_faults  # noqa: E402

LIST = ROOT / "tests" / "faults" / "list.toml"
FAULTS = {
    "short_a_out": ("default", ["lvs", "netgen"]),
    "open_net": ("default", ["lvs", "netgen"]),
    "spacing_cut": ("default", ["drc"]),
    "missized_m1": ("default", ["lvs", "netgen"]),
    "no_guard_ring": ("default", ["ring"]),
    "ts_no_guard_ring": ("ts_cl160", ["ring"]),
    "ts_mim_open": ("ts_cl160", ["drc", "lvs", "netgen"]),
    "ts_rz_short": ("ts_cl160", ["lvs", "netgen"]),
}


def harness(root, *args):
    r = subprocess.run([sys.executable, str(ROOT / "tests/faults/run_faults.py"), "--root", str(root),
                        "--out", str(Path(root) / "out"), *args], capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


class TheList(unittest.TestCase):
    def test_the_fixed_list(self):
        designs, faults = run_faults.load(LIST, ROOT)
        self.assertEqual(set(designs), {"default", "ts_cl160"})
        self.assertEqual({f["id"]: (f["design"], f["must_fail"]) for f in faults}, FAULTS)
        for f in faults:
            self.assertEqual(f["view"], "gds", f["id"])

    def test_every_script_exists_and_says_it_is_a_test_bug(self):
        _, faults = run_faults.load(LIST, ROOT)
        for s in sorted({f["script"] for f in faults}):
            self.assertIsNone(run_faults.script_problem(ROOT / s), s)
            head = (ROOT / s).read_text().splitlines()[:3]
            mark = [line for line in head if "DELIBERATE TEST BUG" in line]
            self.assertTrue(mark, s)
            # the mark says what it breaks: "... damages a COPY of ...: <what>"
            self.assertRegex(" ".join(head), r"DELIBERATE TEST BUG: damages a COPY of a generated GDS: \w+", s)

    def test_layout_ci_runs_every_design_of_the_list(self):
        mk = (ROOT / "flow" / "layout.mk").read_text()
        m = re.search(r"^LAYOUT_FAULT_DESIGNS\s*:=\s*(.*)$", mk, re.M)
        self.assertIsNotNone(m, "flow/layout.mk: LAYOUT_FAULT_DESIGNS")
        designs, _ = run_faults.load(LIST, ROOT)
        self.assertEqual(set(m.group(1).split()), set(designs))
        self.assertRegex(mk, r"layout-ci:[^\n]*(\\\n[^\n]*)*\$\(addprefix layout-ci-faults-,\$\(LAYOUT_FAULT_DESIGNS\)\)")
        for d in designs:
            self.assertIn(f"run_faults.py --design {d}", mk)


class Scratch(unittest.TestCase):
    """A scratch root: a copy of tests/faults/ and made-up views of the default (not a layout)."""

    def setUp(self):
        self.d = Path(tempfile.mkdtemp())
        shutil.copytree(ROOT / "tests" / "faults", self.d / "tests" / "faults",
                        ignore=shutil.ignore_patterns("__pycache__"))
        b = self.d / "build" / "default"
        (b / "lvs_klayout").mkdir(parents=True)
        for v in ("gds", "cdl", "spice", "match.json"):
            (b / f"nlcm_ota_default.{v}").write_text(f"made-up {v}\n")
        (b / "lvs_klayout" / "nlcm_ota_default.lvsdb").write_text("made-up\n")
        self.list = self.d / "tests" / "faults" / "list.toml"

    def tearDown(self):
        shutil.rmtree(self.d)

    def script(self, fid):
        _, faults = run_faults.load(self.list, self.d)
        return self.d / next(f["script"] for f in faults if f["id"] == fid)

    def test_list_missing(self):
        self.list.unlink()
        rc, out = harness(self.d, "--design", "default")
        self.assertEqual(rc, 1)
        self.assertIn("the fault list", out)
        self.assertIn("is missing", out)

    def test_list_cut_short(self):
        text = self.list.read_text()
        self.list.write_text(text[: text.index('must_fail = ["lvs", "netgen"]') + 14])
        rc, out = harness(self.d, "--design", "default")
        self.assertEqual(rc, 1)
        self.assertIn("not valid TOML", out)

    def test_list_garbled_key(self):
        self.list.write_text(self.list.read_text().replace('must_fail = ["drc"]', 'must_fial = ["drc"]'))
        rc, out = harness(self.d, "--design", "default")
        self.assertEqual(rc, 1)
        self.assertIn("fault spacing_cut: keys missing ['must_fail'], unknown ['must_fial']", out)

    def test_list_must_fail_outside_checks(self):
        self.list.write_text(self.list.read_text().replace('must_fail = ["drc"]', 'must_fail = ["match"]'))
        rc, out = harness(self.d, "--design", "default")
        self.assertEqual(rc, 1)
        self.assertIn("fault spacing_cut: must_fail ['match'] must be a non-empty part of checks", out)

    def test_list_with_its_faults_cut(self):
        text = self.list.read_text()
        self.list.write_text(text[: text.index("[[fault]]")])
        rc, out = harness(self.d, "--design", "default")
        self.assertEqual(rc, 1)
        self.assertIn("0 faults: the list is empty or cut short", out)

    def test_script_missing(self):
        s = self.script("short_a_out")
        s.unlink()
        rc, out = harness(self.d, "--design", "default", "--fault", "short_a_out")
        self.assertEqual(rc, 1)
        self.assertIn(f"the damage script {s} is missing", out)
        self.assertIn("short_a_out: NOT CAUGHT AS LISTED", out)

    def test_script_garbled(self):
        s = self.script("open_net")
        text = s.read_text()
        s.write_text(text[: len(text) // 2] + "\n(((\n")
        rc, out = harness(self.d, "--design", "default", "--fault", "open_net")
        self.assertEqual(rc, 1)
        self.assertIn(f"the damage script {s} does not compile (garbled)", out)

    def test_script_without_its_mark(self):
        s = self.script("spacing_cut")
        s.write_text(s.read_text().replace("DELIBERATE TEST BUG", "test"))
        rc, out = harness(self.d, "--design", "default", "--validate-only")
        self.assertEqual(rc, 1)
        self.assertIn(f"the damage script {s} does not open with the line 'DELIBERATE TEST BUG'", out)

    def test_damage_that_fails_or_changes_nothing(self):
        s = self.script("no_guard_ring")
        s.write_text("# DELIBERATE TEST BUG: made-up damage of this test that exits 3\nimport sys\nsys.exit(3)\n")
        rc, out = harness(self.d, "--design", "default", "--fault", "no_guard_ring")
        self.assertEqual(rc, 1)
        self.assertIn("exited 3", out)
        s.write_text("# DELIBERATE TEST BUG: made-up damage of this test that changes nothing\n")
        rc, out = harness(self.d, "--design", "default", "--fault", "no_guard_ring")
        self.assertEqual(rc, 1)
        self.assertIn("left nlcm_ota_default.gds unchanged", out)

    def test_view_or_lvsdb_missing(self):
        (self.d / "build/default/lvs_klayout/nlcm_ota_default.lvsdb").unlink()
        rc, out = harness(self.d, "--design", "default", "--fault", "missized_m1")
        self.assertEqual(rc, 1)
        self.assertIn("the clean design's LVS database", out)
        (self.d / "build/default/nlcm_ota_default.cdl").unlink()
        rc, out = harness(self.d, "--design", "default", "--fault", "no_guard_ring")
        self.assertEqual(rc, 1)
        self.assertIn("nlcm_ota_default.cdl is missing", out)

    def test_unknown_design_or_fault(self):
        rc, out = harness(self.d, "--design", "tile8")
        self.assertEqual(rc, 1)
        self.assertIn("no [[design]] tile8", out)
        rc, out = harness(self.d, "--design", "default", "--fault", "ts_rz_short")
        self.assertEqual(rc, 1)
        self.assertIn("no fault ts_rz_short of default", out)


class Judge(unittest.TestCase):
    F = {"id": "x", "checks": ["drc", "lvs", "netgen", "ring"], "must_fail": ["drc", "lvs"]}

    def rec(self, **passed):
        return {"passed": {"drc": True, "lvs": True, "netgen": True, "ring": True, **passed}, "unjudged": [],
                "drc_judged": True}

    def test_exactly_the_listed_checks(self):
        self.assertEqual(run_faults.judge(self.rec(drc=False, lvs=False), self.F), [])

    def test_a_listed_check_passed(self):
        self.assertEqual(run_faults.judge(self.rec(drc=False), self.F), ["lvs passed: the fault was not caught by it"])

    def test_another_check_failed_too(self):
        self.assertEqual(run_faults.judge(self.rec(drc=False, lvs=False, ring=False), self.F),
                         ["ring failed too (only drc, lvs may)"])

    def test_a_run_that_did_not_finish_catches_nothing(self):
        r = self.rec(drc=False, lvs=False)
        r["unjudged"] = ["lvs"]
        self.assertEqual(run_faults.judge(r, self.F), ["lvs failed on a run that did not finish: it caught nothing"])
        r = self.rec(drc=False, lvs=False)
        r["drc_judged"] = False
        self.assertIn("drc failed on a run that did not finish", run_faults.judge(r, self.F)[0])

    def test_a_check_without_verdict(self):
        r = self.rec(drc=False, lvs=False)
        del r["passed"]["netgen"]
        self.assertEqual(run_faults.judge(r, self.F), ["check netgen has no verdict in layout.json"])
        self.assertEqual(run_faults.judge({"unjudged": []}, self.F), ["layout.json has no 'passed' table"])


if __name__ == "__main__":
    unittest.main()
