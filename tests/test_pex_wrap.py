"""Unit tests of the PEX wrapper (flow/pex_wrap.py), the fault verdict (flow/pex_expect.py) and the
compare table (tools/pex_compare.py), on Magic-style netlists synthesised from the golden schematic
tests/cases/golden/nlcm_ota_golden_ab.spice: fingers split (as Magic extracts them), nets renamed to
Magic's a_X_Y# form, ports in Magic's order, a substrate node, coupling caps. Each planted defect
(missing finger, wrong width, floating node, short, missing pin) must make the wrapper exit 1.
The end-to-end extraction of the real GDS is `make pex-ci` (flow/pex.mk)."""
import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import pex_wrap  # noqa: E402
import pex_expect  # noqa: E402
import pex_compare  # noqa: E402

SCH = os.path.join(ROOT, "tests", "cases", "golden", "nlcm_ota_golden_ab.spice")
CELL = "nlcm_ota_golden_ab"
PINS = ["inp", "inn", "out", "ibias", "vdd", "vss"]
INTERNAL = {"a": "a_120_40#", "b": "a_960_40#", "c": "w_10_n5#", "d": "a_77_3#", "e": "m2_5_5#",
            "tail": "a_n20_n8#", "mts": "a_300_n8#", "mbs": "a_310_n8#", "sc7": "a_500_n20#", "sc8": "a_520_n20#"}


def magic_like(drop=None, wf_scale=None, short=None, extra_caps=(), ports=None, sub="sub!"):
    """A Magic-style extraction of the golden schematic. drop: device name losing one finger;
    wf_scale: (device, factor) on its finger width; short: (net1, net2) merged."""
    sch = pex_wrap.parse_subckt(open(SCH).read(), CELL)
    rn = dict(INTERNAL)
    if short:
        rn[short[0]] = rn.get(short[1], short[1])

    def n(x):
        return rn.get(x, x)
    lines = []
    k = 0
    for d in pex_wrap.schematic_devices(sch):
        cnt = d["count"] - (1 if drop == d["name"] else 0)
        wf = d["wf"] * (wf_scale[1] if wf_scale and wf_scale[0] == d["name"] else 1.0)
        for i in range(cnt):
            dd, ss = (d["d"], d["s"]) if i % 2 == 0 else (d["s"], d["d"])  # alternating fingers
            b = sub if (d["b"] == "vss" and sub) else d["b"]
            lines.append(f"X{k} {n(dd)} {n(d['g'])} {n(ss)} {n(b)} {d['model']} ad=0.5p pd=3u as=0.25p ps=1.5u "
                         f"w={wf * 1e6:.4g}u l={d['l'] * 1e6:.4g}u")
            k += 1
    caps = [("a", "vss", "12.5f"), ("a", "b", "3.25f"), ("a", "out", "0.75f"), ("out", "vss", "40f"),
            ("e", "vss", "5f"), ("tail", sub or "vss", "8f"), ("c", "vdd", "2f")] + list(extra_caps)
    for i, (x, y, c) in enumerate(caps):
        lines.append(f"C{i} {n(x)} {n(y)} {c}")
    ports = ports or ["vss", "out", "vdd", "inp", "inn", "ibias"]
    return (f"* NGSPICE file created from {CELL}.ext - technology: ihp-sg13g2\n\n"
            f".subckt {CELL} {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends\n")


