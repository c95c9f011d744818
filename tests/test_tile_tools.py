"""The tile's tools (issue 32, follow-up): Kirchhoff on both rails, ngspice's exit code, wrdata tables read whole,
and the files each tile rule lists.

  TileKirchhoffEachRail  tools/tile_bench.py kirchhoff (tools/run_benches.py opcheck_eval on the tile's two rails,
                         Vdd and Vss): one rail just past 1 % (either side) and the other just inside fails naming
                         that rail alone; both just inside pass; a shorted output's current counts on its own
                         rail; a value missing, a rail without devices, a value not finite is the error, named.
  TileToolsEachRail      the same single-rail cases through each tool on made-up ngspice output (ngspice replaced
                         by a writer that answers every `echo RESULT` line of the deck the tool wrote): tile_op
                         (nominal and both rail shorts), tile_mc (one run of five past: the first, the middle,
                         the last), tile_rows' loop deck and its Monte Carlo. Each deck prints both rails'
                         currents, in each Monte Carlo run.
  TileRealOp             tests/cases/ngspice/kcl_tile.spice (a made-up two-channel tile) through ngspice: clean,
                         both rails balance; a leak from an output into vss fails vss alone, one from vdd into an
                         output fails vdd alone; in tile_op, tile_mc (2 runs) and tile_rows' loop deck (tt 27 C).
  NgspiceExit            tools/tile_bench.py run_deck: a real ngspice run whose log is clean but which ends with
                         `quit 5` fails tile_op, tile_mc, tile_xtalk and tile_rows, each naming the exit code.
  WrdataTables           tools/run_benches.py read_wrdata: a header before the data is read past; a line of text
                         after the first row of numbers (in the first, a middle or the last row) or a row of
                         another width is an error naming the file and the line.
  TileMakeRules          flow/tile.mk: every rule that runs a tile tool lists each file of tools/ (or flow/) that
                         the tool imports, directly or through another; a file removed fails the rule, named.

Every case runs in seconds: the ngspice runs are of the made-up two-channel tile (an operating point, two Monte
Carlo runs, one AC loop deck, a 200-point transient), the rest on made-up data. They need ngspice, the kit's
models and build/spiceinit (made by `make test`'s prerequisites): a missing one fails, never skips.
"""
import contextlib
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

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import run_benches as rb  # noqa: E402
import tile_bench  # noqa: E402
import tile_mc  # noqa: E402
import tile_op  # noqa: E402
import tile_rows  # noqa: E402
import tile_xtalk  # noqa: E402

EPS = 1e-6
TOL = rb.KCL_TOL
SPICEINIT = ROOT / "build" / "spiceinit"
VARIANT = str(ROOT / "variants" / "default.toml")
SPEC = str(ROOT / "spec" / "spec.toml")
KCL_TILE = ROOT / "tests" / "cases" / "ngspice" / "kcl_tile.spice"
P, N = "sg13_lv_pmos", "sg13_lv_nmos"
RAILS = (("vdd", "Vdd"), ("vss", "Vss"))


def made_up_devices(n):
    """A tile of n channels as tile_bench.load_tile gives it: per channel two PMOS on vdd and two NMOS on vss, the
    bank's diode and one output per channel on vdd, and a dummy with drain and source on vdd (carries nothing)."""
    devs = []
    for k in range(n):
        devs += [(f"xch{k}.xm3", P, {"d": f"xch{k}.a", "g": f"xch{k}.a", "s": "vdd", "b": "vdd"}),
                 (f"xch{k}.xm4", P, {"d": f"out{k}", "g": f"xch{k}.a", "s": "vdd", "b": "vdd"}),
                 (f"xch{k}.xmt", N, {"d": f"xch{k}.tail", "g": f"ib{k}", "s": "vss", "b": "vss"}),
                 (f"xch{k}.xmb", N, {"d": f"ib{k}", "g": f"ib{k}", "s": "vss", "b": "vss"})]
    devs.append(("xbank.xmi", P, {"d": "ibias", "g": "ibias", "s": "vdd", "b": "vdd"}))
    devs += [(f"xbank.xmo{k}", P, {"d": f"ib{k}", "g": "ibias", "s": "vdd", "b": "vdd"}) for k in range(n)]
    devs.append(("xbank.xmdum", P, {"d": "vdd", "g": "vdd", "s": "vdd", "b": "vdd"}))
    return devs


def pins(n):
    return sorted(tile_bench.tile_pins(n))


