"""The one fixed list of planted faults (tests/faults/list.toml) and its harness of the layout faults
(tests/faults/run_faults.py); its LVS damages ([[lvs_fault]], run by tests/lvs_use_faults.py); the unmet list's
fault: checks (tools/unmet.py), which read what must fail from the list.

- the list holds exactly the layout faults named here, each with its design, view, damage script, checks and the
  checks that must fail; every script it names exists and opens with the deliberate-test-bug line saying what it
  breaks; flow/layout.mk runs the harness on every design of the list that has a layout fault
  (layout-ci-faults-<design>);
- it holds exactly the LVS damages named here on the default, ts_cl160 and the tile (port swap, W and L +1.1 %,
  W +0.5 %), each with the flows that must fail and those that must match; an LVS entry removed, garbled, with an
  unknown flow or a script outside tests/faults/lvs/, and a list without its LVS entries all fail its reader
  (run_faults.load_lvs) and tests/lvs_use_faults.py, named;
- tools/unmet.py's fault:<id>:<check> passes only when the list's entry <id> names <check> among what must fail:
  every fault: check of spec/brief_items.toml passes on this tree, and fails on a copy whose list is missing,
  garbled, lacks the entry or names another check; no fault: check of the registry reads a test-case variant;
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
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "faults"))
import run_faults  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
import lvs_use_faults  # noqa: E402

sys.path.insert(0, str(ROOT / "tools"))
import unmet  # noqa: E402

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
# the LVS damages: id -> (design, script, must fail, must match)
LVS = {}
for prefix, design in (("", "default"), ("ts_", "ts_cl160"), ("tile_", "tile8_default")):
    LVS[prefix + "port_swap"] = (design, "port_swap.py", ["flat", "netgen"], [])
    LVS[prefix + "w_1p1"] = (design, "w_1p1.py", ["flat", "netgen"], [])
    LVS[prefix + "l_1p1"] = (design, "l_1p1.py", ["flat", "netgen"], [])
    LVS[prefix + "w_0p5"] = (design, "w_0p5.py", ["flat"], ["netgen"])


def harness(root, *args):
    r = subprocess.run([sys.executable, str(ROOT / "tests/faults/run_faults.py"), "--root", str(root),
                        "--out", str(Path(root) / "out"), *args], capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


class TheList(unittest.TestCase):
    def test_the_fixed_list(self):
        designs, faults = run_faults.load(LIST, ROOT)
        self.assertEqual(set(designs), {"default", "ts_cl160", "tile8_default"})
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
        _, faults = run_faults.load(LIST, ROOT)
        designs = {f["design"] for f in faults}
        self.assertEqual(set(m.group(1).split()), designs)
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


class LvsList(unittest.TestCase):
    """The list's LVS damages ([[lvs_fault]]) and their readers: run_faults.load_lvs and tests/lvs_use_faults.py."""

    def setUp(self):
        self.d = Path(tempfile.mkdtemp())
        self.list = self.d / "list.toml"
        self.list.write_text(LIST.read_text())

    def tearDown(self):
        shutil.rmtree(self.d)

    def edit(self, old, new, count=1):
        text = self.list.read_text()
        self.assertIn(old, text)
        self.list.write_text(text.replace(old, new, count))

    def refused(self, words):
        with self.assertRaises(run_faults.ListError) as e:
            run_faults.load_lvs(self.list, ROOT)
        self.assertIn(words, str(e.exception))
        # the harness of the LVS damages names the same problem and runs no fault of the design
        design, faults, probs = lvs_use_faults.lvs_faults("nlcm_ota_default", self.list)
        self.assertEqual((design, faults), (None, {}))
        self.assertEqual(len(probs), 1)
        self.assertIn(words, probs[0])
        self.assertIn(words, " ".join(lvs_use_faults.fault_list_problems(list_path=self.list)))

    def test_the_fixed_list(self):
        designs, faults = run_faults.load_lvs(LIST, ROOT)
        got = {f["id"]: (f["design"], Path(f["script"]).name, f["must_fail"], f["must_match"]) for f in faults}
        self.assertEqual(got, LVS)
        for f in faults:
            self.assertEqual(Path(f["script"]).parent, Path("tests/faults/lvs"), f["id"])
        self.assertEqual(designs["tile8_default"]["cell"], "nlcm_tile_tile8_default")
        self.assertEqual(designs["tile8_default"]["build"], "build/tile8_default")
        # by the cell flow/lvs_use.mk gives, each design's four damages in the list's order
        for cell, design, prefix in (("nlcm_ota_default", "default", ""), ("ts_ota_ts_cl160", "ts_cl160", "ts_"),
                                     ("nlcm_tile_tile8_default", "tile8_default", "tile_")):
            name, mine, probs = lvs_use_faults.lvs_faults(cell)
            self.assertEqual((name, probs), (design, []))
            self.assertEqual(list(mine), [prefix + k for k in ("port_swap", "w_1p1", "l_1p1", "w_0p5")])
            self.assertEqual(mine[prefix + "w_0p5"], ("w_0p5.py", ("flat",), ("netgen",)))
        self.assertEqual(lvs_use_faults.fault_list_problems(), [])

    def test_list_missing_or_cut_short(self):
        self.list.unlink()
        self.refused("is missing")
        self.list.write_text(LIST.read_text()[: LIST.read_text().index("\n[[lvs_fault]]\n")])
        self.refused("no [[lvs_fault]]: the list is cut short")
        text = LIST.read_text()
        self.list.write_text(text[: text.rindex('must_match = ["netgen"]') + 15])
        self.refused("not valid TOML")

    def test_entry_garbled(self):
        self.edit('must_match = []', 'must_macth = []')
        self.refused("lvs fault port_swap: keys missing ['must_match'], unknown ['must_macth']")

    def test_unknown_flow_or_empty_must_fail(self):
        self.edit('must_fail = ["flat", "netgen"]\nmust_match = []', 'must_fail = ["flat", "netgem"]\nmust_match = []')
        self.refused("lvs fault port_swap: must_fail ['flat', 'netgem']")
        self.list.write_text(LIST.read_text())
        self.edit('must_fail = ["flat"]\nmust_match = ["netgen"]', 'must_fail = []\nmust_match = ["flat", "netgen"]')
        self.refused("lvs fault w_0p5: must_fail []")
        self.list.write_text(LIST.read_text())
        self.edit('must_fail = ["flat"]\nmust_match = ["netgen"]', 'must_fail = ["flat"]\nmust_match = ["flat"]')
        self.refused("lvs fault w_0p5: must_fail ['flat'] (not empty) and must_match ['flat']")

    def test_script_outside_its_folder_or_design_unknown(self):
        self.edit('script = "tests/faults/lvs/w_1p1.py"', 'script = "tests/faults/layout/w_1p1.py"')
        self.refused("lvs fault w_1p1: script tests/faults/layout/w_1p1.py is not a .py file of tests/faults/lvs/")
        self.list.write_text(LIST.read_text())
        self.edit('design = "tile8_default"\nwhat', 'design = "tile9"\nwhat')
        self.refused("lvs fault tile_port_swap: no [[design]] 'tile9'")

    def test_id_twice(self):
        self.edit('id = "ts_w_0p5"', 'id = "w_0p5"')
        self.refused("fault w_0p5 listed twice")
        self.list.write_text(LIST.read_text())
        self.edit('id = "tile_port_swap"', 'id = "short_a_out"')  # an id of a layout fault
        self.refused("fault short_a_out listed twice")
        self.list.write_text(LIST.read_text())
        self.edit('id = "tile_w_1p1"', 'id = "m5_half"')  # an id of a bench fault
        self.refused("fault m5_half listed twice")

    def test_a_design_without_its_lvs_faults(self):
        text = LIST.read_text()
        cut = text.index('[[lvs_fault]]\nid = "tile_port_swap"')
        self.list.write_text(text[:cut])
        name, mine, probs = lvs_use_faults.lvs_faults("nlcm_tile_tile8_default", self.list)
        self.assertEqual((name, mine), ("tile8_default", {}))
        self.assertEqual(probs, [f"{self.list}: no [[lvs_fault]] of tile8_default"])
        self.assertEqual(lvs_use_faults.lvs_faults("nlcm_ota_x", self.list)[2],
                         [f"{self.list}: no [[design]] whose cell is nlcm_ota_x"])

    def test_a_script_the_list_no_longer_names(self):
        # the w_0p5 entries removed: its script in tests/faults/lvs/ is named by nothing
        text = LIST.read_text()
        blocks = text.split("\n[[lvs_fault]]\n")
        self.list.write_text("\n[[lvs_fault]]\n".join(b for b in blocks if 'w_0p5.py' not in b))
        probs = lvs_use_faults.fault_list_problems(list_path=self.list)
        self.assertEqual(probs, [f"damage script {lvs_use_faults.FAULT_DIR / 'w_0p5.py'} is named by no "
                                 f"[[lvs_fault]] of {self.list}"])