class WrapTest(unittest.TestCase):
    def run_wrap(self, text, *extra):
        with tempfile.TemporaryDirectory() as t:
            raw = os.path.join(t, "raw.spice")
            out = os.path.join(t, "pex.spice")
            caps = os.path.join(t, "caps.json")
            with open(raw, "w") as f:
                f.write(text)
            p = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "pex_wrap.py"), "--raw", raw,
                                "--schematic", SCH, "--cell", CELL, "--out", out, "--caps", caps, *extra],
                               capture_output=True, text=True)
            res = {"rc": p.returncode, "stdout": p.stdout, "stderr": p.stderr}
            if p.returncode == 0:
                with open(out) as f:
                    res["net"] = f.read()
                with open(caps) as f:
                    res["caps"] = json.load(f)
            return res

    def test_good_extraction_wraps_in_schematic_pin_order(self):
        r = self.run_wrap(magic_like(), "--merge")
        self.assertEqual(r["rc"], 0, r["stderr"])
        sub = pex_wrap.parse_subckt(r["net"], CELL)
        self.assertEqual(sub["ports"], PINS)
        nets = {x for d in sub["devices"] for x in (d["d"], d["g"], d["s"], d["b"])}
        # internal nets carry the schematic names, the substrate is vss, no Magic names remain
        self.assertEqual(nets, set(PINS) | {"a", "b", "c", "d", "e", "tail", "mts", "mbs", "sc7", "sc8"})
        # parallel fingers merged back into the schematic's devices (kit multi-finger form)
        sch = {d["name"]: d for d in pex_wrap.parse_subckt(open(SCH).read(), CELL)["devices"]}
        self.assertEqual(len(sub["devices"]), len(sch))
        for d in sub["devices"]:
            s = sch[d["name"]]
            self.assertEqual((d["d"], d["g"], d["s"], d["b"], d["model"]), (s["d"], s["g"], s["s"], s["b"], s["model"]))
            for k in ("w", "l", "ng"):
                self.assertAlmostEqual(pex_wrap.spice_num(d["params"][k]), pex_wrap.spice_num(s["params"][k]),
                                       msg=f"{d['name']} {k}")
        m1 = {d["name"]: d for d in sub["devices"]}["XM1"]["params"]
        # 4 alternating fingers: 2 drains on a with ad=0.5p, 2 (flipped) with as=0.25p on a
        self.assertAlmostEqual(pex_wrap.spice_num(m1["ad"]), 1.5e-12)
        self.assertAlmostEqual(pex_wrap.spice_num(m1["pd"]), 9e-6)
        self.assertNotIn("sub!", r["net"].split(".subckt")[1])
        c = r["caps"]["nodes"]
        self.assertAlmostEqual(c["a"]["total_ff"], 12.5 + 3.25 + 0.75)
        self.assertAlmostEqual(c["a"]["to"]["b"], 3.25)
        self.assertAlmostEqual(c["tail"]["to"]["vss"], 8.0)
        # diffusions on a: M1 (4 fingers: 2 drains ad=0.5p, 2 sources as=0.25p) and M3C (12: 6 + 6)
        self.assertAlmostEqual(c["a"]["junction_area_um2"], 2 * 0.5 + 2 * 0.25 + 6 * 0.5 + 6 * 0.25)  # M1 4 and M3C 12 fingers

    def test_ngspice_parses_the_wrapped_netlist(self):
        r = self.run_wrap(magic_like())
        self.assertEqual(r["rc"], 0, r["stderr"])
        with tempfile.TemporaryDirectory() as t:
            with open(os.path.join(t, "pex.spice"), "w") as f:
                f.write(r["net"].replace("sg13_lv_nmos", "nm").replace("sg13_lv_pmos", "pm"))
            deck = (".include pex.spice\n.subckt nm d g s b w=1u l=1u ad=0 as=0 pd=0 ps=0\nR1 d s 1meg\n.ends\n"
                    ".subckt pm d g s b w=1u l=1u ad=0 as=0 pd=0 ps=0\nR1 d s 1meg\n.ends\n"
                    f"X1 inp inn out ibias vdd 0 {CELL}\nVdd vdd 0 1.2\nVi inp 0 0.6\nVn inn 0 0.6\n"
                    "Vb ibias 0 0.3\nRo out 0 1meg\n.control\nop\necho OKDONE\n.endc\n.end\n")
            with open(os.path.join(t, "tb.cir"), "w") as f:
                f.write(deck)
            p = subprocess.run(["ngspice", "-b", "tb.cir"], cwd=t, capture_output=True, text=True)
            self.assertIn("OKDONE", p.stdout, p.stdout + p.stderr)
            self.assertNotIn("singular", (p.stdout + p.stderr).lower())

    def test_default_keeps_every_finger(self):
        r = self.run_wrap(magic_like())
        self.assertEqual(r["rc"], 0, r["stderr"])
        self.assertEqual(len(pex_wrap.parse_subckt(r["net"], CELL)["devices"]),
                         # every finger of the golden schematic (array dummies included)
                         sum(d["count"] for d in pex_wrap.schematic_devices(pex_wrap.parse_subckt(open(SCH).read(), CELL))))

    def test_missing_finger_fails(self):
        r = self.run_wrap(magic_like(drop="XM3C"))
        self.assertEqual(r["rc"], 1)
        self.assertIn("M3C", r["stderr"])

    def test_wrong_finger_width_fails(self):
        r = self.run_wrap(magic_like(wf_scale=("XM5", 0.5)))
        self.assertEqual(r["rc"], 1)
        self.assertIn("M5", r["stderr"])

    def test_short_a_out_fails(self):
        r = self.run_wrap(magic_like(short=("a", "out")))
        self.assertEqual(r["rc"], 1, r["stdout"])

    def test_floating_node_fails(self):
        r = self.run_wrap(magic_like(extra_caps=[("a", "m3_99_99#", "1f")]))
        self.assertEqual(r["rc"], 1)
        self.assertIn("floating node m3_99_99#", r["stderr"])

    def test_missing_pin_fails(self):
        r = self.run_wrap(magic_like(ports=["vss", "out", "vdd", "inp", "inn"]))
        self.assertEqual(r["rc"], 1)
        self.assertIn("ibias", r["stderr"])

    def test_substrate_port_tied_to_vss(self):
        r = self.run_wrap(magic_like(ports=["vss", "out", "vdd", "inp", "inn", "ibias", "sub!"]))
        self.assertEqual(r["rc"], 0, r["stderr"])
        self.assertEqual(pex_wrap.parse_subckt(r["net"], CELL)["ports"], PINS)

    def test_unknown_extra_port_fails(self):
        r = self.run_wrap(magic_like(ports=["vss", "out", "vdd", "inp", "inn", "ibias", "w_n62_n62#"]))
        self.assertEqual(r["rc"], 1)


