"""Verilog-A writer and fit simulator (issue 6, part 2), independent of any transistor netlist.

A synthetic parameter set (a made-up class-AB law, pole rows, growth rates) is written to Verilog-A
by tools/veriloga_write.py, compiled with OpenVAF and run in ngspice. The compiled model must
reproduce the tables it was written from (Iout-Vid law, supply current, A0 = gm*rout, the pole),
and the fit's own simulator (tools/model_extract.StateSim) must predict the model's current-step
response: otherwise parameters fitted with it would not mean the same thing in the .va.
Needs build/spiceinit (the test target builds it).
"""
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_benches as mb  # noqa: E402
import model_extract as me  # noqa: E402
import veriloga_write as vw  # noqa: E402

CELL = "synthetic_ota"


def synthetic():
    gm, itail, vos = 20e-6, 1e-6, 3e-3
    u = np.unique(np.round(np.concatenate([np.arange(-0.6, 0.6001, 0.025), np.arange(-0.15, 0.15, 0.005)]), 6))
    fl = me.linear_part(u, gm, itail)
    boost = []
    for k, vc in enumerate(me.ROWS_V):
        s = 1.0 + 0.5 * (0.6 - vc)  # more boost at a lower common mode
        fb = s * (80e-6 * np.tanh(np.maximum(u, 0) ** 3 / 0.002) - 30e-6 * np.tanh(np.maximum(-u, 0) ** 3 / 0.002))
        boost.append(fb.tolist())
    law = fl + np.array(boost[me.ROWS_V.index(0.6)])
    pu = np.arange(-0.6, 0.6001, 0.01) - vos
    pw = [(2 * np.pi * (4e6 - 3e6 * np.exp(-((np.abs(pu) - 0.08) / 0.03) ** 2))).tolist() for _ in me.ROWS_V]
    return {
        "cell": CELL, "variant": "synthetic", "topology": "class_ab", "vdd": 1.2, "ibias": 125e-9, "itail": itail,
        "cl": 160e-12, "vcm": 0.6, "rows_v": me.ROWS_V, "a0_db": 20 * math.log10(gm * 5e6), "gbw_hz": 2e4,
        "pm_deg": 90.0, "rout": 5e6, "cout": 10e-15, "gm": gm, "fa_node_hz": 4e6, "vbias_op": 0.45, "vos": vos,
        "iq": 2e-6, "iout_src_max_ua": float(law.max() * 1e6), "iout_snk_max_ua": float(-law.min() * 1e6),
        "law_u": u.tolist(), "law_iout": law.tolist(), "law_isup": (2e-6 + np.abs(law)).tolist(), "boost": boost,
        "pole_u": pu.tolist(), "pole_w": pw, "fpa": float(np.interp(0, pu, pw[3]) / (2 * np.pi)),
        "slew_src_i": [0, 30e-6, 200e-6], "slew_src_r": [100.0, 40.0, 40.0],
        "slew_snk_i": [0, 20e-6, 200e-6], "slew_snk_r": [80.0, 60.0, 60.0],
        "tau_grow_src": 2e-7, "tau_grow_snk": 1e-7, "tau_rel_src": 1e-8, "tau_rel_snk": 5e-8,
    }


