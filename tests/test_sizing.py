"""Hand-analysis equations (sizing/nlcm_hand.py) against the paper and against themselves."""
import json
import math
import os
import random
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import nlcm_hand as h  # noqa: E402
import characterise  # noqa: E402

BAD = os.path.join(ROOT, "tests", "cases", "bad")
GOLD = os.path.join(ROOT, "tests", "cases", "golden")
CHAR = os.path.join(ROOT, "build", "char.json")
# The sizing reads only the design densities (and, for the Gm check, the PMOS slope factor): this is
# enough to size any variant without running the characterisation bench.
DENSITY_CHAR = {"design_densities": {k: v[1] for k, v in characterise.DENSITIES.items()}, "pmos": {"n": 1.23}}


class Eq6(unittest.TestCase):
    def test_x_at_50mV_reproduces_paper(self):
        # Paper section II-D: VDS3 = 50 mV -> x ~ 3 with n = 1.5, Vt = 26 mV.
        x = float(h.x_eq6(0.050, 1.5, vt=0.026))
        self.assertAlmostEqual(x, 3.0, delta=0.15)

    def test_inverse_round_trip(self):
        for v in (0.02, 0.05, 0.08, 0.12):
            x = float(h.x_eq6(v, 1.3))
            self.assertAlmostEqual(h.invert(lambda u: h.x_eq6(u, 1.3), x), v, places=6)
            xs = float(h.x_shared_well(v))
            self.assertAlmostEqual(h.invert(h.x_shared_well, xs), v, places=6)

    def test_shared_well_needs_larger_x(self):
        # Body effect of M3C (bulk at VDD) costs cascode width: x_shared > x_eq6 for any n > 1.
        for n in (1.2, 1.5):
            self.assertGreater(float(h.x_shared_well(0.05)), float(h.x_eq6(0.05, n)))

    def test_k1eff_and_stability_condition(self):
        self.assertAlmostEqual(float(h.k1eff(1.0, 0.05, vt=0.026)), 1 / (1 - math.exp(-0.05 / 0.026)), places=9)
        # x = 1 in a shared well: gm3 ro3 = x/n < 1 -> the pole at node A is in the right half-plane (eq. 8).
        v1 = h.invert(h.x_shared_well, 1.0)
        self.assertLess(float(h.gm3_ro3_triode_edge(v1, 1.23)), 1.0)
        self.assertLess(float(h.eq7_factor(h.gm3_ro3_triode_edge(v1, 1.23))), 0.0)

    def test_cli_json(self):
        r = subprocess.run([sys.executable, os.path.join(ROOT, "sizing/nlcm_hand.py"), "--vds3", "50m", "--n", "1.5",
                            "--json"], capture_output=True, text=True, check=True)
        d = json.loads(r.stdout)
        self.assertIn("x", d)
        self.assertAlmostEqual(d["x"], 3.1, delta=0.2)

    def test_cli_rejects_bad_vds3(self):
        r = subprocess.run([sys.executable, os.path.join(ROOT, "sizing/nlcm_hand.py"), "--vds3", "-5m", "--json"],
                           capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("--vds3", r.stderr)


def nlcm(*args):
    exe = h.nlcm_binary()
    if not os.path.exists(exe):
        raise AssertionError(f"{exe} is missing: run `cargo build --release` first")
    return subprocess.run([exe, *args], capture_output=True, text=True)


def hand(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "sizing", "nlcm_hand.py"), *args],
                          capture_output=True, text=True)


def expect_field(path):
    with open(path) as f:
        for line in f:
            if line.startswith("# expect-field: "):
                return line.split(": ", 1)[1].strip()
    raise AssertionError(f"{path} lacks '# expect-field:'")


