"""The layout flow's remaining tool runs: a run that exits non-zero, or that did not finish, fails its check even
beside a clean-looking report (issue 32, part 1); and flow/fill.py on a block where Activ and GatPoly both need fill.

- flow/block_drc.py (the kit's full DRC deck with density, tile_check's drc and unfilled steps) and
  flow/peer_check.py (the kit's DRC of our devices and of the kit's PCells): both read the kit's reports with
  flow/drc_count.py's reader and judge the run with block_drc.kit_drc_step (flow/layout_check.py's drc_step for
  the exit code, and the kit's own verdict line for an exit of 0 or 1: run_drc.py exits 1 as well when one of its
  deck runs dies after another wrote its report). Each case runs the script itself (python3.13) with the kit's
  run_drc.py replaced by a stand-in in a made-up kit folder (--ihp), which writes the reports and the log a case
  gives and exits with its code: no DRC runs here.
- flow/peer_check.py's kit-device run (klayout -zz flow/peer_kit.py) and flow/layout_check.py's PNG step (klayout
  -zz flow/layout_png.py): klayout is replaced by a stand-in first on PATH for the cases of an exit code or a
  file not written; the real klayout runs flow/layout_png.py for the clean PNG and for flow/layout_png.py's own
  errors.
- flow/fill.py on 100 x 100 um blocks (tests/flow_exits_k13.py): nothing drawn, and two Activ and two GatPoly
  stripes drawn below their targets, must get both layers within the kit's limits (the order Activ first left
  GatPoly at 0 % on an empty block); a block whose whole area is GatPoly's nofill must fail naming GatPoly. The
  filled blocks' Activ and GatPoly filler are measured against the kit's filler widths and spaces and the 1.1 um
  keep-out between the two (tests/flow_exits_k13.py filler-rules). The kit's full DRC deck with density is not
  run in this test (about 17 s a block); `python3.13 flow/block_drc.py` was run on flow/fill.py's output for the
  empty and the drawn block when the rows were added (2026-12-17, on e8bb01a with this change): 0 violations
  each, the kit's verdict line in each log.

Without python3.13 and its klayout module these tests fail (a test that cannot run is not skipped).
"""
import gzip
import json
import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "tests" / "cases" / "tool_outputs"
K13 = shutil.which("python3.13")
KLAYOUT = shutil.which("klayout")
IHP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
HELPER = ROOT / "tests" / "flow_exits_k13.py"

# the kit's run_drc.py: its last log line before exit 0 / exit 1 (violations), and what a deck run that dies leaves
PASSED = "17-Dec-2026 13:22:42 | INFO    | ✅ --- KLayout DRC Check Passed: No DRC violations detected in the layout. --- ✅\n"
FAILED = "17-Dec-2026 13:22:42 | ERROR   | ❌ --- KLayout DRC Check Failed: Violations were detected in the layout. --- ❌\n"
DIED = ("17-Dec-2026 13:22:42 | INFO    | Running IHP-SG13G2 sg13g2_maximal checks on design x.gds, topcell: X\n"
        "Traceback (most recent call last):\n  File \"run_drc.py\", line 580, in run_check\n"
        "subprocess.CalledProcessError: Command 'klayout -b -r sg13g2_maximal.drc' returned non-zero exit status 137.\n")

# test stand-in for the kit's run_drc.py (written into a made-up kit folder): no DRC runs
RUN_DRC_STAND_IN = '''#!/usr/bin/env python3
# Test stand-in for the kit's run_drc.py (tests/test_flow_exits.py): no DRC runs. By the name of --run_dir, it
# copies the reports the case gives into the run folder, prints the case's log text and exits with its code (a
# negative code: killed by that signal).
import json, os, shutil, sys
a = dict(x.split("=", 1) for x in sys.argv[1:] if x.startswith("--") and "=" in x)
rd = a["--run_dir"]
case = json.load(open(os.environ["FLOW_EXITS_PLAN"]))[os.path.basename(rd)]
os.makedirs(rd, exist_ok=True)
for name, src in case.get("files", {}).items():
    shutil.copy(src, os.path.join(rd, name))
sys.stdout.write(case.get("log", ""))
sys.stdout.flush()
if case["rc"] < 0:
    os.kill(os.getpid(), -case["rc"])
sys.exit(case["rc"])
'''

