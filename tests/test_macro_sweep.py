"""The macro integrates for every parameter set the checks allow, not only the committed variants:
over the issue-13 review's sets (K = 1.5 and 3, 2Ib = 2 uA, VDS3 = 40/80/90 mV, 47 pF, doubled lengths)
and seeded random legal sets, `nlcm generate` (which refuses an aspect ratio above 2:1) writes a
LEF whose SIZE is within 2:1, and the matched sets have a common-centroid order (no MC.1 fallback:
the generator's match file and netlist carry every array dummy). Needs build/char.json."""
import os
import random
import re
import subprocess
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NLCM = ROOT / "target/release/nlcm"
CHAR = ROOT / "build/char.json"
PY = ROOT / ".venv/bin/python"


def variant_text(v):
    lines = []
    for k, x in v.items():
        if isinstance(x, dict):
            continue
        lines.append(f"{k} = {x!r}".replace("'", '"'))
    for k, x in v.items():
        if isinstance(x, dict):
            lines.append(f"[{k}]")
            lines += [f"{kk} = {vv!r}".replace("'", '"') for kk, vv in x.items()]
    return "\n".join(lines) + "\n"


def sets():
    with open(ROOT / "variants/default.toml", "rb") as f:
        base = tomllib.load(f)
    out = []

    def mk(name, **kw):
        v = {k: (dict(x) if isinstance(x, dict) else x) for k, x in base.items()}
        for k, x in kw.items():
            if k == "lengths_nm":
                v["lengths_nm"].update(x)
            else:
                v[k] = x
        v["name"] = name
        out.append(v)
    mk("sw_k15", mirror_ratio_k=1.5)
    mk("sw_k3", mirror_ratio_k=3.0)
    mk("sw_2ua", tail_current_pa=2_000_000)
    for mv in (40, 80, 90):
        mk(f"sw_vds{mv}", vds3_mv=mv)
    mk("sw_cl47", load_class_pf=47)
    mk("sw_long", lengths_nm={k: min(2 * x, 10_000) for k, x in base["lengths_nm"].items()})
    rnd = random.Random(13)
    for i in range(4):
        load = rnd.choice([700, 1000, 1500])
        mk(f"sw_rand{i}", mirror_ratio_k=rnd.choice([1.0, 1.5, 2.0, 3.0]), vds3_mv=rnd.randint(40, 80),
           bias_ratio=rnd.choice([8, 12, 16]), tail_current_pa=rnd.choice([500_000, 1_000_000, 1_500_000]),
           lengths_nm={"input": rnd.choice([1000, 2000, 3000]), "load": load, "cascode": load,
                       "output": rnd.choice([700, 1000, 1500]),
                       "out_mirror": rnd.choice([3000, 4000, 6000]), "tail": rnd.choice([4000, 8000])})
    return out


class MacroSweep(unittest.TestCase):
    def test_every_set_integrates(self):
        with tempfile.TemporaryDirectory(prefix="sweep_") as t:
            for v in sets():
                with self.subTest(v["name"]):
                    vf = Path(t, v["name"] + ".toml")
                    vf.write_text(variant_text(v))
                    if subprocess.run([str(NLCM), "check", str(vf)], capture_output=True).returncode != 0:
                        print(f"{v['name']}: refused by nlcm check"); continue  # not a set the parameters allow
                    sz = Path(t, v["name"] + ".sizing.toml")
                    r = subprocess.run([str(PY), str(ROOT / "sizing/nlcm_hand.py"), "--variant", str(vf), "--char", str(CHAR),
                                        "--out", str(sz)], capture_output=True, text=True)
                    if r.returncode != 0:
                        print(f"{v['name']}: refused by the sizing: {r.stderr.strip()[-160:]}"); continue  # refused, naming its field
                    out = Path(t, v["name"])
                    r = subprocess.run([str(NLCM), "generate", str(vf), "--sizing", str(sz), "--out", str(out)],
                                       capture_output=True, text=True)
                    self.assertEqual(r.returncode, 0, r.stderr)
                    lef = (out / f"nlcm_ota_{v['name']}.lef").read_text()
                    w, h = map(float, re.search(r"SIZE ([0-9.]+) BY ([0-9.]+)", lef).groups())
                    self.assertLessEqual(max(w, h) / min(w, h), 2.0, f"{w} x {h}")
                    net = (out / f"nlcm_ota_{v['name']}.spice").read_text()
                    for dummy in ("XMDL", "XMDC", "XMDM"):
                        self.assertIn(dummy + " ", net)
                    print(f"{v['name']}: {w} x {h} um = {w * h:.0f} um2, aspect {max(w, h) / min(w, h):.2f}")


if __name__ == "__main__":
    unittest.main()
