"""xschem views written by the generator (issue 6, part 1).

The schematic of a variant, netlisted by xschem in batch with the kit's xschemrc, must equal the
generator's own SPICE netlist in topology and sizes (tools/xschem_compare.py: device -> model,
w, l, ng, m, gate, bulk, {drain, source}) for the default (class-AB) variant and for a class-A
variant; planted differences (a changed size, uncrossed cascodes) must make the comparison fail;
and the symbol's pins must land on the subcircuit's ports in order when the symbol is placed.
Needs target/release/nlcm and `make generate VARIANT=default` (the test target builds both).
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import xschem_compare as xc  # noqa: E402

NLCM = os.path.join(ROOT, "target", "release", "nlcm")
GOLD = os.path.join(ROOT, "tests", "cases", "golden")
IHP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PINS = ["inp", "inn", "out", "ibias", "vdd", "vss"]
# symbol pin ends, as drawn by crates/nlcm/src/xschem.rs::symbol
PIN_XY = {"inp": (-80, -30), "inn": (-80, 0), "ibias": (-80, 30), "out": (80, 0), "vdd": (0, -80), "vss": (0, 80)}


def read(path):
    with open(path) as f:
        return f.read()


def write(path, text):
    with open(path, "w") as f:
        f.write(text)


def generate(variant_toml, sizing_toml, out):
    r = subprocess.run([NLCM, "generate", variant_toml, "--sizing", sizing_toml, "--out", out],
                       capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(r.stderr)


class XschemViews(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.mkdtemp(prefix="test_views_xschem_")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp, ignore_errors=True)

    def golden(self, name, sizing_text=None, variant_text=None):
        """Generate golden variant `name` (optionally with an edited sizing / variant) -> folder."""
        out = tempfile.mkdtemp(dir=self.tmp, prefix=name + "_")
        vt = os.path.join(GOLD, name + ".toml")
        st = os.path.join(GOLD, name + ".sizing.toml")
        if variant_text is not None:
            vt = os.path.join(out, "variant.toml")
            write(vt, variant_text)
        if sizing_text is not None:
            st = os.path.join(out, "sizing.toml")
            write(st, sizing_text)
        generate(vt, st, out)
        return out, "nlcm_ota_" + name

    def check_equal(self, folder, cell):
        net = xc.netlist_schematic(os.path.join(folder, cell + ".sch"), IHP, os.path.join(folder, "xs"))
        spice = read(os.path.join(folder, cell + ".spice"))
        self.assertEqual(xc.compare(net, spice), [])
        n = len(xc.parse_subckt(spice)[2])
        self.assertGreaterEqual(n, 11)
        # xschem's port order is the generator's
        self.assertEqual(xc.parse_subckt(net)[1], PINS)
        return net

    def test_default_variant(self):
        b = os.path.join(ROOT, "build", "default")
        cell = "nlcm_ota_default"
        if not os.path.exists(os.path.join(b, cell + ".sch")):
            self.fail("build/default has no schematic: run `make generate VARIANT=default`")
        folder = tempfile.mkdtemp(dir=self.tmp)
        for ext in ("sch", "sym", "spice"):
            shutil.copy(os.path.join(b, f"{cell}.{ext}"), folder)
        net = self.check_equal(folder, cell)
        self.assertIn("XM3C a b c vdd sg13_lv_pmos", net)  # cross-coupled cascodes

    def test_class_a_variant(self):
        folder, cell = self.golden("golden_a")
        net = self.check_equal(folder, cell)
        self.assertNotIn("XM3C", net)

    def test_class_ab_golden(self):
        self.check_equal(*self.golden("golden_ab"))

    def test_planted_size_fails(self):
        """A schematic generated with M5 15 % wider must not match the unplanted netlist."""
        text = read(os.path.join(GOLD, "golden_ab.sizing.toml"))
        planted, n = re.subn(r"(\[devices\.M5\]\nwf_nm = )(\d+)", lambda m: m.group(1) + str(int(m.group(2)) * 23 // 20 // 5 * 5), text)
        self.assertEqual(n, 1)
        folder, cell = self.golden("golden_ab", sizing_text=planted)
        net = xc.netlist_schematic(os.path.join(folder, cell + ".sch"), IHP, os.path.join(folder, "xs"))
        diffs = xc.compare(net, read(os.path.join(GOLD, cell + ".spice")))
        self.assertEqual(len(diffs), 1, diffs)
        self.assertTrue(diffs[0].startswith("M5: w_nm"), diffs)
        # and the command-line tool exits non-zero on it
        r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "xschem_compare.py"),
                            os.path.join(folder, cell + ".sch"), os.path.join(GOLD, cell + ".spice"),
                            "--ihp", IHP, "--workdir", os.path.join(folder, "xs2")], capture_output=True, text=True)
        self.assertEqual(r.returncode, 1, r.stdout + r.stderr)

    def test_planted_topology_fails(self):
        """Uncrossed cascodes (same sizes, different gates) must not match the class-AB netlist."""
        vt = read(os.path.join(GOLD, "golden_ab.toml")) + "\n[faults]\ncascode_uncrossed = true\n"
        folder, cell = self.golden("golden_ab", variant_text=vt)
        net = xc.netlist_schematic(os.path.join(folder, cell + ".sch"), IHP, os.path.join(folder, "xs"))
        diffs = xc.compare(net, read(os.path.join(GOLD, cell + ".spice")))
        self.assertEqual(sorted(d.split(":")[0] for d in diffs), ["M3C", "M4C"], diffs)

    def test_compare_is_source_drain_symmetric_only(self):
        base = ".subckt c a b\nXM1 a g b vss sg13_lv_nmos w=1u l=1u ng=1 m=1\n.ends\n"
        self.assertEqual(xc.compare(base, base.replace("XM1 a g b", "XM1 b g a")), [])
        self.assertNotEqual(xc.compare(base, base.replace("XM1 a g b", "XM1 g a b")), [])
        self.assertNotEqual(xc.compare(base, base.replace("l=1u", "l=1.005u")), [])
        self.assertNotEqual(xc.compare(base, base.replace("sg13_lv_nmos", "sg13_lv_pmos")), [])

    def test_missing_symbol_is_caught(self):
        folder, cell = self.golden("golden_a")
        sch = os.path.join(folder, cell + ".sch")
        text = read(sch)
        self.assertIn("sg13g2_pr/sg13_lv_nmos.sym", text)
        write(sch, text.replace("sg13g2_pr/sg13_lv_nmos.sym", "sg13g2_pr/no_such_nmos.sym"))
        with self.assertRaises(RuntimeError):
            xc.netlist_schematic(sch, IHP, os.path.join(folder, "xs"))

    def test_symbol_pins_map_to_ports(self):
        """Place the generated symbol in a wrapper schematic with a label on each pin end: the
        instance line must connect the labels in the subcircuit's port order."""
        folder, cell = self.golden("golden_ab")
        sym = os.path.join(folder, cell + ".sym")
        lines = ["v {xschem version=3.4.4 file_version=1.2\n}", "G {}", "K {}", "V {}", "S {}", "E {}",
                 f"C {{{sym}}} 0 0 0 0 {{name=x1}}"]
        for i, (pin, (x, y)) in enumerate(sorted(PIN_XY.items())):
            lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{i} lab=n_{pin}}}")
        wrap = os.path.join(folder, "wrap.sch")
        write(wrap, "\n".join(lines) + "\n")
        rc = os.path.join(IHP, "libs.tech", "xschem", "xschemrc")
        subprocess.run(["xschem", "--rcfile", rc, "-n", "-s", "-q", "-x", "-o", folder, wrap],
                       capture_output=True, text=True, timeout=120, cwd=folder)
        net = read(os.path.join(folder, "wrap.spice"))
        self.assertNotIn("IS MISSING", net)
        inst = [l.split() for l in net.splitlines() if l.lower().startswith("x1 ")]
        self.assertEqual(len(inst), 1, net)
        self.assertEqual(inst[0][1:], [f"n_{p}" for p in PINS] + [cell])


if __name__ == "__main__":
    unittest.main()
