"""The limits in force held against the brief (issue 23).

The brief's values are parsed from ../shared/brief.md beside the repository (in CI a copy of shared/ sits beside
the clone): its bullet list "The starting specification is for K = 1 and 2Ib = 1 µA:" ("quiescent supply current
at most 2.5 µA", "GBW at least 10 kHz into 160 pF", ...), the supply ("at a 1.2 V supply"), the corners ("at tt and
at the extreme cornerMOSlv corners") and the Monte Carlo ("20 to 60 fixed-seed Monte Carlo runs"). No number of
the brief is typed here. Held against them:
  * spec/spec.toml and spec/two_stage.toml: every row of the brief's table is there with the brief's kind, unit
    and `brief` figure, and no limit is eased past the brief's, at any condition of the bench plan (a scaled
    limit included: GBW at 85 C into the brief's 160 pF); the copies of those limits in sizing/family.py (the
    family chooser's and the preview's) are the table's;
  * the default variant is the brief's starting point (K, 2Ib, load, supply);
  * the bench plan (tools/benchplan.py): every bench at tt and at every extreme section of the kit's
    cornerMOSlv.lib (ss, ff, sf, fs), at -40, 27 and 85 C and at the supply +-10 % (issue 23; docs/milestone2.md),
    the short form at tt and at least two extreme corners; each judged Monte Carlo set of the brief's run count,
    with its own fixed seeds;
  * spec/brief_items.toml: each row item asks the brief's figure;
  * for every committed variant, the sign-off's limits (tools/spec_check.py's report, its "rows") are not eased past
    the brief, and the committed datasheet prints the same numbers (tests/test_user_loop.py's helpers).
When ../shared/brief.md is absent the test fails, saying so. Planted: a copy of the spec with a limit eased by 1 %
past the brief, a `brief` figure changed, a brief row dropped, and a missing brief each fail.
"""
import contextlib
import io
import json
import os
import re
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))
import benchplan  # noqa: E402
import spec_check  # noqa: E402
import variant_files  # noqa: E402
from test_user_loop import SHEETS, datasheet_tables  # noqa: E402  (the datasheet reader, not a copy of it)

BRIEF = ROOT.parent / "shared" / "brief.md"
SPECS = {"spec.toml": ROOT / "spec" / "spec.toml", "two_stage.toml": ROOT / "spec" / "two_stage.toml"}
# Which spec rows hold each line of the brief's table (the line's words, as the brief writes them) and the unit
# the table writes for the brief's unit.
ROWS_OF = {"quiescent supply current": ("iq", "iq_mc"), "GBW": ("gbw",), "DC gain": ("dc_gain",),
           "phase margin": ("pm", "pm_mc"), "slew rate": ("sr_ratio",), "offset": ("offset_3sigma",),
           "core area": ("area",)}
UNITS = {"µA": "uA", "kHz": "kHz", "dB": "dB", "°": "deg", "times": "x", "mV": "mV", "µm²": "um2"}
WORDS = {w: i for i, w in enumerate("zero one two three four five six seven eight nine ten".split())}
# Not in the brief (issue 23 asks for them; docs/milestone2.md gives the grid): the temperatures and the supply range.
TEMPS_C = (-40, 27, 85)
SUPPLY_TOL = 0.10
# sizing/family.py's copies of the limits (used by the family chooser and tools/preview.py): the row each copies
# (a load-scaled row at its reference load, 27 C).
FAMILY_COPIES = {"IQ_LIMIT_UA": "iq", "OFFSET_LIMIT_MV": "offset_3sigma", "GAIN_LIMIT_DB": "dc_gain",
                 "PM_LIMIT_DEG": "pm", "AREA_LIMIT_UM2": "area", "GBW_LIMIT_KHZ_160": "gbw", "SR_LIMIT": "sr_ratio"}


def number(tok):
    return float(WORDS[tok]) if tok in WORDS else float(tok)