class Refusals(unittest.TestCase):
    """nlcm_hand.py refuses what `nlcm check` refuses and what it cannot size itself; exit 2, nothing written."""

    def setUp(self):
        self.tmp = tempfile.mkdtemp(prefix="test_sizing_")
        self.addCleanup(shutil.rmtree, self.tmp, True)

    def test_bad_files_exit_2_and_write_nothing(self):
        char = CHAR if os.path.exists(CHAR) else os.path.join(self.tmp, "no_char.json")
        for case in ("vds3_negative_gm", "vds3_x_above_32", "k_tiny", "bias_ratio_mb_narrow", "vds3_and_x",
                     "x_m3c_fingers", "tail_m1_narrow", "name_quote", "name_backslash", "unknown_key"):
            path = os.path.join(BAD, case + ".toml")
            out_dir = os.path.join(self.tmp, case)
            r = hand("--variant", path, "--char", char, "--out", os.path.join(out_dir, "sizing.toml"))
            self.assertEqual(r.returncode, 2, f"{case}: {r.stdout}{r.stderr}")
            self.assertIn(f"parameter `{expect_field(path)}`", r.stderr, case)
            self.assertNotIn("Traceback", r.stderr, case)
            self.assertFalse(os.path.exists(out_dir), f"{case}: {out_dir} was created")
        self.assertEqual(os.listdir(self.tmp), [])

    def test_refused_into_existing_folder_leaves_it_empty(self):
        r = hand("--variant", os.path.join(BAD, "k_tiny.toml"), "--char", CHAR, "--out", os.path.join(self.tmp, "s.toml"))
        self.assertEqual(r.returncode, 2, r.stderr)
        self.assertEqual(os.listdir(self.tmp), [])

    def test_own_checks_name_the_field(self):
        """Without nlcm check in front, the sizing still refuses, worded on the user's field."""
        with open(os.path.join(GOLD, "golden_ab.toml"), "rb") as f:
            base = tomllib.load(f)
        for edit, field in (({"mirror_ratio_k": 1e-4}, "mirror_ratio_k"), ({"bias_ratio": 64}, "bias_ratio"),
                            ({"tail_current_pa": 10_000}, "tail_current_pa"),
                            ({"tail_current_pa": 10_000_000, "bias_ratio": 16}, "vds3_mv")):
            v = dict(base, **edit)
            x, vds3, dev = h.size_variant(v, DENSITY_CHAR)
            with self.assertRaises(h.Refused) as cm:
                h.check_sizing(v, DENSITY_CHAR, x, vds3, dev)
            self.assertTrue(str(cm.exception).startswith(f"parameter `{field}`:"), str(cm.exception))
        # Gm > 0 with the measured slope factor: n = 1.8 moves the limit Vt ln(1 + n) to 26.6 mV
        v = dict(base, vds3_mv=26)
        x, vds3, dev = h.size_variant(v, DENSITY_CHAR)
        h.check_sizing(v, DENSITY_CHAR, x, vds3, dev)
        steep = dict(DENSITY_CHAR, pmos={"n": 1.8})
        with self.assertRaisesRegex(h.Refused, r"^parameter `vds3_mv`: 26 mV is below 27 mV: .*negative Gm"):
            h.check_sizing(v, steep, x, vds3, dev)
        # x = 1 (the planted phase-margin fault) is exempt: sized, not refused
        v = dict(base, cascode_ratio_x=1.0)
        del v["vds3_mv"]
        h.check_sizing(v, steep, *h.size_variant(v, steep))

    def test_rust_and_python_agree_on_geometry(self):
        """crates/nlcm/src/hand.rs predicts the fingers of size_variant: over a sweep, `nlcm check` refuses a
        device exactly when the sizing does, with the same message, and accepts what the sizing can draw."""
        with open(os.path.join(GOLD, "golden_ab.toml"), "rb") as f:
            base = tomllib.load(f)
        rnd = random.Random(9)
        lens = [130, 350, 500, 1000, 2000, 4000, 8000]
        n_geom = n_ok = 0
        for i in range(250):
            v = dict(base, topology=rnd.choice(["class_ab", "class_ab", "class_a"]),
                     tail_current_pa=int(10 ** rnd.uniform(4.5, 7.3)), bias_ratio=rnd.randint(1, 40),
                     mirror_ratio_k=rnd.choice([float(rnd.randint(1, 8)), round(10 ** rnd.uniform(-1.3, 1.0), 3)]))
            v.pop("vds3_mv", None)
            if rnd.random() < 0.5:
                v["vds3_mv"] = rnd.randint(25, 90)
            else:
                v["cascode_ratio_x"] = round(rnd.uniform(1, 32), 3)
            ll = rnd.choice(lens)
            v["lengths_nm"] = dict(input=rnd.choice(lens), load=ll, cascode=ll, output=ll,
                                   # (130 nm is refused for class AB: M7C/M8C are drawn at half of it)
                                   out_mirror=rnd.choice(lens[1:]), tail=rnd.choice(lens))
            path = os.path.join(self.tmp, "v.toml")
            with open(path, "w") as f:
                f.write(to_variant_toml(v))
            r = nlcm("check", path)
            rust = r.stderr.strip().removeprefix("nlcm: error: ").removeprefix(path + ": ")
            try:
                h.check_sizing(v, DENSITY_CHAR, *h.size_variant(v, DENSITY_CHAR))
                py = ""
            except h.Refused as e:
                py = str(e)
            if r.returncode == 0:
                self.assertEqual(py, "", v)
                n_ok += 1
            elif "finger" in rust:
                self.assertEqual(py, rust, v)
                n_geom += 1
        self.assertGreater(n_ok, 10)
        self.assertGreater(n_geom, 30)


