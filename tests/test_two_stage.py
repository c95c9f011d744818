"""The two-stage OTA's hand-written netlists (designs/two_stage/, docs/two-stage-milestone.md): they are what
sizing/two_stage_hand.py writes from build/char.json, and they hold kit devices only (no ideal element)."""
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "designs", "two_stage")
CHAR = os.path.join(ROOT, "build", "char.json")
NETLISTS = ("ts_ota_cl160.spice", "ts_ota_cl160_class_a.spice")
KIT_DEVICES = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2, "rhigh": 3}


def subckt_cards(text):
    """(subckt name, pins, instance lines) of the one subcircuit of a netlist."""
    inside, name, pins, cards = False, None, None, []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            f = s.split()
            inside, name, pins = True, f[1], f[2:]
        elif low.startswith(".ends"):
            inside = False
        elif inside:
            cards.append(s)
    return name, pins, cards


def kit_only(cards):
    """Problems of instance cards: anything but an X-card of a kit device with its pin count."""
    bad = []
    for c in cards:
        f = c.split()
        if not f[0].upper().startswith("X"):
            bad.append(f"{f[0]}: element {f[0][0]!r} is not a kit device instance")
            continue
        model = next((x for x in f[1:] if x in KIT_DEVICES), None)
        if model is None:
            bad.append(f"{f[0]}: no kit device model")
        elif f.index(model) - 1 != KIT_DEVICES[model]:
            bad.append(f"{f[0]}: {model} with {f.index(model) - 1} pins")
    return bad


class TwoStageNetlists(unittest.TestCase):
    def test_kit_devices_only_and_pins(self):
        for n in NETLISTS:
            with open(os.path.join(DESIGN, n)) as f:
                name, pins, cards = subckt_cards(f.read())
            self.assertEqual(pins, ["inp", "inn", "out", "ibias", "vdd", "vss"], n)
            self.assertEqual(kit_only(cards), [], n)
            models = {c.split()[next(i for i, x in enumerate(c.split()) if x in KIT_DEVICES)] for c in cards}
            self.assertTrue({"cap_cmim", "rhigh"} <= models, f"{n}: Miller capacitor and resistor as kit devices")

    def test_ideal_elements_are_caught(self):
        # the check above can fail: an ideal capacitor, resistor, source or a foreign model is named
        cards = ["XM1 d g s b sg13_lv_nmos w=1u l=1u", "C1 a b 1p", "R1 a b 1k", "I1 a b 1n",
                 "XR a b rppd w=1u l=1u", "XC a b vss cap_cmim w=9u l=9u"]
        bad = kit_only(cards)
        self.assertEqual(len(bad), 5, bad)

    def test_netlists_are_the_hand_sizing(self):
        with tempfile.TemporaryDirectory() as d:
            subprocess.run([sys.executable, os.path.join(ROOT, "sizing", "two_stage_hand.py"), "--variant",
                            os.path.join(DESIGN, "variants", "ts_cl160.toml"), "--char", CHAR, "--out-dir", d],
                           check=True, capture_output=True)
            for n in NETLISTS + ("cl160_sizing.toml", "cl160_class_a_sizing.toml"):
                with open(os.path.join(d, n)) as a, open(os.path.join(DESIGN, n)) as b:
                    self.assertEqual(a.read(), b.read(), f"{n} differs from sizing/two_stage_hand.py's output")

    def test_passive_sizes(self):
        # CC = 1.5 pF of MIM (1.5 fF/um^2), RZ about 1.5 / gm_MP of rhigh (1360 ohm/sq, weff = w - 0.04 um)
        with open(os.path.join(DESIGN, NETLISTS[0])) as f:
            text = f.read()
        w, l = (float(x) for x in re.search(r"cap_cmim w=([\d.]+)u l=([\d.]+)u", text).groups())
        self.assertAlmostEqual(w * l * 1.5e-3, 1.5, delta=0.05)
        w, l = (float(x) for x in re.search(r"rhigh w=([\d.]+)u l=([\d.]+)u", text).groups())
        self.assertTrue(25e3 < 1360 * l / (w - 0.04) < 50e3)


