"""xschem views written by the generator (issue 6, part 1).

The schematic of a variant, netlisted by xschem in batch with the kit's xschemrc, must equal the
generator's own SPICE netlist in topology and sizes (tools/xschem_compare.py: device -> model,
w, l, ng, m, gate, bulk, {drain, source}) for the default (class-AB) variant and for a class-A
variant; planted differences (a changed size, uncrossed cascodes) must make the comparison fail;
and the symbol's pins must land on the subcircuit's ports in order when the symbol is placed.
The two-stage (TwoStageViews): its schematic, with the kit's cap_cmim and rhigh symbols, netlists to its
SPICE netlist card for card (MOS, MIM and resistor sizes and terminals), and a schematic with one MIM
size changed, the resistor's length or substrate changed or the MIM's plates swapped must fail
(xschem_compare.py exits 1).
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


def generate(variant_toml, sizing_toml, out, test_faults=False):
    """`nlcm generate`; `test_faults`: the variant plants a fault (a test input: --test-faults)."""
    r = subprocess.run([NLCM, "generate", variant_toml, "--sizing", sizing_toml, "--out", out]
                       + (["--test-faults"] if test_faults else []), capture_output=True, text=True)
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
        generate(vt, st, out, test_faults=variant_text is not None and "[faults]" in variant_text)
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

    def _damaged_reference(self, folder, cell, script):
        """The golden netlist with a deliberate test bug of tests/faults/bench/ applied to a copy."""
        ref = os.path.join(folder, cell + "_damaged.spice")
        with open(ref, "w") as f:
            f.write(read(os.path.join(GOLD, cell + ".spice")))
        subprocess.run([sys.executable, os.path.join(ROOT, "tests", "faults", "bench", script), ref, cell], check=True,
                       cwd=os.path.join(ROOT, "tests", "faults", "bench"))
        return ref

    def test_planted_size_fails(self):
        """The schematic must not match a copy of its netlist with M5 drawn at half its width (the damage
        tests/faults/bench/m5_half.py), and the difference is M5's width alone."""
        folder, cell = self.golden("golden_ab")
        net = xc.netlist_schematic(os.path.join(folder, cell + ".sch"), IHP, os.path.join(folder, "xs"))
        ref = self._damaged_reference(folder, cell, "m5_half.py")
        diffs = xc.compare(net, read(ref))
        self.assertEqual(len(diffs), 1, diffs)
        self.assertTrue(diffs[0].startswith("M5: w_nm"), diffs)
        # and the command-line tool exits non-zero on it
        r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "xschem_compare.py"),
                            os.path.join(folder, cell + ".sch"), ref,
                            "--ihp", IHP, "--workdir", os.path.join(folder, "xs2")], capture_output=True, text=True)
        self.assertEqual(r.returncode, 1, r.stdout + r.stderr)

    def test_planted_topology_fails(self):
        """Uncrossed cascodes (same sizes, different gates; tests/faults/bench/uncrossed.py on a copy of the
        netlist) must not match the class-AB schematic."""
        folder, cell = self.golden("golden_ab")
        net = xc.netlist_schematic(os.path.join(folder, cell + ".sch"), IHP, os.path.join(folder, "xs"))
        diffs = xc.compare(net, read(self._damaged_reference(folder, cell, "uncrossed.py")))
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
        placed_symbol_pins(self, folder, cell)


def placed_symbol_pins(test, folder, cell):
    """Place `<folder>/<cell>.sym` in a wrapper schematic with a label on each pin end: the instance
    line must connect the labels in the subcircuit's port order."""
    sym = os.path.join(folder, cell + ".sym")
    lines = ["v {xschem version=3.4.4 file_version=1.2\n}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{sym}}} 0 0 0 0 {{name=x1}}"]
    for i, (pin, (x, y)) in enumerate(sorted(PIN_XY.items())):
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{i} lab=n_{pin}}}")
    wrap = os.path.join(folder, "wrap.sch")
    write(wrap, "\n".join(lines) + "\n")
    rc = os.path.join(IHP, "libs.tech", "xschem", "xschemrc")
    os.makedirs(os.path.join(os.path.expanduser("~"), ".xschem"), exist_ok=True)  # fresh HOME: see xschem_compare
    subprocess.run(["xschem", "--rcfile", rc, "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-o", folder, wrap],
                   capture_output=True, text=True, cwd=folder)
    net = read(os.path.join(folder, "wrap.spice"))
    test.assertNotIn("IS MISSING", net)
    inst = [l.split() for l in net.splitlines() if l.lower().startswith("x1 ")]
    test.assertEqual(len(inst), 1, net)
    test.assertEqual(inst[0][1:], [f"n_{p}" for p in PINS] + [cell])


TS = os.path.join(ROOT, "designs", "two_stage")