def load_brief(path=BRIEF):
    """{"rows": [{what, kind, value, unit, load_pf}], "k", "itail_ua", "vdd", "mc": (lo, hi), "corners": text,
    "short_corners": int} parsed from the brief's text."""
    p = Path(path)
    if not p.exists():
        raise FileNotFoundError(f"{p} is absent: the brief (../shared/brief.md beside the repository, laid beside "
                                "every clone CI runs) is what the limits are held against")
    text = p.read_text()
    m = re.search(r"The starting specification is for K = ([\d.]+) and 2Ib = ([\d.]+) µA:\n((?:- .*\n)+)", text)
    if not m:
        raise ValueError("the brief has no list 'The starting specification is for K = .. and 2Ib = .. µA:'")
    out = {"k": float(m.group(1)), "itail_ua": float(m.group(2)), "rows": []}
    for line in m.group(3).splitlines():
        r = re.match(r"- (?P<what>.+?) (?P<rel>at most|at least) (?P<num>[\d.]+|[a-z]+)\s*(?P<unit>[^\s\d]+)(?P<rest>.*)$",
                     line)
        if not r:
            raise ValueError(f"brief line not understood: {line!r}")
        load = re.search(r"into ([\d.]+) pF", r.group("rest"))
        out["rows"].append({"what": r.group("what"), "kind": "max" if r.group("rel") == "at most" else "min",
                            "value": number(r.group("num")), "unit": r.group("unit"),
                            "load_pf": float(load.group(1)) if load else None, "line": line})
    v = re.search(r"at a ([\d.]+) V supply", text)
    mc = re.search(r"(\d+) to (\d+) fixed-seed Monte Carlo runs", text)
    short = re.search(r"at typical and at least (\w+) extreme corners", text)
    if not (v and mc and short and re.search(r"at tt and at the extreme cornerMOSlv corners", text)):
        raise ValueError("the brief's supply, corners or Monte Carlo sentence not found")
    out.update(vdd=float(v.group(1)), mc=(int(mc.group(1)), int(mc.group(2))), short_corners=int(number(short.group(1))))
    return out


def spec_problems(brief, specs):
    """Every way the tables' limits disagree with the brief: {table name: path}."""
    probs = []
    full = benchplan.plan("full")
    for name, path in specs.items():
        rows = {r["id"]: r for r in spec_check.load_spec(path)}
        for b in brief["rows"]:
            ids = next((v for k, v in ROWS_OF.items() if b["what"].startswith(k)), None)
            if ids is None:
                probs.append(f"brief line {b['line']!r}: no spec row is known to hold it (ROWS_OF)")
                continue
            for rid in ids:
                r = rows.get(rid)
                tag = f"{name} row {rid}"
                if r is None:
                    probs.append(f"{tag}: missing (the brief's {b['line']!r})")
                    continue
                if r["kind"] != b["kind"]:
                    probs.append(f"{tag}: kind {r['kind']}, the brief's is {b['kind']}")
                    continue
                if r.get("unit") != UNITS.get(b["unit"]):
                    probs.append(f"{tag}: unit {r.get('unit')!r}, the brief's {b['unit']!r}")
                if r.get("brief") != b["value"]:
                    probs.append(f"{tag}: brief = {r.get('brief')!r}, the brief says {b['value']:g}")
                cl = b["load_pf"] if b["load_pf"] is not None else 160.0
                if r.get("load_scale") and r.get("load_ref_pf") != b["load_pf"]:
                    probs.append(f"{tag}: load_ref_pf {r.get('load_ref_pf')}, the brief's load {b['load_pf']} pF")
                temps = sorted({c.temp for c in full.conditions}) if r["where"] == "corners" else [27.0]
                for t in temps:
                    lim = spec_check.scaled_limit(r, t, cl)
                    eased = lim < b["value"] if b["kind"] == "min" else lim > b["value"]
                    if eased:
                        probs.append(f"{tag}: limit {lim:.6g} at {t:g} C into {cl:g} pF is eased past the brief's "
                                     f"{b['kind']} {b['value']:g}")
    return probs