NLCM = os.path.join(ROOT, "target", "release", "nlcm")
# the window of the current into ibias that `nlcm check` accepts for the two-stage (crates/nlcm/src/two_stage.rs)
RUST = open(os.path.join(ROOT, "crates", "nlcm", "src", "two_stage.rs")).read()
IB_MIN_NA = float(re.search(r"TS_IBIAS_MIN_PA: f64 = ([0-9_.]+);", RUST).group(1).replace("_", "")) * 1e-3
IB_MAX_NA = float(re.search(r"TS_IBIAS_MAX_PA: f64 = ([0-9_.]+);", RUST).group(1).replace("_", "")) * 1e-3


def ts_variant(name, ib_na, cl, supply, bias=16):
    return (f'name = "{name}"\ntopology = "two_stage"\nsupply_mv = {supply}\n'
            f"tail_current_pa = {round(ib_na * 1e3 * bias)}\nbias_ratio = {bias}\nload_class_pf = {cl}\n")


class IbiasWindow(unittest.TestCase):
    """What `nlcm check` accepts of a two-stage variant, sizing/two_stage_hand.py builds: over the window of the
    current into ibias (tail_current_pa / bias_ratio), every load class, supplies 0.9..1.5 V and bias ratios, the
    hand sizing gives devices the generator draws (both netlists), and at its corners `nlcm generate` draws both
    cells; just outside it `nlcm check` refuses naming tail_current_pa (issue 27: the two-stage's check used to
    accept 10 nA..100 uA, and two_stage_hand.py crashed or wrote sizes the generator refused)."""

    def test_the_window_is_built(self):
        sys.path.insert(0, os.path.join(ROOT, "sizing"))
        import json
        import two_stage_hand as th
        with open(CHAR) as f:
            char = json.load(f)
        n = 0
        for cl in (10, 47, 160):
            for supply in (900, 1200, 1500):
                for k in range(21):
                    ib = IB_MIN_NA + (IB_MAX_NA - IB_MIN_NA) * k / 20
                    for bias in (1, 16, 64):
                        v = {"name": "w", "topology": "two_stage", "supply_mv": supply, "bias_ratio": bias,
                             "tail_current_pa": round(ib * 1e3 * bias), "load_class_pf": cl}
                        D, A, passives, cur, cur_a, x = th.design(v, char)
                        th.predict(v, char, D, passives, cur, cur_a, x)
                        self.assertIsNone(th.buildable(D, A), v)
                        n += 1
        self.assertEqual(n, 3 * 3 * 21 * 3)

    def test_corners_generate_and_outside_is_refused(self):
        with tempfile.TemporaryDirectory() as d:
            for i, (ib, cl, supply) in enumerate(((IB_MIN_NA, 10, 900), (IB_MIN_NA, 160, 1500), (IB_MAX_NA, 10, 1500),
                                                 (IB_MAX_NA, 47, 900), (IB_MAX_NA, 160, 1500))):
                name = f"c{i}"
                vf = os.path.join(d, name + ".toml")
                with open(vf, "w") as f:
                    f.write(ts_variant(name, ib, cl, supply))
                hand_dir = os.path.join(d, name)
                r = subprocess.run([sys.executable, os.path.join(ROOT, "sizing", "two_stage_hand.py"), "--variant", vf,
                                    "--char", CHAR, "--out-dir", hand_dir, "--class-a-variant", os.path.join(hand_dir, "ca.toml")],
                                   capture_output=True, text=True)
                self.assertEqual(r.returncode, 0, r.stderr)
                for v, sz in ((vf, f"{name}_sizing.toml"), (os.path.join(hand_dir, "ca.toml"), f"{name}_class_a_sizing.toml")):
                    g = subprocess.run([NLCM, "generate", v, "--sizing", os.path.join(hand_dir, sz), "--out", os.path.join(hand_dir, "g")],
                                       capture_output=True, text=True)
                    self.assertEqual(g.returncode, 0, f"{ib} nA, {cl} pF, {supply} mV: {g.stderr}")
            for ib in (IB_MIN_NA * 0.99, IB_MAX_NA * 1.01):
                vf = os.path.join(d, "out.toml")
                with open(vf, "w") as f:
                    f.write(ts_variant("out", ib, 160, 1200))
                r = subprocess.run([NLCM, "check", vf], capture_output=True, text=True)
                self.assertEqual(r.returncode, 2, r.stdout)
                self.assertIn("parameter `tail_current_pa`", r.stderr)


if __name__ == "__main__":
    unittest.main()