# test stand-in for klayout (first on PATH): no layout is drawn
KLAYOUT_STAND_IN = '''#!/usr/bin/env python3
# Test stand-in for klayout (tests/test_flow_exits.py): no layout is drawn. It writes what the case gives to the
# file named by -rd png=... or -rd out=... (a copy of a file, an empty file, or nothing) and exits with its code.
import json, os, shutil, sys
rd = dict(sys.argv[i + 1].split("=", 1) for i, x in enumerate(sys.argv[:-1]) if x == "-rd")
case = json.load(open(os.environ["FLOW_EXITS_PLAN"]))["klayout"]
target = rd.get("png") or rd.get("out")
if case.get("write") == "empty":
    open(target, "w").close()
elif case.get("write"):
    shutil.copy(case["write"], target)
sys.exit(case["rc"])
'''


def gunzip(src, d, name=None):
    out = Path(d) / (name or Path(src).name.removesuffix(".gz"))
    out.write_bytes(gzip.decompress(Path(src).read_bytes()))
    return out


def no_items(report, d, name):
    """The report without its <items> section (a report that stopped before its markers)."""
    text = re.sub(r"\n <items>.*?\n </items>", "", Path(report).read_text(), flags=re.S)
    assert "<items>" not in text
    p = Path(d) / name
    p.write_text(text)
    return p


def with_item(report, d, name, category, cell, value):
    """The report with one marker more: category (declared in the report), in cell, at value."""
    item = (f"  <item>\n   <tags />\n   <category>'{category}'</category>\n   <cell>{cell}</cell>\n"
            f"   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <comment />\n   <image />\n"
            f"   <values>\n    <value>{value}</value>\n   </values>\n  </item>\n")
    text = Path(report).read_text()
    assert f"<name>{category}</name>" in text and "\n </items>" in text
    p = Path(d) / name
    p.write_text(text.replace("\n </items>", "\n" + item + " </items>", 1))
    return p


class Tools(unittest.TestCase):
    """A made-up kit folder (its run_drc.py a stand-in) and a folder with a klayout stand-in."""

    @classmethod
    def setUpClass(cls):
        cls.d = Path(tempfile.mkdtemp(prefix="flow_exits_"))
        cls.kit = cls.d / "kit"
        drc = cls.kit / "libs.tech" / "klayout" / "tech" / "drc"
        drc.mkdir(parents=True)
        (drc / "run_drc.py").write_text(RUN_DRC_STAND_IN)
        cls.bin = cls.d / "bin"
        cls.bin.mkdir()
        (cls.bin / "klayout").write_text(KLAYOUT_STAND_IN)
        (cls.bin / "klayout").chmod(0o755)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.d, ignore_errors=True)

    def need_k13(self):
        self.assertIsNotNone(K13, "python3.13 not found: the flow's scripts cannot run (this test fails, never skips)")

    def run_flow(self, script, args, plan, stand_in_klayout=False):
        """python3.13 flow/<script> args, with plan (the stand-ins' cases) in FLOW_EXITS_PLAN: (exit code, output)."""
        self.need_k13()
        pf = Path(tempfile.mkstemp(prefix="plan_", suffix=".json", dir=self.d)[1])
        pf.write_text(json.dumps(plan))
        env = dict(os.environ, FLOW_EXITS_PLAN=str(pf))
        if stand_in_klayout:
            env["PATH"] = f"{self.bin}{os.pathsep}{env.get('PATH', '')}"
        r = subprocess.run([K13, str(ROOT / "flow" / script), *map(str, args)], capture_output=True, text=True, env=env)
        return r.returncode, r.stdout + r.stderr


