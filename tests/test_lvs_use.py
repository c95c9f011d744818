"""LVS of a block as its users place it (issue 33, parts 3 and 4): flow/lvs_use.py, the planted LVS faults of
tests/faults/lvs/ and their harness tests/lvs_use_faults.py, on made-up inputs (tests/cases/lvs_use/: a two-device
block `blk`, and GDS files written here). No LVS tool runs here: `make lvs-use-ci` runs the kit's KLayout LVS
(flat and deep) and Magic + Netgen on the default, ts_cl160 and the tile, clean and under each fault.

  FaultList     the damage scripts are exactly those the [[lvs_fault]] tables of tests/faults/list.toml name (the
                one fault list; its entries are tests/test_fault_list.py's), each opening with the deliberate-test-bug
                header: a script removed, one whose header is garbled, one the list does not name each fail, named;
                the Makefile includes flow/lvs_use.mk and `make test` runs lvs-use-ci, whose three parts run the
                harness on the default, ts_cl160 and the tile.
  Damages       each script on a copy of the made-up block changes exactly the line it says in both netlists (ports
                1 and 2 of the .subckt line; M1's W x1.011, L x1.011, W x1.005); a netlist where it finds nothing
                to change, or two .subckt lines of the cell, stops it with an error and leaves both files as
                they were.
  Judge         the harness's verdict on made-up flow results: a flow that matched, or whose run did not finish,
                is no catch; Netgen failing at W +0.5 % is reported; missing results fail.
  Wrapper       (python3.13, the klayout module) the pin order is the datasheet's pin table, equal to the
                generator's PINS; a symbol whose order differs from the datasheet's stops the run, naming both;
                the wrapper netlists instantiate the block once by position and keep `.end` last; the wrapper GDS
                places the block once and labels each of its pins again on the pin shape under it; the copy
                for the flat run has the labels of the cells below the block removed and the block's own kept;
                a label on no pin shape stops the run; the wrapper GDS is the same bytes when written again, and
                --magic-from refuses an earlier run without its record, of another GDS, or without its extraction.
"""
import json
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lvs_use"
FAULTS = ROOT / "tests" / "faults" / "lvs"
sys.path.insert(0, str(ROOT / "tests"))
import lvs_use_faults as H  # noqa: E402

# the default's LVS damages of the list: id -> (script, must fail, must match)
LVS_FAULTS = H.lvs_faults("nlcm_ota_default")[1]


def FAULTS_DIR_SCRIPTS():
    """The damage scripts in tests/faults/lvs/ (its helper netlist_edit.py left out)."""
    return [p for p in FAULTS.glob("*.py") if p.name not in H.HELPERS]


def diff_lines(a, b):
    la, lb = a.splitlines(), b.splitlines()
    assert len(la) == len(lb), (la, lb)
    return [(x, y) for x, y in zip(la, lb) if x != y]


class FaultList(unittest.TestCase):
    def copy(self):
        t = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, t)
        d = t / "lvs"
        shutil.copytree(FAULTS, d, ignore=shutil.ignore_patterns("__pycache__"))
        return d

    def test_list_is_the_folder(self):
        self.assertEqual(H.fault_list_problems(), [])
        self.assertEqual({s for s, _, _ in LVS_FAULTS.values()}, {"port_swap.py", "w_1p1.py", "l_1p1.py", "w_0p5.py"})
        self.assertEqual({p.name for p in FAULTS_DIR_SCRIPTS()}, {"port_swap.py", "w_1p1.py", "l_1p1.py", "w_0p5.py"})

    def test_removed_script_fails(self):
        d = self.copy()
        (d / "w_0p5.py").unlink()
        self.assertEqual(H.fault_list_problems(d), [f"damage script {d / 'w_0p5.py'} missing"])

    def test_garbled_header_fails(self):
        d = self.copy()
        p = d / "l_1p1.py"
        p.write_text(p.read_text().replace(H.HEADER, "# a test bug", 1))
        probs = H.fault_list_problems(d)
        self.assertEqual(len(probs), 1)
        self.assertIn("l_1p1.py: does not open with", probs[0])

    def test_unlisted_script_fails(self):
        d = self.copy()
        shutil.copy(d / "w_1p1.py", d / "w_2p0.py")
        self.assertEqual(H.fault_list_problems(d), [f"damage script {d / 'w_2p0.py'} is named by no [[lvs_fault]] of {H.LIST}"])

    def test_make_runs_it(self):
        self.assertIn("-include flow/lvs_use.mk", (ROOT / "Makefile").read_text().splitlines())
        r = subprocess.run(["make", "-s", "--no-print-directory", "print-test-deps"], cwd=ROOT, capture_output=True,
                           text=True)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("lvs-use-ci", r.stdout.split())
        mk = (ROOT / "flow" / "lvs_use.mk").read_text()
        for part, after, d, cell in (("lvs-use-ci-default", "ci-default", "default", "nlcm_ota_default"),
                                     ("lvs-use-ci-ts", "ci-ts-generate", "ts_cl160", "ts_ota_ts_cl160"),
                                     ("lvs-use-ci-tile", "tile-ci-default", "tile8_default", "nlcm_tile_tile8_default")):
            m = re.search(rf"^{part}: {after} .*\n\t\$\(LVS_USE\) --dir build/{d} --cell {cell} --out build/lvs_use/{d}$",
                          mk, re.M)
            self.assertTrue(m, part)
            self.assertRegex(mk, rf"(?m)^lvs-use-ci: .*\b{part}\b", part)