def fake_ngspice(rel, ishort=2e-5, vcm=0.6, calls=None):
    """A stand-in for tile_bench.run_deck that answers every `echo RESULT <key> ...` line of the deck it is given
    (a Monte Carlo deck's body between `repeat N` and `end` N times): each drain current 1e-7 A (x 1 + 0.01 per
    run), every output at vcm + 1 mV, the short's current ishort, and the rail sources' currents off the currents
    they must equal (the devices on the rail, and a short to that rail) by rel(rail, run), signed:
    (I(source) - branches) / I(source), in ngspice's signs (Vdd's current negative, Vss's positive)."""
    def run_deck(deck, spiceinit, name="bench.cir", keep=(), threads=None, workdir=None):
        if calls is not None:
            calls.append(list(deck))
        lines = list(deck)
        rep = [i for i, ln in enumerate(lines) if ln.startswith("repeat ")]
        if rep:
            i, j = rep[0], lines.index("end")
            seq = [(r, ln) for r in range(int(lines[i].split()[1])) for ln in lines[i + 1:j]] + \
                  [(None, ln) for ln in lines[j + 1:]]
        else:
            seq = [(0, ln) for ln in lines]
        short = next((ln.split()[2] for ln in lines if ln.startswith("Vshort ")), None)
        out, runs = [], {}
        for r, ln in seq:
            m = re.match(r"^echo RESULT (\S+) (\S+)$", ln)
            if m:
                runs.setdefault(r, []).append(m.group(1))
                out.append((r, m.group(1), m.group(2)))
        vals = {}
        for r, keys in runs.items():
            f = 1 + 0.01 * (r or 0)
            v = {k: 1e-7 * f for k in keys if re.match(r"^ids(_vss)?\d+$", k)}
            for rail in ("vdd", "vss"):
                s = sum(x for k, x in v.items() if k.startswith("ids_vss") == (rail == "vss"))
                s += abs(ishort) if short == rail else 0.0
                if f"i{rail}" in keys:
                    v[f"i{rail}"] = (-1 if rail == "vdd" else 1) * s / (1 - rel(rail, r))
            v.update({k: vcm + 1e-3 for k in keys if re.match(r"^vo\d+$", k)})
            v["ishort"] = ishort
            vals[r] = v
        text = ["ngspice stand-in"]
        for r, key, lit in out:
            text.append(f"RESULT {key} {lit}" if key in ("run", "done") else f"RESULT {key} {vals[r][key]:.15e}")
        return "\n".join(text) + "\n", {}
    return run_deck


def just(side, bad_rail, sign):
    """rel(rail, run): bad_rail just past TOL (on the side sign), the other just inside on the other side; with
    bad_rail None both just inside."""
    def rel(rail, run):
        if rail == bad_rail and side(run):
            return sign * TOL * (1 + EPS)
        return -sign * TOL * (1 - EPS)
    return rel


def quiet(fn, argv):
    with mock.patch.object(sys, "argv", argv), contextlib.redirect_stdout(io.StringIO()):
        return fn()


