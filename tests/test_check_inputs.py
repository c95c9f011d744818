"""A check that cannot run fails, naming what is missing (issue 32, parts 1 to 3).

For every gate that reads a tool's output, one test removes its input and one garbles it (truncated, of
another format, a section or a line taken out, a number replaced by text); each must fail, and its problem
must name the input. Beside them the clean inputs still pass: the real tool outputs committed in
tests/cases/tool_outputs/ (see its README.md and check_inputs.md). Where a check runs over several items
(reports, categories, circuit comparisons, matched sets, rows, runs, channels), one case has exactly one
item bad and the rest good, and only that item is named.

The gates: flow/drc_count.py (and layout_check's DRC step: a non-zero exit of the kit's DRC fails even with
a clean report), flow/lvs_check.py (and check_steps.klayout_lvs: a non-zero exit of the kit's LVS fails),
flow/netgen_check.py (and check_steps.netgen_lvs: Magic's and Netgen's exits; Netgen's hierarchical
"The following cells had property errors" line), GR.1 (flow/guard_ring_check.py), MC.1
(flow/matching_check.py), flow/lef_check.py, flow/tile_lef_check.py, the model's error limits
(tools/model_compare.py), and the input reading of the tile's tools (tools/tile_op.py, tile_mc.py,
tile_rows.py).

The layout gates need KLayout: they run in one python3.13 process (tests/check_inputs_k13.py) on the files
this test prepares; the tool runs of check_steps and layout_check are replaced there by a stand-in that
writes a given report and exits with a given code (no DRC, LVS, Magic or Netgen run). Without python3.13
and its klayout module these tests fail (a test that cannot run is not skipped).
"""
import contextlib
import gzip
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import types
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(1, str(ROOT / "flow"))
import check_cli  # noqa: E402
import drc_count  # noqa: E402
import model_compare  # noqa: E402
import netgen_check  # noqa: E402
import tile_mc  # noqa: E402
import tile_op  # noqa: E402
import tile_rows  # noqa: E402

OUT = ROOT / "tests" / "cases" / "tool_outputs"
K13 = shutil.which("python3.13")


def gunzip(src, d, name=None):
    out = Path(d) / (name or Path(src).name.removesuffix(".gz"))
    with gzip.open(src, "rb") as f, open(out, "wb") as g:
        shutil.copyfileobj(f, g)
    return out


def write(d, name, data):
    p = Path(d) / name
    (p.write_bytes if isinstance(data, bytes) else p.write_text)(data)
    return str(p)


