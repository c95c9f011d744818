"""Checks that passed when they could not judge, and the run records the pages stamp (issue 32, follow-up).

- flow/layout_check.py's DRC step is judged by flow/block_drc.py's kit_drc_step (the one judge of a run of the
  kit's run_drc.py): under --expect-fail drc (a planted layout fault) a run that exits 1 with the planted
  violation in its report but without the kit's verdict line in its log (a deck run that died, a Python traceback)
  is no catch; the same report with the verdict line is. The kit's run_drc.py is a stand-in in a made-up kit
  folder (--ihp) that writes the report and log a case gives and exits with its code: no DRC runs here.
- flow/tile_check.py: a fill (flow/fill.py) that fails fails the check whether or not "fill" is among the checks
  (make tile-expect-fail runs drc,lvs,netgen): it must exit 0, write the filled GDS and its report, and the report
  must say ok. Run on a copy of flow/ whose fill.py and block_drc.py are stand-ins (no KLayout drawing, no DRC).
- tools/tile_xtalk.py reads the run's table (xt.dat) with tools/run_benches.py's read_wrdata: a missing, garbled,
  truncated, too narrow, non-finite or short table is an error naming the file (and the line), never a
  traceback; main() on a garbled table exits 1 with the error in its JSON (ngspice is replaced by a stand-in
  returning the table; no ngspice runs).
- tools/verdict.py judges for itself: PASS needs every row of the specification judged in both columns (rows > 0,
  none missing, both columns the same entries), the layout verified (of the report's cell and of the GDS in the
  folder, every clean-layout key clean) and the cross-check where the sign-off has one (not the two-stage); a
  report labelled PASS with any one of these short FAILs, naming it.
- run records: tools/crosscheck.py run writes meta.run (tools/run_stamp.py's record), so its page stamps the
  run; make tile-signoff writes the record before its datasheet step; make signoff writes it before datasheet-build
  and verdict.py writes it again last. The two make recipes run with make's sub-makes replaced by a stand-in
  (MAKE=...) that writes made-up measured files and, at the datasheet step, the stamp the datasheet would print
  then: no bench, no layout, no datasheet is made.

Without python3.13 and its klayout module the first two classes fail (a test that cannot run is not skipped).
"""
import contextlib
import gzip
import io
import json
import os
import shutil
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
if str(TOOLS) not in sys.path:
    sys.path.insert(0, str(TOOLS))
import crosscheck  # noqa: E402
import run_stamp  # noqa: E402
import tile_datasheet  # noqa: E402
import tile_xtalk  # noqa: E402
import verdict  # noqa: E402

K13 = shutil.which("python3.13")
OUT = ROOT / "tests" / "cases" / "tool_outputs"
HELPER = ROOT / "tests" / "flow_exits_k13.py"
PY = sys.executable
NOT = run_stamp.NOT

# the kit's run_drc.py: its last log line before exit 0 / exit 1 (violations), and what a deck run that dies leaves
PASSED = "17-Dec-2026 13:22:42 | INFO    | --- KLayout DRC Check Passed: No DRC violations detected in the layout. ---\n"
FAILED = "17-Dec-2026 13:22:42 | ERROR   | --- KLayout DRC Check Failed: Violations were detected in the layout. ---\n"
DIED = ("17-Dec-2026 13:22:42 | INFO    | Running IHP-SG13G2 sg13g2_maximal checks on design x.gds, topcell: X\n"
        "Traceback (most recent call last):\n  File \"run_drc.py\", line 580, in run_check\n"
        "subprocess.CalledProcessError: Command 'klayout -b -r sg13g2_maximal.drc' returned non-zero exit status 137.\n")

# test stand-in for the kit's run_drc.py (written into a made-up kit folder): no DRC runs
RUN_DRC_STAND_IN = '''#!/usr/bin/env python3
# Test stand-in for the kit's run_drc.py (tests/test_judge_inputs.py): no DRC runs. It copies the reports the
# case (JUDGE_INPUTS_PLAN) gives into the run folder, prints the case's log text and exits with its code.
import json, os, shutil, sys
a = dict(x.split("=", 1) for x in sys.argv[1:] if x.startswith("--") and "=" in x)
rd = a["--run_dir"]
case = json.load(open(os.environ["JUDGE_INPUTS_PLAN"]))
os.makedirs(rd, exist_ok=True)
for name, src in case.get("files", {}).items():
    shutil.copy(src, os.path.join(rd, name))
sys.stdout.write(case.get("log", ""))
sys.exit(case["rc"])
'''

