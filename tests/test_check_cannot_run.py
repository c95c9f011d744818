"""A check that cannot run fails, naming what it could not read (issue 32, part 2): the cases beside
tests/test_gate_inputs.py's remove/garble tests for tools/tile_sym_check.py, tools/xschem_compare.py,
tools/model_compare.py, flow/layout_check.py, flow/peer_check.py and tools/run_benches.py's region check, where a
planted input passed, gave a planted fault as caught, stopped with a traceback or failed without naming the input
(on commit 998a8fa), and tools/run_stamp.py's record naming its run.

Each case runs the tool on small made-up inputs in a scratch folder: no bench, no DRC or LVS, no xschem (its
stand-in writes the netlist a case gives), no ngspice (model_compare's benches are replaced by fixed figures or
by a bench that stops). flow/layout_check.py and flow/peer_check.py run under python3.13 (its klayout module);
without it those tests fail (a test that cannot run is not skipped).
"""
import contextlib
import io
import json
import re
import shutil
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.append(str(ROOT / "tests"))
import run_benches as rb  # noqa: E402
import run_stamp  # noqa: E402
import test_flow_exits as t_fe  # noqa: E402  (its stand-ins of the kit's run_drc.py and of klayout; a module)
import test_gate_inputs as t_gi  # noqa: E402  (its block drawing and its stand-in inputs; a module)
import test_spec_check as t_sc  # noqa: E402  (its made-up variant file)

GOLD = ROOT / "tests" / "cases" / "golden"