class UnmetFaultChecks(unittest.TestCase):
    """tools/unmet.py's fault: check reads what must fail from the list."""

    def setUp(self):
        self.d = Path(tempfile.mkdtemp())
        (self.d / "tests" / "faults").mkdir(parents=True)
        self.list = self.d / "tests" / "faults" / "list.toml"
        self.list.write_text(LIST.read_text())

    def tearDown(self):
        shutil.rmtree(self.d)

    def test_every_fault_check_of_the_registry_passes_here(self):
        items = tomllib.loads((ROOT / "spec" / "brief_items.toml").read_text())["item"]
        checks = [c for i in items for c in i["checks"] if c.startswith("fault:")]
        self.assertGreaterEqual(len(checks), 7)
        for c in checks:
            ok, why = unmet.check(ROOT, c, None, None)
            self.assertTrue(ok, f"{c}: {why}")
            self.assertIn("of tests/faults/list.toml", why)
        # no fault: check names a test-case variant of the generator's route any more
        for c in checks:
            self.assertFalse((ROOT / "tests/cases/variants" / f"{c.split(':')[1]}.toml").exists(), c)

    def test_each_table_of_the_list(self):
        self.assertEqual(unmet.check(self.d, "fault:short_a_out:lvs", None, None),
                         (True, "short_a_out ([[fault]] of tests/faults/list.toml) must fail lvs, netgen"))
        self.assertEqual(unmet.check(self.d, "fault:w_0p5:flat", None, None)[0], True)
        self.assertEqual(unmet.check(self.d, "fault:w_0p5:netgen", None, None),
                         (False, "w_0p5 ([[lvs_fault]] of tests/faults/list.toml) must fail flat, not netgen"))
        with open(self.list, "a") as f:
            f.write('\n[[bench_fault]]\nid = "made_up_x1"\nrow = "pm"\n')
        self.assertEqual(unmet.check(self.d, "fault:made_up_x1:pm", None, None)[0], True)
        self.assertEqual(unmet.check(self.d, "fault:m5_mirror_half:gbw", None, None),
                         (True, "m5_mirror_half ([[bench_fault]] of tests/faults/list.toml) must fail gbw"))
        self.assertEqual(unmet.check(self.d, "fault:made_up_x1:gbw", None, None)[0], False)

    def test_another_check_named_fails(self):
        self.list.write_text(LIST.read_text().replace('must_fail = ["drc"]', 'must_fail = ["lvs"]'))
        self.assertEqual(unmet.check(self.d, "fault:spacing_cut:drc", None, None),
                         (False, "spacing_cut ([[fault]] of tests/faults/list.toml) must fail lvs, not drc"))

    def test_list_missing_garbled_or_without_the_entry(self):
        text = LIST.read_text()
        self.list.write_text(text.replace('id = "open_net"', 'id = "open_net_2"'))
        self.assertEqual(unmet.check(self.d, "fault:open_net:lvs", None, None),
                         (False, "0 planted faults open_net in tests/faults/list.toml (need exactly one)"))
        self.list.write_text(text.replace('id = "spacing_cut"', 'id = "open_net"'))
        self.assertEqual(unmet.check(self.d, "fault:open_net:lvs", None, None)[1],
                         "2 planted faults open_net in tests/faults/list.toml (need exactly one)")
        self.list.write_text(text.replace('must_fail = ["drc"]', 'must_fail = []'))
        self.assertEqual(unmet.check(self.d, "fault:spacing_cut:drc", None, None),
                         (False, "tests/faults/list.toml [[fault]] spacing_cut: no must_fail"))
        self.list.write_text(text[: len(text) // 2] + "\n[[[\n")
        ok, why = unmet.check(self.d, "fault:short_a_out:lvs", None, None)
        self.assertFalse(ok)
        self.assertIn("the fault list tests/faults/list.toml cannot be read", why)
        self.list.unlink()
        self.assertEqual(unmet.check(self.d, "fault:short_a_out:lvs", None, None),
                         (False, "the fault list tests/faults/list.toml is missing"))
        self.assertEqual(unmet.check(self.d, "fault:short_a_out", None, None)[0], False)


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