class Damages(unittest.TestCase):
    def run_script(self, name, mutate=None):
        t = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, t)
        for ext in ("cdl", "spice"):
            shutil.copy(CASES / f"blk.{ext}", t)
        if mutate:
            mutate(t)
        before = {e: (t / f"blk.{e}").read_text() for e in ("cdl", "spice")}
        r = subprocess.run([sys.executable, str(FAULTS / f"{name}.py"), str(t), "blk"], capture_output=True, text=True)
        after = {e: (t / f"blk.{e}").read_text() for e in ("cdl", "spice")}
        return r, before, after

    def test_each_changes_its_line(self):
        want = {
            "port_swap": ([(".SUBCKT blk inp inn out vss", ".SUBCKT blk inn inp out vss")],
                          [(".subckt blk inp inn out vss", ".subckt blk inn inp out vss")]),
            "w_1p1": ([("MM1 out inp vss vss sg13_lv_nmos W=2u L=0.5u ng=1 m=1",
                        "MM1 out inp vss vss sg13_lv_nmos W=2.022u L=0.5u ng=1 m=1")],
                      [("XM1 out inp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
                        "XM1 out inp vss vss sg13_lv_nmos w=2.022u l=0.5u ng=1 m=1")]),
            "l_1p1": ([("MM1 out inp vss vss sg13_lv_nmos W=2u L=0.5u ng=1 m=1",
                        "MM1 out inp vss vss sg13_lv_nmos W=2u L=0.5055u ng=1 m=1")],
                      [("XM1 out inp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
                        "XM1 out inp vss vss sg13_lv_nmos w=2u l=0.5055u ng=1 m=1")]),
            "w_0p5": ([("MM1 out inp vss vss sg13_lv_nmos W=2u L=0.5u ng=1 m=1",
                        "MM1 out inp vss vss sg13_lv_nmos W=2.01u L=0.5u ng=1 m=1")],
                      [("XM1 out inp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
                        "XM1 out inp vss vss sg13_lv_nmos w=2.01u l=0.5u ng=1 m=1")]),
        }
        self.assertEqual({f"{k}.py" for k in want}, {s for s, _, _ in LVS_FAULTS.values()})
        for name, (cdl, spice) in want.items():
            with self.subTest(name):
                r, before, after = self.run_script(name)
                self.assertEqual(r.returncode, 0, r.stderr)
                self.assertEqual(diff_lines(before["cdl"], after["cdl"]), cdl)
                self.assertEqual(diff_lines(before["spice"], after["spice"]), spice)

    def test_nothing_to_change_stops(self):
        def no_m1_in_spice(t):
            p = t / "blk.spice"
            p.write_text(p.read_text().replace("XM1 ", "XM9 "))

        def two_subckt_lines(t):
            p = t / "blk.cdl"
            p.write_text(p.read_text() + ".SUBCKT blk a b c d\n.ENDS\n")
        for name, mutate, words in (("w_1p1", no_m1_in_spice, "0 cards named XM1"),
                                    ("l_1p1", no_m1_in_spice, "0 cards named XM1"),
                                    ("port_swap", two_subckt_lines, "2 '.subckt blk' lines")):
            with self.subTest(name):
                r, before, after = self.run_script(name, mutate)
                self.assertNotEqual(r.returncode, 0)
                self.assertIn(words, r.stderr)
                self.assertEqual(before, after)  # neither file written