class TileKirchhoffEachRail(unittest.TestCase):
    """tools/tile_bench.py kirchhoff: I(Vdd) = the devices on vdd and I(Vss) = the devices on vss, each within
    run_benches.KCL_TOL (1 %), judged by run_benches.opcheck_eval."""

    def run_of(self, rel, n_vdd=3, n_vss=2, extra=None):
        ids = {f"ids{i}": 1e-7 * (1 + 0.2 * i) for i in range(n_vdd)}
        vss = {f"ids_vss{i}": 1.5e-7 * (1 + 0.1 * i) for i in range(n_vss)}
        extra = extra or {}
        s_vdd = sum(ids.values()) + extra.get("vdd", 0.0)
        s_vss = sum(vss.values()) + extra.get("vss", 0.0)
        return {**ids, **vss, "ivdd": -s_vdd / (1 - rel("vdd", 0)), "ivss": s_vss / (1 - rel("vss", 0))}

    def test_the_groups_are_the_decks_sources(self):
        """The two groups are the deck's supply sources (deck_head: Vdd on vdd, Vss on vss, the bias drawn into
        node 0, so no bias source on either rail); the deck prints each rail source's current and each device's."""
        head = tile_bench.deck_head("t", "x.spice", "mos_tt", 27, 1.2, 6.25e-8, 0.6)
        self.assertIn("Vdd vdd 0 1.2", head)
        self.assertIn("Vss vss 0 0", head)
        self.assertIn("Ib ibias 0 6.250000e-08", head)
        self.assertEqual([(g["rail"], g["supply"], g["bias"]) for g in tile_bench.RAIL_GROUPS],
                         [("vdd", "Vdd", []), ("vss", "Vss", [])])
        devs = made_up_devices(2)
        on_vdd, on_vss = tile_bench.rail_devices(devs, "vdd"), tile_bench.rail_devices(devs, "vss")
        echo = tile_bench.rail_echo(on_vdd, on_vss)
        self.assertEqual(echo[:2], ["echo RESULT ivdd $&i(vdd)", "echo RESULT ivss $&i(vss)"])
        self.assertIn("echo RESULT ids_vss3 $&@n.xtile.xch1.xmb.nsg13_lv_nmos[ids]", echo)
        self.assertEqual(len(echo), 2 + len(on_vdd) + len(on_vss))

    def test_rail_devices(self):
        """Drain or source, not both, on the rail or on one of its taps <rail>_<i> (a rail-resistance netlist)."""
        devs = [("a", P, {"d": "x", "s": "vdd"}), ("b", P, {"d": "vdd_3", "s": "y"}), ("c", P, {"d": "vdd", "s": "vdd"}),
                ("d", N, {"d": "x", "s": "vss_12"}), ("e", N, {"d": "vssx", "s": "x"}), ("f", N, {"d": "vdd", "s": "vss"}),
                ("g", N, {"d": "xch0.vdd", "s": "x"})]
        self.assertEqual([p for p, _, _ in tile_bench.rail_devices(devs, "vdd")], ["a", "b", "f"])
        self.assertEqual([p for p, _, _ in tile_bench.rail_devices(devs, "vss")], ["d", "f"])

    def test_one_rail_past_on_either_side_fails_alone(self):
        recs, err = tile_bench.kirchhoff(self.run_of(lambda r, _: TOL * (1 - EPS) * (1 if r == "vdd" else -1)), 3, 2)
        self.assertIsNone(err, err)
        self.assertEqual([r["rail"] for r in recs], ["vdd", "vss"])
        recs, err = tile_bench.kirchhoff(self.run_of(lambda r, _: 0.0), 3, 2)
        self.assertIsNone(err, err)
        for rail, src in RAILS:
            for sign in (1, -1):
                with self.subTest(rail=rail, sign=sign):
                    recs, err = tile_bench.kirchhoff(self.run_of(just(lambda run: True, rail, sign)), 3, 2)
                    self.assertIsNotNone(err)
                    self.assertEqual(err.count("Kirchhoff at "), 1, err)
                    self.assertRegex(err, rf"^Kirchhoff at {src} \({rail}\): I\({src}\) ")
                    self.assertEqual([r["rel"] > TOL for r in recs], [r["rail"] == rail for r in recs])
                    self.assertAlmostEqual(next(r["rel"] for r in recs if r["rail"] == rail), TOL * (1 + EPS),
                                           delta=TOL * EPS / 10)

    def test_a_short_counts_on_its_own_rail(self):
        """The fault bench's short from an output to a rail: the supply current balances with the short's current
        counted on that rail, and fails on both rails when it is counted on the other one or not at all."""
        for rail, src in RAILS:
            other = "vss" if rail == "vdd" else "vdd"
            with self.subTest(rail=rail):
                run = self.run_of(lambda r, _: 0.0, extra={rail: 3e-6})
                self.assertIsNone(tile_bench.kirchhoff(run, 3, 2, {rail: 3e-6})[1])
                err = tile_bench.kirchhoff(run, 3, 2)[1] or ""
                self.assertEqual(err.count("Kirchhoff at "), 1, err)
                self.assertIn(f"Kirchhoff at {src} ({rail})", err)
                err = tile_bench.kirchhoff(run, 3, 2, {other: 3e-6})[1] or ""
                self.assertEqual(err.count("Kirchhoff at "), 2, err)

    def test_a_check_that_cannot_run_fails(self):
        run = self.run_of(lambda r, _: 0.0)
        for key in ("ivss", "ids_vss1", "ivdd", "ids0"):
            with self.subTest(missing=key):
                err = tile_bench.kirchhoff({k: v for k, v in run.items() if k != key}, 3, 2)[1]
                self.assertEqual(err, f"Kirchhoff: results missing: {key}")
        err = tile_bench.kirchhoff(self.run_of(lambda r, _: 0.0, n_vss=0), 3, 0)[1]
        self.assertIn("opcheck Vss (vss): supply or device currents missing", err or "")
        for key, src, rail in (("ivss", "Vss", "vss"), ("ids_vss0", "Vss", "vss"), ("ivdd", "Vdd", "vdd")):
            for bad in (math.nan, math.inf):
                with self.subTest(key=key, value=bad):
                    err = tile_bench.kirchhoff(dict(run, **{key: bad}), 3, 2)[1] or ""
                    self.assertIn(f"Kirchhoff at {src} ({rail})", err)