def family_copy_problems(specs, family_src):
    """sizing/family.py's LIMIT constants against the table: each mapped, each equal."""
    rows = {r["id"]: r for r in spec_check.load_spec(specs["spec.toml"])}
    probs = []
    found = dict(re.findall(r"^([A-Z][A-Z0-9_]*LIMIT[A-Z0-9_]*)\s*=\s*(-?[0-9.]+)", family_src, re.M))
    for name, val in found.items():
        rid = FAMILY_COPIES.get(name)
        if rid is None:
            probs.append(f"sizing/family.py {name} = {val}: not known as a copy of a spec row (FAMILY_COPIES)")
        elif float(val) != float(rows[rid]["limit"]):
            probs.append(f"sizing/family.py {name} = {val}, spec/spec.toml row {rid} limit {rows[rid]['limit']}")
    for name in set(FAMILY_COPIES) - set(found):
        probs.append(f"sizing/family.py has no {name} any more (FAMILY_COPIES)")
    return probs


def plan_problems(brief, cornerlib):
    probs = []
    sections = set(re.findall(r"^\.LIB\s+mos_(\w+)\s*$", cornerlib, re.M | re.I))
    base = {s for s in sections if "_" not in s}
    extreme = base - {"tt"}
    if "tt" not in base or len(extreme) < 2:
        probs.append(f"cornerMOSlv.lib sections {sorted(sections)}: no tt or fewer than two extreme corners")
    full, short = benchplan.plan("full"), benchplan.plan("short")
    for bench in benchplan.ALL_BENCHES:
        got = {c.corner for c in full.conditions if bench in c.benches}
        if not {"tt"} | extreme <= got:
            probs.append(f"full plan: bench {bench} runs at {sorted(got)}, not at tt and every extreme corner {sorted(extreme)}")
        got_s = {c.corner for c in short.conditions if bench in c.benches}
        if "tt" not in got_s or len(got_s & extreme) < brief["short_corners"]:
            probs.append(f"short plan: bench {bench} runs at {sorted(got_s)}: not tt and {brief['short_corners']} "
                         "extreme corners")
    temps = {c.temp for c in full.conditions}
    if temps != set(TEMPS_C):
        probs.append(f"full plan temperatures {sorted(temps)}, not {list(TEMPS_C)}")
    vdds = {round(c.vdd, 6) for c in full.conditions}
    want = {round(brief["vdd"] * (1 + s * SUPPLY_TOL), 6) for s in (-1, 0, 1)}
    if vdds != want:
        probs.append(f"full plan supplies {sorted(vdds)}, not {sorted(want)} (+-{SUPPLY_TOL:.0%} of {brief['vdd']} V)")
    if benchplan.VDD_NOM != brief["vdd"]:
        probs.append(f"benchplan.VDD_NOM {benchplan.VDD_NOM} V, the brief's supply {brief['vdd']} V")
    lo, hi = brief["mc"]
    for p in (full, short):
        judged = [m for m in p.mc if m.judged]
        if not judged:
            probs.append(f"{p.mode} plan: no judged Monte Carlo set")
        seeds = [s for m in p.mc for s in m.seeds]
        if len(seeds) != len(set(seeds)):
            probs.append(f"{p.mode} plan: Monte Carlo sets share seeds")
        for m in judged:
            if not lo <= m.n <= hi:
                probs.append(f"{p.mode} plan: Monte Carlo set {m.name} of {m.n} runs, the brief asks {lo} to {hi}")
            if m.section.removeprefix("mos_").removesuffix("_mismatch") not in base:
                probs.append(f"{p.mode} plan: Monte Carlo set {m.name} not in a cornerMOSlv corner")
    return probs


def cornerlib():
    return (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" /
            "cornerMOSlv.lib").read_text()


def committed_variants():
    return sorted(p for d in variant_files.VARIANT_DIRS[:3] for p in (ROOT / d).glob("*.toml"))


def report_rows(vfile, build):
    """The "rows" entry of the sign-off's report for this variant (tools/spec_check.py's own run on an empty
    build folder: it reports FAIL for the missing results, and the limits it would hold)."""
    v = tomllib.loads(vfile.read_text())
    spec = SPECS["two_stage.toml" if v.get("topology") == "two_stage" else "spec.toml"]
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        spec_check.main(["--variant", v["name"], "--variant-file", str(vfile), "--spec", str(spec), "--build", str(build),
                         "--table", str(Path(build) / f"{v['name']}.txt")])
    rep = json.loads((Path(build) / v["name"] / "report.json").read_text())
    return v, {r["id"]: r for r in spec_check.load_spec(spec)}, rep["rows"]