class Judge(unittest.TestCase):
    @staticmethod
    def res(**flows):
        return {"flows": {k: {"match": v == "match", "finished": v != "unfinished",
                              "problems": [] if v == "match" else ["x"]} for k, v in flows.items()}}

    def test_verdicts(self):
        fail_all, w05 = LVS_FAULTS["port_swap"][1:], LVS_FAULTS["w_0p5"][1:]
        self.assertEqual(H.judge_case(self.res(flat="fail", deep="fail", netgen="fail"), *fail_all), [])
        self.assertEqual(H.judge_case(self.res(flat="match", netgen="fail"), *fail_all),
                         ["flat: matched (the fault was not caught)"])
        self.assertEqual(fail_all[0], ("flat", "netgen"))  # the damages run KLayout flat and Netgen
        p = H.judge_case(self.res(flat="fail", deep="fail", netgen="unfinished"), *fail_all)
        self.assertEqual(len(p), 1)
        self.assertIn("netgen: its run did not finish", p[0])
        self.assertEqual(H.judge_case(self.res(flat="fail", deep="fail", netgen="match"), *w05), [])
        p = H.judge_case(self.res(flat="fail", deep="fail", netgen="fail"), *w05)
        self.assertEqual(len(p), 1)
        self.assertIn("netgen: failed where it is expected to match", p[0])
        self.assertEqual(H.judge_case(self.res(flat="fail"), *fail_all), ["netgen: not run"])
        self.assertEqual(H.judge_case(None, *fail_all), ["flow/lvs_use.py wrote no results"])
        self.assertEqual(H.judge_case(self.res(flat="match", deep="match", netgen="match"), (), H.FLOWS), [])


WRAPPER = r'''
import json, sys
from pathlib import Path
sys.path.insert(0, sys.argv[1])
import lvs_use as U
import klayout.db as kdb
t = Path(sys.argv[2]); cases = Path(sys.argv[3])
out = {"ds": U.datasheet_pins(), "sym": U.symbol_pins(cases / "blk.sym")}
try:
    U.pin_order(cases, "blk")
    out["order"] = "accepted"
except SystemExit as e:
    out["order"] = str(e)
U.wrap_netlist(cases / "blk.cdl", "blk", ["inp", "inn", "out", "vss"], t / "w.cdl", True)
(t / "e.spice").write_text((cases / "blk.spice").read_text() + ".end\n")
U.wrap_netlist(t / "e.spice", "blk", ["inp", "inn", "out", "vss"], t / "w.spice", False)
ly = kdb.Layout(); ly.dbu = 0.001
sub, blk = ly.create_cell("sub"), ly.create_cell("blk")
txt, pin, draw = ly.layer(30, 25), ly.layer(30, 2), ly.layer(30, 0)
sub.shapes(pin).insert(kdb.Box(0, 0, 100, 100)); sub.shapes(txt).insert(kdb.Text("inner", kdb.Trans(50, 50)))
blk.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(1000, 0)))
blk.shapes(pin).insert(kdb.Box(0, 0, 200, 200)); blk.shapes(pin).insert(kdb.Box(0, 0, 400, 400))
blk.shapes(txt).insert(kdb.Text("inp", kdb.Trans(100, 100)))
ly.write(str(t / "blk.gds"))
for name, strip in (("use.gds", False), ("flat.gds", True)):
    names, stripped = U.wrap_gds(t / "blk.gds", "blk", t / name, strip_sub_labels=strip)
    r = kdb.Layout(); r.read(str(t / name)); top = r.cell("blk_use")
    def texts(c):
        return sorted((s.text.string, s.text.x, s.text.y) for li in r.layer_indexes() for s in c.shapes(li).each() if s.is_text())
    out[name] = {"names": names, "stripped": stripped, "tops": [c.name for c in r.top_cells()],
                 "insts": [(i.cell.name, str(i.trans)) for i in top.each_inst()], "top_texts": texts(top),
                 "blk_texts": texts(r.cell("blk")), "sub_texts": texts(r.cell("sub")),
                 "top_boxes": {f"{r.get_info(li).layer}/{r.get_info(li).datatype}": [str(s.box) for s in top.shapes(li).each() if s.is_box()]
                               for li in r.layer_indexes() if not top.shapes(li).is_empty()}}
blk.shapes(txt).insert(kdb.Text("nowhere", kdb.Trans(5000, 5000)))
ly.write(str(t / "bad.gds"))
try:
    U.wrap_gds(t / "bad.gds", "blk", t / "bad_use.gds")
    out["bad"] = "accepted"
except SystemExit as e:
    out["bad"] = str(e)
ihp = Path("/nonexistent-kit")  # never reached: each case stops before Netgen
(t / "e1").mkdir(); (t / "e2" / "netgen").mkdir(parents=True); (t / "e3" / "netgen").mkdir(parents=True)
(t / "e2" / "lvs_use.json").write_text(json.dumps({"gds_sha256": "0" * 64}))
(t / "e3" / "lvs_use.json").write_text(json.dumps({"gds_sha256": U.sha256(t / "use.gds")}))
out["reuse"] = [U.netgen_reuse(ihp, t / "use.gds", t / "w.spice", "blk_use", t / f"r{i}", t / f"e{i}")[0] for i in (1, 2, 3)]
out["same_bytes"] = U.sha256(t / "use.gds") == U.sha256(t / "use2.gds") if U.wrap_gds(t / "blk.gds", "blk", t / "use2.gds") else None
print(json.dumps(out))
'''