class TileToolsEachRail(unittest.TestCase):
    """Each tool's own path, on made-up ngspice output (fake_ngspice)."""

    def op(self, rel, n=3, short=None, reference=None, calls=None):
        with tempfile.TemporaryDirectory() as d:
            out = Path(d) / "op.json"
            argv = ["tile_op.py", "--netlist", "x.spice", "--cell", "tile", "--variant", VARIANT, "--channels", str(n),
                    "--spiceinit", "x", "--spec", SPEC, "--out", str(out)]
            if short:
                ref = Path(d) / "ref.json"
                ref.write_text(json.dumps(reference))
                argv += ["--short-out", short, "--reference", str(ref)]
            with mock.patch.object(tile_op, "load_tile", return_value=(pins(n), made_up_devices(n), {})), \
                    mock.patch.object(tile_op, "run_deck", fake_ngspice(rel, calls=calls)):
                rc = quiet(tile_op.main, argv)
            return rc, json.loads(out.read_text())

    def test_tile_op_deck_prints_both_rails(self):
        calls = []
        rc, rec = self.op(lambda r, _: 0.0, calls=calls)
        self.assertEqual((rc, rec["verdict"], rec["errors"]), (0, "PASS", []))
        deck = calls[0]
        self.assertIn("echo RESULT ivss $&i(vss)", deck)
        self.assertEqual(sum(ln.startswith("echo RESULT ids_vss") for ln in deck), 2 * 3)  # xmt, xmb per channel
        self.assertEqual(sum(re.match(r"^echo RESULT ids\d", ln) is not None for ln in deck), 2 * 3 + 1 + 3)
        self.assertEqual([r["rail"] for r in rec["kirchhoff"]], ["vdd", "vss"])

    def test_tile_op_one_rail(self):
        rc, rec = self.op(just(lambda run: False, None, 1))
        self.assertEqual((rc, rec["verdict"], rec["errors"]), (0, "PASS", []))
        for rail, src in RAILS:
            for sign in (1, -1):
                with self.subTest(rail=rail, sign=sign):
                    rc, rec = self.op(just(lambda run: True, rail, sign))
                    self.assertEqual((rc, rec["verdict"], rec["rows"]), (1, "FAIL", {}))
                    self.assertEqual(len(rec["errors"]), 1, rec["errors"])
                    self.assertRegex(rec["errors"][0], rf"^Kirchhoff at {src} \({rail}\)")

    def test_tile_op_short_on_its_rail(self):
        """--short-out 1:vdd and 1:vss: the short's current is counted on its rail (the made-up Vss or Vdd takes it),
        one rail just past still fails naming it."""
        n = 3
        ref = {"vos_signed_mv": {str(k): 1.0 for k in range(n)}, "iq_channel_ua": {str(k): 0.3 for k in range(n)}}
        for rail, src in RAILS:
            with self.subTest(short=rail):
                rc, rec = self.op(lambda r, _: 0.0, n, f"1:{rail}", ref)
                self.assertEqual((rc, rec["errors"]), (0, []), rec["errors"])
                for bad, bsrc in RAILS:
                    rc, rec = self.op(just(lambda run: True, bad, 1), n, f"1:{rail}", ref)
                    self.assertEqual(rc, 1)
                    self.assertEqual(len(rec["errors"]), 1, rec["errors"])
                    self.assertRegex(rec["errors"][0], rf"^Kirchhoff at {bsrc} \({bad}\)")

    def mc(self, rel, runs=5, n=3, calls=None):
        with tempfile.TemporaryDirectory() as d:
            out = Path(d) / "mc.json"
            argv = ["tile_mc.py", "--netlist", "x.spice", "--cell", "tile", "--variant", VARIANT, "--channels", str(n),
                    "--spiceinit", "x", "--spec", SPEC, "--out", str(out), "--runs", str(runs)]
            with mock.patch.object(tile_mc, "load_tile", return_value=(pins(n), made_up_devices(n), {})), \
                    mock.patch.object(tile_mc, "run_deck", fake_ngspice(rel, calls=calls)):
                rc = quiet(tile_mc.main, argv)
            return rc, json.loads(out.read_text())

    def test_tile_mc_one_run_one_rail(self):
        """Five runs, each rail's identity printed inside the run loop; one run (the first, the middle, the last)
        with one rail just past, every other run and rail just inside: only that run fails, naming the rail."""
        calls = []
        rc, rec = self.mc(just(lambda run: False, None, 1), calls=calls)
        self.assertEqual((rc, rec["verdict"], rec["errors"]), (0, "PASS", []))
        body = calls[0][calls[0].index("repeat 5"):calls[0].index("end")]
        self.assertIn("echo RESULT ivss $&i(vss)", body)
        self.assertEqual(sum(ln.startswith("echo RESULT ids_vss") for ln in body), 6)
        for bad_run in (0, 2, 4):
            for rail, src in RAILS:
                for sign in (1, -1):
                    with self.subTest(run=bad_run, rail=rail, sign=sign):
                        rc, rec = self.mc(just(lambda run: run == bad_run, rail, sign))
                        self.assertEqual((rc, rec["verdict"], rec["rows"]), (1, "FAIL", {}))
                        self.assertEqual(len(rec["errors"]), 1, rec["errors"])
                        self.assertRegex(rec["errors"][0], rf"^run {bad_run}: Kirchhoff at {src} \({rail}\)")

    def tile(self, d, n=3):
        a = types.SimpleNamespace(channels=n, cell="tile", load=None, variant=VARIANT, spiceinit="x", label="l",
                                  workdir=d, out=str(Path(d) / "o.json"), mc=5, seed=101, corner="tt")
        with mock.patch.object(tile_rows, "load_tile", return_value=(pins(n), made_up_devices(n), {})):
            return tile_rows.Tile(a, "x.spice")

    def test_tile_rows_loop_deck_one_rail(self):
        cond = types.SimpleNamespace(name="tt_27", corner="tt", temp=27, vdd=1.2, vcm=0.6)
        with tempfile.TemporaryDirectory() as d:
            t = self.tile(d)
            self.assertEqual((len(t.on_vdd), len(t.on_vss)), (10, 6))
            calls = []
            with mock.patch.object(tile_rows, "run_deck", fake_ngspice(lambda r, _: 0.0, calls=calls)):
                r = tile_rows.job_loop(t, cond, 10, d)
            self.assertNotIn("error", r)  # the AC files are not written here: each channel's loop is missing
            self.assertEqual(sorted(r["channels"]), [0, 1, 2])
            self.assertIn("echo RESULT ivss $&i(vss)", calls[0])
            for rail, src in RAILS:
                for sign in (1, -1):
                    with self.subTest(rail=rail, sign=sign), \
                            mock.patch.object(tile_rows, "run_deck", fake_ngspice(just(lambda run: True, rail, sign))):
                        r = tile_rows.job_loop(t, cond, 10, d)
                        self.assertRegex(r.get("error", ""), rf"^Kirchhoff at {src} \({rail}\)")
                        self.assertEqual(r["error"].count("Kirchhoff at "), 1)

    def test_tile_rows_monte_carlo_one_run_one_rail(self):
        n, runs = 3, 5
        with tempfile.TemporaryDirectory() as d:
            t = self.tile(d, n)
            for bad_run in (None, 0, 2, 4):
                for rail, src in (RAILS if bad_run is not None else RAILS[:1]):
                    with self.subTest(run=bad_run, rail=rail), \
                            mock.patch.object(tile_rows, "run_deck", fake_ngspice(just(lambda run: run == bad_run, rail, 1))), \
                            mock.patch.object(tile_rows, "read_table", return_value=None), \
                            mock.patch.object(tile_rows, "split_runs", return_value=[None] * runs), \
                            mock.patch.object(tile_rows, "loop_of", return_value={"gbw": 30.0, "pm": 80.0}):
                        es, info = tile_rows.monte_carlo(t.a, t, {"pm_mc": {"limit": 60.0}})
                        if bad_run is None:
                            self.assertEqual(info["errors"], [])
                            self.assertEqual(len(es), n)
                        else:
                            self.assertEqual(len(info["errors"]), 1, info["errors"])
                            self.assertRegex(info["errors"][0], rf"^run {bad_run}: Kirchhoff at {src} \({rail}\)")
                            self.assertEqual(es, [])