class VerdictTest(unittest.TestCase):
    def report(self, sch_fail, post_fail):
        e = {"row": "pm", "condition": "tt_27", "measured": 55.0, "limit": 60.0, "status": "FAIL"}
        return {"failed_rows": sch_fail, "post_layout_failed_rows": post_fail, "post_layout_entries": [e]}

    def test_caught(self):
        self.assertTrue(pex_expect.verdict(self.report([], ["pm"]), "pm")[0])

    def test_not_caught(self):
        self.assertFalse(pex_expect.verdict(self.report([], []), "pm")[0])
        self.assertFalse(pex_expect.verdict(self.report([], ["gbw"]), "pm")[0])

    def test_schematic_failing_is_not_a_layout_fault(self):
        self.assertFalse(pex_expect.verdict(self.report(["pm"], ["pm"]), "pm")[0])

    def test_cap_visible(self):
        ref = {"nodes": {"a": {"total_ff": 58.6}}}
        self.assertAlmostEqual(pex_expect.cap_delta(ref, {"nodes": {"a": {"total_ff": 73.1}}}, "a")[2], 14.5)
        with tempfile.TemporaryDirectory() as t:
            pr, pf = os.path.join(t, "r.json"), os.path.join(t, "f.json")
            json.dump(ref, open(pr, "w"))
            json.dump({"nodes": {"a": {"total_ff": 60.0}}}, open(pf, "w"))
            self.assertEqual(pex_expect.main(["visible", "--ref", pr, "--fault", pf, "--min-ff", "10"]), 1)
            json.dump({"nodes": {"a": {"total_ff": 75.0}}}, open(pf, "w"))
            self.assertEqual(pex_expect.main(["visible", "--ref", pr, "--fault", pf, "--min-ff", "10"]), 0)

    def test_fault_file_names_its_row(self):
        f = os.path.join(ROOT, "tests", "cases", "variants", "pex_cap_node_a.toml")
        self.assertEqual(pex_expect.expected_row(f), "pm")
        txt = open(f).read()
        self.assertIn('layout = "cap_node_a"', txt)
        # a copy of the default variant but for the name and the fault
        strip = lambda s: [l.split("#")[0].rstrip() for l in s.splitlines()
                           if l.strip() and not l.startswith("#") and not l.startswith("name")]
        body = strip(txt)
        self.assertEqual(body[:-2], strip(open(os.path.join(ROOT, "variants", "default.toml")).read()))


class CompareTest(unittest.TestCase):
    def test_shift_and_caps(self):
        sch = {"meta": {"bias": {"cl": 160e-12}}, "conditions": {"tt_27": {"gbw": 25.0, "pm": 90.0, "p2_khz": 4000},
                                                                 "ss_m40": {"gbw": 30.0, "pm": 90.0}}}
        post = {"meta": {}, "conditions": {"tt_27": {"gbw": 24.0, "pm": 88.0, "p2_khz": 3000},
                                           "ss_m40": {"gbw": 27.0, "pm": 89.0}}}
        caps = {"nodes": {"a": {"total_ff": 290.0, "to": {"vss": 290.0}}}}
        md, rows = pex_compare.build_table(sch, post, caps, {"predicted": {"c_a_ff": 710.0}})
        r = {x["key"]: x for x in rows}
        self.assertAlmostEqual(r["gbw"]["shift_pct"], -4.0)
        self.assertAlmostEqual(r["gbw"]["worst_shift_pct"], -10.0)
        self.assertEqual(r["gbw"]["worst_condition"], "ss_m40")
        self.assertIn("x0.71", r["p2_khz"]["cause"])
        self.assertIn("| a | 290 |", md)


if __name__ == "__main__":
    unittest.main()
