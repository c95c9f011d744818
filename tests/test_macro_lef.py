"""The macro checks fail on planted faults (on the default variant's generated LEF/GDS, which
`make test` generates first): flow/lef_check.py (LEF pins = GDS pins, pins on the boundary, supply
stripes edge to edge) and flow/openroad_lef.py (OpenROAD loads the LEF after the kit's tech LEF with
no warning)."""
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
B = ROOT / "build/default"
CELL = "nlcm_ota_default"


def run(cmd):
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    return p.returncode, p.stdout + p.stderr


class LefChecks(unittest.TestCase):
    def setUp(self):
        self.t = tempfile.mkdtemp(prefix="left_")
        self.lef = (B / f"{CELL}.lef").read_text()

    def tearDown(self):
        shutil.rmtree(self.t, ignore_errors=True)

    def lef_check(self, text):
        p = Path(self.t, "x.lef")
        p.write_text(text)
        return run(["python3.13", "flow/lef_check.py", str(p), str(B / f"{CELL}.gds"), CELL])

    def test_generated_lef_passes(self):
        rc, out = self.lef_check(self.lef)
        self.assertEqual(rc, 0, out)

    def test_pin_moved_inside_fails(self):
        # inp's rectangle stops 1 um short of the top edge: not on the boundary, and not the GDS pin
        m = re.search(r"(PIN inp.*?RECT [0-9.]+ [0-9.]+ [0-9.]+ )([0-9.]+)", self.lef, re.S)
        bad = self.lef[:m.start(2)] + f"{float(m.group(2)) - 1:.3f}" + self.lef[m.end(2):]
        rc, out = self.lef_check(bad)
        self.assertEqual(rc, 1, out)
        self.assertIn("pin inp: LEF", out)

    def test_supply_not_a_stripe_fails(self):
        m = re.search(r"(PIN vss.*?RECT [0-9.]+ )([0-9.]+)", self.lef, re.S)
        bad = self.lef[:m.start(2)] + "5.000" + self.lef[m.end(2):]
        rc, out = self.lef_check(bad)
        self.assertEqual(rc, 1, out)
        self.assertIn("pin vss: LEF", out)

    def test_openroad_loads_clean_and_catches_an_unknown_layer(self):
        rc, out = run(["python3", "flow/openroad_lef.py", str(B / f"{CELL}.lef")])
        self.assertEqual(rc, 0, out)
        p = Path(self.t, "bad.lef")
        p.write_text(self.lef.replace("LAYER Metal3 ;", "LAYER Metal9 ;", 1))
        rc, out = run(["python3", "flow/openroad_lef.py", str(p)])
        self.assertEqual(rc, 1, out)
        self.assertIn("undefined layer (Metal9)", out)


if __name__ == "__main__":
    unittest.main()