def need_ngspice(case):
    case.assertTrue(SPICEINIT.exists(), f"{SPICEINIT} missing (make build/spiceinit)")
    case.assertIsNotNone(shutil.which("ngspice"), "ngspice not on PATH")


LEAKS = (("clean", ""), ("out0_vss", "Rleak out0 vss 20meg"), ("vdd_out1", "Rleak vdd out1 20meg"))


class TileRealOp(unittest.TestCase):
    """tests/cases/ngspice/kcl_tile.spice through ngspice, each leak planted in a copy."""

    @classmethod
    def setUpClass(cls):
        cls.d = Path(tempfile.mkdtemp(prefix="tile_kcl_"))
        text = KCL_TILE.read_text()
        cls.net = {}
        for tag, leak in LEAKS:
            cls.net[tag] = cls.d / f"{tag}.spice"
            cls.net[tag].write_text(text.replace("@LEAK@", leak))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.d, ignore_errors=True)

    def argv(self, tool, tag, *more):
        out = self.d / f"{tool}_{tag}.json"
        return out, [f"{tool}.py", "--netlist", str(self.net[tag]), "--cell", "kcltile", "--variant", VARIANT,
                     "--channels", "2", "--spiceinit", str(SPICEINIT), "--spec", SPEC, "--out", str(out), *more]

    def test_tile_op(self):
        need_ngspice(self)
        out, argv = self.argv("tile_op", "clean")
        self.assertEqual(quiet(tile_op.main, argv), 0, json.loads(out.read_text())["errors"])
        rec = json.loads(out.read_text())
        self.assertEqual([r["rail"] for r in rec["kirchhoff"]], ["vdd", "vss"])
        self.assertTrue(all(r["rel"] < 1e-4 for r in rec["kirchhoff"]), rec["kirchhoff"])
        for tag, rail, src in (("out0_vss", "vss", "Vss"), ("vdd_out1", "vdd", "Vdd")):
            with self.subTest(leak=tag):
                out, argv = self.argv("tile_op", tag)
                self.assertEqual(quiet(tile_op.main, argv), 1)
                errs = json.loads(out.read_text())["errors"]
                self.assertEqual(len(errs), 1, errs)
                self.assertRegex(errs[0], rf"^Kirchhoff at {src} \({rail}\): .* \(\d+\.\d+ % > 1 %\)")

    def test_tile_mc(self):
        need_ngspice(self)
        out, argv = self.argv("tile_mc", "clean", "--runs", "2")
        self.assertEqual(quiet(tile_mc.main, argv), 0, json.loads(out.read_text())["errors"])
        for tag, rail, src in (("out0_vss", "vss", "Vss"), ("vdd_out1", "vdd", "Vdd")):
            with self.subTest(leak=tag):
                out, argv = self.argv("tile_mc", tag, "--runs", "2")
                self.assertEqual(quiet(tile_mc.main, argv), 1)
                errs = json.loads(out.read_text())["errors"]
                self.assertEqual([e[:len(f"run 0: Kirchhoff at {src} ({rail})")] for e in errs],
                                 [f"run {i}: Kirchhoff at {src} ({rail})" for i in range(2)], errs)

    def test_tile_rows_loop(self):
        """The loop deck at tt 27 C (short grid): clean, every channel's loop measured and no Kirchhoff note; each
        leak, every row of that condition fails on the Kirchhoff error of its rail."""
        need_ngspice(self)
        for tag, rail, src in (("clean", None, None), ("out0_vss", "vss", "Vss"), ("vdd_out1", "vdd", "Vdd")):
            with self.subTest(leak=tag):
                out, argv = self.argv("tile_rows", tag, "--mode", "short", "--conditions", "tt_27", "--benches", "loop",
                                      "--jobs", "1", "--workdir", str(self.d / f"rows_{tag}"))
                quiet(tile_rows.main, argv)
                es = json.loads(out.read_text())["entries"]
                self.assertEqual(len(es), 2 * 5)
                if rail is None:
                    self.assertTrue(all(e["measured"] is not None and "Kirchhoff" not in e["note"] for e in es), es)
                else:
                    self.assertTrue(all(e["status"] == "FAIL" and e["note"].startswith(f"Kirchhoff at {src} ({rail})")
                                        for e in es), [e["note"] for e in es])


