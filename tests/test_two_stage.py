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

    @unittest.skipUnless(os.path.exists(CHAR), "build/char.json not made (make build/char.json)")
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


if __name__ == "__main__":
    unittest.main()