class ModelWriter(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.mkdtemp(prefix="test_model_writer_")
        cls.p = synthetic()
        with open(os.path.join(cls.tmp, "model_params.json"), "w") as f:
            json.dump(cls.p, f)
        va = os.path.join(cls.tmp, CELL + ".va")
        with open(va, "w") as f:
            f.write(vw.write(cls.p))
        cls.osdi = os.path.join(cls.tmp, CELL + ".osdi")
        r = subprocess.run(["openvaf", va, "-o", cls.osdi], capture_output=True, text=True)
        if r.returncode or not os.path.exists(cls.osdi):
            raise RuntimeError("openvaf failed:\n" + r.stdout + r.stderr)
        cls.dut = mb.Dut.model(cls.osdi, CELL)
        cls.c = mb.Conditions(vdd=1.2, ibias=125e-9, cl=160e-12, itail=1e-6, topology="class_ab")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp, ignore_errors=True)

    def test_hermite_reproduces_knots_without_overshoot(self):
        x = np.array([0, 0.1, 0.2, 0.3, 0.5])
        y = np.array([0, 0, 1, 1, 3])
        d = me.monotone_slopes(x, y)
        self.assertTrue(np.allclose(me.hermite_eval(x, y, d, x), y))
        q = np.linspace(0, 0.5, 501)
        v = me.hermite_eval(x, y, d, q)
        self.assertTrue(np.all(np.diff(v) >= -1e-12), "monotone data must give a monotone curve")
        self.assertAlmostEqual(me.monotone_slopes(x, y, 7.0)[0], 7.0)

    def test_pole_integral_slope_is_the_pole(self):
        pu = np.array(self.p["pole_u"])
        pw = np.array(self.p["pole_w"][0])
        t = me.pole_integral(pu, pw)
        q = np.linspace(pu[0] + 1e-4, pu[-1] - 1e-4, 997)
        h = 1e-6
        slope = (me.hermite_eval(pu, t, pw, q + h) - me.hermite_eval(pu, t, pw, q - h)) / (2 * h)
        self.assertTrue(np.allclose(slope, np.interp(q, pu, pw), rtol=1e-4))

    def test_model_reproduces_the_law(self):
        r = mb.iout(self.dut, self.c, os.path.join(self.tmp, "iout"), vmax=0.6, step=0.005)
        u = r["vid"] - self.p["vos"]
        want = np.interp(u, self.p["law_u"], self.p["law_iout"])
        inside = (u > self.p["law_u"][0]) & (u < self.p["law_u"][-1])
        err = np.abs(r["iout"] - want)[inside]
        self.assertLess(err.max(), 0.01 * np.abs(want).max(), f"law error {err.max():.3g} A")
        isup = np.interp(u, self.p["law_u"], self.p["law_isup"])
        self.assertLess(np.abs(r["idd"] - isup)[inside].max(), 0.01 * isup.max())

    def test_model_small_signal(self):
        res = mb.ac(self.dut, self.c, os.path.join(self.tmp, "ac"))
        m = mb.ac_metrics(res)
        self.assertAlmostEqual(m["dc_gain_db"], self.p["a0_db"], delta=0.05)
        cl = self.c.cl + self.p["cout"]
        self.assertAlmostEqual(m["gbw_hz"], self.p["gm"] / (2 * np.pi * cl), delta=0.02 * m["gbw_hz"])
        fa = self.p["fpa"]
        self.assertAlmostEqual(m["pm_deg"], 90 - math.degrees(math.atan(m["gbw_hz"] / fa)), delta=1.0)

    def test_fit_simulator_matches_the_compiled_model(self):
        for vc in (0.4, 0.8):
            st = mb.istep(self.dut, self.c, os.path.join(self.tmp, f"istep_{vc}"), vcm=vc)
            t = np.arange(0, st["t"][-1], 5e-9)
            prm = [self.p[k] for k in ("tau_grow_src", "tau_grow_snk", "tau_rel_src", "tau_rel_snk")]
            sim = me.StateSim(self.p, vc).run(t, np.interp(t, st["t"], st["vid"]), prm)[:, 0]
            meas = np.interp(t, st["t"], st["iout"])
            rms = np.sqrt(np.mean((sim - meas) ** 2)) / np.abs(meas).max()
            self.assertLess(rms, 0.03, f"common mode {vc}: fit simulator vs compiled model rms {100 * rms:.1f} %")
            self.assertGreater(np.abs(meas).max(), 50e-6)  # the boost did happen

    def test_writer_is_deterministic(self):
        self.assertEqual(vw.write(self.p), vw.write(json.loads(json.dumps(self.p))))


if __name__ == "__main__":
    unittest.main()


class RealLiterals(unittest.TestCase):
    def test_every_number_is_a_real_literal(self):
        """OpenVAF reads 2486978992 as an integer and overflows (crash seen on default_min)."""
        import veriloga_write as vw
        self.assertEqual(vw.num(2486978992.0), "2486978992.0")
        self.assertEqual(vw.num(0.5), "0.5")
        self.assertEqual(vw.num(1e-9), "1e-09")
        self.assertEqual(vw.num(3.0), "3.0")