class TwoStageViews(unittest.TestCase):
    """The two-stage's views, generated from the committed inputs of designs/two_stage/."""

    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.mkdtemp(prefix="test_views_xschem_ts_")
        cls.dirs = {}
        # variant name (cell ts_ota_<name>) -> its file and sizing there
        for variant, toml, sizing in (("cl160", "ts_cl160.toml", "cl160_sizing.toml"),
                                      ("cl160_class_a", "ts_cl160_class_a.toml", "cl160_class_a_sizing.toml")):
            out = os.path.join(cls.tmp, variant)
            os.makedirs(out)
            generate(os.path.join(TS, "variants", toml), os.path.join(TS, sizing), out)
            cls.dirs[variant] = out

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp, ignore_errors=True)

    def netlist(self, variant, edit=None):
        """xschem's netlist of the variant's schematic, after `edit` (text -> text) on a copy of it."""
        cell = "ts_ota_" + variant
        folder = tempfile.mkdtemp(dir=self.tmp, prefix=variant + "_")
        sch = os.path.join(folder, cell + ".sch")
        text = read(os.path.join(self.dirs[variant], cell + ".sch"))
        if edit is not None:
            edited = edit(text)
            self.assertNotEqual(edited, text, "the planted edit changed nothing")
            text = edited
        write(sch, text)
        return sch, xc.netlist_schematic(sch, IHP, os.path.join(folder, "xs"))

    def spice(self, variant):
        return os.path.join(self.dirs[variant], "ts_ota_" + variant + ".spice")

    def test_equal_with_passives(self):
        for variant in self.dirs:
            _, net = self.netlist(variant)
            spice = read(self.spice(variant))
            self.assertEqual(xc.compare(net, spice), [], variant)
            name, ports, devs = xc.parse_subckt(net)
            self.assertEqual(ports, PINS)
            self.assertEqual(set(devs), set(xc.parse_subckt(spice)[2]))
            self.assertEqual(devs["CC"][:2], ("cap", "cap_cmim"))
            self.assertEqual(devs["CC"][2:4], (31600.0, 31600.0))
            self.assertEqual(devs["RZ"][:2], ("res", "rhigh"))
            self.assertEqual(devs["RZ"][-2], "vss")  # the substrate terminal from the symbol's body
            self.assertGreaterEqual(sum(v[0] == "mos" for v in devs.values()), 13)  # class A: 13

    def test_planted_mim_size_fails(self):
        """The MIM 31.6 um -> 30 um wide in the schematic only: one difference, and exit 1."""
        sch, net = self.netlist("cl160", lambda t: t.replace("model=cap_cmim w=31.6e-6 ", "model=cap_cmim w=30e-6 "))
        self.assertEqual(xc.compare(net, read(self.spice("cl160"))), ["CC: w_nm 30000.0!=31600.0"])
        r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "xschem_compare.py"), sch, self.spice("cl160"),
                            "--ihp", IHP, "--workdir", os.path.join(os.path.dirname(sch), "xs2")],
                           capture_output=True, text=True)
        self.assertEqual(r.returncode, 1, r.stdout + r.stderr)
        self.assertIn("CC: w_nm", r.stdout)

    def test_planted_resistor_and_plates_fail(self):
        spice = read(self.spice("cl160"))
        cases = [
            (lambda t: re.sub(r"(model=rhigh w=\S+ l=)11\.5e-6", r"\g<1>12e-6", t), "RZ: l_nm 12000.0!=11500.0"),
            (lambda t: t.replace("body=vss", "body=vdd"), "RZ: sub vdd!=vss"),
            (lambda t: t.replace("b=0 body=vss", "b=1 body=vss"), "RZ: b 1!=0"),
        ]
        for edit, want in cases:
            _, net = self.netlist("cl160", edit)
            self.assertEqual(xc.compare(net, spice), [want])
        # the MIM's plates swapped: the two labels of CC exchanged (top plate nz, bottom plate out)
        def swap(t):
            lines = t.splitlines(keepends=True)
            i = next(k for k, l in enumerate(lines) if "{name=CC " in l)
            body = "".join(lines[i + 1:i + 5]).replace("lab=nz", "lab=@@").replace("lab=out", "lab=nz").replace("lab=@@", "lab=out")
            return "".join(lines[:i + 1]) + body + "".join(lines[i + 5:])
        _, net = self.netlist("cl160", swap)
        self.assertEqual(xc.compare(net, spice), ["CC: plus out!=nz, minus nz!=out"])

    def test_symbol_pins_map_to_ports(self):
        folder = tempfile.mkdtemp(dir=self.tmp, prefix="sym_")
        shutil.copy(os.path.join(self.dirs["cl160"], "ts_ota_cl160.sym"), folder)
        placed_symbol_pins(self, folder, "ts_ota_cl160")

    def test_missing_passive_symbol_is_caught(self):
        with self.assertRaises(RuntimeError):
            self.netlist("cl160", lambda t: t.replace("sg13g2_pr/rhigh.sym", "sg13g2_pr/no_such_res.sym"))

    def test_compare_passive_cards(self):
        base = (".subckt c a b\nXRZ a n vss rhigh w=0.5u l=11.5u\nXCC n b cap_cmim w=31.6u l=31.6u\n"
                "XM1 a g b vss sg13_lv_nmos w=1u l=1u ng=1 m=1\n.ends\n")
        same = [
            base.replace("w=31.6u l=31.6u", "w=31.6e-6 l=31.6e-6 m=1"),  # numbers, default m
            base.replace("l=11.5u", "l=11.5u m=1 b=0"),  # the kit's defaults written out
            base.replace("XRZ a n vss", "XRZ n a vss"),  # a resistor is symmetric
        ]
        for other in same:
            self.assertEqual(xc.compare(base, other), [], other)
        differ = [
            base.replace("w=31.6u l=31.6u", "w=31.6u l=31.5u"),
            base.replace("cap_cmim w=31.6u l=31.6u", "cap_cmim w=31.6u l=31.6u m=2"),
            base.replace("XCC n b", "XCC b n"),  # the MIM's plates are not
            base.replace("XRZ a n vss", "XRZ a n vdd"),
            base.replace("l=11.5u", "l=11.5u b=1"),
            base.replace("rhigh", "rppd"),
            base.replace("cap_cmim w=31.6u", "cap_cmim mm_ok=1 w=31.6u"),  # a parameter the other lacks
        ]
        for other in differ:
            self.assertNotEqual(xc.compare(base, other), [], other)
        for bad in (base.replace("rhigh", "res_ideal"), base.replace("XRZ a n vss", "XRZ a n")):
            with self.assertRaises(ValueError):
                xc.parse_subckt(bad)


if __name__ == "__main__":
    unittest.main()