def printed_number(text):
    """(relation, number) of a printed limit ('≥ 21.4 × 300.15 K/T', '≤ 2.5'), or None ('-')."""
    m = re.match(r"\s*([≥≤])\s*(-?[0-9.]+(?:e-?\d+)?)", text or "")
    return (m.group(1), float(m.group(2))) if m else None


def datasheet_disagreements(text, rep, rows):
    """The rows a datasheet (markdown text) prints otherwise than the sign-off's report rows `rep` hold: label,
    limit number and relation, and the brief's figure."""
    table = next((t for t in datasheet_tables(text) if t[0][:4] == ["row", "unit", "brief", "limit"]), None)
    if table is None:
        return ["no table with the columns row | unit | brief | limit"]
    printed = {r[0]: r for r in table[1]}
    bad = []
    for rid, g in rep.items():
        p = printed.get(g["label"])
        if p is None:
            bad.append(f"{rid}: no row printed as {g['label']!r}")
            continue
        if printed_number(p[3]) != printed_number(g["limit_text"]):
            bad.append(f"{rid}: limit printed {p[3]!r}, the sign-off holds {g['limit_text']!r}")
        if rows[rid].get("brief") is not None and float(p[2]) != rows[rid]["brief"]:
            bad.append(f"{rid}: brief printed {p[2]!r}, the table's {rows[rid]['brief']}")
    return bad


class BriefLimits(unittest.TestCase):
    def brief(self):
        try:
            return load_brief(BRIEF)
        except FileNotFoundError as e:
            self.fail(str(e))

    def test_brief_is_parsed_whole(self):
        b = self.brief()
        self.assertEqual(len(b["rows"]), len(ROWS_OF), [r["line"] for r in b["rows"]])
        for r in b["rows"]:
            self.assertIn(r["unit"], UNITS, r["line"])

    def test_tables_hold_the_brief(self):
        self.assertEqual(spec_problems(self.brief(), SPECS), [])

    def test_family_copies_are_the_tables(self):
        self.assertEqual(family_copy_problems(SPECS, (ROOT / "sizing" / "family.py").read_text()), [])

    def test_default_variant_is_the_briefs_starting_point(self):
        b = self.brief()
        v = tomllib.loads((ROOT / "variants" / "default.toml").read_text())
        gbw = next(r for r in b["rows"] if r["load_pf"] is not None)
        self.assertEqual((v["mirror_ratio_k"], v["tail_current_pa"] / 1e6, v["load_class_pf"], v["supply_mv"] / 1e3),
                         (b["k"], b["itail_ua"], gbw["load_pf"], b["vdd"]))

    def test_bench_plan_holds_the_brief(self):
        self.assertEqual(plan_problems(self.brief(), cornerlib()), [])

    def test_registry_asks_the_briefs_figures(self):
        b = self.brief()
        items = {i["id"]: i for i in tomllib.loads((ROOT / "spec" / "brief_items.toml").read_text())["item"]}
        for r in b["rows"]:
            rid = next(v for k, v in ROWS_OF.items() if r["what"].startswith(k))[0]
            item = next((i for i in items.values() if i["kind"] == "row" and f"spec:spec/spec.toml:{rid}" in i["checks"]), None)
            with self.subTest(row=rid):
                self.assertIsNotNone(item, f"no registry item checks row {rid}")
                m = re.search(r"(at most|at least) ([\d.]+|[a-z]+)", item["asks"])
                self.assertIsNotNone(m, item["asks"])
                self.assertEqual(("max" if m.group(1) == "at most" else "min", number(m.group(2))), (r["kind"], r["value"]))

    def test_signoff_limits_of_every_committed_variant_hold_the_brief(self):
        """The report's limit at 27 C for each variant: a row whose limit does not scale with the load holds the
        brief's at every load class; a load-scaled row holds it at the brief's load and above its reference limit
        x 160 pF / CL below it (GBW = Gm / CL)."""
        b = self.brief()
        with tempfile.TemporaryDirectory() as d:
            for vf in committed_variants():
                v, rows, rep = report_rows(vf, d)
                for br in b["rows"]:
                    for rid in next(val for k, val in ROWS_OF.items() if br["what"].startswith(k)):
                        g, r = rep[rid], rows[rid]
                        with self.subTest(variant=v["name"], row=rid):
                            want = spec_check.scaled_limit(r, 27.0, v["load_class_pf"])
                            self.assertEqual(g["limit_27c"], want)
                            self.assertEqual(g["limit_text"], spec_check.limit_text(r, want))
                            floor = br["value"] * (br["load_pf"] / v["load_class_pf"] if r.get("load_scale") else 1.0)
                            eased = g["limit_27c"] < floor if br["kind"] == "min" else g["limit_27c"] > floor
                            self.assertFalse(eased, f"{v['name']} {rid}: {g['limit_text']} against the brief's "
                                                    f"{br['kind']} {br['value']:g}")

    def test_datasheets_print_the_signoffs_limits(self):
        """The committed datasheet's 'limit' column against the sign-off's report (label and number)."""
        self.assertTrue(SHEETS)
        with tempfile.TemporaryDirectory() as d:
            for ds in SHEETS:
                v, rows, rep = report_rows(variant_files.find(ds.stem), d)
                bad = datasheet_disagreements(ds.read_text(), rep, rows)
                with self.subTest(datasheet=ds.name):
                    self.assertEqual(bad[:4], [], f"{ds.name}: {len(bad)} rows disagree with the sign-off's report "
                                                  "(regenerate the datasheet: make datasheet VARIANT=...)")