class BlockDrc(Tools):
    """flow/block_drc.py: the exit code, the kit's verdict line, and the reports (drc_count's reader)."""

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        d = cls.d
        cls.gds = d / "block.gds"
        cls.gds.write_bytes(b"made up: read by the stand-in run_drc.py only\n")
        filled = gunzip(OUT / "default_filled_density.lyrdb.gz", d)
        unfilled = gunzip(OUT / "default_unfilled_density.lyrdb.gz", d)
        cls.reports = {
            "filled": {"block_full.lyrdb": str(filled),
                       "block_density.log": str(gunzip(OUT / "default_filled_density.log.gz", d))},
            "unfilled": {"block_full.lyrdb": str(unfilled),
                         "block_density.log": str(gunzip(OUT / "default_unfilled_density.log.gz", d))},
        }
        cls.reports["no_items"] = dict(cls.reports["filled"], **{"block_full.lyrdb": str(no_items(filled, d, "no_items.lyrdb"))})
        cls.reports["no_report"] = {"block_density.log": cls.reports["filled"]["block_density.log"]}

    def block(self, case, files, rc, log, expect_density=False):
        """flow/block_drc.py on a run the stand-in makes: (exit code, output, its JSON record)."""
        rd, js = self.d / case, self.d / f"{case}.json"
        args = ["--gds", self.gds, "--top", "BLOCK", "--dir", rd, "--json", js, "--ihp", self.kit]
        code, out = self.run_flow("block_drc.py", args + (["--expect-density-fail"] if expect_density else []),
                                  {case: {"rc": rc, "files": self.reports[files], "log": log}})
        self.assertTrue(js.exists(), out)
        return code, out, json.loads(js.read_text())

    def fails(self, case, files, rc, log, words, expect_density=False):
        code, out, rec = self.block(case, files, rc, log, expect_density)
        self.assertEqual(code, 1, out)
        self.assertNotIn(rec["verdict"], ("clean", "fault caught"), out)
        self.assertTrue(any(w in p for p in rec["problems"] for w in [words]), (words, rec["problems"]))
        self.assertGreater(rec["drc_errors"], 0, rec)
        return rec

    def test_clean_run_passes(self):
        code, out, rec = self.block("b_clean", "filled", 0, PASSED)
        self.assertEqual((code, rec["verdict"], rec["problems"], rec["drc_errors"]), (0, "clean", [], 0), out)

    def test_exit_1_with_a_clean_report_fails(self):
        """The kit exits 1 and its report reads clean (the old block_drc.py passed it: exit code dropped)."""
        self.fails("b_exit1_clean", "filled", 1, "", "exited 1")
        self.fails("b_exit1_failed_line_clean", "filled", 1, FAILED, "exited 1")

    def test_killed_run_with_a_clean_report_fails(self):
        self.fails("b_killed", "filled", -9, "", "exited -9")

    def test_exit_0_without_the_kits_verdict_fails(self):
        self.fails("b_exit0_no_line", "filled", 0, "", "without its verdict line 'KLayout DRC Check Passed'")

    def test_report_without_items_fails(self):
        self.fails("b_no_items", "no_items", 0, PASSED, "no <items> section")

    def test_no_report_fails(self):
        self.fails("b_no_report", "no_report", 0, PASSED, "wrote no report")

    def test_density_fault_caught_only_by_a_finished_run(self):
        """The planted density fault (the block unfilled) is caught when the kit exits 1 with its verdict line;
        a run whose extra-rule deck died after the density deck wrote its report (exit 1, a traceback, no
        verdict line) is not a catch (the old block_drc.py read it as 'fault caught')."""
        code, out, rec = self.block("b_expect_caught", "unfilled", 1, FAILED, expect_density=True)
        self.assertEqual((code, rec["verdict"], rec["problems"]), (0, "fault caught", []), out)
        self.assertTrue(rec["density_rules_violated"] and not rec["other_rules_violated"], rec)
        rec = self.fails("b_expect_died", "unfilled", 1, DIED, "without its verdict line 'KLayout DRC Check Failed'",
                         expect_density=True)
        self.assertTrue(any("traceback" in p for p in rec["problems"]), rec["problems"])
        self.fails("b_expect_killed", "unfilled", 137, "", "exited 137", expect_density=True)