def quit_with(code, real):
    """run_deck as the tools call it, with `quit <code>` as the last command of the deck's .control block."""
    def run_deck(deck, *a, **k):
        deck = list(deck)
        deck.insert(deck.index(".endc"), f"quit {code}")
        return real(deck, *a, **k)
    return run_deck


class NgspiceExit(unittest.TestCase):
    def test_run_deck_names_a_non_zero_exit(self):
        """A real ngspice run: the same clean deck passes, and with `quit 5` at its end fails, named."""
        need_ngspice(self)
        deck = ["* exit code", "V1 a 0 1", "R1 a 0 1k", ".control", "op", "echo RESULT x $&i(v1)", "echo RESULT done 1",
                ".endc", ".end"]
        log, _ = tile_bench.run_deck(deck, SPICEINIT)
        self.assertIn("RESULT done 1", log)
        self.assertEqual(tile_bench.failures(log), [])
        log, _ = tile_bench.run_deck(quit_with(5, lambda d, *a, **k: d)(deck), SPICEINIT)
        self.assertIn("RESULT done 1", log)  # the log alone looks clean
        self.assertEqual(tile_bench.failures(log), ["ngspice exit code 5: ngspice -b bench.cir did not exit 0"])

    def test_every_tool_fails_on_it(self):
        need_ngspice(self)
        with tempfile.TemporaryDirectory() as d:
            net = Path(d) / "clean.spice"
            net.write_text(KCL_TILE.read_text().replace("@LEAK@", ""))
            base = ["--netlist", str(net), "--cell", "kcltile", "--variant", VARIANT, "--channels", "2",
                    "--spiceinit", str(SPICEINIT)]
            cases = (("tile_op", tile_op, ["--spec", SPEC]), ("tile_mc", tile_mc, ["--spec", SPEC, "--runs", "2"]),
                     ("tile_xtalk", tile_xtalk, ["--points", "200", "--half-us", "5", "--aggressor", "1"]),
                     ("tile_rows", tile_rows, ["--spec", SPEC, "--mode", "short", "--conditions", "tt_27",
                                               "--benches", "loop", "--jobs", "1"]))
            for name, mod, more in cases:
                with self.subTest(tool=name):
                    out = Path(d) / f"{name}.json"
                    argv = [f"{name}.py", *base, *more, "--out", str(out)]
                    if name == "tile_rows":
                        argv += ["--workdir", str(Path(d) / "rows_clean")]
                    rc = quiet(mod.main, argv)
                    rec = json.loads(out.read_text())
                    errs = rec["errors"] + [e["note"] for e in rec.get("entries", [])]
                    self.assertFalse(any("exit code" in e for e in errs), errs)
                    if name != "tile_rows":  # the made-up tile's GBW is below the row: its rows are not the point
                        self.assertEqual(rc, 0, errs)
                    if name == "tile_rows":
                        argv[-1] = str(Path(d) / "rows_quit")
                    with mock.patch.object(mod, "run_deck", quit_with(5, tile_bench.run_deck)):
                        rc = quiet(mod.main, argv)
                    rec = json.loads(out.read_text())
                    errs = rec["errors"] + [e["note"] for e in rec.get("entries", [])]
                    self.assertEqual(rc, 1)
                    self.assertTrue(errs and all("ngspice exit code 5: ngspice -b " in e for e in errs), errs)


