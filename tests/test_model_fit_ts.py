"""The two-stage extractor's fit machinery (tools/model_extract_ts.py HeldSim, model_extract.grid_descent),
on the writer test's synthetic parameters: no transistor netlist, no ngspice.

HeldSim is the Python copy of the .va's equations with the output held, used to fit the states' rate
limits to the transistors' output-current steps; it must start at the DC state of its first input
(as the transistor bench starts from its operating point), hold it while the input holds, and move
the output the right way on a step. The coordinate descent's refinement must leave the grid's spacing.
"""
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import model_extract as me  # noqa: E402
import model_extract_ts as mt  # noqa: E402
from test_model_writer_ts import synthetic  # noqa: E402


def held_params():
    p = synthetic()
    p.update(vq=0.8, grail=1e-5, go=4e-7)
    return p


class HeldSimTest(unittest.TestCase):
    def setUp(self):
        self.p = held_params()
        self.sim = mt.HeldSim(self.p)
        self.t = np.arange(0, 20e-6, 10e-9)

    def run_sim(self, vid, vc=None, vo=None):
        vc = np.full_like(self.t, self.p["vcm"]) if vc is None else vc
        return self.sim.run(self.t, vid, vc, self.p["vcm"] if vo is None else vo, [1e6, 2e6], 1e6, 1e6, 1e6)

    def test_starts_at_its_dc_state(self):
        # a constant input: the output current does not drift (the nodes start settled), for each candidate
        out = self.run_sim(np.full_like(self.t, self.p["vos"] + 0.05))
        self.assertEqual(out.shape, (len(self.t), 2))
        self.assertTrue(np.all(np.isfinite(out)))
        self.assertLess(float(np.ptp(out, axis=0).max()), 1e-3 * float(np.abs(out).max() + 1e-9))

    def test_step_moves_the_output_and_rate_limits_matter(self):
        vid = np.where(self.t > 2e-6, self.p["vos"] + 0.4, self.p["vos"])
        out = self.run_sim(vid)
        # a positive input step makes the held output source (the first stage pulls d1, the output
        # PMOS's gate, down)
        self.assertGreater(out[-1, 0] - out[0, 0], 1e-6)
        # the candidate with the slower rising limit of u1 lags the other during the edge
        mid = np.searchsorted(self.t, 3e-6)
        self.assertLess(out[mid, 0], out[mid, 1])


class GridDescentRefine(unittest.TestCase):
    def test_refine_leaves_the_grid(self):
        best = 3.3e5  # between the grid points 3.16e5 and 5.62e5
        cost = lambda cand: (np.log10(np.asarray(cand[0], float)) - np.log10(best)) ** 2 + 0 * np.asarray(cand[0], float)
        grid = np.logspace(4, 8.5, 19)
        coarse = me.grid_descent(cost, [1e7], grid)[0]
        fine = me.grid_descent(cost, [1e7], grid, refine=21)[0]
        self.assertAlmostEqual(coarse, 10 ** 5.5, delta=1)
        self.assertLess(abs(np.log10(fine / best)), 0.013)  # within half a refinement step


if __name__ == "__main__":
    unittest.main()
