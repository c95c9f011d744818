"""The planted bench faults (issue 33): the [[bench_fault]] tables of tests/faults/list.toml, their damage scripts
(tests/faults/bench/) and the harness that judges them (tests/faults/bench/harness.py, run through
tests/faults/run_faults.py --bench). No ngspice run here: the damages are applied to committed netlists
(tests/cases/golden/nlcm_ota_golden_ab.spice, the NL-CM cell with the default's device names, and
designs/two_stage/ts_ota_cl160.spice) and the judgement to made-up figures; make bench-faults runs the benches on the CI-built
netlists (tests/faults/run_faults.py --bench --design <d>)."""
import argparse
import io
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests" / "faults"))
sys.path.insert(0, str(ROOT / "tests" / "faults" / "bench"))
import benchplan  # noqa: E402
import harness  # noqa: E402
import run_faults  # noqa: E402
import spec_check as sc  # noqa: E402

LIST = ROOT / "tests" / "faults" / "list.toml"
NLCM = ROOT / "tests" / "cases" / "golden" / "nlcm_ota_golden_ab.spice"
NLCM_CELL = "nlcm_ota_golden_ab"
TS = ROOT / "designs" / "two_stage" / "ts_ota_cl160.spice"
TS_CELL = "ts_ota_cl160"
# id: (design or variant file, row, specification's table); the specification's four named faults and the bench
# faults CI planted before they left the generator, each on the row it failed there
EXPECTED = {
    "m5_half": ("default", "offset_3sigma", "spec/spec.toml"),
    "m5_mirror_half": ("default", "gbw", "spec/spec.toml"),
    "uncrossed": ("default", "sr_ratio", "spec/spec.toml"),
    "ts_cc_small": ("ts_cl160", "pm", "spec/two_stage.toml"),
    "ts_no_adaptive": ("ts_cl160", "sr_ratio", "spec/two_stage.toml"),
    "x1": ("tests/cases/variants/bench_x1.toml", "pm", "spec/spec.toml"),
}
# per damage: {instance: its line's tokens after the damage, None: deleted}; every other line unchanged
CHANGES = {
    "m5_half": (NLCM, NLCM_CELL, {"XM5": "XM5 out a vdd vdd sg13_lv_pmos w=6.24u l=1u ng=8 m=1"}),
    "m5_mirror_half": (NLCM, NLCM_CELL, {"XM5": "XM5 out a vdd vdd sg13_lv_pmos w=6.24u l=1u ng=8 m=1",
                                        "XM6": "XM6 e b vdd vdd sg13_lv_pmos w=1.56u l=1u ng=2 m=1"}),
    "uncrossed": (NLCM, NLCM_CELL, {"XM3C": "XM3C a a c vdd sg13_lv_pmos w=114.6u l=1u ng=12 m=1",
                                   "XM4C": "XM4C b b d vdd sg13_lv_pmos w=114.6u l=1u ng=12 m=1"}),
    "ts_cc_small": (TS, TS_CELL, {"XCC": "XCC nz out cap_cmim w=15.8u l=15.8u"}),
    "ts_no_adaptive": (TS, TS_CELL, {"XMC": None, "XMT": "XMT s ibias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1"}),
}


def bench_faults():
    doc = tomllib.loads(LIST.read_text())
    designs, _ = run_faults.load(LIST, ROOT)
    return doc, designs, {f["id"]: f for f in harness.validate(doc, designs, LIST, ROOT)}


def apply(script, netlist, cell, wd):
    net = Path(wd) / Path(netlist).name
    shutil.copy(netlist, net)
    r = subprocess.run([sys.executable, str(script), str(net), cell], capture_output=True, text=True,
                       cwd=Path(script).parent)
    return r, net


def lines_by_inst(text):
    return {l.split()[0]: l.strip() for l in text.splitlines() if l.strip() and not l.startswith(("*", "."))}


