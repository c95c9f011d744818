"""Smoke bench: operating point of the default variant at mos_tt, 27 C (ngspice).

Asserts that the quiescent supply current meets its row and agrees with the hand analysis, and that every
device sits where the hand analysis put it: M1-M6, M3C, M4C in weak inversion, M7/M8/MT/MB at their
moderate-inversion design density, M3/M4 at the chosen VDS3 within +-20 mV, every other device saturated.
Needs `make generate VARIANT=default` and build/char.json (the Makefile's test target builds both).
"""
import json
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
B = os.path.join(ROOT, "build", "default")
CELL = "nlcm_ota_default"


def load():
    with open(os.path.join(ROOT, "variants", "default.toml"), "rb") as f:
        v = tomllib.load(f)
    with open(os.path.join(B, "sizing.toml"), "rb") as f:
        s = tomllib.load(f)
    with open(os.path.join(ROOT, "build", "char.json")) as f:
        c = json.load(f)
    with open(os.path.join(ROOT, "spec", "spec.toml"), "rb") as f:
        spec = {r["id"]: r for r in tomllib.load(f)["row"]}
    return v, s, c, spec


class LowerDict(dict):
    """ngspice prints vector names in lower case."""

    def __getitem__(self, k):
        return dict.__getitem__(self, k.lower())

    def __contains__(self, k):
        return dict.__contains__(self, k.lower())


def run_op(v):
    devs = ["M1", "M2", "M3", "M4", "M3C", "M4C", "M5", "M6", "M7", "M8", "M7C", "M8C", "MT", "MB"]
    nmos = {"M1", "M2", "M7", "M8", "M7C", "M8C", "MT", "MB"}
    lines = []
    for d in devs:
        inst = f"@n.x1.x{d.lower()}.nsg13_lv_{'n' if d in nmos else 'p'}mos"
        for p in ("ids", "gm", "vds", "vdss"):
            lines.append(f"let {d}_{p} = abs({inst}[{p}])")
            lines.append(f"print {d}_{p}")
    ibias = v["tail_current_pa"] / v["bias_ratio"] * 1e-12
    deck = f"""* smoke op of {CELL}
.lib cornerMOSlv.lib mos_tt
.temp 27
.include {os.path.join(B, CELL + '.spice')}
vdd vdd 0 {v['supply_mv'] / 1000}
vss vss 0 0
ib vdd ibias {ibias}
vin inp 0 0.6
X1 inp out out ibias vdd vss {CELL}
cl out 0 {v['load_class_pf']}p
.control
op
let iq = -i(vdd)
print iq
let vds3 = v(vdd) - v(x1.c)
let vds4 = v(vdd) - v(x1.d)
print vds3 vds4
{chr(10).join(lines)}
.endc
.end
"""
    with tempfile.TemporaryDirectory() as d:
        shutil.copy(os.path.join(ROOT, "build", "spiceinit"), os.path.join(d, ".spiceinit"))
        open(os.path.join(d, "op.cir"), "w").write(deck)
        r = subprocess.run(["ngspice", "-b", "op.cir"], cwd=d, capture_output=True, text=True)
    vals = LowerDict((k.lower(), float(x)) for k, x in re.findall(r"^(\w+)\s*=\s*(\S+)", r.stdout, re.M))
    if "iq" not in vals:
        raise AssertionError(f"ngspice op failed:\n{r.stdout[-3000:]}\n{r.stderr[-2000:]}")
    return vals


class SmokeOp(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.v, cls.s, cls.c, cls.spec = load()
        cls.op = run_op(cls.v)

    def test_quiescent_current_meets_row_and_hand_analysis(self):
        iq = self.op["iq"] * 1e6
        self.assertLessEqual(iq, self.spec["iq"]["limit"], f"Iq = {iq:.3f} uA")
        pred = self.s["predicted"]["iq_ua"]
        self.assertAlmostEqual(iq, pred, delta=0.1 * pred, msg=f"Iq {iq:.3f} uA vs hand {pred:.3f} uA")

    def test_m3_m4_at_chosen_vds3(self):
        target = self.v["vds3_mv"] * 1e-3
        for n in ("vds3", "vds4"):
            self.assertAlmostEqual(self.op[n], target, delta=0.020, msg=f"{n} = {self.op[n]*1e3:.1f} mV")

    def test_weak_inversion_devices(self):
        for d, pol in [("M1", "nmos"), ("M2", "nmos"), ("M3", "pmos"), ("M4", "pmos"), ("M3C", "pmos"),
                       ("M4C", "pmos"), ("M5", "pmos"), ("M6", "pmos")]:
            gmid = self.op[f"{d}_gm"] / self.op[f"{d}_ids"]
            # Weak inversion: gm/Id within 30 % of its maximum 1/(n Vt) (inversion coefficient below ~0.3).
            self.assertGreater(gmid, 0.7 * self.c[pol]["max_gm_over_id"], f"{d}: gm/Id = {gmid:.1f} /V")

    def test_sink_mirror_at_design_density(self):
        """M7 and M8 are the lower devices of the sink self-cascodes (design.rs): their current density
        Id / (W/L) is the design constant's (the lower device's own gm/Id is not the composite's)."""
        want = self.c["design_densities"]["sink_mirror_a_per_sq"]
        for d in ("M7", "M8"):
            dev = self.s["devices"][d]
            got = self.op[f"{d}_ids"] / (dev["wf_nm"] * dev["ng"] / dev["l_nm"])
            self.assertAlmostEqual(got, want, delta=0.25 * want, msg=f"{d}: {got * 1e9:.0f} nA/sq vs design {want * 1e9:.0f}")

    def test_tail_stacks_at_design_density(self):
        """MT/MTS and MB/MBS are series stacks (design.rs): each composite device of length 2 L_tail
        carries the tail density; the upper device's own gm/Id is not the composite's, so the check is
        the current density itself, Id / (W / 2L), against the design constant."""
        dp = self.c["density_points"]["tail_a_per_sq"]
        want = dp["id"] / (dp["w_um"] / dp["l_um"])
        for d in ("MT", "MB"):
            dev = self.s["devices"][d]
            w_over_l = dev["wf_nm"] * dev["ng"] / (2 * dev["l_nm"])
            got = self.op[f"{d}_ids"] / w_over_l
            self.assertAlmostEqual(got, want, delta=0.25 * want, msg=f"{d}: {got * 1e6:.2f} uA/sq vs design {want * 1e6:.2f}")

    def test_saturation_except_m3_m4(self):
        for d in ("M1", "M2", "M3C", "M4C", "M5", "M6", "M7C", "M8C", "MT", "MB"):
            self.assertGreater(self.op[f"{d}_vds"], self.op[f"{d}_vdss"], f"{d} is not saturated")
        # The lower devices of the self-cascodes work below saturation, as a self-cascode's must (the
        # upper device's VGS minus its own sets their VDS), and equally in M7 and M8: that is the mirror.
        for d in ("M7", "M8"):
            self.assertLess(self.op[f"{d}_vds"], self.op[f"{d}_vdss"], f"{d} is saturated")
        self.assertAlmostEqual(self.op["M7_vds"], self.op["M8_vds"], delta=0.02)
        # M3/M4 sit at the triode edge on purpose: VDS below 4 Vt (the saturation onset in weak inversion).
        for d in ("M3", "M4"):
            self.assertLess(self.op[f"{d}_vds"], 4 * 0.0259)


if __name__ == "__main__":
    unittest.main()