def to_variant_toml(v):
    lines = []
    for k, val in v.items():
        if isinstance(val, dict):
            continue
        lines.append(f"{k} = {val!r}" if not isinstance(val, str) else f"{k} = {h.toml_str(val)}")
    for k, val in v.items():
        if isinstance(val, dict):
            lines += ["", f"[{k}]"] + [f"{kk} = {h.toml_str(vv) if isinstance(vv, str) else vv}" for kk, vv in val.items()]
    return "\n".join(lines) + "\n"


class SizingFile(unittest.TestCase):
    def test_odd_names_are_escaped(self):
        """Names are identifiers by `nlcm check`, but the writer escapes whatever it is given."""
        dev = {"M1": {"wf_nm": 1000, "l_nm": 1000, "ng": 2, "m": 1}}
        for name in ['de"fault', "back\\slash", "new\nline", "tab\tand \u00e9", 'x"\\"y']:
            text = h.to_toml({"name": name}, 3.0, dev, {"x": 3.0}, "fnv1a64:0123456789abcdef")
            d = tomllib.loads(text)
            self.assertEqual(d["variant"], name)
            self.assertEqual(d["params_hash"], "fnv1a64:0123456789abcdef")
            self.assertTrue(text.splitlines()[0].startswith("# Sizing of variant"))

    def test_sizing_records_the_parameter_hash(self):
        variant = os.path.join(GOLD, "golden_ab.toml")
        out = tempfile.mkdtemp(prefix="test_sizing_")
        self.addCleanup(shutil.rmtree, out, True)
        target = os.path.join(out, "sizing.toml")
        r = hand("--variant", variant, "--char", CHAR, "--out", target)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertEqual(os.listdir(out), ["sizing.toml"])  # no temporary left behind
        with open(target, "rb") as f:
            s = tomllib.load(f)
        self.assertEqual(s["variant"], "golden_ab")
        self.assertEqual(s["params_hash"], nlcm("check", variant, "--hash").stdout.strip())
        # and generate accepts it
        g = nlcm("generate", variant, "--sizing", target, "--out", os.path.join(out, "gen"))
        self.assertEqual(g.returncode, 0, g.stderr)


COMMITTED_SIZINGS = ("tests/cases/golden/golden_ab.sizing.toml", "tests/cases/golden/golden_a.sizing.toml",
                     "tests/cases/layout_golden_sizing.toml", "tests/cases/gate_boundaries/aspect_in.sizing.toml",
                     "tests/cases/gate_boundaries/aspect_past.sizing.toml", "designs/two_stage/cl160_sizing.toml",
                     "designs/two_stage/cl160_class_a_sizing.toml")