class PeerCheck(Tools):
    """flow/peer_check.py: its kit-device run, both DRC runs, and the markers given to the cases."""

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        d = cls.d
        cls.draw_err = ""
        if K13:
            r = subprocess.run([K13, str(HELPER), "peer", str(d)], capture_output=True, text=True)
            cls.draw_err = "" if r.returncode == 0 else r.stdout + r.stderr
        clean = gunzip(OUT / "default_drc.lyrdb.gz", d)
        narrow, wide = "KIT_nmos_w150_l130_ng1", "KIT_nmos_w2000_l1000_ng1"
        cls.rep = {
            "clean": clean,
            "no_items": no_items(clean, d, "peer_no_items.lyrdb"),
            # M1.d in the narrow case's own cell: a rule the kit PCell is known to break there
            "known": with_item(clean, d, "known.lyrdb", "M1.d", narrow, "polygon: (0.1,0.1;0.1,0.3;0.3,0.3;0.3,0.1)"),
            # M1.d in the top cell at x = 40.5 um: the wide case (cases 40 um apart), where nothing is known
            "top_wide": with_item(clean, d, "top_wide.lyrdb", "M1.d", "PEER_KIT", "polygon: (40.5,0.1;40.5,0.3;40.7,0.3;40.7,0.1)"),
            # M1.d in the top cell with no position: no case to give it to (the old check gave it to the first)
            "top_nowhere": with_item(clean, d, "top_nowhere.lyrdb", "M1.d", "PEER_KIT", "text: 'M1.d'"),
            # M1.d in a cell that is neither a case nor the top
            "other_cell": with_item(clean, d, "other_cell.lyrdb", "M1.d", "sg13_lv_nmos", "polygon: (0.1,0.1;0.1,0.3;0.3,0.3;0.3,0.1)"),
            # the narrow case's marker in a variant of its cell (KLayout writes name:variant)
            "variant": with_item(clean, d, "variant.lyrdb", "M1.d", f"{narrow}:1", "polygon: (0.1,0.1;0.1,0.3;0.3,0.3;0.3,0.1)"),
        }

    def peer(self, case, ours=("clean", 0, PASSED), kit=("clean", 0, PASSED), kit_devices=(0, True), cases=None):
        """flow/peer_check.py in a fresh folder: (exit code, output). ours / kit: (report, exit code, log) of the two
        DRC runs; kit_devices: (exit code, kit.gds written) of the klayout run of flow/peer_kit.py."""
        self.assertEqual(self.draw_err, "", self.draw_err)
        d = self.d / case
        d.mkdir()
        for f in ("ours.gds", "cases.txt"):
            shutil.copy(self.d / f, d / f)
        if cases is not None:
            (d / "cases.txt").write_text(cases)
        plan = {"klayout": {"rc": kit_devices[0], "write": str(self.d / "kit_src.gds") if kit_devices[1] else None}}
        for name, (rep, rc, log) in (("drc_ours", ours), ("drc_kit", kit)):
            plan[name] = {"rc": rc, "files": {f"{name}.lyrdb": str(self.rep[rep])}, "log": log}
        return self.run_flow("peer_check.py", ["--dir", d, "--ihp", self.kit], plan, stand_in_klayout=True)

    def fails(self, case, words, **kw):
        code, out = self.peer(case, **kw)
        self.assertEqual(code, 1, out)
        self.assertNotIn("peer check: PASS", out)
        self.assertIn(words, out)
        return out

    def test_clean_passes(self):
        code, out = self.peer("p_clean")
        self.assertEqual(code, 0, out)
        self.assertIn("peer check: PASS", out)

    def test_our_drc_exit_1_with_a_clean_report_fails(self):
        """(the old peer_check.py passed it: the exit code of the kit's DRC was dropped)"""
        self.fails("p_ours_exit1", "DRC of ours: the kit's DRC exited 1", ours=("clean", 1, ""))

    def test_kit_drc_killed_fails(self):
        self.fails("p_kit_killed", "DRC of the kit PCells: the kit's DRC exited -9", kit=("clean", -9, ""))

    def test_report_without_items_fails(self):
        """(the old per_case counted a report without <items> as clean)"""
        self.fails("p_kit_no_items", "no <items> section", kit=("no_items", 0, PASSED))
        self.fails("p_ours_no_items", "no <items> section", ours=("no_items", 0, PASSED))

    def test_known_kit_rule_passes_only_from_a_finished_run(self):
        """The kit PCell's known M1.d on the narrow finger passes (listed as a difference) when the kit's DRC exits 1
        with its verdict line; the same report from a run whose extra-rule deck died fails."""
        code, out = self.peer("p_kit_known", kit=("known", 1, FAILED))
        self.assertEqual(code, 0, out)
        rows = json.loads((self.d / "p_kit_known" / "peer.json").read_text())["rows"]
        self.assertEqual([r["drc_kit"] for r in rows], [{"M1.d": 1}, {}])
        self.fails("p_kit_known_died", "without its verdict line", kit=("known", 1, DIED))

    def test_markers_given_to_the_right_case(self):
        # in the top cell at the wide case's x: the wide case, where M1.d is not known
        out = self.fails("p_kit_top_wide", "OURS_nmos_w2000_l1000_ng1: kit PCell not DRC clean {'M1.d': 1}",
                         kit=("top_wide", 1, FAILED))
        self.assertNotIn("OURS_nmos_w150_l130_ng1: kit PCell not DRC clean", out)
        # a cell variant is its cell
        code, out = self.peer("p_kit_variant", kit=("variant", 1, FAILED))
        self.assertEqual(code, 0, out)

    def test_marker_that_no_case_can_take_fails(self):
        self.fails("p_kit_top_nowhere", "has no position: no case to give it to", kit=("top_nowhere", 1, FAILED))
        self.fails("p_kit_other_cell", "is in cell 'sg13_lv_nmos', neither a case nor the top",
                   kit=("other_cell", 1, FAILED))

    def test_kit_device_run_exit_1_fails(self):
        """klayout exits 1 after writing kit.gds (the old check went on with it)."""
        self.fails("p_kit_devices_exit1", "flow/peer_kit.py) exited 1, kit.gds written", kit_devices=(1, True))
        self.fails("p_kit_devices_none", "exited 0, kit.gds missing", kit_devices=(0, False))

    def test_no_case_fails(self):
        self.fails("p_no_case", "no case", cases="")
        self.fails("p_unparsed_case", "unparsed line(s)", cases="OURS_nmos_w150_l130_ng1 nmos 150 x 1\n")


