"""Two-stage Verilog-A writer (tools/veriloga_write_ts.py), independent of any transistor netlist.

A small synthetic parameter set (made-up laws on few knots, so that OpenVAF compiles it in seconds)
is written and compiled; the common-mode blend the .va evaluates (smoothstep between the measured
common-mode rows, held at the end rows) is checked through its Python mirror cm_factor: the rows
at the rows, continuous with a continuous derivative in Vc, held outside.
"""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import veriloga_write_ts as vt  # noqa: E402

CELL = "synthetic_ts"


def synthetic():
    u = np.round(np.linspace(-0.6, 0.6, 13), 6)
    rows = [0.0, 0.4, 0.8, 1.2]
    first = [(-1e-6 * np.tanh(u / 0.1) + 2e-9 * (0.8 - v)).tolist() for v in rows]
    sink = [(3e-6 * np.maximum(-u, 0) / 0.6).tolist() for _ in rows]
    nv = np.round(np.linspace(-0.05, 1.25, 14), 6)
    nd_law = (-2e-6 * (np.exp((nv - 0.24) / 0.1) - 1)).tolist()
    cmr = [0.4, 0.6, 0.8]
    dfi = [((0.6 - vc) * -1e-6 * np.tanh(u / 0.1)).tolist() for vc in cmr]
    dsk = [((0.6 - vc) * -3e-6 * np.maximum(-u, 0)).tolist() for vc in cmr]
    pu = np.round(np.linspace(-0.6, 0.6, 7), 6)
    vk = [-0.1, 0.6, 1.3]
    return {"cell": CELL, "topology": "two_stage", "vdd": 1.2, "ibias": 62.5e-9, "cl": 160e-12, "vcm": 0.6,
            "a0_db": 75.0, "gbw_hz": 18e3, "pm_deg": 75.0, "iq": 2e-6, "iout_src_max_ua": 400.0,
            "iout_snk_max_ua": 100.0, "law_u": u.tolist(), "rows_v": rows, "law_isup": (2e-6 + 0 * u).tolist(),
            "pole_u": pu.tolist(), "pole_w1": [2e6] * len(pu), "pole_w2": [1e6] * len(pu), "first": first,
            "sink_in": sink, "nd_v": nv.tolist(), "nd_law": nd_law, "nd_out": (28 * np.array(nd_law)).tolist(),
            "cnd": 0.9e-12, "vnq": 0.24, "cm_sink": [0.0] * 3, "pmos_v": rows, "pmos_i": [400e-6, 100e-6, 0.0, 0.0], "vo_k": vk, "ksrc": [1, 1, 0.5],
            "ksnk": [0.5, 1, 1], "cm_v": [0.3, 0.6, 1.0], "cm_first": [0.0] * 3, "cm_out": [0.0] * 3,
            "cm_rows": cmr, "cm_dfirst": dfi, "cm_dsink": dsk, "su1_p": 1e6, "su1_n": 1e6, "su2_p": 1e6,
            "su2_n": 1e6, "cc": 1.5e-12, "rz": 37e3, "c1": 1e-13, "gb": 1e-11, "grail": 1e-5, "go": 4e-7,
            "pq": 0.0, "cout": 5e-13, "isrc_max": 400e-6, "isnk_max": 100e-6, "vos": 1e-3, "vbias_op": 0.5}


class TwoStageWriter(unittest.TestCase):
    def setUp(self):
        self.p = synthetic()

    def test_cm_blend_rows_c1_and_held(self):
        p = self.p
        for key in ("cm_dfirst", "cm_dsink"):
            for vc, row in zip(p["cm_rows"], p[key]):
                self.assertTrue(np.allclose(vt.cm_factor(p, key, np.array(p["law_u"]), vc), row, atol=1e-15))
            q = -0.45  # a state where the rows differ
            f = lambda vc: float(vt.cm_factor(p, key, q, vc))
            h = 1e-6
            for vr in p["cm_rows"]:  # derivative continuous across each row (zero there: smoothstep)
                left, right = (f(vr) - f(vr - h)) / h, (f(vr + h) - f(vr)) / h
                scale = abs(f(p["cm_rows"][0]) - f(p["cm_rows"][-1])) / 0.1
                self.assertLess(abs(left - right), 1e-3 * scale)
            self.assertEqual(f(0.1), f(p["cm_rows"][0]))
            self.assertEqual(f(1.1), f(p["cm_rows"][-1]))

    def test_writer_is_deterministic_with_cm_on_and_d1_limited(self):
        a = vt.write(self.p)
        self.assertEqual(a, vt.write(dict(self.p)))
        # the measured common-mode corrections are on, and Newton's step on d1 is limited (the follower's
        # DC operating point converges at every input level only with the limit)
        self.assertIn("parameter real cm_scale = 1.0", a)
        self.assertIn('$limit(V(vdd, d1), "pnjlim"', a)
        # every row function is called once (OpenVAF inlines each call: compile time)
        for j in range(len(self.p["rows_v"])):
            self.assertEqual(a.count(f"first{j}(uu1)"), 1)
            self.assertEqual(a.count(f"sinkin{j}(uu2)"), 1)
        for j in range(len(self.p["cm_rows"])):
            self.assertEqual(a.count(f"cmdn{j}(uu2)"), 1)
        # the sink path's mirror node is a node of its own, with its measured capacitance
        self.assertIn("I(nd, vss) <+ cnd * ddt(V(nd, vss));", a)

    def test_compiles(self):
        tmp = tempfile.mkdtemp(prefix="test_model_writer_ts_")
        try:
            va = os.path.join(tmp, CELL + ".va")
            with open(va, "w") as f:
                f.write(vt.write(self.p))
            osdi = os.path.join(tmp, CELL + ".osdi")
            r = subprocess.run(["openvaf", va, "-o", osdi], capture_output=True, text=True)
            self.assertEqual(r.returncode, 0, r.stdout + r.stderr)
            self.assertTrue(os.path.exists(osdi))
        finally:
            shutil.rmtree(tmp, ignore_errors=True)


if __name__ == "__main__":
    unittest.main()