class ContentHash(unittest.TestCase):
    """The sizing file's hash over its own content (nlcm_hand.content_hash = crates/nlcm/src/sizing.rs
    content_hash, which `nlcm generate` verifies): written by both hand sizings, changed by any value."""

    def test_committed_files_carry_their_hash(self):
        for rel in COMMITTED_SIZINGS:
            with open(os.path.join(ROOT, rel), "rb") as f:
                doc = tomllib.load(f)
            self.assertEqual(doc.get("content_hash"), h.content_hash(doc), rel)

    def test_form_does_not_count_values_do(self):
        with open(os.path.join(GOLD, "golden_ab.sizing.toml")) as f:
            text = f.read()
        doc = tomllib.loads(text)
        base = h.content_hash(doc)
        # comments, spacing and number spelling are not content
        same = text.replace("x = 9.184873", "x   =   9.1848730   # edited spacing").replace("[devices.M1]", "# c\n[devices.M1]")
        self.assertEqual(h.content_hash(tomllib.loads(same)), base)
        # every value is
        for old, new in (("wf_nm = 5000", "wf_nm = 5005"), ("gbw_khz = 22.8032", "gbw_khz = 22.8033"),
                         ("x = 9.184873", "x = 9.184874"), ('variant = "golden_ab"', 'variant = "golden_ac"')):
            self.assertIn(old, text)
            self.assertNotEqual(h.content_hash(tomllib.loads(text.replace(old, new, 1))), base, new)
        # an integer is not the float of the same value; the recorded hash itself is left out
        self.assertNotEqual(h.content_hash({"a": 1}), h.content_hash({"a": 1.0}))
        self.assertEqual(h.content_hash(dict(doc, content_hash="anything")), base)

    def test_seal_records_it_once(self):
        text = h.to_toml({"name": "v"}, 3.0, {"M1": {"wf_nm": 1000, "l_nm": 1000, "ng": 2, "m": 1}}, {"x": 3.0},
                         "fnv1a64:0123456789abcdef")
        doc = tomllib.loads(text)
        self.assertEqual(doc["content_hash"], h.content_hash(doc))
        self.assertEqual(h.seal(text), text)
        self.assertEqual(text.count("content_hash"), 1)


class PlantedFaults(unittest.TestCase):
    """A variant with a [faults] table is a test input: the hand sizing refuses it (through `nlcm check`)
    unless --test-faults is given, as nlcm does."""

    def test_sizing_a_fault_variant_needs_the_flag(self):
        # (a layout fault the generator still draws; the bench faults are damages on copies of the netlists)
        with tempfile.TemporaryDirectory() as d:
            variant = os.path.join(d, "golden_ab.toml")
            with open(os.path.join(ROOT, "tests", "cases", "golden", "golden_ab.toml")) as f:
                text = f.read()
            with open(variant, "w") as f:
                f.write(text + "\n[faults]\nlayout = \"cap_node_a\"\n")
            out = os.path.join(d, "s", "sizing.toml")
            r = hand("--variant", variant, "--char", CHAR, "--out", out)
            self.assertEqual(r.returncode, 2, r.stderr)
            self.assertIn("parameter `faults`", r.stderr)
            self.assertNotIn("Traceback", r.stderr)
            self.assertFalse(os.path.exists(os.path.dirname(out)))
            r = hand("--variant", variant, "--char", CHAR, "--out", out, "--test-faults")
            self.assertEqual(r.returncode, 0, r.stderr)
            g = nlcm("generate", variant, "--sizing", out, "--out", os.path.join(d, "g"), "--test-faults")
            self.assertEqual(g.returncode, 0, g.stderr)
            with open(os.path.join(d, "g", "nlcm_ota_golden_ab.spice")) as f:
                head = f.readline()
            self.assertTrue(head.startswith("* PLANTED FAULT"), head)
            self.assertIn("layout=cap_node_a", head)


def damage(rnd, text):
    """One random damage of a TOML text (the Python side of crates/nlcm/tests/fuzz.rs): a truncation, a value
    of another type or an extreme, a dropped key or header, stray characters."""
    lines = text.splitlines()
    keyed = [i for i, l in enumerate(lines) if "=" in l and not l.lstrip().startswith(("#", "["))]
    k = rnd.randrange(6)
    if k == 0 or not keyed:
        return text[:rnd.randrange(len(text))]
    i = rnd.choice(keyed)
    if k in (1, 2, 3):
        key = lines[i].split("=", 1)[0]
        lines[i] = key + "= " + rnd.choice(["16.0", '"16"', "{ v = 1 }", "[1, 2]", "true", "nan", "inf", "-1", "0",
                                            "9223372036854775807", "99999999999999999999", "1e308", '""',
                                            '"' + "w" * 300 + '"'])
    elif k == 4:
        del lines[i]
    else:
        lines.insert(i, rnd.choice(["[", "]]", "= =", "x.y.z = 1", "[faults]", '"']))
    return "\n".join(lines) + "\n"