# test stand-ins for flow/fill.py and flow/block_drc.py in a copy of flow/ (tile_check runs them by their path)
FILL_STAND_IN = '''#!/usr/bin/env python3
# Test stand-in for flow/fill.py (tests/test_judge_inputs.py): no fill is drawn. By the case (JUDGE_INPUTS_PLAN
# "fill"): it copies --gds to --out (a filled GDS) unless told not to, writes --json as the case gives (a report
# that says ok or not, garbled text, or none) and exits with the case's code.
import json, os, shutil, sys
a = dict(zip(sys.argv[1::2], sys.argv[2::2]))
case = json.load(open(os.environ["JUDGE_INPUTS_PLAN"]))["fill"]
if case.get("gds", True):
    shutil.copy(a["--gds"], a["--out"])
rep = case.get("report")
if rep == "garbled":
    open(a["--json"], "w").write('{"layers": {"Activ": {"filled_density": 0.4')
elif rep is not None:
    open(a["--json"], "w").write(json.dumps(rep))
sys.exit(case["rc"])
'''
BLOCK_DRC_STAND_IN = '''#!/usr/bin/env python3
# Test stand-in for flow/block_drc.py (tests/test_judge_inputs.py): no DRC runs. It writes --json with the case's
# (JUDGE_INPUTS_PLAN "drc") violations and exits 1 when there are any (0 when there are none).
import json, os, sys
a = dict(zip(sys.argv[1::2], sys.argv[2::2]))
rules = json.load(open(os.environ["JUDGE_INPUTS_PLAN"]))["drc"]
n = sum(rules.values())
json.dump({"drc_errors": n, "drc_rules": rules, "density_percent": {"Activ": 40.0}, "verdict": "FAIL" if n else "clean"},
          open(a["--json"], "w"))
sys.exit(1 if n else 0)
'''
FILL_OK = {"ok": True, "layers": {"Activ": {"filled_density": 0.41}, "GatPoly": {"filled_density": 0.2}}}
FILL_SHORT = {"ok": False, "layers": {"Activ": {"filled_density": 0.41},
                                      "GatPoly": {"filled_density": 0.0, "verdict": "outside limits: 0.0000 % below "
                                                  "the kit's minimum 15 %"}}}


def gunzip(src, d, name=None):
    out = Path(d) / (name or Path(src).name.removesuffix(".gz"))
    out.write_bytes(gzip.decompress(Path(src).read_bytes()))
    return out


def need_k13(case):
    case.assertIsNotNone(K13, "python3.13 not found: the flow's scripts cannot run (this test fails, never skips)")


# ====================================================================== 1. layout_check's DRC step
class LayoutDrcStep(unittest.TestCase):
    """flow/layout_check.py --checks drc (with and without --expect-fail drc) on a run of a stand-in run_drc.py."""

    CELL = "nlcm_ota_judgecase"

    @classmethod
    def setUpClass(cls):
        cls.d = Path(tempfile.mkdtemp(prefix="judge_drc_"))
        drc = cls.d / "kit" / "libs.tech" / "klayout" / "tech" / "drc"
        drc.mkdir(parents=True)
        (drc / "run_drc.py").write_text(RUN_DRC_STAND_IN)
        cls.err = ""
        if K13:
            r = subprocess.run([K13, str(HELPER), "cell", str(cls.d), cls.CELL], capture_output=True, text=True)
            cls.err = "" if r.returncode == 0 else r.stdout + r.stderr
        # the planted fault spacing_cut's real report (exactly 1 violation, M1.b) and the default's clean one
        cls.fault = gunzip(OUT / "layout_spacing_cut_drc.lyrdb.gz", cls.d)
        cls.clean = gunzip(OUT / "default_drc.lyrdb.gz", cls.d)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.d, ignore_errors=True)

    def layout(self, case, report, rc, log, expect=True):
        """(exit code, output, layout.json) of flow/layout_check.py --checks drc in a fresh folder."""
        need_k13(self)
        self.assertEqual(self.err, "", self.err)
        d = self.d / case
        d.mkdir()
        for ext in ("gds", "cdl", "spice"):
            shutil.copy(self.d / f"{self.CELL}.{ext}", d)
        plan = d / "plan.json"
        plan.write_text(json.dumps({"rc": rc, "files": {f"{self.CELL}_full.lyrdb": str(report)}, "log": log}))
        args = [K13, str(ROOT / "flow" / "layout_check.py"), "--dir", str(d), "--cell", self.CELL, "--checks", "drc",
                "--ihp", str(self.d / "kit")] + (["--expect-fail", "drc"] if expect else [])
        r = subprocess.run(args, capture_output=True, text=True, env=dict(os.environ, JUDGE_INPUTS_PLAN=str(plan)))
        rec = json.loads((d / "layout.json").read_text()) if (d / "layout.json").exists() else {}
        return r.returncode, r.stdout + r.stderr, rec

    def test_planted_fault_caught_by_a_finished_run(self):
        code, out, rec = self.layout("caught", self.fault, 1, FAILED)
        self.assertEqual((code, rec.get("verdict"), rec.get("drc_problems")), (0, "fault caught", []), out)
        self.assertEqual(rec["drc_rules"], {"M1.b": 1})

    def test_planted_fault_with_a_dead_deck_is_not_caught(self):
        """Exit 1 and the planted violation in the report, but the log has no 'KLayout DRC Check Failed' and a
        traceback (a deck run died after another wrote its report): the old drc_step read it as caught."""
        code, out, rec = self.layout("died", self.fault, 1, DIED)
        self.assertEqual(code, 1, out)
        self.assertEqual(rec.get("verdict"), "FAULT NOT CAUGHT AS EXPECTED", out)
        probs = rec.get("drc_problems", [])
        self.assertTrue(any("without its verdict line 'KLayout DRC Check Failed'" in p for p in probs), probs)
        self.assertTrue(any("traceback" in p for p in probs), probs)

    def test_clean_run_needs_its_verdict_line(self):
        code, out, rec = self.layout("clean", self.clean, 0, PASSED, expect=False)
        self.assertEqual((code, rec.get("verdict"), rec.get("drc_errors")), (0, "clean", 0), out)
        code, out, rec = self.layout("clean_no_line", self.clean, 0, "", expect=False)
        self.assertEqual(code, 1, out)
        self.assertTrue(any("without its verdict line 'KLayout DRC Check Passed'" in p for p in rec["drc_problems"]),
                        rec.get("drc_problems"))
        self.assertGreater(rec["drc_errors"], 0)