class LayoutPng(Tools):
    """flow/layout_check.py's PNG step and flow/layout_png.py."""

    CELL = "nlcm_ota_pngcase"

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.draw_err = ""
        if K13:
            r = subprocess.run([K13, str(HELPER), "cell", str(cls.d), cls.CELL], capture_output=True, text=True)
            cls.draw_err = "" if r.returncode == 0 else r.stdout + r.stderr

    def png_step(self, case, klayout=None, stale=False):
        """flow/layout_check.py --checks png in a fresh folder: (exit code, output, record). klayout: the stand-in's
        case ({"rc", "write"}), or None for the real klayout and the kit's layer properties."""
        self.assertEqual(self.draw_err, "", self.draw_err)
        d = self.d / case
        d.mkdir()
        for ext in ("gds", "cdl", "spice"):
            shutil.copy(self.d / f"{self.CELL}.{ext}", d)
        if stale:
            (d / "layout.png").write_bytes(b"\x89PNG an old image\n")
        args = ["--dir", d, "--cell", self.CELL, "--checks", "png", "--json", d / "layout.json",
                "--ihp", IHP if klayout is None else self.kit]
        code, out = self.run_flow("layout_check.py", args, {"klayout": klayout or {}}, stand_in_klayout=klayout is not None)
        rec = json.loads((d / "layout.json").read_text()) if (d / "layout.json").exists() else {}
        return code, out, rec

    def fails(self, case, words, **kw):
        code, out, rec = self.png_step(case, **kw)
        self.assertEqual(code, 1, out)
        self.assertEqual(rec.get("passed"), {"png": False}, out)
        self.assertTrue(any(words in p for p in rec.get("png_problems", [])), (words, rec.get("png_problems"), out))

    def test_real_png(self):
        self.assertIsNotNone(KLAYOUT, "klayout not found")
        code, out, rec = self.png_step("n_real")
        self.assertEqual((code, rec.get("passed"), rec.get("png_problems")), (0, {"png": True}, []), out)
        self.assertGreater(Path(rec["png"]).stat().st_size, 0)

    def test_exit_1_with_a_png_fails(self):
        """klayout exits 1 after writing the image (the old step judged only that the file exists)."""
        src = self.d / "any.png"
        src.write_bytes(b"\x89PNG written before the error\n")
        self.fails("n_exit1", "klayout (flow/layout_png.py) exited 1", klayout={"rc": 1, "write": str(src)})

    def test_old_png_left_from_an_earlier_run_fails(self):
        self.fails("n_stale", "layout.png: not written", klayout={"rc": 0, "write": None}, stale=True)

    def test_empty_png_fails(self):
        self.fails("n_empty", "layout.png: empty", klayout={"rc": 0, "write": "empty"})

    def test_layout_png_script_errors_exit_non_zero(self):
        """flow/layout_png.py under the real klayout: its errors exit 1, naming what is missing."""
        self.assertIsNotNone(KLAYOUT, "klayout not found")
        self.assertEqual(self.draw_err, "", self.draw_err)
        d = self.d / "png_script"
        d.mkdir()
        gds = self.d / f"{self.CELL}.gds"
        bad_labels = d / "labels.json"
        bad_labels.write_text('{"text": "not a list"}')

        def png(*rd):
            args = [KLAYOUT, "-zz"]
            for kv in rd:
                args += ["-rd", kv]
            return subprocess.run(args + ["-r", str(ROOT / "flow" / "layout_png.py")], capture_output=True, text=True)

        # (the clean run: test_real_png; each klayout start costs about 3 s, so three error cases)
        for rd, words in (((f"png={d / 'a.png'}",), "no gds given"),
                          ((f"gds={d / 'gone.gds'}", f"png={d / 'b.png'}"), "gone.gds"),
                          ((f"gds={gds}", f"png={d / 'c.png'}", f"labels={bad_labels}"), "is not a list of labels")):
            with self.subTest(rd=rd):
                r = png(*rd)
                self.assertEqual(r.returncode, 1, r.stdout + r.stderr)
                self.assertIn(words, r.stdout + r.stderr)