class ListEntries(unittest.TestCase):
    def test_every_bench_fault_is_listed_on_its_row(self):
        _, _, faults = bench_faults()
        self.assertEqual(set(faults), set(EXPECTED))
        for fid, (src, row, spec) in EXPECTED.items():
            f = faults[fid]
            self.assertEqual(f.get("design", f.get("variant")), src, fid)
            self.assertEqual((f["row"], f["spec"]), (row, spec), fid)
            if "script" in f:
                self.assertEqual(f["script"], f"tests/faults/bench/{fid}.py")
                self.assertIsNone(harness.script_problem(ROOT / f["script"]), fid)

    def test_runs_are_conditions_of_the_short_form(self):
        """Each listed run is a condition (or Monte Carlo set) of the short form CI runs for the design, with
        the bench that measures the fault's row there."""
        _, designs, faults = bench_faults()
        for fid, f in faults.items():
            name = f["design"] if "design" in f else tomllib.loads((ROOT / f["variant"]).read_text())["name"]
            plan = benchplan.plan("short", "ota", 1.2, name)
            for b, c in map(harness.parse_run, f["runs"]):
                if b == "mc":
                    self.assertIn(c, {m.name for m in plan.mc}, fid)
                else:
                    self.assertIn(b, plan.cond(c).benches, f"{fid}: {b} at {c}")

    def test_x1_is_the_default_with_x_1(self):
        """x = 1 stays a test-case variant (a legal parameter set that the product draws as any user's): the
        default's file with only the name, cascode_ratio_x = 1 in place of vds3_mv, and no [faults] table."""
        d = tomllib.loads((ROOT / "variants" / "default.toml").read_text())
        v = tomllib.loads((ROOT / "tests" / "cases" / "variants" / "bench_x1.toml").read_text())
        self.assertEqual(v.pop("name"), "bench_x1")
        self.assertEqual(v.pop("cascode_ratio_x"), 1.0)
        d.pop("name"), d.pop("vds3_mv")
        self.assertEqual(v, d)

    def test_no_bench_fault_variant_files_remain(self):
        """The bench faults left the generator: of the old planted-fault variants only x = 1 (a legal parameter
        set) remains, and it is the one variant make bench-faults generates."""
        left = sorted(p.name for p in (ROOT / "tests" / "cases" / "variants").glob("bench_*.toml"))
        self.assertEqual(left, ["bench_x1.toml"])
        mk = (ROOT / "benches" / "benches.mk").read_text()
        m = re.search(r"^BENCH_FAULT_VARIANTS := *(.*)$", mk, re.M)
        _, _, faults = bench_faults()
        built = sorted(tomllib.loads((ROOT / f["variant"]).read_text())["name"] for f in faults.values() if "variant" in f)
        self.assertEqual(sorted(m.group(1).split()), built)
        self.assertNotIn("[faults]", (ROOT / "tests" / "cases" / "variants" / "bench_x1.toml").read_text())

    def test_a_garbled_entry_fails_the_list(self):
        doc, designs, _ = bench_faults()
        for mutate, want in [
            (lambda f: f.update(row="no_such_row"), "not a row"),
            (lambda f: f.update(runs=[]), "non-empty"),
            (lambda f: f.update(runs=["ac_loop tt_27"]), "neither"),
            (lambda f: f.update(runs=["op@tt_27"]), "no "),
            (lambda f: f.pop("script", None) or f.pop("variant", None), "keys missing"),
            (lambda f: f.update(script="tests/faults/layout/short_nets.py"), "is not a .py file of tests/faults/bench"),
            (lambda f: f.update(design="nowhere"), "no [[design]]"),
        ]:
            d = {k: ([dict(x) for x in v] if isinstance(v, list) else v) for k, v in doc.items()}
            f = next(x for x in d["bench_fault"] if x["id"] == "m5_mirror_half")
            mutate(f)
            with self.assertRaises(harness.BenchListError) as cm:
                harness.validate(d, designs, LIST, ROOT)
            self.assertIn(want, str(cm.exception))
        d = dict(doc)
        d.pop("bench_fault")
        with self.assertRaises(harness.BenchListError):
            harness.validate(d, designs, LIST, ROOT)