# ====================================================================== 2. tile_check's fill
class TileCheckFill(unittest.TestCase):
    """flow/tile_check.py on a copy of flow/ whose fill.py and block_drc.py are stand-ins."""

    CELL = "nlcm_tile_judgecase"

    @classmethod
    def setUpClass(cls):
        cls.d = Path(tempfile.mkdtemp(prefix="judge_fill_"))
        cls.flow = cls.d / "flow"
        cls.flow.mkdir()
        for p in (ROOT / "flow").glob("*.py"):
            shutil.copy(p, cls.flow / p.name)
        (cls.flow / "fill.py").write_text(FILL_STAND_IN)
        (cls.flow / "block_drc.py").write_text(BLOCK_DRC_STAND_IN)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.d, ignore_errors=True)

    def tile(self, case, fill, drc, checks="drc", expect="drc"):
        """(exit code, output, tile_check.json) of the copy's tile_check.py in a fresh folder."""
        need_k13(self)
        d = self.d / case
        d.mkdir()
        for ext in ("gds", "cdl", "spice"):
            (d / f"{self.CELL}.{ext}").write_text(f"made up ({ext}): read by the stand-ins only\n")
        plan = d / "plan.json"
        plan.write_text(json.dumps({"fill": fill, "drc": drc}))
        args = [K13, str(self.flow / "tile_check.py"), "--dir", str(d), "--cell", self.CELL, "--checks", checks,
                "--expect-fail", expect, "--ihp", str(self.d / "no_kit")]
        r = subprocess.run(args, capture_output=True, text=True, env=dict(os.environ, JUDGE_INPUTS_PLAN=str(plan)))
        js = d / "tile_check.json"
        return r.returncode, r.stdout + r.stderr, json.loads(js.read_text()) if js.exists() else {}

    def fails(self, case, fill, words, drc=None, **kw):
        code, out, rec = self.tile(case, fill, {"M1.b": 1} if drc is None else drc, **kw)
        self.assertEqual(code, 1, out)
        self.assertNotIn(rec.get("verdict"), ("clean", "fault caught"), out)
        self.assertIs(rec.get("passed", {}).get("fill"), False, rec)
        self.assertTrue(any(words in p for p in rec.get("fill_problems", [])), (words, rec.get("fill_problems"), out))
        return out, rec

    def test_fault_caught_when_the_fill_passed(self):
        code, out, rec = self.tile("ok", {"rc": 0, "report": FILL_OK}, {"M1.b": 1})
        self.assertEqual((code, rec.get("verdict"), rec.get("fill_problems")), (0, "fault caught", []), out)
        self.assertEqual(rec["passed"], {"fill": True, "drc": False})

    def test_fill_exit_1_fails_the_planted_fault_run(self):
        """make tile-expect-fail's checks (drc without fill): a fill that exits 1 made the old check read the
        planted DRC fault as caught."""
        self.fails("exit1_not_ok", {"rc": 1, "report": FILL_SHORT}, "flow/fill.py exited 1")
        self.fails("exit1_ok_report", {"rc": 1, "report": FILL_OK}, "flow/fill.py exited 1")

    def test_fill_report_not_ok_fails(self):
        out, rec = self.fails("exit0_not_ok", {"rc": 0, "report": FILL_SHORT}, "does not say ok: GatPoly outside limits")

    def test_fill_report_missing_or_garbled_fails(self):
        self.fails("no_report", {"rc": 0, "report": None}, "wrote no report")
        self.fails("garbled_report", {"rc": 0, "report": "garbled"}, "cannot be read")

    def test_fill_without_a_filled_gds_fails_naming_it(self):
        out, rec = self.fails("no_gds", {"rc": 1, "report": FILL_SHORT, "gds": False}, "wrote no filled GDS")
        self.assertIn("the fill failed, no filled GDS", out)
        self.assertNotIn("Traceback", out)

    def test_fill_failing_fails_a_clean_run(self):
        """Without --expect-fail: the DRC clean, the fill failed: FAIL."""
        self.fails("clean_drc", {"rc": 1, "report": FILL_SHORT}, "flow/fill.py exited 1", drc={}, expect="")