def half(data):
    return data[: len(data) // 2]


# ---------------------------------------------------------------- the DRC count

class DrcCount(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.d = tempfile.mkdtemp(prefix="drc_inputs_")
        cls.clean = str(gunzip(OUT / "default_drc.lyrdb.gz", cls.d))
        cls.one = str(gunzip(OUT / "layout_spacing_cut_drc.lyrdb.gz", cls.d))
        cls.clean_text = Path(cls.clean).read_text()
        cls.one_text = Path(cls.one).read_text()

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.d, ignore_errors=True)

    def problems(self, per):
        return [k for k in per if k.startswith(drc_count.PROBLEM_KEY)]

    def fails_naming(self, path, *words):
        """count() and main() on one report: a problem naming the report and the words, main's exit 1."""
        per = drc_count.count([path])
        probs = self.problems(per)
        self.assertTrue(probs, per)
        self.assertTrue(all(Path(path).name in p for p in probs), probs)
        for w in words:
            self.assertTrue(any(w in p for p in probs), (w, probs))
        self.assertGreater(sum(per.values()), 0)  # every caller that sums the counts fails on it
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            self.assertEqual(drc_count.main([path]), 1)
        self.assertIn("problem:", out.getvalue())

    def test_real_reports(self):
        self.assertEqual(drc_count.read(self.clean), ({}, []))
        self.assertEqual(drc_count.read(self.one), ({"M1.b": 1}, []))
        with contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(drc_count.main([self.clean]), 0)

    def test_removed(self):
        self.fails_naming(str(Path(self.d) / "gone.lyrdb"), "missing")
        self.assertTrue(self.problems(drc_count.count([])))  # no report at all

    def test_empty(self):
        self.fails_naming(write(self.d, "empty.lyrdb", ""), "empty")

    def test_truncated(self):
        self.fails_naming(write(self.d, "truncated.lyrdb", half(self.clean_text)), "not a complete XML report")

    def test_wrong_format(self):
        self.fails_naming(write(self.d, "netgen_as_drc.lyrdb", (OUT / "default.netgen.out").read_text()),
                          "not a complete XML report")
        self.fails_naming(write(self.d, "other_xml.lyrdb", "<?xml version='1.0'?>\n<layout-database>\n</layout-database>\n"),
                          "not a KLayout report database")

    def test_no_items_section(self):
        text = re.sub(r"\n <items>.*?\n </items>", "", self.clean_text, flags=re.S)
        self.assertNotIn("<items>", text)
        self.fails_naming(write(self.d, "no_items.lyrdb", text), "no <items> section")

    def test_no_categories(self):
        text = re.sub(r"\n <categories>.*?\n </categories>", "", self.one_text, flags=re.S)
        self.fails_naming(write(self.d, "no_categories.lyrdb", text), "no <categories> section")
        text = re.sub(r"\n <categories>.*?\n </categories>", "\n <categories>\n </categories>", self.clean_text, flags=re.S)
        self.fails_naming(write(self.d, "empty_categories.lyrdb", text), "no category")

    def test_number_replaced_by_text(self):
        text = self.one_text.replace("<multiplicity>1</multiplicity>", "<multiplicity>one</multiplicity>")
        self.assertNotEqual(text, self.one_text)
        self.fails_naming(write(self.d, "mult_text.lyrdb", text), "multiplicity 'one'")

    def test_unparsed_item(self):
        text = self.one_text.replace("<category>'M1.b'</category>", "<category>'M9.z'</category>")
        self.fails_naming(write(self.d, "undeclared.lyrdb", text), "'M9.z' is not among the report's categories")
        text = self.one_text.replace("<category>'M1.b'</category>", "")
        self.fails_naming(write(self.d, "no_category.lyrdb", text), "no category")

    def test_one_report_of_several(self):
        bad = write(self.d, "bad_of_three.lyrdb", half(self.clean_text))
        per = drc_count.count([self.clean, bad, self.one])
        probs = self.problems(per)
        self.assertEqual(len(probs), 1, probs)
        self.assertIn("bad_of_three.lyrdb", probs[0])
        self.assertEqual({k: v for k, v in per.items() if k not in probs}, {"M1.b": 1})

    def test_one_category_of_many(self):
        """The spacing_cut report: one of its hundreds of categories has a violation, the rest none."""
        n = len(re.findall(r"<category>\s*<name>", self.one_text))
        self.assertGreater(n, 100)
        self.assertEqual(drc_count.count([self.one]), {"M1.b": 1})


# ---------------------------------------------------------------- Netgen

class Netgen(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.d = tempfile.mkdtemp(prefix="netgen_inputs_")
        cls.out, cls.js = str(OUT / "default.netgen.out"), str(OUT / "default.netgen.json")
        cls.out_text, cls.js_text = Path(cls.out).read_text(), Path(cls.js).read_text()

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.d, ignore_errors=True)

    def fails(self, out, js, *words, name=None):
        probs = netgen_check.judge(out, js)
        self.assertTrue(probs)
        for w in words + ((name,) if name else ()):
            self.assertTrue(any(w in p for p in probs), (w, probs))
        return probs

    def test_real_reports(self):
        self.assertEqual(netgen_check.judge(self.out, self.js), [])
        self.assertEqual(netgen_check.judge(str(OUT / "netgen_hier_clean.netgen.out"), str(OUT / "netgen_hier_clean.netgen.json")), [])

    def test_hierarchical_property_errors_line(self):
        """A hierarchical run writes 'The following cells had property errors:' after 'Final result: Circuits
        match uniquely.' and no 'Property errors were found.': its report alone (beside a clean JSON) fails."""
        out = str(OUT / "netgen_hier_prop.netgen.out")
        text = Path(out).read_text()
        self.assertIn("Final result: Circuits match uniquely.", text)
        self.assertNotIn("Property errors were found", text)
        probs = netgen_check.report_problems(out)
        self.assertTrue(any("The following cells had property errors: pair" in p for p in probs), probs)
        self.fails(out, str(OUT / "netgen_hier_clean.netgen.json"), "The following cells had property errors")

    def test_one_cell_of_several(self):
        """The hierarchical JSON compares cell pair and cell top: pair's property error is named, top is not."""
        probs = netgen_check.json_problems(str(OUT / "netgen_hier_prop.netgen.json"))
        self.assertEqual(len(probs), 1, probs)
        self.assertIn("['pair', 'pair']: properties", probs[0])
        data = json.loads((OUT / "netgen_hier_clean.netgen.json").read_text())
        top = next(e for e in data if e.get("name") == ["top", "top"])
        top["badelements"] = [[[["X5", [["1", 1]]]], [["XM5", [["1", 1]]]]]]
        probs = netgen_check.json_problems(write(self.d, "one_bad.json", json.dumps(data)))
        self.assertEqual(len(probs), 1, probs)
        self.assertIn("['top', 'top']: badelements", probs[0])

    def test_report_removed(self):
        self.fails(str(Path(self.d) / "gone.out"), self.js, "missing", name="gone.out")

    def test_json_removed(self):
        self.fails(self.out, str(Path(self.d) / "gone.json"), "missing", name="gone.json")

    def test_empty(self):
        self.fails(write(self.d, "empty.out", ""), self.js, "empty", name="empty.out")
        self.fails(self.out, write(self.d, "empty.json", ""), "empty", name="empty.json")
        for text, name in (("[]", "list.json"), ("{}", "object.json"), ("[{\"pins\": [[\"1\"], [\"1\"]]}]", "pins_only.json")):
            with self.subTest(json=text):
                self.fails(self.out, write(self.d, name, text), "no circuit comparison", name=name)

    def test_report_garbled(self):
        cut = self.out_text[: self.out_text.index("Final result")]
        self.fails(write(self.d, "truncated.out", cut), self.js, "no 'Final result:' line", name="truncated.out")
        self.fails(write(self.d, "json_as_out.out", self.js_text), self.js, "no 'Final result:' line", name="json_as_out.out")
        self.fails(write(self.d, "twice.out", self.out_text + self.out_text), self.js, "2 'Final result:' lines",
                   name="twice.out")
        self.fails(write(self.d, "binary.out", b"\x89GDS\xff\xfe"), self.js, "not text", name="binary.out")

    def test_json_garbled(self):
        self.fails(self.out, write(self.d, "truncated.json", half(self.js_text)), "not JSON", name="truncated.json")
        self.fails(self.out, write(self.d, "out_as_json.json", self.out_text), "not JSON", name="out_as_json.json")
        data = json.loads(self.js_text)
        named = next(e for e in data if "name" in e)
        del named["badnets"]
        self.fails(self.out, write(self.d, "no_badnets.json", json.dumps(data)), "no badnets")
        data = json.loads(self.js_text)
        next(e for e in data if "name" in e)["badelements"] = "none"  # a list replaced by text
        self.fails(self.out, write(self.d, "text_badelements.json", json.dumps(data)), "is not a list")
        self.fails(self.out, write(self.d, "number.json", "42"), "not Netgen's list", name="number.json")

    def test_cli(self):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            self.assertEqual(netgen_check.main([str(Path(self.d) / "gone.out"), self.js]), 1)
        self.assertIn("gone.out: missing", out.getvalue())


class CheckCli(unittest.TestCase):
    def test_a_check_that_stops_fails(self):
        def check(path):
            raise OSError(f"cannot read {path}")
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            self.assertEqual(check_cli.run(["x.lvsdb"], 1, "doc", check, "LVS"), 1)
        self.assertIn("could not run on x.lvsdb: OSError", out.getvalue())


# ---------------------------------------------------------------- the model's error limits

class ModelCompare(unittest.TestCase):
    TR = {"dc_gain_db": 50.0, "gbw_khz": 25.0, "pm_deg": 75.0, "sr_pos_v_per_ms": 3000.0, "sr_neg_v_per_ms": 3200.0,
          "iout_src_max_ua": 230.0, "iout_snk_max_ua": 210.0}

    def test_clean(self):
        ok, rows = model_compare.compare(self.TR, dict(self.TR))
        self.assertTrue(ok)
        self.assertEqual(len(rows), len(model_compare.ROWS))

    def test_a_figure_removed_or_garbled(self):
        """Each figure, on each side, missing, NaN, infinite, text or None: that row alone fails, naming it."""
        for key in self.TR:
            for side in ("transistor", "model"):
                for what, change in (("missing", None), ("nan", math.nan), ("inf", math.inf), ("text", "25 kHz"),
                                     ("none", None)):
                    d = dict(self.TR)
                    if what == "missing":
                        del d[key]
                    else:
                        d[key] = change
                    tr, mo = (d, dict(self.TR)) if side == "transistor" else (dict(self.TR), d)
                    with self.subTest(key=key, side=side, what=what):
                        ok, rows = model_compare.compare(tr, mo)
                        self.assertFalse(ok)
                        bad = [r for r in rows if not r["pass"]]
                        self.assertEqual([r["key"] for r in bad], [key])
                        self.assertIn(f"{side} figure {key}", bad[0]["text"])
                        model_compare.table(rows, tr, mo)  # the printed table does not stop on it

    def test_model_params(self):
        with tempfile.TemporaryDirectory() as d:
            osdi = str(Path(d) / "x.osdi")
            p, bad = model_compare.read_params(osdi, True)
            self.assertIsNone(p)
            self.assertIn("model_params.json: missing", bad)
            for text, words in (("", "not JSON"), ('{"topology": "class_ab", "gm": 1e-6', "not JSON"),
                                ('{"gm": 1e-6}', "no topology"),
                                ('{"topology": "class_ab", "gm": "1e-6", "gbw_hz": 2e4}', "figure gm is '1e-6', not a number"),
                                ('{"topology": "class_ab", "gm": 1e-6}', "figure gbw_hz missing"),
                                ('{"topology": "two_stage", "cc": 1e-12, "isrc_max": NaN, "isnk_max": 1e-5}',
                                 "isrc_max is nan")):
                with self.subTest(text=text):
                    write(d, "model_params.json", text)
                    p, bad = model_compare.read_params(osdi, True)
                    self.assertIsNone(p)
                    self.assertIn("model_params.json", bad)
                    self.assertIn(words, bad)
            write(d, "model_params.json", '{"topology": "class_ab", "gm": 1e-6, "gbw_hz": 2e4}')
            self.assertEqual(model_compare.read_params(osdi, True)[1], None)


# ---------------------------------------------------------------- the tile's tools: their input reading

def op_log(n=2, m=3, ivdd=4e-6, drop=(), change=None, extra="", m_vss=2, ivss=3e-6):
    """A made-up log of tools/tile_op.py's deck: n channels, m devices on vdd (one per channel and the bank's) and
    m_vss on vss (one per channel), both rails balanced."""
    vals = {"ivdd": -ivdd, "ivss": ivss, **{f"vo{k}": 0.601 for k in range(n)}, **{f"ids{i}": ivdd / m for i in range(m)},
            **{f"ids_vss{i}": ivss / m_vss for i in range(m_vss)}}
    vals.update(change or {})
    lines = [f"RESULT {k} {v}" for k, v in vals.items() if k not in drop]
    return "\n".join(["ngspice output"] + lines + ["RESULT done 1" if "done" not in drop else ""]) + "\n" + extra


def tile_devs(n):
    """Devices on vdd: one per channel (its gate on in<k>p) and one of the bank; on vss: one per channel."""
    devs = [(f"xch{k}.m1", "sg13_lv_pmos", {"d": f"a{k}", "g": f"in{k}p", "s": "vdd", "b": "vdd"}) for k in range(n)]
    devs.append(("xbank.m1", "sg13_lv_pmos", {"d": "nb", "g": "nb", "s": "vdd", "b": "vdd"}))
    devs += [(f"xch{k}.m2", "sg13_lv_nmos", {"d": f"b{k}", "g": f"in{k}n", "s": "vss", "b": "vss"}) for k in range(n)]
    return devs


class TileReading(unittest.TestCase):
    def test_read_results(self):
        keys = tile_op.op_keys(2, 3, None, 2)
        vals, probs = tile_op.read_results(op_log(), keys)
        self.assertEqual(probs, [])
        self.assertEqual(set(vals), set(keys) | {"done"})
        cases = [("vo1 removed", op_log(drop=("vo1",)), "missing: vo1"),
                 ("ids2 text", op_log(change={"ids2": "$&@n.xtile.m1[ids]"}), "ids2 = '$&@n.xtile.m1[ids]', not a number"),
                 ("ivdd nan", op_log(change={"ivdd": "nan"}), "ivdd = nan, not a finite number"),
                 ("vo0 twice", op_log(extra="RESULT vo0 0.7\n"), "written more than once: vo0"),
                 ("no done", op_log(drop=("done",)), "no 'RESULT done'"),
                 ("unparsed", op_log(extra="RESULT vo0\n"), "unparsed line 'RESULT vo0'"),
                 ("truncated", half(op_log()), "missing: ")]
        for what, log, words in cases:
            with self.subTest(what):
                _, probs = tile_op.read_results(log, keys)
                self.assertTrue(any(words in p for p in probs), probs)

    def run_op(self, log, short=None, reference=None):
        with tempfile.TemporaryDirectory() as d:
            out = Path(d) / "op.json"
            argv = ["tile_op.py", "--netlist", "x.spice", "--cell", "tile", "--variant", str(ROOT / "variants/default.toml"),
                    "--channels", "2", "--spiceinit", "x", "--spec", str(ROOT / "spec/spec.toml"), "--out", str(out)]
            if short:
                argv += ["--short-out", short, "--reference", reference]
            with mock.patch.object(sys, "argv", argv), \
                    mock.patch.object(tile_op, "load_tile", return_value=(["vdd"], tile_devs(2), {})), \
                    mock.patch.object(tile_op, "run_deck", return_value=(log, {})), \
                    contextlib.redirect_stdout(io.StringIO()):
                rc = tile_op.main()
            return rc, json.loads(out.read_text())

    def test_tile_op_main(self):
        rc, rec = self.run_op(op_log())
        self.assertEqual((rc, rec["verdict"], rec["errors"]), (0, "PASS", []))
        for what, log, words in (("vo1 removed", op_log(drop=("vo1",)), "vo1"),
                                 ("ids0 text", op_log(change={"ids0": "abc"}), "ids0 = 'abc'"),
                                 ("no done", op_log(drop=("done",)), "RESULT done")):
            with self.subTest(what):
                rc, rec = self.run_op(log)
                self.assertEqual((rc, rec["verdict"], rec["rows"]), (1, "FAIL", {}))
                self.assertTrue(any(words in e for e in rec["errors"]), rec["errors"])

    def test_tile_op_fault_reference(self):
        with tempfile.TemporaryDirectory() as d:
            log = op_log(change={"ivss": 4e-6}, extra="RESULT ishort 1e-6\n")  # Vss takes the short's 1 uA too
            good = write(d, "ref.json", json.dumps({"vos_signed_mv": {"0": 1.0, "1": 1.0}, "iq_channel_ua": {"0": 2.0, "1": 2.0}}))
            rc, rec = self.run_op(log, "0:vss", good)
            self.assertEqual(rec["errors"], [])
            for name, text, words in (("gone.json", None, "missing"), ("trunc.json", '{"vos_signed_mv": {"0"', "not JSON"),
                                      ("nan.json", json.dumps({"vos_signed_mv": {"1": float("nan")}, "iq_channel_ua": {"1": 2.0}}),
                                       "vos_signed_mv[1] = nan"),
                                      ("short.json", json.dumps({"vos_signed_mv": {"0": 1.0}, "iq_channel_ua": {"0": 2.0}}),
                                       "vos_signed_mv[1] = None")):
                with self.subTest(name):
                    path = write(d, name, text) if text is not None else str(Path(d) / name)
                    rc, rec = self.run_op(log, "0:vss", path)
                    self.assertEqual((rc, rec["verdict"]), (1, "FAIL"))
                    self.assertTrue(any(name in e and words in e for e in rec["errors"]), rec["errors"])

    def mc_log(self, runs=3, n=2, m=3, bad=None):
        out = []
        for i in range(runs):
            out.append("RESULT run 1")
            vals = {"ivdd": -4.5e-6, "ivss": 3e-6, **{f"vo{k}": 0.6 + 0.001 * (i + k) for k in range(n)},
                    **{f"ids{j}": 1.5e-6 for j in range(m)}, **{f"ids_vss{j}": 1.5e-6 for j in range(n)}}
            if bad and bad[0] == i:
                if bad[2] is None:
                    del vals[bad[1]]
                else:
                    vals[bad[1]] = bad[2]
            out += [f"RESULT {k} {v}" for k, v in vals.items()]
        return "\n".join(out + ["RESULT done 1"]) + "\n"

    def run_mc(self, log, runs=3):
        with tempfile.TemporaryDirectory() as d:
            out = Path(d) / "mc.json"
            argv = ["tile_mc.py", "--netlist", "x.spice", "--cell", "tile", "--variant", str(ROOT / "variants/default.toml"),
                    "--channels", "2", "--spiceinit", "x", "--spec", str(ROOT / "spec/spec.toml"), "--out", str(out),
                    "--runs", str(runs)]
            with mock.patch.object(sys, "argv", argv), \
                    mock.patch.object(tile_mc, "load_tile", return_value=(["vdd"], tile_devs(2), {})), \
                    mock.patch.object(tile_mc, "run_deck", return_value=(log, {})), \
                    contextlib.redirect_stdout(io.StringIO()):
                rc = tile_mc.main()
            return rc, json.loads(out.read_text())

    def test_tile_mc_main(self):
        rc, rec = self.run_mc(self.mc_log())
        self.assertEqual((rc, rec["verdict"], rec["errors"]), (0, "PASS", []))
        for what, log, words in (("run 1 vo0 removed", self.mc_log(bad=(1, "vo0", None)), "run 1: missing: vo0"),
                                 ("run 2 ids1 text", self.mc_log(bad=(2, "ids1", "x")), "run 2: ids1 = 'x'"),
                                 ("run 0 ivdd inf", self.mc_log(bad=(0, "ivdd", "inf")), "run 0: ivdd = inf"),
                                 ("truncated", half(self.mc_log()), "did not finish")):
            with self.subTest(what):
                rc, rec = self.run_mc(log)
                self.assertEqual((rc, rec["verdict"], rec["rows"]), (1, "FAIL", {}))
                self.assertTrue(any(words in e for e in rec["errors"]), rec["errors"])

    def test_tile_rows_loop_results(self):
        tile = types.SimpleNamespace(n=2, a=types.SimpleNamespace(cell="t", label="l", spiceinit="x"),
                                     loop_deck=lambda *a, **k: [])
        cond = types.SimpleNamespace(name="tt_27", corner="tt", temp=27, vdd=1.2, vcm=0.6)
        with tempfile.TemporaryDirectory() as d:
            for what, log, words in (("vo1 removed", "RESULT run 1\nRESULT ivdd -6e-6\nRESULT vo0 0.6\nRESULT done 1\n",
                                      "missing: vo1"),
                                     ("vo0 text", "RESULT run 1\nRESULT ivdd -6e-6\nRESULT vo0 x\nRESULT vo1 0.6\nRESULT done 1\n",
                                      "vo0 = 'x'")):
                with self.subTest(what), mock.patch.object(tile_rows, "_run", return_value=(Path(d), log, {"time_s": 0.0})):
                    r = tile_rows.job_loop(tile, cond, 10, d)
                    self.assertIn(words, r.get("error", ""))

    def test_tile_rows_data_files(self):
        """A wrdata table garbled (a number replaced by text, a row cut short) or missing is an error naming it."""
        with tempfile.TemporaryDirectory() as d:
            good = "\n".join(f"{i * 1e-7:.6e} {0.5 + i * 1e-3:.6e} {i * 1e-7:.6e} {0.5 + i * 1e-3:.6e}" for i in range(20)) + "\n"
            self.assertEqual(tile_rows.read_table(write(d, "good.dat", good)).shape, (20, 4))
            for name, text, words in (("text.dat", good.replace("5.050000e-01", "half", 1), "line 6 is not numbers"),
                                      ("nan.dat", good.replace("5.050000e-01", "nan", 1), "not a table of finite numbers"),
                                      ("ragged.dat", good + "1e-5 0.5\n", "ragged.dat"),
                                      ("empty.dat", "", "empty.dat")):
                with self.subTest(name):
                    with self.assertRaises(ValueError) as cm:
                        tile_rows.read_table(write(d, name, text))
                    self.assertIn(words, str(cm.exception))
                    self.assertIn(name, str(cm.exception))
            tile = types.SimpleNamespace(n=2, a=types.SimpleNamespace(cell="t", label="l", spiceinit="x"),
                                         step_deck=lambda *a, **k: [])
            cond = types.SimpleNamespace(name="tt_27", corner="tt", temp=27, vdd=1.2, vcm=0.6)
            wd = Path(d, "step")
            wd.mkdir()
            (wd / "step.dat").write_text(good.replace("5.050000e-01", "half", 1))
            with mock.patch.object(tile_rows, "_run", return_value=(wd, "", {"time_s": 0.0})):
                r = tile_rows.job_step(tile, cond, {"T0": "1e-6", "HALF": "1e-5", "STEP": "0.4"}, d)
            self.assertIn("step.dat", r.get("error", ""))
            # the Monte Carlo's AC data: lv1.dat missing
            work = Path(d, "mc")
            work.mkdir()
            for k in range(2):
                (work / f"li{k}.dat").write_text(good)
            (work / "lv0.dat").write_text(good)
            log = "RESULT run 1\nRESULT ivdd -6e-6\nRESULT run 1\nRESULT ivdd -6e-6\nRESULT done 1\n"
            tile = types.SimpleNamespace(n=2, bias={"vdd": 1.2, "vcm": 0.6}, loop_deck=lambda *a, **k: [],
                                         kirchhoff=lambda run: ({0: 2e-6, 1: 2e-6}, None))
            a = types.SimpleNamespace(workdir=str(work), out=str(Path(d) / "o.json"), mc=2, seed=101, corner="tt", cell="c",
                                      label="l", spiceinit="x")
            with mock.patch.object(tile_rows, "run_deck", return_value=(log, {})):
                es, info = tile_rows.monte_carlo(a, tile, {"pm_mc": {"limit": 60.0}})
            self.assertEqual(es, [])
            self.assertTrue(any("lv1.dat" in e for e in info["errors"]), info["errors"])

    def test_tile_rows_kirchhoff_reads(self):
        t = object.__new__(tile_rows.Tile)
        t.n, t.on_vdd, t.on_vss, t.owner = 2, [None, None, None], [None, None], [0, 1, None]
        per, err = t.kirchhoff({"ivdd": -6e-6, "ivss": 4e-6, "ids0": 2e-6, "ids1": 2e-6, "ids_vss0": 2e-6, "ids_vss1": 2e-6})
        self.assertEqual(err, "Kirchhoff: results missing: ids2")
        per, err = t.kirchhoff({"ivdd": -6e-6, "ids0": 2e-6, "ids1": 2e-6, "ids2": 2e-6, "ids_vss0": 2e-6})
        self.assertEqual(err, "Kirchhoff: results missing: ivss, ids_vss1")

    def test_tile_rows_class_a(self):
        """The class-A results missing or garbled: every slew-ratio row fails naming the file, every other row
        passes (the rest of the grid is not affected)."""
        with tempfile.TemporaryDirectory() as d:
            self.assertIn("not given", tile_rows.read_toml_json(None)[1])
            cases = (("gone.json", None, "missing"), ("trunc.json", '{"conditions": {"tt_27"', "not JSON"),
                     ("list.json", "[1, 2]", "no table of conditions"))
            spec = tile_rows.spec_rows(str(ROOT / "spec" / "spec.toml"))
            for name, text, words in cases:
                path = write(d, name, text) if text is not None else str(Path(d) / name)
                self.assertIn(words, tile_rows.read_toml_json(path)[1])
                a = types.SimpleNamespace(mode="short", conditions="tt_27", class_a=path, workdir=d, out=str(Path(d) / "r.json"),
                                          jobs=1, benches=["loop", "step"], mc=0)
                tile = types.SimpleNamespace(n=2, a=a, bias={"vdd": 1.2, "cl": 47e-12, "itail": 1e-6},
                                             cl={k: 47e-12 for k in range(2)})
                good = {"gbw": 100.0, "pm": 80.0, "dc_gain": 50.0, "iq": 2.0, "offset": 1.0, "loop_flags": []}
                loop = lambda *x: {"time_s": 0.0, "channels": {k: dict(good) for k in range(2)}}  # noqa: E731
                step = lambda *x: {"time_s": 0.0, "channels": {k: {"sr": 1.0} for k in range(2)}}  # noqa: E731
                with self.subTest(name), mock.patch.object(tile_rows, "job_loop", loop), \
                        mock.patch.object(tile_rows, "job_step", step), \
                        mock.patch.object(tile_rows, "bench_settings", return_value={"ac_loop": {"PPD": 10}, "step": {}}):
                    es = tile_rows.corners(a, tile, spec)[0]
                    failed = {e["row"] for e in es if e["status"] == "FAIL"}
                    self.assertEqual(failed, {"sr_ratio_0", "sr_ratio_1"})
                    self.assertTrue(all(name in e["note"] for e in es if e["status"] == "FAIL"))


# ---------------------------------------------------------------- the layout gates that need KLayout

class LayoutInputs(unittest.TestCase):
    """GR.1, MC.1, the KLayout LVS check, the LEF checks, the kit runs' exit codes (check_steps, layout_check):
    inputs removed and garbled, in one python3.13 run (tests/check_inputs_k13.py)."""

    @classmethod
    def setUpClass(cls):
        cls.d = Path(tempfile.mkdtemp(prefix="layout_inputs_"))
        cls.err, cls.results, cls.cases = "", {}, {}
        if not K13:
            cls.err = "python3.13 not found: the layout gates' input tests cannot run (they fail, never skip)"
            return
        r = subprocess.run([K13, str(ROOT / "tests" / "check_inputs_k13.py"), "draw", str(cls.d)], capture_output=True, text=True)
        if r.returncode:
            cls.err = r.stdout + r.stderr
            return
        cls.err = cls.draw_default(cls.d)
        if cls.err:
            return
        cls.cases = {c["name"]: c for c in cls.prepare(cls.d)}
        cf, rf = cls.d / "cases.json", cls.d / "results.json"
        cf.write_text(json.dumps(list(cls.cases.values())))
        r = subprocess.run([K13, str(ROOT / "tests" / "check_inputs_k13.py"), "run", str(cf), str(rf)],
                           capture_output=True, text=True)
        cls.err = r.stdout + r.stderr
        cls.results = json.loads(rf.read_text()) if rf.exists() else {}

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.d, ignore_errors=True)

    @staticmethod
    def draw_default(d):
        """The default OTA as the generator draws it now (variants/default.toml with build/default/sizing.toml,
        which `make test` writes before the unit tests): DIR/default_gen.{gds,lef,match.json,cdl}, and the kit's
        LVS of it, DIR/default_gen.lvsdb (about 5 s). No GDS is committed. Returns "" or why it could not run."""
        nlcm, sizing = ROOT / "target" / "release" / "nlcm", ROOT / "build" / "default" / "sizing.toml"
        for p in (nlcm, sizing):
            if not p.is_file():
                return f"{p.relative_to(ROOT)} missing (make test builds it first): the default's layout cases cannot run"
        g = Path(d) / "default_gen_out"
        r = subprocess.run([str(nlcm), "generate", str(ROOT / "variants" / "default.toml"), "--sizing", str(sizing),
                            "--out", str(g)], capture_output=True, text=True)
        if r.returncode:
            return f"nlcm generate of the default exited {r.returncode}: {(r.stdout + r.stderr)[-1500:]}"
        for ext in ("gds", "lef", "match.json", "cdl"):
            shutil.copy(g / f"nlcm_ota_default.{ext}", Path(d) / f"default_gen.{ext}")
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lvs = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
        run_dir = Path(d) / "default_gen_lvs"
        r = subprocess.run([K13, str(lvs), f"--layout={g}/nlcm_ota_default.gds", f"--netlist={g}/nlcm_ota_default.cdl",
                            "--topcell=nlcm_ota_default", f"--run_dir={run_dir}"], capture_output=True, text=True,
                           cwd=d)
        db = run_dir / "nlcm_ota_default.lvsdb"
        if r.returncode or not db.is_file():
            return f"the kit's LVS of the default exited {r.returncode}, lvsdb {'written' if db.is_file() else 'missing'}: " \
                   f"{(r.stdout + r.stderr)[-1500:]}"
        shutil.copy(db, Path(d) / "default_gen.lvsdb")
        return ""

    @staticmethod
    def prepare(d):
        """The cases: {"name", "gate", "args", "want": None (passes) | [words every problem list must hold]}."""
        c = []

        def plain(a):
            return str(a) if isinstance(a, Path) else [plain(x) for x in a] if isinstance(a, list) else a

        def case(name, gate, args, want, **kw):
            c.append({"name": name, "gate": gate, "args": plain(args), "want": want, **kw})

        def put(name, data):
            return write(d, name, data)

        # --- the KLayout LVS database
        db = {n: gunzip(OUT / f"{n}.lvsdb.gz", d) for n in ("default", "gate_block")}
        db["default_gen"] = Path(d, "default_gen.lvsdb")
        text = db["default"].read_text()
        lines = text.splitlines(True)
        z = next(i for i, ln in enumerate(lines) if ln.startswith("Z("))
        dev = next(i for i in range(z, len(lines)) if lines[i].strip().startswith("D("))
        net = next(i for i in range(z, len(lines)) if lines[i].strip().startswith("N("))
        for n, p in db.items():
            case(f"lvs_clean_{n}", "lvs", [p], None)
        case("lvs_removed", "lvs", [Path(d, "gone.lvsdb")], ["gone.lvsdb", "missing"])
        case("lvs_empty", "lvs", [put("empty.lvsdb", "")], ["empty.lvsdb", "empty"])
        case("lvs_truncated", "lvs", [put("truncated.lvsdb", half(text))], ["truncated.lvsdb", "not a readable LVS database"])
        case("lvs_truncated_in_xref", "lvs", [put("cut_xref.lvsdb", "".join(lines[: dev + 3]))],
             ["cut_xref.lvsdb", "not a readable LVS database"])
        case("lvs_no_xref", "lvs", [put("no_xref.lvsdb", "".join(lines[:z]))], ["no_xref.lvsdb", "no cross-reference"])
        case("lvs_wrong_format", "lvs", [put("netgen_as_lvsdb.lvsdb", (OUT / "default.netgen.out").read_text())],
             ["netgen_as_lvsdb.lvsdb", "not a readable LVS database"])
        case("lvs_plain_text", "lvs", [put("text.lvsdb", "one line of text\n")], ["text.lvsdb", "no reference netlist"])
        case("lvs_number_as_text", "lvs", [put("num_text.lvsdb", "".join(lines[:dev]) + re.sub(r"D\(\d+", "D(abc", lines[dev])
                                                + "".join(lines[dev + 1:]))], ["num_text.lvsdb", "Expected an integer"])
        # one device pair (or one net pair) taken out of the cross-reference: only its two devices are named
        case("lvs_one_device_pair_out", "lvs", [put("dev_out.lvsdb", "".join(lines[:dev] + lines[dev + 1:]))],
             ["1 layout device(s) in no pair", "1 schematic device(s) in no pair"], exactly=2)
        case("lvs_one_net_pair_out", "lvs", [put("net_out.lvsdb", "".join(lines[:net] + lines[net + 1:]))],
             ["1 layout net(s) in no pair", "1 schematic net(s) in no pair"], exactly=2)
        case("lvs_cli_removed", "cli", ["lvs_check", str(Path(d, "gone.lvsdb"))], None, rc=1, out="gone.lvsdb: missing")

        # --- the kit's LVS run (check_steps.klayout_lvs): its exit code
        case("kit_lvs_clean", "klayout_lvs", [0, db["default"]], None)
        case("kit_lvs_exit_1", "klayout_lvs", [1, db["default"]], ["exited 1"], exactly=1)
        case("kit_lvs_no_db", "klayout_lvs", [0, None], ["wrote no lvsdb"])
        # --- Magic + Netgen (check_steps.netgen_lvs): their exit codes and reports
        out, js = str(OUT / "default.netgen.out"), str(OUT / "default.netgen.json")
        case("netgen_clean", "netgen_lvs", [0, True, 0, out, js], None)
        case("netgen_hier_property", "netgen_lvs", [0, True, 0, str(OUT / "netgen_hier_prop.netgen.out"),
                                                    str(OUT / "netgen_hier_clean.netgen.json")],
             ["The following cells had property errors: pair"], exactly=2)
        case("magic_exit_1", "netgen_lvs", [1, True, 0, out, js], ["Magic exited 1"], exactly=1)
        case("magic_not_done", "netgen_lvs", [0, False, 0, out, js], ["magic extraction failed"])
        case("netgen_exit_1", "netgen_lvs", [0, True, 1, out, js], ["Netgen exited 1"], exactly=1)
        case("netgen_no_report", "netgen_lvs", [0, True, 0, None, None], ["netgen.out: missing", "netgen.json: missing"])
        case("netgen_empty_json", "netgen_lvs", [0, True, 0, out, put("empty_list.json", "[]")], ["no circuit comparison"])

        # --- the kit's DRC run in flow/layout_check.py: its exit code and its reports
        drc_clean = gunzip(OUT / "default_drc.lyrdb.gz", d)
        drc_one = gunzip(OUT / "layout_spacing_cut_drc.lyrdb.gz", d)
        cell_dir = str(Path(d, "cell"))
        no_items = put("no_items.lyrdb", re.sub(r"\n <items>.*?\n </items>", "", drc_clean.read_text(), flags=re.S))
        trunc = put("trunc.lyrdb", half(drc_clean.read_text()))
        case("drc_clean", "layout_drc", [0, [drc_clean]], None, cell_dir=cell_dir)
        case("drc_exit_1_clean_report", "layout_drc", [1, [drc_clean]], ["exited 1"], cell_dir=cell_dir)
        case("drc_killed_with_violation", "layout_drc", [-9, [drc_one]], ["exited -9"], cell_dir=cell_dir)
        case("drc_exit_1_with_violation", "layout_drc", [1, [drc_one]], [], cell_dir=cell_dir)
        case("drc_no_report", "layout_drc", [0, []], ["wrote no report"], cell_dir=cell_dir)
        case("drc_no_items", "layout_drc", [0, [no_items]], ["no <items> section"], cell_dir=cell_dir)
        case("drc_one_report_truncated", "layout_drc", [0, [drc_clean, trunc]], ["trunc.lyrdb", "not a complete XML"],
             cell_dir=cell_dir)

        # --- GR.1
        gds = Path(d, "default_gen.gds")
        block = Path(d, "gate_block.gds")
        braw = block.read_bytes()
        case("gr1_clean_block", "gr1", [block, "gate_block"], None)
        case("gr1_clean_default", "gr1", [gds, "nlcm_ota_default"], None)
        case("gr1_removed", "gr1", [Path(d, "gone.gds"), "gate_block"], ["gone.gds", "missing"])
        case("gr1_empty", "gr1", [put("empty.gds", b""), "gate_block"], ["empty.gds", "empty"])
        case("gr1_truncated", "gr1", [put("trunc.gds", half(braw)), "gate_block"], ["trunc.gds", "not readable"])
        case("gr1_tail_cut", "gr1", [put("tail.gds", braw[:-4]), "gate_block"], ["tail.gds", "not readable"])
        case("gr1_wrong_format", "gr1", [Path(d, "macro.lef"), "gate_block"], ["macro.lef", "not a GDSII stream"])
        case("gr1_wrong_cell", "gr1", [block, "nlcm_ota_default"], ["nlcm_ota_default not in"])
        case("gr1_cli_removed", "cli", ["guard_ring_check", str(Path(d, "gone.gds")), "gate_block"], None, rc=1,
             out="GR.1: GDS")

        # --- MC.1
        mj = Path(d, "default_gen.match.json")
        sets = json.loads(mj.read_text())
        case("mc1_clean_default", "mc1", [gds, db["default_gen"], mj], None,
             sets=["cascode", "input_pair", "nlcm_load", "out_mirror", "sink_cascode", "tail_mirror"])
        case("mc1_clean_block", "mc1", [block, db["gate_block"], OUT / "gate_block.match.json"], None)
        # one set of six garbled: cascode's second member is a device of another set (not a common centroid)
        one = json.loads(mj.read_text())
        next(s for s in one["sets"] if s["name"] == "cascode")["members"] = [["M3C"], ["M7C"]]
        case("mc1_one_set_of_six", "mc1", [gds, db["default_gen"], put("one_set.json", json.dumps(one))],
             ["set cascode"], exactly=1)
        ghost = json.loads(mj.read_text())
        ghost["sets"][0]["members"] = [["M1"], ["MX"]]
        case("mc1_one_device_absent", "mc1", [gds, db["default_gen"], put("ghost.json", json.dumps(ghost))],
             ["set input_pair: device(s) MX not found"], exactly=1)
        case("mc1_gds_removed", "mc1", [Path(d, "gone.gds"), db["default_gen"], mj], ["gone.gds", "missing"])
        case("mc1_lvsdb_removed", "mc1", [gds, Path(d, "gone.lvsdb"), mj], ["gone.lvsdb", "missing"])
        case("mc1_match_removed", "mc1", [gds, db["default_gen"], Path(d, "gone.json")], ["gone.json", "missing"])
        case("mc1_gds_truncated", "mc1", [put("mc_trunc.gds", half(gds.read_bytes())), db["default_gen"], mj],
             ["mc_trunc.gds", "not readable"])
        case("mc1_lvsdb_truncated", "mc1", [gds, put("mc_trunc.lvsdb", half(db["default_gen"].read_text())), mj],
             ["mc_trunc.lvsdb", "not a readable LVS database"])
        case("mc1_lvsdb_empty", "mc1", [gds, put("mc_empty.lvsdb", ""), mj], ["mc_empty.lvsdb", "empty"])
        for name, body, words in (("mc_empty.json", "", "empty"), ("mc_trunc.json", half(mj.read_text()), "not JSON"),
                                  ("mc_nosets.json", "{}", "no \"sets\" list"), ("mc_list.json", "[]", "no \"sets\" list"),
                                  ("mc_zero.json", '{"sets": []}', "no matched set"),
                                  ("mc_single.json", json.dumps({"sets": [dict(sets["sets"][0], members=[["M1"]])]}),
                                   "not two or more device names"),
                                  ("mc_number.json", json.dumps({"sets": [dict(sets["sets"][0], members=[["M1"], 2])]}),
                                   "not two or more device names"),
                                  ("mc_noname.json", json.dumps({"sets": [{"members": [["M1"], ["M2"]]}]}), "has no name")):
            case(f"mc1_{name.removesuffix('.json')}", "mc1", [gds, db["default_gen"], put(name, body)], [name, words])

        # --- the LEF check
        lef, mgds = Path(d, "macro.lef"), Path(d, "macro.gds")
        ltext = lef.read_text()
        cell = "nlcm_ota_lefcase"
        case("lef_clean_macro", "lef", [lef, mgds, cell], None)
        case("lef_clean_default", "lef", [Path(d, "default_gen.lef"), gds, "nlcm_ota_default"], None)
        case("lef_removed", "lef", [Path(d, "gone.lef"), mgds, cell], ["gone.lef", "missing"])
        case("lef_empty", "lef", [put("empty.lef", ""), mgds, cell], ["empty.lef", "empty"])
        case("lef_truncated", "lef", [put("trunc.lef", half(ltext)), mgds, cell], ["trunc.lef", "not END LIBRARY"])
        case("lef_no_end_library", "lef", [put("noend.lef", ltext.replace("END LIBRARY", "")), mgds, cell],
             ["noend.lef", "not END LIBRARY"])
        case("lef_rect_text", "lef", [put("rect.lef", ltext.replace("RECT 1.000 0.000", "RECT one 0.000", 1)), mgds, cell],
             ["rect.lef"])
        case("lef_size_text", "lef", [put("size.lef", ltext.replace("SIZE 20.000", "SIZE twenty")), mgds, cell],
             ["size.lef", "not readable"])
        case("lef_gds_as_lef", "lef", [mgds, mgds, cell], ["macro.gds", "not text"])
        case("lef_spice_as_lef", "lef", [OUT / "netgen_hier_ref.spice", mgds, cell], ["netgen_hier_ref.spice", "END LIBRARY"])
        case("lef_gds_removed", "lef", [lef, Path(d, "gone.gds"), cell], ["gone.gds", "missing"])
        case("lef_gds_truncated", "lef", [lef, put("lef_trunc.gds", half(mgds.read_bytes())), cell], ["lef_trunc.gds", "not readable"])
        case("lef_gds_without_cell", "lef", [lef, block, cell], ["gate_block.gds", f"no cell {cell}"])
        # --- the tile's LEF check
        tlef, tgds = Path(d, "tile.lef"), Path(d, "tile.gds")
        ttext = tlef.read_text()
        case("tile_lef_clean", "tile_lef", [tlef, tgds, "nlcm_tile_case", 1], None)
        case("tile_lef_removed", "tile_lef", [Path(d, "gone_t.lef"), tgds, "nlcm_tile_case", 1], ["gone_t.lef", "missing"])
        case("tile_lef_empty", "tile_lef", [put("t_empty.lef", ""), tgds, "nlcm_tile_case", 1], ["t_empty.lef", "empty"])
        case("tile_lef_truncated", "tile_lef", [put("t_trunc.lef", half(ttext)), tgds, "nlcm_tile_case", 1], ["t_trunc.lef"])
        case("tile_lef_rect_text", "tile_lef", [put("t_rect.lef", ttext.replace("RECT 1.000 0.000", "RECT x 0.000", 1)), tgds,
                                                "nlcm_tile_case", 1], ["t_rect.lef"])
        case("tile_lef_gds_removed", "tile_lef", [tlef, Path(d, "gone_t.gds"), "nlcm_tile_case", 1], ["gone_t.gds", "missing"])
        case("tile_lef_gds_lef", "tile_lef", [tlef, tlef, "nlcm_tile_case", 1], ["tile.lef", "not a GDSII stream"])
        return c

    def result(self, name):
        self.assertFalse(self.err and not self.results, self.err[-2000:])
        got = self.results.get(name)
        self.assertIsNotNone(got, f"{name}: no result ({self.err[-1000:]})")
        self.assertFalse(isinstance(got, dict) and "error" in got, f"{name}: the check stopped: {got}")
        return got

    def check(self, prefix):
        names = [n for n in self.cases if n.startswith(prefix)]
        self.assertTrue(names, f"no case {prefix}* ({self.err[-1000:]})")
        for n in names:
            c = self.cases[n]
            with self.subTest(case=n):
                got = self.result(n)
                if c["gate"] == "cli":
                    self.assertEqual(got["rc"], c["rc"], got)
                    self.assertIn(c["out"], got["out"])
                    continue
                if c["gate"] == "layout_drc":
                    self.assertEqual(got["passed"], {"drc": c["want"] is None}, got)
                    self.assertEqual(got["exit"], 0 if c["want"] is None else 1)
                    self.assertEqual(got["drc_errors"] == 0, c["want"] is None, got)
                    probs = got.get("drc_problems") or []
                elif c["gate"] == "mc1":
                    probs = got["problems"]
                    if "sets" in c:
                        self.assertEqual(got["sets"], c["sets"])
                else:
                    probs = got
                self.assertIsInstance(probs, list, got)
                if c["want"] is None:
                    self.assertEqual(probs, [], n)
                    continue
                if c["gate"] != "layout_drc":
                    self.assertTrue(probs, n)
                for w in c["want"]:
                    self.assertTrue(any(w in p for p in probs), (n, w, probs))
                if "exactly" in c:
                    self.assertEqual(len(probs), c["exactly"], probs)

    def test_lvs_klayout(self):
        self.check("lvs_")
        # the pair taken out is one device: the other 20 pairs are not named
        probs = self.result("lvs_one_device_pair_out")
        self.assertTrue(all("1 layout device" in p or "1 schematic device" in p for p in probs), probs)

    def test_kit_lvs_exit(self):
        self.check("kit_lvs_")

    def test_magic_netgen_exit_and_reports(self):
        self.check("netgen_")
        self.check("magic_")

    def test_layout_check_drc(self):
        self.check("drc_")
        got = self.result("drc_exit_1_with_violation")  # the kit exits 1 when it finds violations: counted, not doubled
        self.assertEqual((got["drc_errors"], got["drc_rules"], got["drc_problems"]), (1, {"M1.b": 1}, []))
        self.assertEqual(self.result("drc_exit_1_clean_report")["drc_exit"], 1)

    def test_gr1(self):
        self.check("gr1_")

    def test_mc1(self):
        self.check("mc1_")

    def test_lef(self):
        self.check("lef_")

    def test_tile_lef(self):
        self.check("tile_lef_")

    def test_lef_cli(self):
        """flow/lef_check.py's command line on a LEF that is not there: exit 1, the file named."""
        self.assertIsNotNone(K13, "python3.13 not found")
        r = subprocess.run([K13, str(ROOT / "flow" / "lef_check.py"), str(self.d / "gone.lef"), str(self.d / "macro.gds"),
                            "nlcm_ota_lefcase"], capture_output=True, text=True)
        self.assertEqual(r.returncode, 1, r.stdout + r.stderr)
        self.assertIn("gone.lef: missing", r.stdout)


if __name__ == "__main__":
    unittest.main()
