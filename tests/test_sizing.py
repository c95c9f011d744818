"""Hand-analysis equations (sizing/nlcm_hand.py) against the paper and against themselves."""
import json
import math
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import nlcm_hand as h  # noqa: E402


class Eq6(unittest.TestCase):
    def test_x_at_50mV_reproduces_paper(self):
        # Paper section II-D: VDS3 = 50 mV -> x ~ 3 with n = 1.5, Vt = 26 mV.
        x = float(h.x_eq6(0.050, 1.5, vt=0.026))
        self.assertAlmostEqual(x, 3.0, delta=0.15)

    def test_inverse_round_trip(self):
        for v in (0.02, 0.05, 0.08, 0.12):
            x = float(h.x_eq6(v, 1.3))
            self.assertAlmostEqual(h.invert(lambda u: h.x_eq6(u, 1.3), x), v, places=6)
            xs = float(h.x_shared_well(v))
            self.assertAlmostEqual(h.invert(h.x_shared_well, xs), v, places=6)

    def test_shared_well_needs_larger_x(self):
        # Body effect of M3C (bulk at VDD) costs cascode width: x_shared > x_eq6 for any n > 1.
        for n in (1.2, 1.5):
            self.assertGreater(float(h.x_shared_well(0.05)), float(h.x_eq6(0.05, n)))

    def test_k1eff_and_stability_condition(self):
        self.assertAlmostEqual(float(h.k1eff(1.0, 0.05, vt=0.026)), 1 / (1 - math.exp(-0.05 / 0.026)), places=9)
        # x = 1 in a shared well: gm3 ro3 = x/n < 1 -> the pole at node A is in the right half-plane (eq. 8).
        v1 = h.invert(h.x_shared_well, 1.0)
        self.assertLess(float(h.gm3_ro3_triode_edge(v1, 1.23)), 1.0)
        self.assertLess(float(h.eq7_factor(h.gm3_ro3_triode_edge(v1, 1.23))), 0.0)

    def test_cli_json(self):
        r = subprocess.run([sys.executable, os.path.join(ROOT, "sizing/nlcm_hand.py"), "--vds3", "50m", "--n", "1.5",
                            "--json"], capture_output=True, text=True, check=True)
        d = json.loads(r.stdout)
        self.assertIn("x", d)
        self.assertAlmostEqual(d["x"], 3.1, delta=0.2)

    def test_cli_rejects_bad_vds3(self):
        r = subprocess.run([sys.executable, os.path.join(ROOT, "sizing/nlcm_hand.py"), "--vds3", "-5m", "--json"],
                           capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("--vds3", r.stderr)


if __name__ == "__main__":
    unittest.main()