# ====================================================================== 3. tile_xtalk's table
def xt_table(n=2, tstop=7e-6, rows=71):
    """A clean wrdata table of n outputs (time and value of each) from 0 to tstop: text."""
    lines = []
    for i in range(rows):
        t = tstop * i / (rows - 1)
        lines.append(" ".join(f"{t:.9e} {0.6 + 1e-5 * k * (i % 3):.9e}" for k in range(n)))
    return "\n".join(lines) + "\n"


class TileXtalkTable(unittest.TestCase):
    N, TSTOP = 2, 7e-6

    def read(self, text):
        return tile_xtalk.read_table({} if text is None else {"xt.dat": text}, "xt.dat", self.N, self.TSTOP)

    def bad(self, text, words):
        data, errs = self.read(text)
        self.assertIsNone(data, words)
        self.assertEqual(len(errs), 1, errs)
        self.assertIn(words, errs[0])
        self.assertIn("xt.dat", errs[0])

    def test_clean_table(self):
        data, errs = self.read(xt_table())
        self.assertEqual((errs, data.shape), ([], (71, 4)))

    def test_missing(self):
        self.bad(None, "ngspice wrote no xt.dat")

    def test_number_replaced_by_text(self):
        lines = xt_table().splitlines()
        lines[30] = lines[30].replace(lines[30].split()[1], "nan_text", 1)
        self.bad("\n".join(lines) + "\n", "line 31 is not numbers")

    def test_truncated(self):
        text = xt_table()
        self.bad(text[:len(text) // 2 - 7], "columns, the first row of numbers 4")  # cut inside a row
        self.bad("\n".join(xt_table().splitlines()[:40]) + "\n", "before the transient's end")  # whole rows cut

    def test_wrong_format(self):
        self.bad("", "0 rows of numbers")
        self.bad("time v(o0) v(o1)\n", "0 rows of numbers")
        self.bad(xt_table(n=1), "2 columns, 4 expected")
        self.bad("Error: 2 vectors missing\n" + xt_table(), "line 1 is not numbers (numbers and text)")

    def test_not_finite_and_time_not_rising(self):
        lines = xt_table().splitlines()
        s = lines[10].split()
        self.bad("\n".join(lines[:10] + [" ".join(s[:1] + ["nan"] + s[2:])] + lines[11:]) + "\n", "row 11")
        s = lines[20].split()
        t = lines[19].split()[0]
        self.bad("\n".join(lines[:20] + [" ".join([t, s[1], t, s[3]])] + lines[21:]) + "\n", "does not rise at row 21")
        self.bad("\n".join(lines[:5] + [" ".join(s[:2] + ["1e-9"] + s[3:])] + lines[6:]) + "\n",
                 "time column of output(s) [1]")

    def main(self, table, tmp):
        net = Path(tmp) / "tile.spice"
        net.write_text(".subckt judge_tile vdd vss ibias in0p in0n out0 in1p in1n out1\n.ends\n")
        out = Path(tmp) / "xt.json"
        argv = ["tile_xtalk.py", "--netlist", str(net), "--cell", "judge_tile", "--variant",
                str(ROOT / "variants" / "default.toml"), "--channels", "2", "--spiceinit", str(Path(tmp) / "none"),
                "--out", str(out), "--aggressor", "0", "--half-us", "1", "--points", "70"]
        stand_in = mock.patch.object(tile_xtalk, "run_deck", return_value=("RESULT done 1\n", {"xt.dat": table}))
        with stand_in, mock.patch.object(sys, "argv", argv), contextlib.redirect_stdout(io.StringIO()) as o:
            rc = tile_xtalk.main()
        return rc, o.getvalue(), json.loads(out.read_text())

    def test_main_on_a_garbled_table_exits_1_naming_it(self):
        """The old np.loadtxt raised a traceback here."""
        with tempfile.TemporaryDirectory() as tmp:
            rc, out, res = self.main(xt_table(), tmp)
            self.assertEqual((rc, res["errors"]), (0, []), out)
            self.assertIn("worst_peak_uv", res)
            lines = xt_table().splitlines()
            lines[12] = "1.2e-06 0.6 1.2e-06 ERROR"
            rc, out, res = self.main("\n".join(lines) + "\n", tmp)
        self.assertEqual(rc, 1, out)
        self.assertEqual(len(res["errors"]), 1, res)
        self.assertIn("xt.dat (the run's wrdata table): line 13 is not numbers", res["errors"][0])
        self.assertEqual(res["victims"], {})


# ====================================================================== 4. the verdict
class Verdict(unittest.TestCase):
    """tools/verdict.py on made-up build folders: a report labelled PASS is a PASS only when complete."""

    CELL = "nlcm_ota_v"
    ROWS = ("gbw", "iq", "area")

    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp(prefix="judge_verdict_"))
        self.b = self.tmp / "build" / "v"
        self.b.mkdir(parents=True)

    def tearDown(self):
        shutil.rmtree(self.tmp)

    @staticmethod
    def entries():
        return [{"row": "gbw", "condition": "tt_27", "status": "PASS"},
                {"row": "gbw", "condition": "ss_m40", "status": "PASS"},
                {"row": "iq", "condition": "mc tt n=60", "status": "PASS"},
                {"row": "iq", "condition": "mc stat n=60", "status": "REPORT"},
                {"row": "area", "condition": "layout", "status": "PASS"}]

    def build(self, cell=CELL, crosscheck=True, **over):
        """A complete sign-off's files; over: report keys (None deletes), and 'layout' / 'xc' changes."""
        b = self.b
        (b / f"{cell}.gds").write_bytes(b"made-up GDS bytes\n")
        (b / "results.json").write_text('{"meta": {"mode": "full"}}\n')
        rep = {"mode": "full", "status": "PASS", "identity": {"cell": cell},
               "rows": {r: {"label": r} for r in self.ROWS}, "entries": self.entries(),
               "post_layout_entries": self.entries(), "failed_rows": [], "post_layout_failed_rows": [], "causes": []}
        lay = {"cell": cell, "gds": str(b / f"{cell}.gds"), "gds_sha256": run_stamp.sha256(b / f"{cell}.gds"),
               "drc_errors": 0, "lvs_klayout_match": True, "lvs_netgen_match": True, "guard_ring_pass": True,
               "matching_pass": True, "verdict": "clean"}
        xc = {"meta": {"results_sha256": run_stamp.sha256(b / "results.json"), "cell": cell}, "status": "PASS",
              "pairs": [{"verdict": "PASS"}] * 3, "worst": [{"verdict": "PASS"}] * 2}
        for k, v in over.get("report", {}).items():
            rep.pop(k) if v is None else rep.__setitem__(k, v)
        lay.update(over.get("layout") or {})
        xc.update(over.get("xc", {}))
        (b / "report.json").write_text(json.dumps(rep))
        if over.get("layout") is not False:
            (b / "layout.json").write_text(json.dumps(lay))
        if crosscheck:
            (b / "crosscheck.json").write_text(json.dumps(xc))

    def run_v(self):
        with contextlib.redirect_stdout(io.StringIO()) as out:
            rc = verdict.main(["--variant", "v", "--build", str(self.tmp / "build"), "--t0", str(time.time() - 5)])
        return rc, out.getvalue().strip()

    def fails(self, words, **kw):
        self.build(**kw)
        rc, line = self.run_v()
        self.assertEqual(rc, 1, line)
        self.assertIn("signoff of v: FAIL", line)
        self.assertIn(words, line)
        return line

    def test_complete_signoff_passes(self):
        self.build()
        rc, line = self.run_v()
        self.assertEqual(rc, 0, line)
        self.assertRegex(line, r"^signoff of v: PASS; table 4/4 rows schematic; 4/4 post-layout; DRC 0; KLayout LVS "
                               r"match; Netgen LVS match; GR.1 pass; MC.1 pass; cross-check 3/3 pairs, worst check 2/2 "
                               r"rows; \d+ s$")

    def test_two_stage_needs_no_crosscheck(self):
        self.build(cell="ts_ota_v", crosscheck=False)
        rc, line = self.run_v()
        self.assertEqual(rc, 0, line)
        self.assertNotIn("cross-check", line)

    def test_zero_rows_fail(self):
        """The old verdict: PASS on 0/0 rows."""
        self.fails("the report lists no row of the specification", report={"rows": {}, "entries": [],
                                                                            "post_layout_entries": []})
        shutil.rmtree(self.b)
        self.b.mkdir()
        self.fails("the report's schematic column holds no entry (entries empty)", report={"entries": []})

    def test_one_row_missing_in_one_column_fails(self):
        post = [e for e in self.entries() if e["row"] != "area"]
        self.fails("rows missing from the report's post-layout column: area", report={"post_layout_entries": post})

    def test_post_layout_column_missing_fails(self):
        self.fails("the report's post-layout column holds no entry (post_layout_entries missing)",
                   report={"post_layout_entries": None})

    def test_one_condition_missing_in_one_column_fails(self):
        sch = [e for e in self.entries() if e["condition"] != "ss_m40"]
        self.fails("1 (row, condition) pair(s) in one column only, first gbw at ss_m40 (post-layout only)",
                   report={"entries": sch})

    def test_entry_without_a_status_fails(self):
        sch = self.entries()
        sch[2] = dict(sch[2], status="NOT RUN")
        self.fails("1 entry without a status PASS, FAIL or REPORT (first: entry 2)", report={"entries": sch})

    def test_no_entry_judged_fails(self):
        only_report = [dict(e, status="REPORT") for e in self.entries()]
        self.fails("no entry judged against a limit", report={"entries": only_report})

    def test_row_the_specification_lacks_fails(self):
        sch = self.entries() + [{"row": "thd_extra", "condition": "tt_27", "status": "PASS"}]
        self.fails("holds rows the specification lacks: thd_extra", report={"entries": sch})

    def test_short_form_fails(self):
        self.fails("of the 'short' form", report={"mode": "short"})

    def test_layout_not_verified_fails(self):
        self.fails("layout not verified in this run", layout=False)

    def test_one_layout_key_not_clean_fails(self):
        for k, bad in (("drc_errors", 1), ("drc_errors", True), ("drc_errors", None), ("lvs_klayout_match", False),
                       ("lvs_netgen_match", None), ("guard_ring_pass", "true"), ("matching_pass", False)):
            with self.subTest(key=k, value=bad):
                self.fails(f"layout: {k} = {bad!r}", layout={k: bad})
                shutil.rmtree(self.b)
                self.b.mkdir()

    def test_layout_of_another_gds_fails(self):
        self.fails("layout.json checked another GDS than", layout={"gds_sha256": "0" * 64})

    def test_layout_of_another_cell_fails(self):
        self.fails("layout.json is of cell 'nlcm_ota_w'", layout={"cell": "nlcm_ota_w"})

    def test_crosscheck_missing_fails(self):
        self.fails("cross-check not run", crosscheck=False)

    def test_crosscheck_empty_or_one_failed_fails(self):
        for name, xc, words in (("no pairs", {"pairs": []}, "cross-check 0/0 pairs"),
                                ("no worst rows", {"worst": []}, "worst check 0/0 rows FAIL"),
                                ("one pair FAIL, labelled PASS", {"pairs": [{"verdict": "PASS"}, {"verdict": "FAIL"}]},
                                 "cross-check 1/2 pairs"),
                                ("of other results", {"meta": {"results_sha256": "0" * 64}},
                                 "cross-check not of these results")):
            with self.subTest(case=name):
                self.fails(words, xc=xc)
                shutil.rmtree(self.b)
                self.b.mkdir()

    def test_report_without_its_cell_fails(self):
        self.fails("cross-check undecided: the report names no cell", report={"identity": {}})

    def test_failed_rows_still_named_first(self):
        line = self.fails("cause: rows iq fail", report={"status": "FAIL", "failed_rows": ["iq"]})
        self.assertNotIn("not judged in full", line)


# ====================================================================== 5. run records
STUB_MAKE = '''#!/bin/sh
# Test stand-in for make's sub-makes (tests/test_judge_inputs.py): nothing is built. It logs each call; the steps
# that write measured files write made-up ones into $JUDGE_DIR; at the datasheet step it copies the run record as
# it is then ($JUDGE_DIR/signoff_run.json) to at_datasheet.json and writes the stamp the page would print then.
for last; do :; done
echo "$last" >> "$JUDGE_DIR/stub_calls.log"
case "$last" in
  preview) echo "preview of v: every row predicted within its limit" ;;
  signoff-parts) echo '{"mode": "full", "status": "PASS", "entries": []}' > "$JUDGE_DIR/report.json" ;;
  tile) echo '{"channels": 8}' > "$JUDGE_DIR/$JUDGE_CELL.json" ;;
  tile-check) echo '{"passed": {"drc": true}}' > "$JUDGE_DIR/tile_check.json" ;;
  datasheet-build|tile-datasheet)
    if [ -f "$JUDGE_DIR/signoff_run.json" ]; then cp "$JUDGE_DIR/signoff_run.json" "$JUDGE_DIR/at_datasheet.json"; fi
    "$JUDGE_PY" -c "$JUDGE_STAMP" > "$JUDGE_DIR/stamp_at_datasheet.txt" ;;
esac
exit 0
'''


class RunRecords(unittest.TestCase):
    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp(prefix="judge_runs_"))

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def make(self, target, d, cell, stamp, *args):
        """make TARGET with its sub-makes a stand-in: (exit code, output, the stamp at the datasheet step)."""
        stub = self.tmp / "stub_make"
        stub.write_text(STUB_MAKE)
        stub.chmod(0o755)
        env = dict(os.environ, JUDGE_DIR=str(d), JUDGE_CELL=cell, JUDGE_PY=PY, JUDGE_STAMP=stamp,
                   PYTHONPATH=str(TOOLS))
        env.pop("MAKEFLAGS", None)
        env.pop("MFLAGS", None)
        r = subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT), "-o", "build/char.json", target,
                            f"MAKE={stub}", *args], capture_output=True, text=True, env=env)
        st = d / "stamp_at_datasheet.txt"
        return r.returncode, r.stdout + r.stderr, st.read_text() if st.exists() else ""

    def test_signoff_records_its_run_before_the_datasheet(self):
        """The old recipe ran datasheet-build before verdict.py, the only writer of the record: the sign-off's
        own datasheet said 'not recorded' in every field."""
        self.assertIsNotNone(shutil.which("make"), "make is not installed")
        b = self.tmp / "judge_nothing"  # the recipe's B; tools/verdict.py reads <its folder>/<VARIANT>
        b.mkdir()
        t0 = time.time()
        stamp = f"import run_stamp; print(run_stamp.stamp_line(run_stamp.signoff_stamp({str(b)!r})))"
        code, out, line = self.make("signoff", b, "nlcm_ota_judge_nothing", stamp, "VARIANT=judge_nothing", f"B={b}")
        self.assertFalse((ROOT / "build" / "judge_nothing").exists(), "the recipe wrote into build/ (B not followed)")
        calls = (b / "stub_calls.log").read_text().split() if (b / "stub_calls.log").exists() else []
        self.assertEqual(calls, ["preview", "signoff-parts", "datasheet-build"], out)
        self.assertTrue((b / "at_datasheet.json").exists(), f"no run record when datasheet-build ran\n{out}")
        at = json.loads((b / "at_datasheet.json").read_text())
        self.assertLessEqual(abs(at["started"] - t0), 2)
        self.assertTrue(at["files"]["report.json"]["this_run"])
        self.assertIsNone(at["verdict"])
        head = run_stamp.git_commit()["head"]
        self.assertIn(f"commit: {head[:12]} at the run's end", line)
        for k in ("date", "wall time", "cores"):
            self.assertNotIn(f"{k}: {NOT}", line)
        # the verdict stays last: it writes the record again with its line (a FAIL here: the made-up report is
        # no complete table), and the sign-off's exit is the verdict's
        final = json.loads((b / run_stamp.RECORD).read_text())
        verdict_line = (b / run_stamp.VERDICT).read_text().split(" ", 1)
        self.assertEqual(final["verdict"], verdict_line[1].strip())
        self.assertIn("signoff of judge_nothing: FAIL", final["verdict"])
        self.assertEqual((code, final["rc"]), (2, 1), out)  # make's exit 2: its recipe exited 1
        self.assertGreaterEqual(final["ended"], at["ended"])

    def test_tile_signoff_records_its_run_before_the_datasheet(self):
        """The old tile-signoff wrote no record: its datasheet's stamp said 'not recorded' for command, commit,
        wall time and cores."""
        self.assertIsNotNone(shutil.which("make"), "make is not installed")
        d = self.tmp / "tile"
        d.mkdir()
        cell = "nlcm_tile_tile8_default"
        stamp = (f"import run_stamp, tile_datasheet; "
                 f"print(run_stamp.stamp_line(tile_datasheet.tile_stamp({str(d)!r}, {cell!r})))")
        code, out, line = self.make("tile-signoff", d, cell, stamp, "TILE=tile8_default", f"TILE_DIR={d}")
        self.assertEqual(code, 0, out)
        calls = (d / "stub_calls.log").read_text().split()
        self.assertEqual(calls[0], "tile")
        self.assertEqual(calls[-1], "tile-datasheet")
        self.assertTrue((d / "at_datasheet.json").exists(), f"no run record when tile-datasheet ran\n{out}")
        at = json.loads((d / "at_datasheet.json").read_text())
        self.assertTrue(at["files"]["tile_check.json"]["this_run"])
        self.assertTrue(at["files"][f"{cell}.json"]["this_run"])
        head = run_stamp.git_commit()["head"]
        self.assertIn(f"commit: {head[:12]} at the run's end", line)
        for k in ("date", "wall time", "cores"):
            self.assertNotIn(f"{k}: {NOT}", line)
        # the page rendered afterwards stamps the same run
        self.assertIn(head[:12], run_stamp.stamp_line(tile_datasheet.tile_stamp(d, cell)))

    def test_crosscheck_run_records_its_run(self):
        """tools/crosscheck.py run writes meta.run; its page then stamps commit, date, wall time and cores (the
        old run left meta.run out: every field but the wall time 'not recorded'). The second decks are replaced by
        a stand-in that returns an error at once (no ngspice): the cross-check FAILs, its record is written."""
        d = self.tmp / "xc"
        d.mkdir()
        net = d / "nlcm_ota_judge.spice"
        net.write_text(".subckt nlcm_ota_judge inp inn out vdd vss ibias\n"
                       "XM1 out inp vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1\n"
                       "XM2 out inn vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1\n.ends\n")
        res = d / "results.json"
        res.write_text(json.dumps({"meta": {"mode": "short"}, "conditions": {}, "mc": {}, "errors": {}}))
        rep = d / "report.json"
        rep.write_text(json.dumps({"mode": "short", "entries": [], "identity": {}}))
        out, md = d / "crosscheck.json", d / "crosscheck.md"
        t0 = time.time()
        argv = ["run", "--netlist", str(net), "--cell", "nlcm_ota_judge", "--variant",
                str(ROOT / "variants" / "default.toml"), "--results", str(res), "--report", str(rep),
                "--class-a-results", str(d / "no_class_a.json"), "--conditions", "tt_27", "--out", str(out),
                "--md", str(md), "--workdir", str(d / "work"), "--jobs", "1"]
        printed = io.StringIO()  # print_report writes to the sys.stdout of its import
        with mock.patch.object(crosscheck, "job", lambda *a_: {"error": "test stand-in: no ngspice run"}), \
                mock.patch.object(crosscheck, "print_report", lambda doc, every=False: printed.write(doc["status"])), \
                contextlib.redirect_stdout(printed), contextlib.redirect_stderr(printed):
            rc = crosscheck.main(argv)
        self.assertEqual(rc, 1)
        doc = json.loads(out.read_text())
        run = doc["meta"].get("run")
        self.assertIsInstance(run, dict, "crosscheck.json has no meta.run")
        self.assertEqual(run["what"], "tools/crosscheck.py run")
        self.assertLessEqual(abs(run["started"] - t0), 2)
        self.assertEqual(run["rc"], 1)
        self.assertEqual(run["commit"]["head"], run_stamp.git_commit()["head"])
        self.assertEqual(run["cores"]["available"], len(os.sched_getaffinity(0)))
        line = next(ln for ln in md.read_text().splitlines() if ln.startswith("Run: "))
        self.assertIn("(record: meta.run of the cross-check's JSON)", line)
        for k in ("commit", "date", "wall time", "cores"):
            self.assertNotIn(f"{k}: {NOT}", line)