class WrdataTables(unittest.TestCase):
    """tools/run_benches.py read_wrdata: a table is read whole or not at all."""

    ROWS = [[i * 1.5e-7, 0.5 + i * 1.25e-3, -2e-9 * i] for i in range(7)]

    def table(self, d, name, lines):
        p = Path(d) / name
        p.write_text("".join(ln + "\n" for ln in lines))
        return p

    def rows(self):
        return [" ".join(f"{x:.6e}" for x in r) for r in self.ROWS]

    def test_header_and_blank_lines_before_the_data(self):
        with tempfile.TemporaryDirectory() as d:
            for head in ([], ["time v(o0) v(o1)"], ["", "time v(o0) v(o1)", "  "]):
                with self.subTest(head=head):
                    a = rb.read_wrdata(self.table(d, "h.dat", head + self.rows()[:4] + [""] + self.rows()[4:]))
                    self.assertEqual(a.shape, (7, 3))
                    self.assertTrue(np.array_equal(a, np.array([[float(x) for x in r.split()] for r in self.rows()])))

    def test_text_after_the_first_row_fails_naming_file_and_line(self):
        """A number replaced by text in the first, a middle or the last row of data (behind a header line), a line
        of text between two runs of an appended table, a row of another width: each is an error naming the file
        and its line (the first row garbled is no header: it mixes numbers and text)."""
        with tempfile.TemporaryDirectory() as d:
            for row, line in ((0, 2), (3, 5), (6, 8)):
                with self.subTest(row=row):
                    body = self.rows()
                    body[row] = body[row].replace(body[row].split()[1], "nan(ind)x")
                    p = self.table(d, f"text_{row}.dat", ["time v(o0) i(v)"] + body)
                    with self.assertRaises(ValueError) as cm:
                        rb.read_wrdata(p)
                    self.assertIn(f"{p}: line {line} is not numbers", str(cm.exception))
            p = self.table(d, "appended.dat", self.rows() + ["Warning: run 2 restarted"] + self.rows())
            with self.assertRaisesRegex(ValueError, re.escape(f"{p}: line 8 is not numbers")):
                rb.read_wrdata(p)
            p = self.table(d, "ragged.dat", self.rows()[:5] + ["1e-6 0.5"] + self.rows()[5:])
            with self.assertRaisesRegex(ValueError, re.escape(f"{p}: line 6 has 2 columns, the first row of numbers 3")):
                rb.read_wrdata(p)

    def test_tile_rows_reads_through_it(self):
        """tile_rows.read_table: read_wrdata's errors, and a table without rows or with a value not finite."""
        with tempfile.TemporaryDirectory() as d:
            body = self.rows()
            body[3] = body[3].replace(body[3].split()[2], "x")
            p = self.table(d, "lv0.dat", body)
            with self.assertRaisesRegex(ValueError, re.escape(f"{p}: line 4 is not numbers")):
                tile_rows.read_table(p)
            with self.assertRaisesRegex(ValueError, "^empty.dat: no rows of numbers"):
                tile_rows.read_table(self.table(d, "empty.dat", ["time v(o0)"]))
            with self.assertRaisesRegex(ValueError, "^inf.dat: not a table of finite numbers"):
                tile_rows.read_table(self.table(d, "inf.dat", self.rows()[:3] + ["1e-6 inf 0"]))
            self.assertEqual(tile_rows.read_table(self.table(d, "ok.dat", self.rows())).shape, (7, 3))


# every rule of flow/tile.mk that runs a tile tool, and the tool's file
RULE_TOOL = {"tile-op": "tools/tile_op.py", "tile-op-post": "tools/tile_op.py", "tile-fault": "tools/tile_op.py",
             "tile-mc": "tools/tile_mc.py", "tile-mc-post": "tools/tile_mc.py", "tile-xtalk": "tools/tile_xtalk.py",
             "tile-rows": "tools/tile_rows.py", "tile-rows-post": "tools/tile_rows.py",
             "tile-rows-mc": "tools/tile_rows.py", "tile-rows-mc-post": "tools/tile_rows.py",
             "tile-datasheet": "tools/tile_datasheet.py", "tile-sym-check": "tools/tile_sym_check.py",
             "tile-lef-check": "flow/tile_lef_check.py"}


def imports_of(path, seen=None):
    """The files of the tool's own folder that it imports, directly or through one another (import X, from X
    import ..., and a comma-separated import line)."""
    seen = set() if seen is None else seen
    folder = path.parent
    for line in path.read_text().splitlines():
        m = re.match(r"^\s*(?:from\s+(\w+)\s+import\b|import\s+([\w ,]+?)(?:\s+as\s+\w+)?\s*(?:#.*)?$)", line)
        if not m:
            continue
        for name in ([m.group(1)] if m.group(1) else [x.split()[0] for x in m.group(2).split(",")]):
            f = folder / f"{name}.py"
            if f.exists() and f not in seen:
                seen.add(f)
                imports_of(f, seen)
    return seen