class Planted(unittest.TestCase):
    """The checks above fail on planted copies."""

    def planted(self, edit):
        d = tempfile.TemporaryDirectory()
        self.addCleanup(d.cleanup)
        out = {}
        for name, p in SPECS.items():
            q = Path(d.name) / name
            q.write_text(edit(name, p.read_text()))
            out[name] = q
        return out

    @staticmethod
    def row_edit(table, rid, fn):
        """An edit of one row's text in one table."""
        def edit(name, text):
            if name != table:
                return text
            parts = text.split("[[row]]")
            for i, part in enumerate(parts):
                if re.search(rf'^id = "{rid}"$', part, re.M):
                    parts[i] = fn(part)
            return "[[row]]".join(parts)
        return edit

    def test_limit_eased_by_one_percent(self):
        b = load_brief(BRIEF)
        self.assertEqual(spec_problems(b, SPECS), [])
        for table, rid, f in (("spec.toml", "iq", 1.01), ("spec.toml", "pm", 0.99), ("spec.toml", "area", 1.01),
                              ("two_stage.toml", "gbw", 0.99), ("two_stage.toml", "offset_3sigma", 1.01)):
            ease = lambda part, f=f: re.sub(r"^limit = ([0-9.]+)", lambda m: f"limit = {float(m.group(1)) * f!r}", part,
                                            flags=re.M)
            with self.subTest(table=table, row=rid):
                probs = spec_problems(b, self.planted(self.row_edit(table, rid, ease)))
                self.assertTrue(any(f"{table} row {rid}" in p and "eased past" in p for p in probs), probs)

    def test_scaled_limit_eased_past_the_brief_when_hot(self):
        """GBW 21.4 kHz x 300.15 K / T holds 10 kHz at 85 C; the same law from 11 kHz does not (9.2 kHz at 85 C)."""
        b = load_brief(BRIEF)
        probs = spec_problems(b, self.planted(self.row_edit("spec.toml", "gbw", lambda p: re.sub(r"^limit = .*$", "limit = 11.0", p, flags=re.M))))
        self.assertTrue(any("row gbw" in p and "at 85 C" in p for p in probs), probs)
        self.assertFalse(any("row gbw" in p and "at 27 C" in p for p in probs), probs)

    def test_brief_figure_changed_or_row_dropped(self):
        b = load_brief(BRIEF)
        probs = spec_problems(b, self.planted(self.row_edit("spec.toml", "dc_gain", lambda p: p.replace("brief = 30.0", "brief = 20.0"))))
        self.assertTrue(any("row dc_gain: brief = 20.0" in p for p in probs), probs)
        def drop(name, text):
            if name != "two_stage.toml":
                return text
            return "[[row]]".join(p for p in text.split("[[row]]") if not re.search(r'^id = "pm_mc"$', p, re.M))
        probs = spec_problems(b, self.planted(drop))
        self.assertTrue(any("two_stage.toml row pm_mc: missing" in p for p in probs), probs)

    def test_family_copy_changed(self):
        src = (ROOT / "sizing" / "family.py").read_text()
        probs = family_copy_problems(SPECS, src.replace("PM_LIMIT_DEG = 60.0", "PM_LIMIT_DEG = 59.4"))
        self.assertTrue(any("PM_LIMIT_DEG" in p for p in probs), probs)
        probs = family_copy_problems(SPECS, src + "\nTHD_LIMIT_DB = -60.0\n")
        self.assertTrue(any("THD_LIMIT_DB" in p for p in probs), probs)

    def test_plan_short_of_the_brief(self):
        b = load_brief(BRIEF)
        lib = cornerlib()
        self.assertEqual(plan_problems(b, lib), [])
        # a kit with one more extreme section the plan does not run
        self.assertTrue(any("every extreme corner" in p for p in plan_problems(b, lib + "\n.LIB mos_xx\n.ENDL mos_xx\n")))
        # Monte Carlo sets of 61 runs
        with mock.patch.object(benchplan, "MC_SEEDS_FULL", dict(benchplan.MC_SEEDS_FULL)):
            real = benchplan.plan

            def plan(mode, role="ota", vdd=benchplan.VDD_NOM):
                p = real(mode, role, vdd)
                p.mc = [benchplan.McSet(m.section, m.seeds, 61 if m.judged else m.runs_per_seed, judged=m.judged) for m in p.mc]
                return p
            with mock.patch.object(benchplan, "plan", plan):
                self.assertTrue(any("of 61 runs" in p for p in plan_problems(b, lib)))

    def test_datasheet_printing_another_limit(self):
        """A datasheet table printed from the sign-off's report agrees; one limit 1 % off, a wrong brief figure or
        a missing label does not."""
        with tempfile.TemporaryDirectory() as d:
            v, rows, rep = report_rows(ROOT / "variants" / "cl47.toml", d)

        def sheet(limit_of=lambda rid, t: t, brief_of=lambda rid, b: b, skip=()):
            lines = ["| row | unit | brief | limit | typ |", "|---|---|---|---|---|"]
            for rid, g in rep.items():
                if rid in skip:
                    continue
                b = rows[rid].get("brief")
                lines.append(f"| {g['label'].replace('|', chr(92) + '|')} | {rows[rid].get('unit', '')} | "
                             f"{'-' if b is None else brief_of(rid, b)} | {limit_of(rid, g['limit_text'])} | 1 |")
            return "\n".join(lines) + "\n"
        self.assertEqual(datasheet_disagreements(sheet(), rep, rows), [])
        off = sheet(limit_of=lambda rid, t: t.replace("≥ 72.85", "≥ 72.12") if rid == "gbw" else t)
        self.assertIn("≥ 72.85", rep["gbw"]["limit_text"])  # 21.4 kHz x 160 / 47 pF
        self.assertEqual(len(datasheet_disagreements(off, rep, rows)), 1)
        self.assertEqual(len(datasheet_disagreements(sheet(brief_of=lambda rid, b: 20 if rid == "dc_gain" else b), rep, rows)), 1)
        self.assertEqual(len(datasheet_disagreements(sheet(skip=("pm",)), rep, rows)), 1)

    def test_absent_brief_fails_with_its_reason(self):
        with mock.patch(__name__ + ".BRIEF", ROOT / "no_such_dir" / "brief.md"):
            r = unittest.TestResult()
            BriefLimits("test_tables_hold_the_brief").run(r)
        self.assertEqual(len(r.failures), 1, r.errors)
        self.assertIn("is absent", r.failures[0][1])


if __name__ == "__main__":
    unittest.main()
