"""The planted-fault variants of the bench CI (tests/cases/variants/bench_*.toml) must stay copies of
variants/default.toml (bench_ts_*: of the two-stage variants/ts_cl160.toml) with only their fault changed,
and name the spec row they must fail."""
import re
import sys
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spec_check as sc  # noqa: E402

FAULT_KEYS = {"name", "faults", "vds3_mv", "cascode_ratio_x"}
EXPECTED = {
    "bench_x1": ("pm", lambda v: v.get("cascode_ratio_x") == 1.0 and "vds3_mv" not in v and not v.get("faults")),
    "bench_m5_half": ("offset_3sigma", lambda v: v.get("faults") == {"m5_width_scale": 0.5}),
    # the brief's "halving M5 must drop GBW below its limit": the mirror output M5 (with M6 = M5/4), on GBW
    "bench_m5_mirror_half": ("gbw", lambda v: v.get("faults") == {"m5_mirror_scale": 0.5}),
    "bench_uncrossed": ("sr_ratio", lambda v: v.get("faults") == {"cascode_uncrossed": True}),
    "bench_ts_cc_small": ("pm", lambda v: v.get("faults") == {"cc_side_scale": 0.5}),
    "bench_ts_no_adaptive": ("sr_ratio", lambda v: v.get("faults") == {"adaptive_bias_off": True}),
}


class FaultVariants(unittest.TestCase):
    def test_faults_are_default_plus_one_change(self):
        nlcm = tomllib.loads((ROOT / "variants" / "default.toml").read_text())
        ts = tomllib.loads((ROOT / "variants" / "ts_cl160.toml").read_text())
        rows_nlcm = {r["id"] for r in sc.load_spec(ROOT / "spec" / "spec.toml")}
        rows_ts = {r["id"] for r in sc.load_spec(ROOT / "spec" / "two_stage.toml")}
        files = sorted((ROOT / "tests" / "cases" / "variants").glob("bench_*.toml"))
        self.assertEqual({f.stem for f in files}, set(EXPECTED))
        for f in files:
            two_stage = f.stem.startswith("bench_ts_")
            default, rows = (ts, rows_ts) if two_stage else (nlcm, rows_nlcm)
            text = f.read_text()
            v = tomllib.loads(text)
            self.assertEqual(v["name"], f.stem, f"{f.name}: name must match the file (Makefile VARIANT)")
            strip = lambda d: {k: x for k, x in d.items() if k not in FAULT_KEYS}
            self.assertEqual(strip(v), strip(default), f"{f.name} drifted from variants/default.toml")
            row, check = EXPECTED[f.stem]
            self.assertTrue(check(v), f"{f.name}: the planted fault is not the expected one")
            m = re.search(r"^# expect-fail: *(\S+)", text, re.M)
            self.assertIsNotNone(m, f"{f.name}: no '# expect-fail: <row>' line")
            self.assertEqual(m.group(1), row)
            self.assertIn(row, rows)
            if f.stem != "bench_x1" and not two_stage:
                self.assertEqual(v.get("vds3_mv"), default.get("vds3_mv"))
            # a fault that skips the Monte Carlo sets (CI time) must be judged on a row measured without them
            if re.search(r"^# bench-plan: *no-mc", text, re.M):
                spec = ROOT / "spec" / ("two_stage.toml" if two_stage else "spec.toml")
                mc_rows = {r["id"] for r in sc.load_spec(spec) if r.get("where") == "mc"}
                self.assertTrue(mc_rows)
                self.assertNotIn(row, mc_rows, f"{f.name}: row {row} needs the Monte Carlo sets it skips")


if __name__ == "__main__":
    unittest.main()