class TileMakeRules(unittest.TestCase):
    """flow/tile.mk, read by make itself in a scratch folder that includes it (make's database, -p)."""

    def setUp(self):
        self.d = Path(tempfile.mkdtemp(prefix="tile_mk_"))

    def tearDown(self):
        shutil.rmtree(self.d, ignore_errors=True)

    def scratch(self, without=()):
        for sub in ("tools", "flow"):
            (self.d / sub).mkdir()
            for f in (ROOT / sub).iterdir():
                if f.is_file() and f"{sub}/{f.name}" not in without:
                    (self.d / sub / f.name).symlink_to(f)
        for link in ("spec", "variants", "tiles", "tests"):
            (self.d / link).symlink_to(ROOT / link)
        (self.d / "Makefile").write_text(f"PY := true\ninclude {ROOT / 'flow' / 'tile.mk'}\n")

    def prerequisites(self):
        r = subprocess.run(["make", "-pRrq", "--no-print-directory", "-f", "Makefile", "TILE=tile8_default", "tile-ci"],
                           cwd=self.d, capture_output=True, text=True)
        rules = {}
        for line in r.stdout.splitlines():
            m = re.match(r"^([\w.-]+):(?!=)\s*(.*)$", line)
            if m and m.group(1) in RULE_TOOL:
                rules.setdefault(m.group(1), set()).update(m.group(2).split())
        return rules

    def test_every_rule_lists_what_its_tool_imports(self):
        self.scratch()
        rules = self.prerequisites()
        self.assertEqual(sorted(rules), sorted(RULE_TOOL))
        for rule, tool in RULE_TOOL.items():
            need = {tool} | {str(f.relative_to(ROOT)) for f in imports_of(ROOT / tool)}
            with self.subTest(rule=rule):
                self.assertEqual(sorted(need - rules[rule]), [], f"{rule}: files its tool imports, not listed")
        # the imports as read here, for the tools this issue names
        self.assertEqual(sorted(str(f.relative_to(ROOT)) for f in imports_of(ROOT / "tools/tile_mc.py")),
                         ["tools/benchplan.py", "tools/run_benches.py", "tools/tile_bench.py", "tools/tile_op.py"])
        self.assertEqual(sorted(str(f.relative_to(ROOT)) for f in imports_of(ROOT / "flow/tile_lef_check.py")),
                         ["flow/check_cli.py", "flow/lef_check.py"])

    def test_a_file_removed_fails_the_rule_naming_it(self):
        for rule, gone in (("tile-mc", "tools/tile_bench.py"), ("tile-rows", "tools/tile_op.py"),
                           ("tile-lef-check", "flow/check_cli.py")):
            with self.subTest(rule=rule):
                shutil.rmtree(self.d)
                self.d.mkdir()
                self.scratch(without=(gone,))
                b = self.d / "build" / "tile8_default"
                b.mkdir(parents=True)
                (b / "nlcm_tile_tile8_default.gds").write_bytes(b"\0")
                (self.d / "build" / "spiceinit").write_text("* stand-in\n")
                r = subprocess.run(["make", "-n", "--no-print-directory", "TILE=tile8_default", "-o",
                                    "build/tile8_default/nlcm_tile_tile8_default.gds", "-o", "build/spiceinit",
                                    "-o", "tile-rows-ca", rule], cwd=self.d, capture_output=True, text=True)
                self.assertNotEqual(r.returncode, 0, r.stdout)
                self.assertIn(f"No rule to make target '{gone}', needed by '{rule}'", r.stderr)


class TileDatasheetShowsFailedRuns(unittest.TestCase):
    """tools/tile_datasheet.py: a Monte Carlo rows file or a crosstalk file whose run failed is shown as an error
    row (FAIL), never dropped, and a missing or failed one is listed under "Not yet measured"."""

    def test_failed_and_missing_runs_are_shown(self):
        import tile_datasheet
        with tempfile.TemporaryDirectory() as td:
            d = Path(td)
            g = {"channels": 2, "ota_cell": "o", "width_um": 10.0, "height_um": 5.0, "area_um2": 50.0,
                 "area_per_channel_um2": 25.0, "ota_area_um2": 20.0, "bank_area_um2": 5.0, "pitch_um": 5.0,
                 "rail_metal": "Metal5", "rail_width_um": 2.0, "rail_end_to_end_ohm": 1.0, "rail_sheet_mohm_sq": 20,
                 "iq_tile_ua": 5.0, "ir_drop_quiescent_uv": 1.0, "peak_tile_ua": 10.0, "ir_drop_peak_mv": 0.1}
            (d / "cellx.json").write_text(json.dumps(g))
            (d / "rows_mc_tt_post.json").write_text(json.dumps({"label": "post-layout", "errors": ["run 3: no operating point"],
                                                               "entries": [], "verdict": "FAIL"}))
            (d / "xtalk_post.json").write_text(json.dumps({"label": "post-layout", "errors": ["ngspice exit code 1"]}))
            out = d / "tile.md"
            with mock.patch.object(sys, "argv", ["tile_datasheet.py", "--dir", str(d), "--cell", "cellx", "--out", str(out)]), \
                    contextlib.redirect_stdout(io.StringIO()):
                tile_datasheet.main()
            text = out.read_text()
            self.assertIn("| post-layout | error: run 3: no operating point | | | | | FAIL |", text)
            self.assertIn("| post-layout | error: ngspice exit code 1 | not measured | |", text)
            todo = text.split("## Not yet measured", 1)[1]
            self.assertIn("GBW and PM over Monte Carlo post-layout (`make tile-rows-mc-post`): its run failed", todo)
            self.assertIn("the crosstalk post-layout (`make tile-xtalk`): its run failed", todo)
            self.assertIn("GBW and PM over Monte Carlo on the schematic (`make tile-rows-mc`)", todo)
            self.assertIn("the crosstalk with the rails' resistance (`make tile-xtalk`)", todo)


if __name__ == "__main__":
    unittest.main()
