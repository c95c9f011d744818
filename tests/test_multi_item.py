"""Checks over several items, each with exactly one item past its limit (issue 32, part 3).

Each check here judges several items at once: Kirchhoff's identity on each rail (vdd and vss) of every group of
every bench deck and of every Monte Carlo run (tools/run_benches.py opcheck_eval, job_mc); the gate
(tools/spec_check.py) over the full 83-condition plan; the global density of each metal (flow/fill.py, and the
kit's own density rules on blocks that flow/fill.py filled); the family overview over its members
(tools/family.py). For each: a case with exactly one item just past its limit and every other item just inside
must fail, naming that item alone, for each side of the limit (upper and lower) and each term of the verdict; a
case with every item just inside (or at an inclusive limit) must pass. "Just" is one part in EPS = 1e-6 of the
limit for a figure and one 5 nm grid step of a 100 um block (0.005 %) for a drawn density.
"""
import contextlib
import gzip
import hashlib
import importlib.util
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(1, str(ROOT / "flow"))
import benchplan  # noqa: E402
import block_drc  # noqa: E402
import drc_count  # noqa: E402
import run_benches as rb  # noqa: E402
import spec_check as sc  # noqa: E402

EPS = 1e-6
IHP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def _load(name, path):
    """A module by path (tools/family.py and sizing/family.py share a name; flow/fill.py imports KLayout
    only where it draws)."""
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# ====================================================================== Kirchhoff on each rail

DECKS = sorted((ROOT / "benches").glob("*.cir"))


def kcl_res(groups, ibias, rel_of, nruns=None):
    """RESULT values of one operating point (nruns None) or of nruns Monte Carlo runs in which group k's
    identity is off by rel_of(k, run), signed: (I(source) - branches) / I(source), in ngspice's signs (the
    supply source's current negative, the ground-rail source's positive)."""
    res = {}
    for k, g in enumerate(groups):
        sups, devs = [], []
        for run in ([None] if nruns is None else range(nruns)):
            s = 2e-6 * (1 + 0.1 * k) * (1 + 0.01 * (run or 0))  # the branches' sum
            i_sup = s / (1 - rel_of(k, run))
            if g["rail"] == "vss":
                devs += [0.25 * s, 0.75 * s]
                sups.append(i_sup)
            else:
                d = s - ibias * len(g["bias"])
                devs += [0.25 * d, 0.75 * d]
                sups.append(-i_sup)
        res[f"opk_sup_{k}"] = sups
        res[f"opk_dev_{k}"] = devs
    return res


def deck_elements(text):
    """(name, nodes that carry its current) of each element line of a deck; an X line: (name, its pins)."""
    out, control = [], False
    for line in text.splitlines():
        t = line.split()
        if t and t[0].lower() in (".control", ".endc"):
            control = t[0].lower() == ".control"
            continue
        if control or not t or t[0][0] in "*.+":
            continue
        k = t[0][0].upper()
        if k == "X":
            out.append((t[0], [n.lower() for n in t[1:-1]]))
        elif k in "VIRCLBEG":
            out.append((t[0], [n.lower() for n in t[1:3]]))
    return out