class Wrapper(unittest.TestCase):
    def test_wrapper(self):
        t = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, t)
        (t / "w.py").write_text(WRAPPER)
        r = subprocess.run(["python3.13", str(t / "w.py"), str(ROOT / "flow"), str(t), str(CASES)],
                           capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr[-2000:])
        o = json.loads(r.stdout.splitlines()[-1])
        pins = re.search(r'pub const PINS: \[&str; \d+\] = \[(.*?)\];', (ROOT / "crates/nlcm/src/design.rs").read_text())
        self.assertEqual(o["ds"], re.findall(r'"(\w+)"', pins.group(1)))
        self.assertEqual(o["ds"], ["inp", "inn", "out", "ibias", "vdd", "vss"])
        self.assertEqual(o["sym"], ["inp", "inn", "out", "vss"])
        self.assertIn("the datasheet's pin table ['inp', 'inn', 'out', 'ibias', 'vdd', 'vss'] and the symbol blk.sym "
                      "['inp', 'inn', 'out', 'vss'] disagree", o["order"])
        self.assertEqual((t / "w.cdl").read_text().splitlines()[-3:],
                         [".SUBCKT blk_use inp inn out vss", "X0 inp inn out vss blk", ".ENDS blk_use"])
        sp = (t / "w.spice").read_text().splitlines()
        self.assertEqual(sp[-4:], [".subckt blk_use inp inn out vss", "X0 inp inn out vss blk", ".ends blk_use", ".end"])
        self.assertEqual(sum(1 for ln in sp if ln.strip() == ".end"), 1)
        for name in ("use.gds", "flat.gds"):
            g = o[name]
            self.assertEqual(g["names"], ["inp"])
            self.assertEqual(g["tops"], ["blk_use"])
            self.assertEqual(g["insts"], [["blk", "r0 0,0"]])
            self.assertEqual(g["top_texts"], [["inp", 100, 100]])
            self.assertEqual(g["blk_texts"], [["inp", 100, 100]])
            # the smaller of the two pin shapes under the label, on the drawing and the pin layer
            self.assertEqual(g["top_boxes"], {"30/0": ["(0,0;200,200)"], "30/2": ["(0,0;200,200)"],
                                              "30/25": []})
        self.assertEqual(o["use.gds"]["sub_texts"], [["inner", 50, 50]])
        self.assertEqual(o["use.gds"]["stripped"], {})
        self.assertEqual(o["flat.gds"]["sub_texts"], [])
        self.assertEqual(o["flat.gds"]["stripped"], {"sub": 1})
        self.assertIn("label nowhere of blk at 5000,5000 is on no pin shape of layer 30/2", o["bad"])
        # --magic-from: an earlier run without its record, with another GDS's hash, or without its extraction
        # is refused (a run that did not finish), before Netgen
        r1, r2, r3 = o["reuse"]
        self.assertEqual(len(r1), 1)
        self.assertIn("--magic-from: no readable record", r1[0])
        self.assertIn("records another wrapper GDS", r2[0])
        self.assertIn("--magic-from: no extraction", r3[0])
        self.assertTrue(all("a run that did not finish" in p[0] for p in (r1, r2, r3)))
        self.assertTrue(o["same_bytes"])  # the wrapper GDS is written without time stamps


if __name__ == "__main__":
    unittest.main()