def call_main(fn, argv):
    """(exit code, output) of fn() with sys.argv = argv; a SystemExit with a message is exit 1 and that message."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(out), mock.patch.object(sys, "argv", argv):
        try:
            rc = fn()
        except SystemExit as e:
            if isinstance(e.code, str):
                print(e.code)
                rc = 1
            else:
                rc = e.code or 0
    return rc, out.getvalue()


# ---------------------------------------------------------------- tools/tile_sym_check.py

class TileSymCheckCannotRun(unittest.TestCase):
    """The planted mode (--plant-swap) exits 0 only when the swapped symbol fails: an input that cannot be read,
    or xschem writing no netlist, made every probe fail and so read as 'fault caught'. Both modes must fail."""

    SPICE = t_gi.TileSymCheck.SPICE
    SYM = "v {xschem version=3.4.4 file_version=1.2}\nK {type=subcircuit}\n" + t_gi.TileSymCheck.SYM

    def check(self, planted, sym=None, spice=None, netlist=True):
        import tile_sym_check
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            f = {"sym": d / "nlcm_tile_t.sym", "spice": d / "nlcm_tile_t.spice"}
            if sym is not None:
                f["sym"].write_text(sym)
            if spice is not None:
                f["spice"].write_text(spice)

            def xschem(cmd, **kw):  # test stand-in for xschem: the instance card of the symbol's pins, or nothing
                work = Path(kw["cwd"])
                if netlist:
                    pins = re.findall(r"lab=([^}\s]+)", (work / "t.sch").read_text())
                    (work / "t.spice").write_text(f"x1 {' '.join(pins)} nlcm_tile_t\n")
                return subprocess.CompletedProcess(cmd, 0 if netlist else 10, "", "")
            argv = ["tile_sym_check.py", str(f["sym"]), str(f["spice"]), "nlcm_tile_t", "--ihp", "/opt/pdk/ihp-sg13g2",
                    "--workdir", str(d / "work")] + (["--plant-swap"] if planted else [])
            with mock.patch.object(tile_sym_check.subprocess, "run", xschem):
                return call_main(tile_sym_check.main, argv)

    def test_untouched_matches_and_catches_the_swap(self):
        self.assertEqual(self.check(False, self.SYM, self.SPICE)[0], 0)
        rc, out = self.check(True, self.SYM, self.SPICE)
        self.assertEqual(rc, 0, out)
        self.assertIn("fault caught", out)

    def test_planted_mode_with_an_input_missing_fails(self):
        for what, sym, spice, name in (("symbol removed", None, self.SPICE, "nlcm_tile_t.sym"),
                                       ("netlist removed", self.SYM, None, "nlcm_tile_t.spice")):
            with self.subTest(what):
                rc, out = self.check(True, sym, spice)
                self.assertEqual(rc, 1, out)
                self.assertNotIn("fault caught", out)
                self.assertRegex(out, rf"{re.escape(name)} is missing")

    def test_xschem_writes_no_netlist(self):
        for planted in (False, True):
            with self.subTest(planted=planted):
                rc, out = self.check(planted, self.SYM, self.SPICE, netlist=False)
                self.assertEqual(rc, 1, out)
                self.assertNotIn("fault caught", out)
                self.assertIn("wrote no netlist", out)

    def test_one_pin_box_cannot_be_swapped(self):
        one = "v {xschem version=3.4.4 file_version=1.2}\nK {type=subcircuit}\n" + t_gi.TileSymCheck.SYM.splitlines(True)[0]
        rc, out = self.check(True, one, self.SPICE)
        self.assertEqual(rc, 1, out)
        self.assertIn("fewer than two pin boxes", out)


# ---------------------------------------------------------------- tools/xschem_compare.py

class XschemCompareCutAtALine(unittest.TestCase):
    """The generator's netlist cut short at a line boundary, its .ends line lost: every device still there, so the
    comparison found no difference and passed; the subcircuit without its .ends is a netlist cut short."""

    def compare(self, spice_text):
        import xschem_compare
        with tempfile.TemporaryDirectory() as d:
            sch, spice = Path(d) / "nlcm_ota_golden_a.sch", Path(d) / "nlcm_ota_golden_a.spice"
            sch.write_text("v {xschem version=3.4.4 file_version=1.2}\n")
            spice.write_text(spice_text)
            with mock.patch.object(xschem_compare, "netlist_schematic",
                                   return_value=(GOLD / "nlcm_ota_golden_a.spice").read_text()):
                return call_main(xschem_compare.main, ["xschem_compare.py", str(sch), str(spice), "--workdir",
                                                       str(Path(d) / "xs")])

    def test_untouched_passes(self):
        rc, out = self.compare((GOLD / "nlcm_ota_golden_a.spice").read_text())
        self.assertEqual(rc, 0, out)

    def test_ends_line_removed(self):
        text = (GOLD / "nlcm_ota_golden_a.spice").read_text()
        cut = "".join(ln for ln in text.splitlines(True) if not ln.lower().startswith(".ends"))
        self.assertNotEqual(cut, text)
        rc, out = self.compare(cut)
        self.assertEqual(rc, 1, out)
        self.assertRegex(out, r"nlcm_ota_golden_a\.spice is unreadable: no \.ends .*cut short")


# ---------------------------------------------------------------- tools/model_compare.py

class ModelCompareBenchStops(unittest.TestCase):
    """A bench that stops (ngspice's error) on one side: the model, or a planted fault. The futures' exceptions
    escaped as a traceback; a planted fault whose bench stops must not count as caught."""

    TR = t_gi.ModelCompareMain.TR

    def run_main(self, stops=(), osdi=b"made up: read by no bench here\n"):
        import model_compare

        def measure(dut, c, work):  # fixed figures (no ngspice); a planted fault moves the GBW by 50 %
            name = Path(work).name
            if name in stops:
                raise RuntimeError(f"ngspice failed in {work}/ac (rc=1):\nError: test stand-in bench stopped")
            return dict(self.TR, gbw_khz=self.TR["gbw_khz"] * (1.5 if name.startswith("plant_") else 1.0))
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            shutil.copy(GOLD / "golden_ab.toml", d / "golden_ab.toml")
            shutil.copy(GOLD / "nlcm_ota_golden_ab.spice", d / "nlcm_ota_golden_ab.spice")
            (d / "nlcm_ota_golden_ab.osdi").write_bytes(osdi)
            (d / "model_params.json").write_text('{"topology": "class_ab", "gm": 1e-6, "gbw_hz": 2e4}')
            argv = ["model_compare.py", "--variant", str(d / "golden_ab.toml"), "--spice",
                    str(d / "nlcm_ota_golden_ab.spice"), "--osdi", str(d / "nlcm_ota_golden_ab.osdi"),
                    "--cell", "nlcm_ota_golden_ab", "--work", str(d / "work"), "--planted"]
            with mock.patch.object(model_compare, "measure", measure):
                return call_main(model_compare.main, argv)

    def test_untouched_passes_and_catches_every_planted_fault(self):
        rc, out = self.run_main()
        self.assertEqual(rc, 0, out)
        self.assertIn("every planted fault caught", out)

    def test_model_bench_stops(self):
        rc, out = self.run_main(stops=("model",))
        self.assertEqual(rc, 1, out)
        self.assertRegex(out, r"FAIL: the benches of the model \S+nlcm_ota_golden_ab\.osdi failed: RuntimeError")

    def test_planted_bench_stops_is_not_caught(self):
        rc, out = self.run_main(stops=("plant_pole",))
        self.assertEqual(rc, 1, out)
        self.assertIn("the benches of the planted fault plant_pole", out)
        self.assertNotIn("every planted fault caught", out)

    def test_empty_osdi(self):
        rc, out = self.run_main(osdi=b"")
        self.assertEqual(rc, 1, out)
        self.assertRegex(out, r"compiled model \S+nlcm_ota_golden_ab\.osdi is empty")


# ---------------------------------------------------------------- tools/run_benches.py region_check

class RegionOperatingPoint(unittest.TestCase):
    """A device's op line of another length than 5, or with a value not a number: the device named, no traceback."""

    def case(self, value):
        sch = rb.dut_devices((GOLD / "nlcm_ota_golden_ab.spice").read_text(), "nlcm_ota_golden_ab")
        dev = [d for d in sch if d["name"] == "XM5"]
        return rb.region_check({"opdev_XM5": [value]}, dev, {"XM5": "XM5"}, "class_ab", 60)[1]

    def test_untouched_passes(self):
        self.assertIsNone(self.case([0.6e-6, 0.60, 0.111, 0.34, 0.35]))

    def test_six_values_and_text(self):
        for what, value in (("six values", [0.6e-6, 0.60, 0.111, 0.34, 0.35, 0.1]),
                            ("a value as text", [0.6e-6, 0.60, "nan?", 0.34, 0.35]),
                            ("a value not finite", [0.6e-6, float("nan"), 0.111, 0.34, 0.35])):
            with self.subTest(what):
                err = self.case(value)
                self.assertIsNotNone(err)
                self.assertIn("XM5: operating point unreadable", err)


# ---------------------------------------------------------------- flow/layout_check.py (python3.13)

class LayoutCheckNoBoundary(unittest.TestCase):
    """flow/layout_check.py's main with no kit run (--checks ''): a cell that draws no boundary (189/0) gave the
    empty box's extent as its area (1.8e13 um2, an area FAIL naming no cause): it must fail naming the GDS and the
    missing boundary; and a check stopped on an input leaves no layout.json of an earlier run behind it."""

    CELL = "nlcm_ota_inputs"
    NO_BOUNDARY = t_gi.DRAW_BLOCK.replace("c.shapes(ly.layer(189, 0)).insert(kdb.Box(0, 0, 40000, 30000))\n", "")

    def setUp(self):
        self.assertIsNotNone(t_gi.K13, "python3.13 not found: the layout flow's scripts cannot run (this test fails)")
        self.assertNotEqual(self.NO_BOUNDARY, t_gi.DRAW_BLOCK)
        self.d = Path(tempfile.mkdtemp(prefix="layout_noboundary_"))
        (self.d / f"{self.CELL}.cdl").write_text(f".SUBCKT {self.CELL} vdd vss\n.ENDS\n")
        (self.d / f"{self.CELL}.spice").write_text(f".subckt {self.CELL} vdd vss\n.ends\n")
        (self.d / "v.toml").write_text(t_sc.VARIANT_TOML)

    def tearDown(self):
        shutil.rmtree(self.d, ignore_errors=True)

    def layout_check(self, drawing):
        r = subprocess.run([t_gi.K13, "-c", drawing, str(self.d / f"{self.CELL}.gds"), self.CELL], capture_output=True,
                           text=True)
        self.assertEqual(r.returncode, 0, r.stderr)
        r = subprocess.run([t_gi.K13, str(ROOT / "flow" / "layout_check.py"), "--dir", str(self.d), "--cell", self.CELL,
                            "--checks", "", "--area-max", "1500", "--variant-file", str(self.d / "v.toml"),
                            "--json", str(self.d / "layout.json")], capture_output=True, text=True)
        return r.returncode, r.stdout + r.stderr

    def test_untouched_passes(self):
        rc, out = self.layout_check(t_gi.DRAW_BLOCK)
        self.assertEqual(rc, 0, out)

    def test_no_boundary_fails(self):
        rc, out = self.layout_check(self.NO_BOUNDARY)
        self.assertEqual(rc, 1, out)
        self.assertNotIn("Traceback", out)
        self.assertRegex(out, rf"cell {self.CELL} of the GDS \S+{self.CELL}\.gds draws no boundary")

    def test_stale_record_removed(self):
        (self.d / "layout.json").write_text(json.dumps({"area_um2": 1.0, "passed": {"area": True}}))
        (self.d / "v.toml").unlink()
        rc, out = self.layout_check(t_gi.DRAW_BLOCK)
        self.assertEqual(rc, 1, out)
        self.assertIn("v.toml is missing", out)
        self.assertFalse((self.d / "layout.json").exists(), "an earlier run's layout.json left beside a failed check")


# ---------------------------------------------------------------- flow/peer_check.py (python3.13)

class PeerCheckKitCells(t_fe.Tools):
    """flow/peer_check.py with the kit-device run (klayout) replaced by a stand-in that writes a kit.gds without the
    KIT_ cells of the cases (a drawing of another cell): the missing cells named, not a traceback; and cases.txt
    with a polarity that is neither nmos nor pmos."""

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.draw_err = "python3.13 not found"
        if t_gi.K13:
            r = subprocess.run([t_gi.K13, str(t_fe.HELPER), "peer", str(cls.d)], capture_output=True, text=True)
            cls.draw_err = "" if r.returncode == 0 else r.stdout + r.stderr
            r = subprocess.run([t_gi.K13, "-c", t_gi.DRAW_BLOCK, str(cls.d / "other.gds"), "OTHER"], capture_output=True,
                               text=True)
            cls.draw_err += "" if r.returncode == 0 else r.stdout + r.stderr
        cls.clean = t_fe.gunzip(t_fe.OUT / "default_drc.lyrdb.gz", cls.d)

    def peer(self, case, kit_gds, cases=None):
        self.assertEqual(self.draw_err, "", self.draw_err)
        d = self.d / case
        d.mkdir()
        for f in ("ours.gds", "cases.txt"):
            shutil.copy(self.d / f, d / f)
        if cases is not None:
            (d / "cases.txt").write_text(cases(self.d.joinpath("cases.txt").read_text()))
        plan = {"klayout": {"rc": 0, "write": str(kit_gds)}}
        for name in ("drc_ours", "drc_kit"):
            plan[name] = {"rc": 0, "files": {f"{name}.lyrdb": str(self.clean)}, "log": t_fe.PASSED}
        return self.run_flow("peer_check.py", ["--dir", d, "--ihp", self.kit], plan, stand_in_klayout=True)

    def test_untouched_passes(self):
        rc, out = self.peer("k_clean", self.d / "kit_src.gds")
        self.assertEqual(rc, 0, out)

    def test_kit_gds_without_the_cases(self):
        rc, out = self.peer("k_other", self.d / "other.gds")
        self.assertEqual(rc, 1, out)
        self.assertNotIn("Traceback", out)
        self.assertRegex(out, r"kit\.gds .* has no cell KIT_nmos_w150_l130_ng1, KIT_nmos_w2000_l1000_ng1 of the cases")

    def test_cases_with_another_polarity(self):
        rc, out = self.peer("k_pol", self.d / "kit_src.gds", cases=lambda t: t.replace(" nmos ", " xmos ", 1))
        self.assertEqual(rc, 1, out)
        self.assertRegex(out, r"cases\.txt: unparsed line")


# ---------------------------------------------------------------- tools/run_stamp.py: the run's name

class RunStampWhat(unittest.TestCase):
    """The record names its run as its caller gives it; a caller naming none gets the outermost make's goals (so
    make tile-signoff's record says make tile-signoff), never a fixed "make signoff"."""

    def test_goals_of_a_make_command(self):
        for argv, want in ((["make", "-j8", "tile-signoff", "TILE=tile8_default"], "make tile-signoff"),
                           (["make", "-j", "8", "-C", "/work", "signoff", "VARIANT=k2"], "make signoff"),
                           (["make", "-j8"], "make signoff"),  # the Makefile's default goal: all: signoff
                           (["make", "-j8", "family"], "make family"),
                           (None, None)):
            with self.subTest(argv=argv):
                self.assertEqual(run_stamp.what_of(argv), want)

    def test_the_caller_names_the_run(self):
        with tempfile.TemporaryDirectory() as d:
            t0 = time.time() - 5
            self.assertEqual(run_stamp.collect(d, t0, what="make tile-signoff")["what"], "make tile-signoff")
            with mock.patch.object(run_stamp, "outermost_make", return_value=["make", "tile-signoff", "TILE=t"]):
                self.assertEqual(run_stamp.collect(d, t0)["what"], "make tile-signoff")
                self.assertEqual(run_stamp.collect(d, t0, what="tools/crosscheck.py run")["what"],
                                 "tools/crosscheck.py run")
            with mock.patch.object(run_stamp, "outermost_make", return_value=None):
                self.assertIsNone(run_stamp.collect(d, t0)["what"])

    def test_record_command_takes_the_name(self):
        with tempfile.TemporaryDirectory() as d:
            with contextlib.redirect_stdout(io.StringIO()):
                rc = run_stamp.main(["record", "--dir", d, "--t0", str(time.time() - 5), "--rc", "0",
                                     "--what", "make tile-signoff"])
            self.assertEqual(rc, 0)
            self.assertEqual(json.loads((Path(d) / run_stamp.RECORD).read_text())["what"], "make tile-signoff")


if __name__ == "__main__":
    unittest.main()