class KirchhoffEachRail(unittest.TestCase):
    """tools/run_benches.py opcheck_eval: I(source) = the branches on each rail, within KCL_TOL (1 %)."""

    IB = 62.5e-9

    def test_every_deck_balances_both_rails_naming_every_instance(self):
        """Every deck (benches and cross-check decks) names a vdd group and a vss group; each group's source
        is on the node that exactly its listed DUT instances (and, on vdd, its bias sources) share, and
        nothing else draws current from that node."""
        self.assertEqual(len(DECKS), 17)
        for deck in DECKS:
            with self.subTest(deck=deck.name):
                text = deck.read_text()
                groups = rb.opcheck_groups(text)
                self.assertEqual({g["rail"] for g in groups}, {"vdd", "vss"})
                self.assertEqual([g["rail"] for g in groups], sorted(g["rail"] for g in groups))  # vdd first
                el = dict(deck_elements(text))
                for g in groups:
                    node = el[g["supply"]][0]
                    pin = 4 if g["rail"] == "vdd" else 5  # inp inn out ibias vdd vss
                    on_node = {n for n, nodes in el.items() if node in nodes}
                    dut = {n for n, nodes in el.items() if n[0] in "Xx" and len(nodes) == 6 and nodes[pin] == node}
                    self.assertEqual(dut, set(g["insts"]), f"{g['supply']}: DUT instances on {node}")
                    self.assertEqual(on_node, {g["supply"]} | dut | set(g["bias"]),
                                     f"{g['supply']}: every element on {node} is the source, a listed instance or "
                                     "a listed bias source")
                    for b in g["bias"]:
                        self.assertEqual(b[0].upper(), "I")

    def test_one_group_past_on_either_side_fails_alone(self):
        """In every deck: one group (one rail) just past 1 % above or below its branches, every other group
        just inside on the other side: the check fails naming that group alone; all just inside: it passes."""
        tol = rb.KCL_TOL
        for deck in DECKS:
            groups = rb.opcheck_groups(deck.read_text())
            for sign in (1, -1):
                with self.subTest(deck=deck.name, sign=sign):
                    res = kcl_res(groups, self.IB, lambda k, run: sign * tol * (1 - EPS) * (-1) ** k)
                    recs, err = rb.opcheck_eval(res, groups, self.IB)
                    self.assertIsNone(err, err)
                    self.assertEqual([(r["rail"], r["supply"]) for r in recs], [(g["rail"], g["supply"]) for g in groups])
                    for bad, g in enumerate(groups):
                        res = kcl_res(groups, self.IB, lambda k, run: sign * tol * (1 + EPS) if k == bad
                                      else -sign * tol * (1 - EPS))
                        recs, err = rb.opcheck_eval(res, groups, self.IB)
                        self.assertIsNotNone(err, f"{g['supply']} ({g['rail']}) past")
                        self.assertEqual(err.count("Kirchhoff at "), 1, err)
                        self.assertIn(f"Kirchhoff at {g['supply']} ({g['rail']})", err)
                        self.assertEqual([r["rel"] > tol for r in recs], [k == bad for k in range(len(groups))])
                        self.assertAlmostEqual(recs[bad]["rel"], tol * (1 + EPS), delta=tol * EPS / 10)

    def test_vss_off_vdd_fine_and_the_other_way(self):
        """op.cir's two rails: vss just past with vdd well inside fails naming vss; vdd just past with vss well
        inside fails naming vdd; the message says which rail's branches (bias + devices on vdd, devices on vss)."""
        groups = rb.opcheck_groups((ROOT / "benches" / "op.cir").read_text())
        tol = rb.KCL_TOL
        for bad, rail, what in ((1, "vss", "devices on vss"), (0, "vdd", "bias + devices on vdd")):
            for sign in (1, -1):
                res = kcl_res(groups, self.IB, lambda k, run: sign * tol * (1 + EPS) if k == bad else 1e-4)
                _, err = rb.opcheck_eval(res, groups, self.IB)
                self.assertRegex(err or "", rf"^Kirchhoff at V{rail[1:]} \({rail}\): .* but {re.escape(what)} ")
                self.assertNotIn("; ", err)

    def test_a_check_that_cannot_run_fails(self):
        """A deck without its vss line, or with a garbled opcheck line, is refused naming it; a log without one
        rail's currents, or whose Monte Carlo values do not split into runs, is an error naming the rail."""
        op = (ROOT / "benches" / "op.cir").read_text()
        with self.assertRaisesRegex(ValueError, "opcheck-vss"):
            rb.opcheck_groups(op.replace("* opcheck-vss: Vss X1\n", ""))
        with self.assertRaisesRegex(ValueError, r"'\* opcheck:' line"):
            rb.opcheck_groups(op.replace("* opcheck: Vdd Ib X1\n", ""))
        for bad in ("* opcheck-vss: Vss\n", "* opcheck-vss: Vss X1 X2\n", "* opcheck: Vdd X1\n", "* opcheck-vdd: Vdd Ib X1\n"):
            with self.subTest(line=bad):
                with self.assertRaisesRegex(ValueError, "line "):
                    rb.opcheck_groups(op + bad)
        groups = rb.opcheck_groups(op)
        res = kcl_res(groups, self.IB, lambda k, run: 0.0)
        for key in ("opk_sup_1", "opk_dev_1"):
            _, err = rb.opcheck_eval({k: v for k, v in res.items() if k != key}, groups, self.IB)
            self.assertIn("opcheck Vss (vss): supply or device currents missing", err or "")
        _, err = rb.opcheck_eval(dict(res, opk_sup_1=[float("nan")]), groups, self.IB)
        self.assertIn("Kirchhoff at Vss (vss)", err or "")
        mc = kcl_res(groups, self.IB, lambda k, run: 0.0, nruns=3)
        _, err = rb.opcheck_eval(dict(mc, opk_dev_1=mc["opk_dev_1"][:-1]), groups, self.IB, run=0)
        self.assertIn("do not split into runs", err or "")
        _, err = rb.opcheck_eval(mc, groups, self.IB, run=3)
        self.assertIn("do not split into runs", err or "")
        _, err = rb.opcheck_eval(mc, groups, self.IB)
        self.assertIn("3 supply currents in the log of one run", err or "")

    def test_monte_carlo_one_run_one_rail(self):
        """mc.cir, 5 runs: one run with one rail just past (either side), the rest just inside: only that run
        fails, naming that rail."""
        groups = rb.opcheck_groups((ROOT / "benches" / "mc.cir").read_text())
        tol, n = rb.KCL_TOL, 5
        for bad_run in (0, 2, n - 1):
            for bad, g in enumerate(groups):
                for sign in (1, -1):
                    with self.subTest(run=bad_run, rail=g["rail"], sign=sign):
                        res = kcl_res(groups, self.IB, lambda k, run: sign * tol * (1 + EPS) if (k, run) == (bad, bad_run)
                                      else -sign * tol * (1 - EPS), nruns=n)
                        for run in range(n):
                            _, err = rb.opcheck_eval(res, groups, self.IB, run=run)
                            if run == bad_run:
                                self.assertIn(f"Kirchhoff at {g['supply']} ({g['rail']})", err or "")
                                self.assertEqual(err.count("Kirchhoff at "), 1)
                            else:
                                self.assertIsNone(err, f"run {run}: {err}")

    def test_job_mc_holds_each_run_on_each_rail(self):
        """job_mc on a Monte Carlo log (ngspice replaced by a writer of its output): the deck prints both rails'
        currents inside its run loop; a run whose vss (or vdd) identity is just past fails the seed naming that
        run and rail; every run just inside passes with every run's figures."""
        v = rb.read_toml(ROOT / "variants" / "default.toml")
        bias = rb.bias_of(v)
        devs = [{"name": "XP", "d": "out", "g": "a", "s": "vdd", "b": "vdd", "model": "sg13_lv_pmos"},
                {"name": "XN", "d": "out", "g": "b", "s": "vss", "b": "vss", "model": "sg13_lv_nmos"},
                {"name": "XT", "d": "t", "g": "b", "s": "vss", "b": "vss", "model": "sg13_lv_nmos"},
                {"name": "XM", "d": "a", "g": "a", "s": "vdd", "b": "vdd", "model": "sg13_lv_pmos"}]
        groups = rb.opcheck_groups((ROOT / "benches" / "mc.cir").read_text())
        ms = benchplan.plan("short").mc[0]
        n, tol = 4, rb.KCL_TOL

        def fake(rel_of):
            res = kcl_res(groups, bias["ibias"], rel_of, nruns=n)
            per = {k: len(res[f"opk_dev_{k}"]) // n for k in range(len(groups))}

            def run_ngspice(deck, wd, spiceinit, max_points=None):
                loop = deck[deck.index("repeat"):deck.index("\nend\n")]
                for k, g in enumerate(groups):
                    self.assertIn(f"echo RESULT opk_sup_{k} $&i({g['supply'].lower()})", loop)
                    self.assertEqual(loop.count(f"echo RESULT opk_dev_{k} "), 2)  # two devices on each rail
                wd = Path(wd)
                wd.mkdir(parents=True, exist_ok=True)
                lines = []
                for run in range(n):
                    lines += [f"RESULT mc_vos_v {run} {1e-3 * (run - 1.5):.6e}", f"RESULT mc_iq_a {run} 2.0e-6"]
                    for k in range(len(groups)):
                        lines.append(f"RESULT opk_sup_{k} {res[f'opk_sup_{k}'][run]:.12e}")
                        lines += [f"RESULT opk_dev_{k} {x:.12e}" for x in res[f"opk_dev_{k}"][run * per[k]:(run + 1) * per[k]]]
                lines.append("RESULT done 1")
                f = np.logspace(-2, 8, 11)
                with open(wd / "mc_v.dat", "w") as fv, open(wd / "mc_i.dat", "w") as fi:
                    for _ in range(n):
                        for x in f:
                            fv.write(f"{x:.6e} -100 0 {x:.6e} 1 0\n")
                            fi.write(f"{x:.6e} 0.5 0\n")
                return "\n".join(lines) + "\n", 0.0
            return run_ngspice

        ctx = {"netlist": str(ROOT / "variants" / "default.toml"), "cell": "dut", "bias": bias,
               "settings": rb.bench_settings("short", bias), "spiceinit": "unused", "devices": devs}
        metrics = {"pm_deg": 70.0, "ugf_hz": 30e3, "dc_gain_db": 50.0}
        with tempfile.TemporaryDirectory() as d, mock.patch.object(rb, "loop_metrics", return_value=metrics):
            ctx["workroot"] = d
            with mock.patch.object(rb, "run_ngspice", fake(lambda k, run: tol * (1 - EPS) * (-1) ** (k + run))):
                out = rb.job_mc(ms, ms.seeds[0], ctx, nruns=n)
            self.assertNotIn("_error", out, out.get("_error"))
            self.assertEqual(len(out["runs"]), n)
            for bad, g in enumerate(groups):
                for sign in (1, -1):
                    with self.subTest(rail=g["rail"], sign=sign):
                        rel = lambda k, run: sign * tol * (1 + EPS) if (k, run) == (bad, 2) else -sign * tol * (1 - EPS)  # noqa: E731
                        with mock.patch.object(rb, "run_ngspice", fake(rel)):
                            out = rb.job_mc(ms, ms.seeds[0], ctx, nruns=n)
                        self.assertRegex(out.get("_error", ""), rf"^run 2: Kirchhoff at {g['supply']} \({g['rail']}\)")
                        self.assertEqual(out["_error"].count("Kirchhoff at "), 1)


# ====================================================================== the gate over the full plan

FULL = benchplan.plan("full")
# figures inside every limit of both tables (class-A slew 0.01 / 0.012 V/us: ratio 20 on each edge)
GOOD = {"iq": 2.0, "offset_mv": 0.1, "gbw": 40.0, "dc_gain": 70.0, "pm": 75.0, "sr_pos": 0.2, "sr_neg": 0.24,
        "settle_pos": 10.0, "settle_neg": 10.0, "overshoot_pos": 1.0, "overshoot_neg": 1.0, "boost_src": 100.0,
        "boost_snk": 50.0, "boost_src_q": 100.0, "boost_snk_q": 50.0, "ce_src": 0.9, "ce_snk": 0.9,
        "iout_src_max_ua": 100.0, "iout_snk_max_ua": 50.0, "psrr_p": 60.0, "psrr_n": 60.0, "cmrr": 70.0,
        "noise_1k": 100.0, "noise_int": 50.0, "thd": -60.0}
CA_SR = (0.01, 0.012)
TABLES = ("spec.toml", "two_stage.toml")


def rows_of(table):
    return sc.load_spec(ROOT / "spec" / table)


def cond_rec(c):
    return {"corner": c.corner, "section": f"mos_{c.corner}", "temp": c.temp, "vdd": c.vdd, "vcm": c.vcm}


def inside(kind, lim):
    return lim * (1 + EPS) if kind == "min" else lim * (1 - EPS)


def past(kind, lim):
    return lim * (1 - EPS) if kind == "min" else lim * (1 + EPS)


def full_conditions(value_at=None):
    """The full plan's condition records, every figure of each condition's benches GOOD; value_at(c, key)
    (None: keep) overrides one."""
    out = {}
    for c in FULL.conditions:
        rec = cond_rec(c)
        for k, v in GOOD.items():
            if sc.ROW_BENCH[k] in c.benches:
                w = value_at(c, k) if value_at else None
                rec[k] = v if w is None else w
        out[c.name] = rec
    return out


def class_a_conditions():
    return {c.name: dict(cond_rec(c), sr_pos=CA_SR[0], sr_neg=CA_SR[1]) for c in benchplan.plan("full", "class_a").conditions}


def mc_runs(ms, off3=5.0, iq_max=2.0, pm_min=80.0, where=17):
    """The planned runs of one set: |mean| + 3 sigma of the offset = off3 (mean 1 mV), the highest Iq iq_max
    and the worst PM pm_min, both at run index `where`."""
    n, s = ms.n, (off3 - 1.0) / 3.0
    a = math.sqrt((n - 1) / n)
    runs, i = [], 0
    for seed in ms.seeds:
        for k in range(ms.runs_per_seed):
            runs.append({"seed": seed, "run": k, "offset_mv": 1.0 + s * (a if i % 2 == 0 else -a),
                         "iq": iq_max if i == where else iq_max * 0.9, "pm": pm_min if i == where else pm_min + 5.0,
                         "gbw": 25.0, "dc_gain": 50.0})
            i += 1
    return runs


def statuses(entries):
    return {e["condition"]: e["status"] for e in entries}


class FullPlanGate(unittest.TestCase):
    """tools/spec_check.py over the full plan (83 conditions, six 60-run Monte Carlo sets)."""

    def test_the_full_plan_is_83_conditions(self):
        self.assertEqual(len(FULL.conditions), 83)
        self.assertEqual(len({c.name for c in FULL.conditions}), 83)
        self.assertEqual([m.n for m in FULL.mc], [60] * 6)

    def test_each_limited_row_one_condition_past(self):
        """Each limited row of both tables (Iq an upper limit, the others lower limits; GBW at each load class):
        for every condition of the full plan in turn, that condition just past and every other just inside:
        that condition alone fails. Every condition just inside: all pass."""
        ca = {"conditions": class_a_conditions(), "errors": {}}
        for table in TABLES:
            for row in rows_of(table):
                if row["where"] != "corners" or row["kind"] == "report":
                    continue
                for cl in ((160.0, 47.0, 10.0) if row.get("load_scale") else (160.0,)):
                    g = sc.Gate([row], "full", cl_pf=cl)
                    planned = [c for c in FULL.conditions if sc.ROW_BENCH[row["id"]] in c.benches]
                    lim = {c.name: sc.scaled_limit(row, c.temp, cl) for c in planned}

                    def res(bad):
                        def val(c, k):
                            if row["id"] == "sr_ratio" and k in ("sr_pos", "sr_neg"):
                                f = past if c.name == bad else inside
                                return f("min", lim[c.name]) * CA_SR[0 if k == "sr_pos" else 1]
                            if k == row["id"]:
                                return (past if c.name == bad else inside)(row["kind"], lim[c.name])
                            return None
                        return {"conditions": full_conditions(val), "mc": {}, "errors": {}}
                    with self.subTest(table=table, row=row["id"], cl=cl):
                        self.assertGreaterEqual(len(planned), 29)
                        st = statuses(g.evaluate(res(None), ca, None))
                        self.assertEqual(list(st), [c.name for c in planned])
                        self.assertEqual(set(st.values()), {"PASS"})
                        for bad in planned:
                            st = statuses(g.evaluate(res(bad.name), ca, None))
                            self.assertEqual({k for k, v in st.items() if v == "FAIL"}, {bad.name}, bad.name)

    def test_slew_ratio_one_edge_at_one_condition(self):
        """The slew-ratio row's two terms (rising over rising, falling over falling): one edge just past at one
        condition of the full plan, the other edge and every other condition well inside: that condition alone."""
        ca = {"conditions": class_a_conditions(), "errors": {}}
        for table in TABLES:
            row = next(r for r in rows_of(table) if r["id"] == "sr_ratio")
            g = sc.Gate([row], "full", cl_pf=160.0)
            lim = row["limit"]
            planned = [c for c in FULL.conditions if "step" in c.benches]
            for edge, k in ((0, "sr_pos"), (1, "sr_neg")):
                for bad in planned:
                    with self.subTest(table=table, edge=k, condition=bad.name):
                        val = lambda c, key: (past("min", lim) * CA_SR[edge] if c.name == bad.name and key == k  # noqa: E731
                                              else None)
                        st = statuses(g.evaluate({"conditions": full_conditions(val), "mc": {}, "errors": {}}, ca, None))
                        self.assertEqual({c for c, v in st.items() if v == "FAIL"}, {bad.name})

    def test_each_report_row_one_condition_not_finite(self):
        """A report row has no limit but must be a finite figure: NaN at one condition of the full plan (first,
        a supply end, a common-mode end, last), finite elsewhere: that condition alone fails."""
        for table in TABLES:
            for row in rows_of(table):
                if row["kind"] != "report" or row["where"] != "corners":
                    continue
                g = sc.Gate([row], "full", cl_pf=160.0)
                planned = [c for c in FULL.conditions if sc.ROW_BENCH[row["id"]] in c.benches]
                picks = {planned[0].name, planned[-1].name}
                picks |= {next(c.name for c in planned if c.kind == k) for k in ("supply", "cm") if
                          any(c.kind == k for c in planned)}
                key = {"sr_ratio_mixed": "sr_pos"}.get(row["id"], row["id"])
                for bad in sorted(picks):
                    with self.subTest(table=table, row=row["id"], condition=bad):
                        val = lambda c, k: math.nan if c.name == bad and k == key else None  # noqa: E731
                        res = {"conditions": full_conditions(val), "mc": {}, "errors": {}}
                        st = statuses(g.evaluate(res, {"conditions": class_a_conditions(), "errors": {}}, None))
                        self.assertEqual({c for c, v in st.items() if v == "FAIL"}, {bad})
                        self.assertEqual(set(st.values()), {"FAIL", "REPORT"})


class FullPlanVerdict(unittest.TestCase):
    """tools/spec_check.py main() on a synthetic full sign-off of the default variant (every file it reads, with
    the identity it derives): every term of the verdict fails alone on one item of many."""

    @classmethod
    def setUpClass(cls):
        cls.tmp = Path(tempfile.mkdtemp())
        cls.vfile = ROOT / "variants" / "default.toml"
        v = tomllib.loads(cls.vfile.read_text())
        cls.bias = rb.bias_of(v)
        b = cls.b = cls.tmp / "default"
        (b / "class_a").mkdir(parents=True)
        net, pex, ca_net = b / "nlcm_ota_default.spice", b / "nlcm_ota_default_pex.spice", \
            b / "class_a" / "nlcm_ota_default_class_a.spice"
        for p in (net, pex, ca_net):
            p.write_text(f"* synthetic netlist {p.name}\n")
        ca_toml = b / "class_a" / "default_class_a.toml"
        ca_toml.write_text(rb.dump_toml(rb.class_a_of(v)))
        # the hand analysis's predictions the gate holds GBW, DC gain and Iq to (GBW: scaled by 300.15 K / T and
        # the measured Iq over this Iq)
        (b / "sizing.toml").write_text('variant = "default"\n[predicted]\ngbw_khz = 40.0\niq_ua = 2.0\n'
                                       'dc_gain_db = 70.0\n')
        sha = lambda p: hashlib.sha256(Path(p).read_bytes()).hexdigest()  # noqa: E731
        cls.ident = {"variant": "default", "variant_sha256": sha(cls.vfile), "cell": "nlcm_ota_default"}
        cls.meta = dict(cls.ident, netlist_sha256=sha(net), bias=cls.bias, mode="full", label="schematic")
        cls.meta_post = dict(cls.meta, netlist_sha256=sha(pex), label="post-layout")
        cls.meta_ca = {"variant": "default_class_a", "variant_sha256": sha(ca_toml), "cell": "nlcm_ota_default_class_a",
                       "netlist_sha256": sha(ca_net), "bias": rb.bias_of(tomllib.loads(ca_toml.read_text())),
                       "mode": "full"}
        cls.layout = dict(cls.ident, netlist_sha256=sha(net), drc_errors=0, lvs_klayout_match=True,
                          lvs_netgen_match=True, guard_ring_pass=True, matching_pass=True, area_um2=1400.0)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp)

    def results(self, meta, value_at=None, mc_arg=None, errors=None):
        mc = {m.name: rb.mc_summary(m, mc_runs(m, **((mc_arg or (lambda m: {}))(m)))) for m in FULL.mc}
        return {"meta": meta, "conditions": full_conditions(value_at), "mc": mc, "errors": errors or {}}

    def run_gate(self, res=None, post=None, ca=None, layout=None):
        b = self.b
        (b / "results.json").write_text(json.dumps(res or self.results(self.meta)))
        (b / "results_post.json").write_text(json.dumps(post or self.results(self.meta_post)))
        (b / "class_a" / "results.json").write_text(json.dumps(
            ca or {"meta": self.meta_ca, "conditions": class_a_conditions(), "errors": {}}))
        (b / "layout.json").write_text(json.dumps(layout or self.layout))
        with contextlib.redirect_stdout(io.StringIO()):
            rc = sc.main(["--variant", "default", "--variant-file", str(self.vfile), "--build", str(self.tmp),
                          "--spec", str(ROOT / "spec" / "spec.toml"), "--post-layout", str(b / "results_post.json")])
        rep = json.loads((b / "report.json").read_text())
        fails = sorted((e["row"], e["condition"]) for e in rep["entries"] if e["status"] == "FAIL")
        pfails = sorted((e["row"], e["condition"]) for e in rep["post_layout_entries"] if e["status"] == "FAIL")
        return rc, rep, fails, pfails

    def test_all_inside_passes(self):
        rc, rep, fails, pfails = self.run_gate()
        self.assertEqual((rc, rep["status"], fails, pfails, rep["causes"]), (0, "PASS", [], [], []))
        self.assertEqual(len({e["condition"] for e in rep["entries"] if e["condition"] != "layout"}), 83 + 6)

    def test_one_condition_past_in_the_schematic_column(self):
        """An upper limit (Iq at a supply end) and a lower limit (PM at a common-mode end), each just past at one
        condition: that one entry fails, the verdict FAILs on that row alone."""
        sup = next(c for c in FULL.conditions if c.kind == "supply" and c.corner == "ff" and c.temp == 85)
        cm = next(c for c in reversed(FULL.conditions) if c.kind == "cm")
        for rid, cond, v in (("iq", sup, past("max", 2.5)), ("pm", cm, past("min", 60.0))):
            with self.subTest(row=rid, condition=cond.name):
                res = self.results(self.meta, lambda c, k: v if (c.name, k) == (cond.name, rid) else None)
                rc, rep, fails, pfails = self.run_gate(res=res)
                self.assertEqual((rc, rep["status"], fails, pfails, rep["causes"]), (1, "FAIL", [(rid, cond.name)], [], []))
                self.assertEqual(rep["failed_rows"], [rid])
                res = self.results(self.meta, lambda c, k: inside(*(("max", 2.5) if rid == "iq" else ("min", 60.0)))
                                   if (c.name, k) == (cond.name, rid) else None)
                self.assertEqual(self.run_gate(res=res)[0], 0)

    def test_one_condition_past_in_the_post_layout_column_only(self):
        """GBW just past its limit (scaled to -40 C) at one condition of the extracted netlist's results; the
        schematic column passes everywhere: the verdict FAILs on the post-layout row alone."""
        c0 = next(c for c in FULL.conditions if c.temp == -40 and c.kind == "pvt")
        row = next(r for r in rows_of("spec.toml") if r["id"] == "gbw")
        lim = sc.scaled_limit(row, c0.temp, 160.0)
        post = self.results(self.meta_post, lambda c, k: past("min", lim) if (c.name, k) == (c0.name, "gbw") else None)
        rc, rep, fails, pfails = self.run_gate(post=post)
        self.assertEqual((rc, fails, pfails, rep["causes"]), (1, [], [("gbw", c0.name)], []))
        self.assertEqual((rep["failed_rows"], rep["post_layout_failed_rows"]), ([], ["gbw"]))

    def test_one_bench_error_at_one_condition(self):
        """One bench of one condition reported an error (a Kirchhoff failure on vss): exactly one cause, naming
        it, and the rows that bench measures fail at that condition alone."""
        cm = [c for c in FULL.conditions if c.kind == "cm"][7]
        err = {f"psrr_{cm.name}": "Kirchhoff at Vss1 (vss): I(Vss1) 2.1 uA but devices on vss 2.0 uA"}
        rc, rep, fails, pfails = self.run_gate(res=self.results(self.meta, errors=err))
        self.assertEqual(rc, 1)
        self.assertEqual(len(rep["causes"]), 1, rep["causes"])
        self.assertIn(f"bench psrr_{cm.name} failed: Kirchhoff at Vss1 (vss)", rep["causes"][0])
        self.assertEqual({c for _, c in fails}, {cm.name})
        self.assertEqual({r for r, _ in fails}, {"psrr_p", "psrr_n", "cmrr"})
        self.assertEqual(pfails, [])

    def test_one_figure_implausible_at_one_condition(self):
        """GBW just past 2x the hand prediction (scaled to the condition) at one condition: not a figure there
        (one cause, that entry fails); just inside the factor: passes."""
        c0 = [c for c in FULL.conditions if c.kind == "supply"][5]
        want = 40.0 * sc.T_REF_K / (c0.temp + 273.15)
        for f, bad in ((past("max", sc.GBW_FACTOR), True), (inside("max", sc.GBW_FACTOR), False)):
            with self.subTest(factor=f):
                res = self.results(self.meta, lambda c, k: want * f if (c.name, k) == (c0.name, "gbw") else None)
                rc, rep, fails, pfails = self.run_gate(res=res)
                if bad:
                    self.assertEqual((rc, fails, len(rep["causes"])), (1, [("gbw", c0.name)], 1))
                    self.assertIn(f"condition {c0.name}: implausible figure: gbw", rep["causes"][0])
                else:
                    self.assertEqual((rc, fails, rep["causes"]), (0, [], []))

    def test_one_layout_check_unclean(self):
        """Each of the layout's five verdicts (DRC, KLayout LVS, Netgen LVS, GR.1, MC.1) failing alone, the rest
        clean: one cause naming it."""
        for k in sc.LAYOUT_CLEAN:
            with self.subTest(check=k):
                rc, rep, fails, _ = self.run_gate(layout=dict(self.layout, **{k: 1 if k == "drc_errors" else False}))
                self.assertEqual((rc, fails), (1, []))
                self.assertEqual(rep["causes"], [f"layout: {k} = {1 if k == 'drc_errors' else False}"])

    def test_one_monte_carlo_set_past(self):
        """One mismatch set of six with its highest Iq run just above 2.5 uA (upper limit), its worst PM run just
        below 60 deg (lower limit) or its |mean| + 3 sigma just above 10 mV: that set alone fails its row."""
        for rid, arg in (("iq_mc", {"iq_max": past("max", 2.5)}), ("pm_mc", {"pm_min": past("min", 60.0)}),
                         ("offset_3sigma", {"off3": past("max", 10.0)})):
            for bad in ("sf_mismatch", "tt_mismatch"):
                with self.subTest(row=rid, set=bad):
                    res = self.results(self.meta, mc_arg=lambda m: arg if m.name == bad else {})
                    rc, rep, fails, pfails = self.run_gate(res=res)
                    ms = next(m for m in FULL.mc if m.name == bad)
                    self.assertEqual((rc, fails, pfails, rep["causes"]), (1, [(rid, f"mc {bad} n={ms.n}")], [], []))

    def test_one_class_a_edge(self):
        """The class-A reference's falling slew at one condition raised so that the falling ratio there is just
        below 10: that condition alone fails the slew-ratio row."""
        c0 = [c for c in FULL.conditions if "step" in c.benches][-1]
        ca = {"meta": self.meta_ca, "conditions": class_a_conditions(), "errors": {}}
        ca["conditions"][c0.name]["sr_neg"] = GOOD["sr_neg"] / past("min", 10.0)
        rc, rep, fails, pfails = self.run_gate(ca=ca)
        self.assertEqual((rc, fails, pfails, rep["causes"]), (1, [("sr_ratio", c0.name)], [("sr_ratio", c0.name)], []))