class Damages(unittest.TestCase):
    def test_each_damage_changes_exactly_what_it_says(self):
        for fid, (netlist, cell, want) in CHANGES.items():
            with tempfile.TemporaryDirectory() as wd:
                r, net = apply(ROOT / "tests" / "faults" / "bench" / f"{fid}.py", netlist, cell, wd)
                self.assertEqual(r.returncode, 0, f"{fid}: {r.stderr}")
                before, after = lines_by_inst(Path(netlist).read_text()), lines_by_inst(net.read_text())
                for inst, line in want.items():
                    if line is None:
                        self.assertNotIn(inst, after, fid)
                    else:
                        self.assertEqual(after[inst], line, fid)
                self.assertEqual({k: v for k, v in before.items() if k not in want},
                                 {k: v for k, v in after.items() if k not in want}, f"{fid}: other lines changed")
                # the comment and directive lines are kept as they were
                keep = lambda t: [l for l in t.splitlines() if l.startswith(("*", "."))]
                self.assertEqual(keep(Path(netlist).read_text()), keep(net.read_text()), fid)

    def test_a_damage_that_cannot_apply_exits_non_zero(self):
        """On a netlist without its device (the other design's) or its subcircuit, each damage refuses."""
        for fid, (netlist, cell, _) in CHANGES.items():
            other, ocell = (TS, TS_CELL) if netlist == NLCM else (NLCM, NLCM_CELL)
            with tempfile.TemporaryDirectory() as wd:
                r, net = apply(ROOT / "tests" / "faults" / "bench" / f"{fid}.py", other, ocell, wd)
                self.assertNotEqual(r.returncode, 0, fid)
                self.assertEqual(net.read_text(), Path(other).read_text(), fid)
                r, _ = apply(ROOT / "tests" / "faults" / "bench" / f"{fid}.py", netlist, "no_such_cell", wd)
                self.assertNotEqual(r.returncode, 0, fid)


class Harness(unittest.TestCase):
    def _root(self, wd):
        """A copy of what the harness reads, the bench damages under it (the rest linked to the tree)."""
        root = Path(wd)
        for d in ("tools", "spec", "designs", "variants", "build"):
            (root / d).symlink_to(ROOT / d)
        (root / "tests" / "faults").mkdir(parents=True)
        (root / "tests" / "cases").mkdir()
        (root / "tests" / "cases" / "variants").symlink_to(ROOT / "tests" / "cases" / "variants")
        shutil.copytree(ROOT / "tests" / "faults" / "bench", root / "tests" / "faults" / "bench")
        shutil.copy(LIST, root / "tests" / "faults" / "list.toml")
        return root

    def _validate(self, root, design):
        buf = io.StringIO()
        with redirect_stdout(buf):
            rc = run_faults.main(["--bench", "--design", design, "--validate-only", "--root", str(root)])
        return rc, buf.getvalue()

    def test_the_list_validates(self):
        for d in ("default", "ts_cl160", "variants"):
            rc, out = self._validate(ROOT, d)
            self.assertEqual(rc, 0, out)

    def test_removing_or_garbling_a_damage_script_fails(self):
        for fid, design in (("m5_mirror_half", "default"), ("ts_no_adaptive", "ts_cl160")):
            for how in ("remove", "garble", "unmark"):
                with tempfile.TemporaryDirectory() as wd:
                    root = self._root(wd)
                    s = root / "tests" / "faults" / "bench" / f"{fid}.py"
                    if how == "remove":
                        s.unlink()
                    elif how == "garble":
                        s.write_text(s.read_text()[:-25])
                    else:
                        s.write_text("".join(s.read_text().splitlines(keepends=True)[3:]))
                    rc, out = self._validate(root, design)
                    self.assertEqual(rc, 1, f"{fid} {how}: {out}")
                    self.assertIn(f"{fid}: NOT CAUGHT", out)
                    # the run itself refuses it too, before any bench
                    a = argparse.Namespace(list=str(root / "tests/faults/list.toml"))
                    doc = tomllib.loads(Path(a.list).read_text())
                    designs, _ = run_faults.load(a.list, root)
                    f = next(x for x in harness.validate(doc, designs, a.list, root) if x["id"] == fid)
                    probs, rec = harness.run_fault(f, designs, Path(wd) / "out", root, ROOT / "build" / "spiceinit")
                    self.assertTrue(probs and rec is None and "damage script" in probs[0], f"{fid} {how}: {probs}")

    def test_removing_or_garbling_the_list_fails(self):
        with tempfile.TemporaryDirectory() as wd:
            root = self._root(wd)
            lst = root / "tests" / "faults" / "list.toml"
            text = lst.read_text()
            lst.write_text(text[: text.index("[[bench_fault]]")])
            self.assertEqual(self._validate(root, "default")[0], 1)
            lst.write_text(text[: len(text) - 40])
            self.assertEqual(self._validate(root, "default")[0], 1)
            lst.unlink()
            self.assertEqual(self._validate(root, "default")[0], 1)


