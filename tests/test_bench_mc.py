"""Monte Carlo recipe of benches/mc.cir, on one kit device: with a fixed seed and `reset` before
each run, the mismatch draw changes from run to run and a repeat is bit-identical."""
import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = ROOT / "build" / "spiceinit"

DECK = """* mc recipe check
.lib cornerMOSlv.lib mos_tt_mismatch
Vd d 0 0.6
Vg g 0 0.4
X1 d g 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.control
setseed 7
repeat 6
  reset
  op
  let id = -i(vd)
  echo RESULT id $&id
end
.endc
.end
"""


def run(d):
    (d / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    (d / "mc.cir").write_text(DECK)
    p = subprocess.run(["ngspice", "-b", "mc.cir"], cwd=d, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive"))
    return [l.split()[2] for l in p.stdout.splitlines() if l.startswith("RESULT id")]


class McRecipe(unittest.TestCase):
    def test_mismatch_varies_and_repeats(self):
        with tempfile.TemporaryDirectory() as a, tempfile.TemporaryDirectory() as b:
            r1, r2 = run(Path(a)), run(Path(b))
        self.assertEqual(len(r1), 6)
        self.assertEqual(len(set(r1)), 6, f"mismatch not redrawn between runs: {r1}")
        self.assertEqual(r1, r2, "same seed, different results")
        vals = [float(x) for x in r1]
        spread = (max(vals) - min(vals)) / (sum(vals) / len(vals))
        self.assertGreater(spread, 0.01)  # sigma(Vth) of a 0.5 um^2 device moves Id by percents


if __name__ == "__main__":
    unittest.main()