class FillActivAndGatPoly(unittest.TestCase):
    """flow/fill.py on blocks where Activ and GatPoly both need fill (tests/flow_exits_k13.py fill-block)."""

    @classmethod
    def setUpClass(cls):
        cls.d = Path(tempfile.mkdtemp(prefix="fill_both_"))
        cls.res, cls.err = {}, ""
        if not K13:
            cls.err = "python3.13 not found: flow/fill.py cannot run (this test fails, never skips)"
            return
        for kind in ("empty", "drawn", "no_gatpoly_room"):
            top, gds = f"FB_{kind}", cls.d / f"{kind}.gds"
            r = subprocess.run([K13, str(HELPER), "fill-block", str(gds), top, kind], capture_output=True, text=True)
            if r.returncode:
                cls.err += r.stdout + r.stderr
                continue
            filled, js = cls.d / f"{kind}_filled.gds", cls.d / f"{kind}.json"
            f = subprocess.run([K13, str(ROOT / "flow" / "fill.py"), "--gds", str(gds), "--top", top, "--out", str(filled),
                                "--ihp", str(IHP), "--json", str(js)], capture_output=True, text=True)
            rules = None
            if filled.exists():
                m = subprocess.run([K13, str(HELPER), "filler-rules", str(filled), top, str(IHP)], capture_output=True,
                                   text=True)
                rules = json.loads(m.stdout) if m.returncode == 0 else {"error": m.stdout + m.stderr}
            cls.res[kind] = {"rc": f.returncode, "out": f.stdout + f.stderr,
                             "report": json.loads(js.read_text()) if js.exists() else None, "rules": rules}

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.d, ignore_errors=True)

    def got(self, kind):
        self.assertEqual(self.err, "", self.err)
        r = self.res.get(kind)
        self.assertIsNotNone(r, kind)
        self.assertIsNotNone(r["report"], r["out"])
        return r

    def both_within(self, kind):
        r = self.got(kind)
        self.assertEqual(r["rc"], 0, r["out"])
        lay = r["report"]["layers"]
        for n in ("Activ", "GatPoly"):
            with self.subTest(kind=kind, layer=n):
                rec = lay[n]
                self.assertGreater(rec["target"], rec["drawn_density"], "the case must need fill on both")
                self.assertGreaterEqual(rec["filled_density"], rec["min"], rec)
                if rec["max"] is not None:
                    self.assertLessEqual(rec["filled_density"], rec["max"], rec)
                self.assertNotIn("verdict", rec)
        self.assertNotIn("error", r["rules"], r["rules"])
        self.assertEqual(r["rules"]["rules"], {k: 0 for k in r["rules"]["rules"]}, r["rules"])
        self.assertGreater(r["rules"]["GatPoly_fill_um2"], 0)
        return lay

    def test_empty_block_gets_both(self):
        """Nothing drawn: Activ first at its own gap left GatPoly at 0 % (exit 1); both now reach their targets."""
        lay = self.both_within("empty")
        self.assertGreaterEqual(lay["Activ"]["filled_density"], lay["Activ"]["target"])
        self.assertGreaterEqual(lay["GatPoly"]["filled_density"], lay["GatPoly"]["target"])

    def test_block_with_drawn_stripes_gets_both(self):
        self.both_within("drawn")

    def test_no_room_for_gatpoly_fails_naming_it(self):
        r = self.got("no_gatpoly_room")
        self.assertEqual(r["rc"], 1, r["out"])
        self.assertIn("fill FB_no_gatpoly_room GatPoly: outside the kit's density limits: 0.0000 % below the kit's "
                      "minimum 15 %", r["out"])
        bad = sorted(n for n, rec in r["report"]["layers"].items() if "verdict" in rec)
        self.assertEqual(bad, ["GatPoly"], r["out"])
        self.assertFalse(r["report"]["ok"])


if __name__ == "__main__":
    unittest.main()