class Judgement(unittest.TestCase):
    rows = {r["id"]: r for r in sc.load_spec(ROOT / "spec" / "spec.toml")}

    def judge(self, row, conds, errors=None, ca=None, mcs=None, runs=None):
        runs = runs or [(sc.ROW_BENCH.get(row, "mc"), c) for c in conds]
        return harness.judge_row(sc, self.rows[row], runs, conds, errors or {}, ca or {}, {}, mcs or {}, 160.0)

    def test_a_failing_finite_figure_is_caught(self):
        probs, seen = self.judge("gbw", {"ss_85_vdd1p08_cm0p4": {"temp": 85, "gbw": 17.07}})
        self.assertEqual(probs, [])
        self.assertEqual(seen[0][3], "FAIL")
        self.assertAlmostEqual(seen[0][2], 21.4 * 300.15 / 358.15, 6)

    def test_a_passing_row_is_not_caught(self):
        probs, _ = self.judge("gbw", {"tt_27": {"temp": 27, "gbw": 30.0}})
        self.assertTrue(probs and "passes" in probs[0])

    def test_a_missing_or_non_finite_figure_or_a_run_error_is_not_caught(self):
        for conds, errors in [({"tt_27": {"temp": 27}}, {}), ({"tt_27": {"temp": 27, "pm": float("nan")}}, {}),
                              ({"tt_27": {"temp": 27, "pm": 20.0}}, {"ac_loop_tt_27": "ngspice run failed"}),
                              ({"tt_27": {"temp": 27, "pm": 20.0}, "ff_85": {"temp": 85}}, {"ac_loop_ff_85": "x"})]:
            probs, _ = self.judge("pm", conds, errors)
            self.assertTrue(probs, (conds, errors))

    def test_sr_ratio_needs_the_class_a_step(self):
        c = {"tt_27": {"temp": 27, "sr_pos": 0.1, "sr_neg": 0.1}}
        probs, _ = self.judge("sr_ratio", c, ca={})
        self.assertTrue(probs)
        probs, seen = self.judge("sr_ratio", c, ca={"tt_27": {"sr_pos": 0.075, "sr_neg": 0.08}})
        self.assertEqual(probs, [])
        self.assertAlmostEqual(seen[0][1], 0.1 / 0.08)

    def test_monte_carlo_row_is_recomputed_from_the_runs(self):
        import run_benches
        ms = benchplan.McSet("mos_ss_mismatch", (201,))
        runs = [{"seed": 201, "run": k, "offset_mv": -11.3 + 0.1 * (k % 5), "iq": 2.0, "pm": 80.0, "gbw": 30.0,
                 "dc_gain": 80.0} for k in range(20)]
        s = run_benches.mc_summary(ms, runs)
        probs, seen = self.judge("offset_3sigma", {}, mcs={"ss_mismatch": (ms, s)}, runs=[("mc", "ss_mismatch")])
        self.assertEqual(probs, [])
        self.assertEqual(seen[0][3], "FAIL")
        s["offset_3sigma"] = 1.0  # a summary that disagrees with its runs
        probs, _ = self.judge("offset_3sigma", {}, mcs={"ss_mismatch": (ms, s)}, runs=[("mc", "ss_mismatch")])
        self.assertTrue(probs)
        probs, _ = self.judge("offset_3sigma", {}, mcs={}, runs=[("mc", "ss_mismatch")])
        self.assertTrue(probs)


if __name__ == "__main__":
    unittest.main()