# ====================================================================== density per metal

FILL = _load("fill_verdict", ROOT / "flow" / "fill.py")
DENS = ROOT / "tests" / "cases" / "density_layers"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
KIT_RULE = {**{f"Metal{n}": (f"M{n}.j", f"M{n}.k") for n in range(1, 6)},
            "TopMetal1": ("TM1.c", "TM1.d"), "TopMetal2": ("TM2.c", "TM2.d")}


class DensityPerLayer(unittest.TestCase):
    """flow/fill.py's verdict on every fill layer, and the kit's density rules on each metal."""

    @classmethod
    def setUpClass(cls):
        cls.spec = FILL.specs(FILL.rules(IHP))  # the kit's limits, as flow/fill.py reads them

    def mid(self):
        return {n: (s["min"] + s["max"]) / 2 if s["max"] is not None else s["min"] + 0.05 for n, s in self.spec.items()}

    def test_the_kit_limits(self):
        self.assertEqual(list(self.spec), list(FILL.LAYERS))
        for n in METALS:
            lo, hi = (0.25, 0.70) if n.startswith("Top") else (0.35, 0.60)
            self.assertEqual((self.spec[n]["min"], self.spec[n]["max"]), (lo, hi), n)
        self.assertEqual((self.spec["Activ"]["min"], self.spec["Activ"]["max"]), (0.35, 0.55))
        self.assertEqual((self.spec["GatPoly"]["min"], self.spec["GatPoly"]["max"]), (0.15, None))

    def test_one_layer_past_each_side(self):
        """Each layer alone just past its lower limit, and (where it has one) its upper limit, every other layer
        just inside on the other side: that layer alone is outside. At either limit itself: within."""
        for name, s in self.spec.items():
            sides = [("min", s["min"] * (1 - EPS), s["min"] * (1 + EPS))]
            if s["max"] is not None:
                sides.append(("max", s["max"] * (1 + EPS), s["max"] * (1 - EPS)))
            for side, bad_v, in_v in sides:
                with self.subTest(layer=name, side=side):
                    others = {n: (t["max"] * (1 - EPS) if side == "min" and t["max"] is not None else t["min"] * (1 + EPS))
                              for n, t in self.spec.items()}
                    d = dict(others, **{name: bad_v})
                    bad = FILL.judge_layers(d, self.spec)
                    self.assertEqual(list(bad), [name])
                    self.assertIn("below the kit's minimum" if side == "min" else "above the kit's maximum", bad[name])
                    self.assertEqual(FILL.judge_layers(dict(others, **{name: in_v}), self.spec), {})
                    self.assertEqual(FILL.judge_layers(dict(others, **{name: s[side]}), self.spec), {})

    def test_a_layer_not_measured_fails(self):
        d = self.mid()
        self.assertEqual(FILL.judge_layers(d, self.spec), {})
        for name in ("Activ", "Metal4", "TopMetal2"):
            with self.subTest(layer=name):
                self.assertEqual(FILL.judge_layers({k: v for k, v in d.items() if k != name}, self.spec),
                                 {name: "density not measured"})
                for v in (math.nan, math.inf, None, "0.5"):
                    self.assertEqual(list(FILL.judge_layers(dict(d, **{name: v}), self.spec)), [name])

    def test_fill_on_a_block_one_metal_at_each_edge(self):
        """flow/fill.py run on blocks (tests/density_layers_k13.py) with one metal drawn at its lower or upper
        limit or one 5 nm grid step (0.005 % of the block) past it: exit 0 and no layer outside at the limit;
        past it, exit 1 with that metal alone outside (a metal drawn above its maximum gets no fill and was
        passed before issue 32)."""
        with tempfile.TemporaryDirectory() as d:
            p = subprocess.run(["python3.13", str(ROOT / "tests" / "density_layers_k13.py"), "fill-cases", d],
                               capture_output=True, text=True)
        self.assertEqual(p.returncode, 0, p.stderr[-2000:])
        res = json.loads(p.stdout)
        self.assertEqual(sorted({v["layer"] for v in res.values()}), sorted(METALS))
        self.assertEqual(len(res), 4 * len(METALS))
        for case, r in res.items():
            with self.subTest(case=case):
                self.assertTrue(r["json_written"], r["log"])
                if r["expect_within"]:
                    self.assertEqual((r["rc"], r["outside"]), (0, []), r["log"])
                else:
                    self.assertEqual((r["rc"], r["outside"]), (1, [r["layer"]]), r["log"])
                    self.assertIn(f"fill dens_{case} {r['layer']}: outside the kit's density limits", r["log"])

    def test_the_kits_density_rule_of_each_metal(self):
        """The kit's full DRC deck with density (flow/block_drc.py), run on those blocks filled by flow/fill.py
        (tests/cases/density_layers/README.md): at each limit clean; one grid step past it exactly the metal's
        own rule, which flow/block_drc.py judges FAIL (and 'fault caught' as a planted density fault)."""
        with tempfile.TemporaryDirectory() as d:
            for metal in METALS:
                for side, rule in zip(("min", "max"), KIT_RULE[metal]):
                    with self.subTest(metal=metal, side=side):
                        per = {}
                        for edge in ("at", "past"):
                            case = f"{metal}_{side}_{edge}"
                            out = Path(d) / f"{case}.lyrdb"
                            out.write_bytes(gzip.decompress((DENS / f"{case}.lyrdb.gz").read_bytes()))
                            log = gzip.decompress((DENS / f"{case}_density.log.gz").read_bytes()).decode()
                            self.assertTrue(block_drc.density_report_ran(log), case)
                            per[edge] = drc_count.count([str(out)])
                        self.assertEqual(per["at"], {})
                        self.assertEqual(per["past"], {rule: 1})
                        self.assertTrue(block_drc.DENSITY.match(rule))
                        self.assertEqual(block_drc.judge(per["at"], True, True, False)[:2], (True, "clean"))
                        self.assertEqual(block_drc.judge(per["past"], True, True, False)[:2], (False, "FAIL"))
                        self.assertEqual(block_drc.judge(per["past"], True, True, True)[:2], (True, "fault caught"))


