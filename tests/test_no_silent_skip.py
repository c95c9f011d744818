"""A check that cannot run fails (issue 32): make test's unit tests, the family's report, the tile's crosstalk.

- tools/run_unittests.py on planted test folders: a skipped test (a skip decorator, a class whose setUpClass
  skips) fails the run, each named with its reason and recorded for tools/unmet.py; a clean folder passes; a
  folder with no test fails.
- tools/family.mk's family-report, included in a scratch Makefile whose PY is a stand-in that logs its
  arguments: a member with no report, or whose datasheet tools/datasheet.py did not write, fails it, named,
  and the overview is still written.
- flow/tile.mk's tile-xtalk, likewise: a missing or empty extraction fails it, named; with one, both crosstalk
  runs are made.
No ngspice, no kit: each case is a make or python run of well under a second.
"""
import json
import os
import shutil
import subprocess
import sys
import tempfile
import textwrap
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "tools" / "run_unittests.py"

PLANTED = (ROOT / "tests" / "cases" / "run_unittests" / "planted_skips.py.txt").read_text()
CLEAN = '''\
import unittest


class Runs(unittest.TestCase):
    def test_passes(self):
        self.assertTrue(True)
'''


def runner(start, skips):
    r = subprocess.run([sys.executable, str(RUNNER), "--start", str(start), "--skips", str(skips), "--root", str(ROOT)],
                       capture_output=True, text=True, cwd=ROOT)
    return r.returncode, r.stdout + r.stderr


class RunUnittests(unittest.TestCase):
    def setUp(self):
        self.d = Path(tempfile.mkdtemp(prefix="no_silent_skip_"))
        (self.d / "t").mkdir()

    def tearDown(self):
        shutil.rmtree(self.d, ignore_errors=True)

    def test_a_skipped_test_fails_the_run_named_with_its_reason(self):
        (self.d / "t" / "test_planted.py").write_text(PLANTED)
        rc, out = runner(self.d / "t", self.d / "skips.json")
        self.assertEqual(rc, 1, out)
        self.assertIn("run_unittests: FAILED: 2 skipped test(s)", out)
        self.assertIn("SKIPPED test_planted.Runs.test_skipped", out)
        self.assertIn(": planted: its input is missing", out)
        self.assertIn("planted: the class cannot start", out)
        rec = json.loads((self.d / "skips.json").read_text())
        self.assertEqual(rec["ran"], 2)
        self.assertFalse(rec["passed"])
        got = sorted((s["test"], s["reason"]) for s in rec["skipped"])
        self.assertEqual(got[1], ("test_planted.Runs.test_skipped", "planted: its input is missing"))
        self.assertIn("test_planted.SkipsInSetUpClass", got[0][0])
        self.assertEqual(got[0][1], "planted: the class cannot start")
        for s in rec["skipped"]:
            self.assertTrue(s["file"].endswith("t/test_planted.py"), s)

    def test_a_clean_folder_passes_and_records_no_skip(self):
        (self.d / "t" / "test_clean.py").write_text(CLEAN)
        rc, out = runner(self.d / "t", self.d / "skips.json")
        self.assertEqual(rc, 0, out)
        self.assertIn("run_unittests: 1 tests ran, none skipped, all passed", out)
        rec = json.loads((self.d / "skips.json").read_text())
        self.assertEqual((rec["ran"], rec["passed"], rec["skipped"]), (1, True, []))

    def test_no_test_fails(self):
        rc, out = runner(self.d / "t", self.d / "skips.json")
        self.assertEqual(rc, 1, out)
        self.assertIn("run_unittests: FAILED: no test ran", out)


STAND_IN = """#!/bin/sh
# a stand-in for the project's python in a scratch Makefile: logs its arguments; fails on the script named in $FAIL_ON
echo "$*" >> "$(dirname "$0")/py.log"
case "$*" in *"${FAIL_ON:-@none@}"*) exit 1;; esac
exit 0
"""