if __name__ == "__main__":
    unittest.main()


class UnfinishedRunCatchesNothing(unittest.TestCase):
    """flow/check_steps.py verdict: under a planted fault (expect), a check whose run did not finish (its problems
    carry UNFINISHED: a non-zero exit, no lvsdb, no Magic extraction) failed but judged nothing, so it is no catch;
    the same check failing on a finished run is one. Without expect, an unfinished run fails like any problem."""

    def test_verdict_with_unjudged(self):
        code = r'''
import json, sys
sys.path.insert(0, "flow")
import check_steps as cs
p_exit = cs.exit_problem("Netgen", 1, "netgen.log")
out = {
  "unfinished_exit": cs.unfinished([p_exit]),
  "unfinished_mismatch": cs.unfinished(["circuit x: 1 layout device(s) in no pair"]),
  "caught_finished": cs.verdict({"lvs": False, "netgen": False, "drc": True}, ["lvs", "netgen"]),
  "caught_one_unjudged": cs.verdict({"lvs": False, "netgen": False, "drc": True}, ["lvs", "netgen"], unjudged={"netgen"}),
  "clean_unjudged": cs.verdict({"lvs": False}, [], unjudged={"lvs"}),
}
print(json.dumps(out))
'''
        k13 = shutil.which("python3.13")
        self.assertIsNotNone(k13, "python3.13 (the klayout module) not found: this test cannot run")
        r = subprocess.run([k13, "-c", code], cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr)
        out = json.loads(r.stdout)
        self.assertIs(out["unfinished_exit"], True)
        self.assertIs(out["unfinished_mismatch"], False)
        self.assertEqual(out["caught_finished"], [True, "fault caught"])
        self.assertEqual(out["caught_one_unjudged"], [False, "FAULT NOT CAUGHT AS EXPECTED"])
        self.assertEqual(out["clean_unjudged"], [False, "FAIL"])