# ====================================================================== the family overview

class FamilyOneMemberFails(unittest.TestCase):
    """tools/family.py over three members: each way a member can fail, in one member alone, the other two just
    inside their limits: the overview exits 1, counts 2 of 3, marks that member alone and names why."""

    MEMBERS = ("k1_cl10", "k2_cl47", "k4_cl160")
    ROWS = (("iq", "max", 2.5), ("gbw", "min", 21.4))

    def setUp(self):
        self.ft = _load("family_overview_multi", ROOT / "tools" / "family.py")
        self.ft.plots = lambda ms, outdir, prefix: {}  # the page's plots judge nothing (and cost 0.4 s a page)
        self.tmp = Path(tempfile.mkdtemp())
        self.ft.ROOT = self.tmp
        (self.tmp / "variants" / "family").mkdir(parents=True)
        (self.tmp / "build" / "family").mkdir(parents=True)
        for m in self.MEMBERS:
            shutil.copy(ROOT / "variants" / "family" / f"{m}.toml", self.tmp / "variants" / "family" / f"{m}.toml")
            self.write(m, self.report())
            b = self.tmp / "build" / m
            (b / "results.json").write_text(json.dumps({"conditions": {"tt_27": {
                "iq": 2.3, "gbw": 80.0, "sr_pos": 1.0, "sr_neg": 0.8, "boost_src": 140.0, "boost_snk": 35.0}}}))
            (b / "layout.json").write_text(json.dumps({"area_um2": 1200.0}))
            (self.tmp / "build" / "family" / f"{m}.rc").write_text("0 100\n")
            t = (b / "results.json").stat().st_mtime
            os.utime(b / "report.json", (t + 1, t + 1))

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def report(self, bad=None, post_bad=None, at_limit=False):
        """Entries of both rows at three conditions, just inside (at the limit: margin 0); bad / post_bad =
        (row, condition) just past in the schematic / post-layout column."""
        def entries(which):
            out = []
            for rid, kind, lim in self.ROWS:
                for cond in ("tt_27", "ss_m40_vdd1p08", "ff_85_cm0p4"):
                    v = past(kind, lim) if (rid, cond) == which else (lim if at_limit else inside(kind, lim))
                    margin = v - lim if kind == "min" else lim - v
                    out.append({"row": rid, "condition": cond, "measured": v, "limit": lim, "margin": margin,
                                "status": "PASS" if margin >= 0 else "FAIL"})
            return out
        e, p = entries(bad), entries(post_bad)
        fr = sorted({x["row"] for x in e if x["status"] == "FAIL"})
        pr = sorted({x["row"] for x in p if x["status"] == "FAIL"})
        return {"mode": "full", "status": "FAIL" if fr or pr else "PASS", "entries": e, "post_layout_entries": p,
                "failed_rows": fr, "post_layout_failed_rows": pr, "causes": []}

    def write(self, m, rep):
        b = self.tmp / "build" / m
        b.mkdir(parents=True, exist_ok=True)
        (b / "report.json").write_text(json.dumps(rep))

    def overview(self):
        out = self.tmp / "docs" / "family.md"
        out.parent.mkdir(exist_ok=True)
        with contextlib.redirect_stdout(io.StringIO()):
            rc = self.ft.main(["--members", " ".join(self.MEMBERS), "--out", str(out),
                               "--choices", str(self.tmp / "none.json")])
        text = out.read_text()
        table = {}
        for line in text.splitlines():
            cells = [c.strip() for c in line.strip("|").split("|")]
            if len(cells) > 5 and cells[0] in self.MEMBERS and cells[0] not in table:
                table[cells[0]] = cells
        return rc, text, table

    def col(self, rid):
        return 5 + self.ft.LIMITED.index(rid)

    def test_all_members_inside_or_at_the_limit_pass(self):
        for at in (False, True):
            with self.subTest(at_limit=at):
                for m in self.MEMBERS:
                    self.write(m, self.report(at_limit=at))
                rc, text, table = self.overview()
                self.assertEqual(rc, 0)
                self.assertIn("**3 of 3 members pass", text)
                self.assertNotIn("## Members not passing", text)
                self.assertEqual({m: t[1] for m, t in table.items()}, {m: "PASS" for m in self.MEMBERS})
                for m in self.MEMBERS:
                    for r in self.ft.LIMITED:
                        self.assertNotIn("FAIL", table[m][self.col(r)])

    def test_one_member_fails_one_row(self):
        """An upper-limit row (Iq) or a lower-limit row (GBW) just past at one condition, in the schematic or the
        post-layout column, of one member: that member alone FAILs, its cell for that row alone says FAIL and
        names the condition."""
        for i, m in enumerate(self.MEMBERS):
            for rid, _, _ in self.ROWS:
                for column in ("schematic", "post-layout"):
                    with self.subTest(member=m, row=rid, column=column):
                        cond = ("tt_27", "ss_m40_vdd1p08", "ff_85_cm0p4")[i]
                        for o in self.MEMBERS:
                            self.write(o, self.report())
                        self.write(m, self.report(**{"bad" if column == "schematic" else "post_bad": (rid, cond)}))
                        rc, text, table = self.overview()
                        self.assertEqual(rc, 1)
                        self.assertIn("**2 of 3 members pass", text)
                        self.assertEqual({k: t[1] for k, t in table.items()},
                                         {o: ("**FAIL**" if o == m else "PASS") for o in self.MEMBERS})
                        for o in self.MEMBERS:
                            for r in self.ft.LIMITED:
                                cell = table[o][self.col(r)]
                                self.assertEqual("FAIL" in cell, (o, r) == (m, rid), f"{o} {r}: {cell}")
                        self.assertIn(f"FAIL** ({cond})", table[m][self.col(rid)])
                        why = [ln for ln in text.splitlines() if ln.startswith("* **")]
                        self.assertEqual(len(why), 1, why)
                        self.assertIn(f"* **{m}** (FAIL)", why[0])
                        self.assertIn(rid + (" (post-layout)" if column == "post-layout" else ""), why[0])

    def test_one_member_fails_each_other_term(self):
        """The member's own verdict terms, one member at a time: its sign-off exited non-zero although its report
        passes; its report is of the short form; its report is older than its results; its tt 27 C GBW is not
        finite; its sign-off record is missing. That member alone is not PASS."""
        def nonzero_exit(m):
            (self.tmp / "build" / "family" / f"{m}.rc").write_text("2 100\n")

        def short_form(m):
            self.write(m, dict(self.report(), mode="short"))

        def stale(m):
            b = self.tmp / "build" / m
            t = (b / "report.json").stat().st_mtime
            os.utime(b / "results.json", (t + 10, t + 10))

        def not_finite(m):
            b = self.tmp / "build" / m
            r = json.loads((b / "results.json").read_text())
            r["conditions"]["tt_27"]["gbw"] = float("nan")
            (b / "results.json").write_text(json.dumps(r))
            t = (b / "results.json").stat().st_mtime
            os.utime(b / "report.json", (t + 1, t + 1))

        def no_record(m):
            (self.tmp / "build" / "family" / f"{m}.rc").unlink()

        for name, plant, status in (("exit", nonzero_exit, "FAIL"), ("short", short_form, "INCOMPLETE"),
                                    ("stale", stale, "INCOMPLETE"), ("nan", not_finite, "INCOMPLETE"),
                                    ("record", no_record, "INCOMPLETE")):
            for m in (self.MEMBERS[0], self.MEMBERS[-1]):
                with self.subTest(term=name, member=m):
                    self.tearDown()
                    self.setUp()
                    plant(m)
                    rc, text, table = self.overview()
                    self.assertEqual(rc, 1)
                    self.assertIn("**2 of 3 members pass", text)
                    self.assertEqual({k: t[1] for k, t in table.items()},
                                     {o: (f"**{status}**" if o == m else "PASS") for o in self.MEMBERS})
                    why = [ln for ln in text.splitlines() if ln.startswith("* **")]
                    self.assertEqual(len(why), 1, why)
                    self.assertIn(f"* **{m}** ({status})", why[0])


if __name__ == "__main__":
    unittest.main()