class MakeRecipes(unittest.TestCase):
    """The recipes of the real tools/family.mk and flow/tile.mk, included by a scratch Makefile."""

    def setUp(self):
        self.d = Path(tempfile.mkdtemp(prefix="no_silent_skip_make_"))
        py = self.d / "py"
        py.write_text(STAND_IN)
        py.chmod(0o755)
        for link in ("spec", "tools", "variants", "tiles"):
            (self.d / link).symlink_to(ROOT / link)

    def tearDown(self):
        shutil.rmtree(self.d, ignore_errors=True)

    def make(self, mk, *args, env=None):
        (self.d / "Makefile").write_text(f"PY := {self.d / 'py'}\ninclude {ROOT / mk}\n")
        r = subprocess.run(["make", "--no-print-directory", *args], cwd=self.d, capture_output=True, text=True,
                           env=dict(os.environ, **(env or {})))
        log = (self.d / "py.log").read_text() if (self.d / "py.log").exists() else ""
        (self.d / "py.log").unlink(missing_ok=True)
        return r.returncode, r.stdout + r.stderr, log

    def report(self, members, **env):
        return self.make("tools/family.mk", "family-report", f"FAMILY_MEMBERS={members}", env=env)

    def test_family_report_fails_on_a_member_without_a_datasheet(self):
        for m in ("k1_cl10", "k2_cl47"):
            (self.d / "build" / m).mkdir(parents=True)
        (self.d / "build/k1_cl10/report.json").write_text("{}")
        rc, out, log = self.report("k1_cl10 k2_cl47")
        self.assertNotEqual(rc, 0, out)
        self.assertIn("family: FAIL: no datasheet for k2_cl47 (no build/k2_cl47/report.json)", out)
        self.assertIn("tools/datasheet.py --variant k1_cl10", log)
        self.assertIn("tools/family.py --members k1_cl10 k2_cl47", log)  # the overview still written
        (self.d / "build/k2_cl47/report.json").write_text("{}")
        rc, out, log = self.report("k1_cl10 k2_cl47", FAIL_ON="--variant k2_cl47")
        self.assertNotEqual(rc, 0, out)
        self.assertIn("family: FAIL: no datasheet for k2_cl47 (tools/datasheet.py exited non-zero)", out)
        rc, out, log = self.report("k1_cl10 k2_cl47")
        self.assertEqual(rc, 0, out)
        self.assertNotIn("FAIL", out)
        rc, out, log = self.report("k1_cl10 k2_cl47", FAIL_ON="tools/family.py")
        self.assertNotEqual(rc, 0, out)

    def xtalk(self):
        d = self.d / "build/tile8_default"
        d.mkdir(parents=True, exist_ok=True)
        (d / "nlcm_tile_tile8_default.gds").write_bytes(b"\0")
        (self.d / "build/spiceinit").write_text("* stand-in\n")
        return self.make("flow/tile.mk", "-o", "build/tile8_default/nlcm_tile_tile8_default.gds", "-o",
                         "build/spiceinit", "TILE=tile8_default", "tile-xtalk")

    def test_tile_xtalk_fails_without_the_extraction(self):
        pex = self.d / "build/tile8_default/pex/nlcm_tile_tile8_default_pex.spice"
        want = ("tile-xtalk: FAIL: no post-layout crosstalk: the extraction "
                "build/tile8_default/pex/nlcm_tile_tile8_default_pex.spice is missing or empty")
        rc, out, log = self.xtalk()
        self.assertNotEqual(rc, 0, out)
        self.assertIn(want, out)
        self.assertEqual(log.count("tools/tile_xtalk.py"), 1, log)  # the schematic's run only
        pex.parent.mkdir(parents=True)
        pex.write_text("")
        rc, out, log = self.xtalk()
        self.assertNotEqual(rc, 0, out)
        self.assertIn(want, out)
        pex.write_text(".subckt nlcm_tile_tile8_default vdd vss\n.ends\n")
        rc, out, log = self.xtalk()
        self.assertEqual(rc, 0, out)
        self.assertEqual(log.count("tools/tile_xtalk.py"), 2, log)
        self.assertIn("--label post-layout", log)


if __name__ == "__main__":
    unittest.main()