class Fuzz(unittest.TestCase):
    """Damaged variant files through the hand sizing (in-process, fixed seed, a counted number): each is
    sized or refused with a field named (sizing.nlcm_hand.Refused), never another exception (no traceback),
    and nothing is written on a refusal."""

    def test_damaged_variants_are_sized_or_refused_by_field(self):
        files = sorted(os.path.join(ROOT, d, f) for d in ("variants", "variants/family", "tests/cases/golden")
                       for f in os.listdir(os.path.join(ROOT, d))
                       if f.endswith(".toml") and not f.endswith(".sizing.toml"))
        files = [f for f in files if 'topology = "two_stage' not in open(f).read()]
        rnd = random.Random(27)
        n_ok = n_refused = 0
        with tempfile.TemporaryDirectory() as d:
            for i in range(150):
                src = rnd.choice(files)
                vf = os.path.join(d, f"v{i}.toml")
                with open(vf, "w") as f:
                    f.write(damage(rnd, open(src).read()))
                out = os.path.join(d, f"out{i}", "sizing.toml")
                try:
                    h.size_to_file(vf, CHAR, out)
                    n_ok += 1
                    self.assertTrue(os.path.exists(out))
                except h.Refused as e:
                    n_refused += 1
                    self.assertRegex(str(e), r"parameter `[^`\s]+`: .", f"case {i} ({src}): {e}")
                    self.assertFalse(os.path.exists(os.path.dirname(out)), f"case {i}: written on a refusal")
        self.assertEqual(n_ok + n_refused, 150)
        self.assertGreater(n_refused, 75)

    def test_what_check_accepts_is_sized_and_generated(self):
        """Random legal-looking parameter sets (fixed seed): what `nlcm check` accepts, the hand sizing sizes and
        `nlcm generate` draws, or refuses on a field of the variant (the aspect ratio, naming a length) -- never
        on the sizing file it was just given (a K that gave M8C = 4 x M7C more than 64 fingers passed check and
        was refused on sizing.devices.M8C.ng)."""
        with open(os.path.join(GOLD, "golden_ab.toml"), "rb") as f:
            base = tomllib.load(f)
        rnd = random.Random(5)
        lens = [130, 350, 500, 1000, 2000, 4000, 8000, 10000]
        counts = {"check": 0, "generated": 0}
        with tempfile.TemporaryDirectory() as d:
            for i in range(120):
                v = dict(base, name=f"r{i}", topology=rnd.choice(["class_ab", "class_ab", "class_a"]),
                         tail_current_pa=int(10 ** rnd.uniform(4.0, 8.0)), bias_ratio=rnd.randint(1, 64),
                         mirror_ratio_k=rnd.choice([float(rnd.randint(1, 16)), round(10 ** rnd.uniform(-1.3, 1.2), 3)]),
                         load_class_pf=rnd.choice([10, 47, 160]), supply_mv=rnd.choice([900, 1200, 1500]))
                v.pop("vds3_mv", None)
                if rnd.random() < 0.5:
                    v["vds3_mv"] = rnd.randint(25, 90)
                else:
                    v["cascode_ratio_x"] = round(rnd.uniform(1, 32), 3)
                ll = rnd.choice(lens)
                v["lengths_nm"] = dict(input=rnd.choice(lens), load=ll, cascode=ll, output=ll,
                                       out_mirror=rnd.choice(lens[1:]), tail=rnd.choice(lens))
                vf, sf = os.path.join(d, f"v{i}.toml"), os.path.join(d, f"s{i}.toml")
                with open(vf, "w") as f:
                    f.write(to_variant_toml(v))
                if nlcm("check", vf).returncode != 0:
                    continue
                counts["check"] += 1
                try:
                    h.size_to_file(vf, CHAR, sf)
                except h.Refused as e:
                    # only the Gm limit with the measured slope factor is the sizing's own (eq. 7)
                    self.assertIn("negative Gm", str(e), v)
                    continue
                r = nlcm("generate", vf, "--sizing", sf, "--out", os.path.join(d, f"o{i}"))
                self.assertIn(r.returncode, (0, 2), r.stderr)
                if r.returncode == 2:
                    self.assertRegex(r.stderr, r"parameter `(lengths_nm\.[a-z_]+|tail_current_pa|mirror_ratio_k)`:", v)
                else:
                    counts["generated"] += 1
        self.assertGreater(counts["check"], 5, counts)
        self.assertGreater(counts["generated"], 3, counts)


if __name__ == "__main__":
    unittest.main()
