"""The unmet list (tools/unmet.py, spec/unmet.toml, spec/brief_items.toml).

Planted cases on a copy of the committed tree: a datasheet with a FAIL row and no entry fails the check, an
entry whose row now passes fails it as stale, a committed variant without a datasheet is listed, a registry
item whose fault names another row is listed, `release` refuses open entries and a tree without a passing
test record and allows a list of rows shown out of reach (analysis and three attempts). The committed list
itself covers every failing key and holds no stale entry.

Issue 32: a file of docs/datasheets/ of no committed design (a FAIL datasheet copied under a new name, a plot
of no design, the datasheet of a test case) fails the check, named; a sentence of a page that calls something
not measured, not run or not done is listed until an entry covers it or [[not_unmet]] names it with its reason
(and either goes stale when the page no longer says it); a skipped test is listed with its reason and keeps its
registry item unmet; CI's 60 minutes are judged on the wall time that `unmet.py record` takes from the make
that runs it (a real make in a scratch folder), unverified for a run of another shape or with no record; the
crate, column and not-committed checks each fail on their planted case.
"""
import io
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import unittest
from contextlib import redirect_stdout, redirect_stderr
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import unmet  # noqa: E402

COPY = ["spec", "docs", "README.md", "variants", "tiles", "tests/cases/variants", "tests/faults/list.toml", "benches",
        "tests/test_family.py",
        "tests/test_sizing.py", "tests/test_brief_limits.py", "tests/test_committed_inputs.py", "Cargo.lock",
        "crates/nlcm/Cargo.toml", "crates/nlcm/src", "sizing", "tools", "flow", "Makefile"]
DEPS = ("bench-ci layout-ci pex-ci family-ci test-views-xschem test-views-xschem-ts test-model test-model-ts "
        "tile-ci crosscheck-ci")
IQ_NAME = "Quiescent supply current (all branches, bias included)"


def run(root, *args):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        rc = unmet.main([args[0], "--root", str(root), "--test-deps", DEPS, *args[1:]])
    return rc, out.getvalue() + err.getvalue()


class Tree:
    """A copy of the parts of the tree the list is derived from, committed in a scratch git repository."""

    def __init__(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.root = Path(self.tmp.name)
        for c in COPY:
            if (ROOT / c).is_file():
                (self.root / c).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(ROOT / c, self.root / c)
            else:
                shutil.copytree(ROOT / c, self.root / c, ignore=shutil.ignore_patterns("*.png", "*.pdf"))
        (self.root / "docs/datasheets/default.pdf").write_text("page\n")
        (self.root / "docs/datasheets/ts_cl160.pdf").write_text("page\n")
        self.git("init", "-q")
        self.commit("copy")

    def git(self, *a):
        subprocess.run(["git", *a], cwd=self.root, check=True, capture_output=True)

    def commit(self, msg):
        self.git("add", "-A")
        self.git("-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", msg)

    def edit(self, rel, fn):
        p = self.root / rel
        p.write_text(fn(p.read_text()))
        self.commit(f"edit {rel}")

    def entries(self, toml):
        (self.root / "spec/unmet.toml").write_text(toml)
        self.commit("entries")

    def record(self, passed, timing=None):
        p = self.root / "record.json"
        p.write_text(json.dumps({"passed": list(passed), "timing": timing}))
        return str(p)

    def skips(self, skipped):
        p = self.root / "skips.json"
        p.write_text(json.dumps({"skipped": skipped}))
        return str(p)

    def close(self):
        self.tmp.cleanup()


def fail_iq(text):
    """A datasheet's Iq row with its schematic verdict turned to FAIL (cl47: no registry item reads it)."""
    lines = text.splitlines(keepends=True)
    for i, l in enumerate(lines):
        if l.startswith(f"| {IQ_NAME} |"):
            lines[i] = l.replace("| PASS |", "| FAIL |", 1)
            return "".join(lines)
    raise AssertionError("no Iq row")


class CommittedList(unittest.TestCase):
    def test_committed_list_is_current(self):
        """Every failing key of the committed tree has an entry and no entry is stale (checks that need a
        test run are left unverified here; `make test` judges them last, on its own record)."""
        j = unmet.judge(ROOT, record=None, test_deps=None)
        self.assertEqual(j["missing"], [], "failing keys without an entry in spec/unmet.toml")
        self.assertEqual(j["stale"], [], "entries whose checks pass now")
        self.assertEqual(j["stale_named"], [], "[[not_unmet]] sentences no page says any more")
        self.assertEqual(j["orphans"], [], "files of docs/datasheets/ of no committed variant or tile")

    def test_registry_covers_the_brief(self):
        """The registry has every row of the brief's table, the seven benches and the four named faults."""
        ids = {i["id"] for i in unmet.load(ROOT)[0]}
        for i in ("row_iq", "row_gbw", "row_dc_gain", "row_pm", "row_sr_ratio", "row_offset", "row_area",
                  "bench_ac_loop", "bench_step", "bench_iout", "bench_psrr", "bench_cmrr", "bench_noise",
                  "bench_thd", "bench_corners", "bench_monte_carlo", "fault_x1_pm", "fault_m5_half_gbw",
                  "fault_short_a_out_lvs", "fault_guard_ring_rule", "block_family", "block_two_stage_equal_power",
                  "block_tile", "view_veriloga", "view_datasheet", "block_peer", "block_pex", "block_drc_lvs",
                  "ci_within_60_min", "view_gds21_lef21", "row_table_fixed_brief_beside", "view_paper_boost_beside",
                  "block_density_fill_tile", "tests_inputs_committed", "scope_no_committed_layout_or_waveforms"):
            self.assertIn(i, ids)
        items = {i["id"]: i for i in unmet.load(ROOT)[0]}
        self.assertEqual(items["ci_within_60_min"]["checks"], ["ci_time:60:2"])


class Planted(unittest.TestCase):
    def setUp(self):
        self.t = Tree()

    def tearDown(self):
        self.t.close()

    def test_clean_copy_passes(self):
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 0, out)
        self.assertIn("THE UNMET LIST", out)

    def test_fail_row_without_entry_fails(self):
        self.t.edit("docs/datasheets/cl47.md", fail_iq)
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 1)
        self.assertIn(f"ds:cl47:{IQ_NAME}", out)
        self.assertIn("NOT ON THE LIST", out)

    def test_fail_row_with_entry_passes(self):
        self.t.edit("docs/datasheets/cl47.md", fail_iq)
        text = (self.t.root / "spec/unmet.toml").read_text()
        self.t.entries(text + f'''
[[entry]]
id = "planted_iq"
kind = "row"
asks = "Iq at most 2.5 uA"
limit = "<= 2.5 uA"
best = "2.6 uA"
where = "ss -40 C"
covers = ["ds:cl47:{IQ_NAME}"]
''')
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 0, out)
        self.assertIn("planted_iq", out)

    def test_stale_entry_fails(self):
        text = (self.t.root / "spec/unmet.toml").read_text()
        self.t.entries(text + f'''
[[entry]]
id = "planted_stale"
kind = "row"
asks = "Iq at most 2.5 uA"
limit = "<= 2.5 uA"
best = "1.95 uA"
where = "tt 27 C"
covers = ["ds:cl47:{IQ_NAME}"]
''')
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 1)
        self.assertIn("STALE ENTRIES", out)
        self.assertIn("planted_stale", out)

    def test_step_bench_of_every_datasheet(self):
        """Every committed datasheet from the error-controlled step bench (issue 30): with all of them so, the
        re-sign-off entry is stale; one datasheet from the fixed grid lists the item again."""
        new = ", integrated under truncation-error control (gear, reltol 1e-6, trtol 1; at most 12000 time points " \
              "apart: the converged step of issue 30)"
        for ds in sorted((self.t.root / "docs/datasheets").glob("*.md")):
            ds.write_text(re.sub(r", over \d+ time points", new, ds.read_text()))
        self.t.commit("every datasheet from the converged bench")
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 1)
        self.assertIn("STALE ENTRIES", out)
        self.assertIn("step_converged_resignoff", out)
        self.t.edit("docs/datasheets/cl47.md", lambda s: s.replace(new, ", over 40000 time points"))
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 0, out)
        self.assertIn("cl47 (40000 fixed time points)", out)

    def test_variant_without_datasheet_is_listed(self):
        shutil.copy(self.t.root / "variants/cl47.toml", self.t.root / "variants/cl33.toml")
        self.t.edit("variants/cl33.toml", lambda s: s.replace('name = "cl47"', 'name = "cl33"'))
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 1)
        self.assertIn("ds:cl33:(no datasheet)", out)

    def test_variant_newer_than_datasheet_is_listed(self):
        self.t.edit("variants/cl47.toml", lambda s: s + "# touched after its sign-off\n")
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 1)
        self.assertIn("ds:cl47:(older than its variant)", out)

    def test_short_form_datasheet_is_listed(self):
        self.t.edit("docs/datasheets/cl47.md", lambda s: re.sub(r"Held over \d+ conditions", "Held over 9 conditions", s))
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 1)
        self.assertIn("ds:cl47:(not a full sign-off)", out)

    def test_fault_on_another_row_is_listed(self):
        """x = 1 planted on the offset row instead of the phase margin the brief names (its [[bench_fault]] entry)."""
        self.t.edit("tests/faults/list.toml",
                    lambda s: re.sub(r'(id = "x1"\n(?:.*\n)*?row = )"pm"', r'\1"offset_3sigma"', s, count=1))
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 1)
        self.assertIn("item:fault_x1_pm", out)

    def test_target_that_did_not_pass_is_listed(self):
        """With a test record, a registry target that is not in it is listed (tile-ci did not pass)."""
        deps = "bench-ci layout-ci pex-ci family-ci test-views-xschem test-views-xschem-ts test-model test-model-ts tile-ci"
        rec = self.t.record(["cargo", "unittest"] + [d for d in deps.split() if d != "tile-ci"])
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            rc = unmet.main(["check", "--root", str(self.t.root), "--test-deps", deps, "--record", rec])
        self.assertEqual(rc, 1)
        self.assertIn("item:block_tile", out.getvalue())

    def test_release_refuses_open_entries_and_no_record(self):
        rc, out = run(self.t.root, "release")
        self.assertEqual(rc, 1)
        self.assertIn("release refused: no passing `make test`", out)
        if unmet.load(self.t.root)[1]:
            self.assertRegex(out, r"release refused: \S+: open")

    def test_release_rule(self):
        """A release may stand only on rows shown out of reach: an analysis and three recorded attempts,
        a current list and a passing test record."""
        att = [{"date": f"2026-12-1{k}", "tried": f"design {k}", "figure": f"2.6{k} uA"} for k in range(3)]
        e = {"id": "planted_iq", "out_of_reach": True, "analysis": "a bound", "attempt": att}
        j = {"entries": [e], "missing": [], "stale": []}
        self.assertEqual(unmet.release_blockers(j, record={"cargo"}), [])
        self.assertIn("no passing `make test`", unmet.release_blockers(j, record=None)[0])
        two = dict(e, attempt=att[:2])
        self.assertIn("planted_iq: open (2 recorded attempts", unmet.release_blockers(dict(j, entries=[two]), {"x"})[0])
        self.assertTrue(unmet.release_blockers(dict(j, entries=[dict(e, out_of_reach=False)]), {"x"}))
        self.assertTrue(unmet.release_blockers(dict(j, entries=[dict(e, analysis="")]), {"x"}))
        self.assertTrue(unmet.release_blockers(dict(j, missing=["ds:x:y"]), {"x"}))
        self.assertTrue(unmet.release_blockers(dict(j, stale=[("e", ["k"])]), {"x"}))

    def test_malformed_entry_is_refused(self):
        self.t.entries('[[entry]]\nid = "x"\nkind = "row"\nasks = "a"\n')
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 2)
        self.assertIn("entry x: field 'limit' missing", out)

# ---------------------------------------------------------------- issue 32: orphans, sentences, skips, CI's time
TILE_DS = "docs/datasheets/tile8_default.md"
TILE_KEY = ("doc:docs/datasheets/tile8_default.md:Not yet measured: post-layout crosstalk and fault with the rails' "
            "resistance in the extraction (issue 12 item 4)")
ALL_PARTS = ["cargo", "unittest"] + DEPS.split()
FRESH_ALL = {f: True for f in unmet.FRESH}


def timing(wall_min, cores=2, built=None):
    return {"wall_s": wall_min * 60.0, "cpu_s": wall_min * 60.0 * cores * 0.9, "cores": cores, "jobs": cores,
            "built": dict(FRESH_ALL if built is None else built)}


class Orphans(unittest.TestCase):
    def setUp(self):
        self.t = Tree()

    def tearDown(self):
        self.t.close()

    def test_fail_datasheet_copied_under_a_new_name_fails(self):
        """The issue's case: a FAIL datasheet (ts_cl47) copied as ts_cl33.md with no variant file."""
        d = self.t.root / "docs/datasheets"
        self.assertIn("status: **FAIL**", (d / "ts_cl47.md").read_text())
        shutil.copy(d / "ts_cl47.md", d / "ts_cl33.md")
        self.t.commit("orphan")
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 1, out)
        self.assertIn("ORPHAN FILES IN docs/datasheets/", out)
        self.assertIn("- docs/datasheets/ts_cl33.md", out)
        self.assertEqual(unmet.orphan_datasheet_files(self.t.root), ["docs/datasheets/ts_cl33.md"])

    def test_plot_of_no_design_and_a_test_cases_datasheet_fail(self):
        d = self.t.root / "docs/datasheets"
        (d / "default_bode2.png").write_bytes(b"png")   # a plot name tools/datasheet.py never writes
        (d / "gone_step.png").write_bytes(b"png")       # a plot of no design
        shutil.copy(d / "default.md", d / "bench_x1.md")  # a test case (tests/cases/variants/) is no design
        (d / "default_step.png").write_bytes(b"png")    # the default's own plot: not an orphan
        self.t.commit("strays")
        self.assertEqual(unmet.orphan_datasheet_files(self.t.root),
                         ["docs/datasheets/bench_x1.md", "docs/datasheets/default_bode2.png",
                          "docs/datasheets/gone_step.png"])
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 1, out)

    def test_release_refuses_an_orphan(self):
        shutil.copy(self.t.root / "docs/datasheets/cl47.md", self.t.root / "docs/datasheets/cl33.md")
        self.t.commit("orphan")
        rc, out = run(self.t.root, "release")
        self.assertEqual(rc, 1)
        self.assertIn("docs/datasheets/ holds files of no committed design: docs/datasheets/cl33.md", out)


class Sentences(unittest.TestCase):
    def test_what_is_read_as_a_claim(self):
        page = "\n".join([
            "# A page", "",
            "The rails' fault bench was not run post-layout. The rest passes.", "",
            "| row | n/m |", "|---|---|", "| x | not measured |", "",        # a table row: the datasheet rows' rule
            "```", "echo not run", "```", "",                              # code
            'The list reads every "not run" row.', "",                     # a quotation
            "Columns: typ = tt; n/m = not measured (a post-layout column not run).", "",  # a legend
            "We weighed a second design at some length here. Not done.", "",  # short: with the sentence before
            "## Not yet measured", "",
            "- post-layout crosstalk", "- the fault with rail R", "",
            "## Next", "", "Nothing here is open."])
        self.assertEqual(unmet.not_done_sentences(page), [
            "The rails' fault bench was not run post-layout.",
            "We weighed a second design at some length here. Not done.",
            "Not yet measured: post-layout crosstalk",
            "Not yet measured: the fault with rail R"])

    def setUp(self):
        self.t = Tree()

    def tearDown(self):
        self.t.close()

    def test_sentence_without_entry_fails_then_passes_with_one(self):
        self.t.edit("docs/tile.md", lambda s: s + "\nThe rows' Monte Carlo at ss was not yet done.\n")
        key = "doc:docs/tile.md:The rows' Monte Carlo at ss was not yet done."
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 1, out)
        self.assertIn("NOT ON THE LIST", out)
        self.assertIn(f"- {key}", out)
        text = (self.t.root / "spec/unmet.toml").read_text()
        self.t.entries(text + f'''
[[entry]]
id = "planted_ss_mc"
kind = "bench"
asks = "the rows' Monte Carlo at ss"
limit = "measured"
best = "not run"
where = "docs/tile.md"
covers = [{json.dumps(key)}]
''')
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 0, out)

    def test_sentence_named_not_unmet_passes(self):
        self.t.edit("README.md", lambda s: s + "\nA wall time on 1 core was not measured.\n")
        text = (self.t.root / "spec/unmet.toml").read_text()
        self.t.entries(text + '\n[[not_unmet]]\nkey = "doc:README.md:A wall time on 1 core was not measured."\n'
                              'why = "planted: no item asks it"\n')
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 0, out)
        self.assertIn("read as reporting nothing unmet", out)

    def test_tile_sentence_is_on_the_list_and_its_entry_goes_stale(self):
        """The tile datasheet's "Not yet measured" item is covered by an entry; with it gone, the entry is stale."""
        j = unmet.judge(self.t.root)
        self.assertIn(TILE_KEY, j["failing"])
        self.assertNotIn(TILE_KEY, j["missing"])
        self.t.edit(TILE_DS, lambda s: s.replace("## Not yet measured", "## Measured"))
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 1, out)
        self.assertIn("STALE ENTRIES", out)
        self.assertIn("- tile_post_layout_rails: " + TILE_KEY, out)

    def test_not_unmet_sentence_gone_is_stale(self):
        named = unmet.load_not_unmet(self.t.root)
        key = next(k for k in named if k.startswith("doc:docs/family.md:"))
        sentence = key.split(":", 2)[2]
        self.t.edit("docs/family.md", lambda s: re.sub(r"\s+".join(map(re.escape, sentence.split())), "", s))
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 1, out)
        self.assertIn("STALE not_unmet SENTENCES", out)
        self.assertIn(key[:60], out)


class Skips(unittest.TestCase):
    def setUp(self):
        self.t = Tree()

    def tearDown(self):
        self.t.close()

    def test_skipped_test_is_listed_and_keeps_its_item_unmet(self):
        """Even beside a record in which every part passed, a skipped test of tests/test_family.py is listed with
        its reason and the family item (its check test:tests/test_family.py) is unmet."""
        sk = self.t.skips([{"test": "test_family.Choice.test_committed_variants_are_the_generators_choice",
                            "file": "tests/test_family.py", "reason": "planted: slow"}])
        rec = self.t.record(ALL_PARTS, timing(30))
        rc, out = run(self.t.root, "check", "--record", rec, "--skips", sk)
        self.assertEqual(rc, 1, out)
        self.assertIn("- skip:test_family.Choice.test_committed_variants_are_the_generators_choice: "
                      "tests/test_family.py: test_family.Choice.test_committed_variants_are_the_generators_choice "
                      "skipped -> reason: planted: slow", out)
        self.assertIn("- item:block_family:", out)
        self.assertIn("tests/test_family.py: 1 test(s) skipped on this tree", out)

    def test_no_skips_leaves_the_item_to_its_checks(self):
        ok, why = unmet.check(self.t.root, "test:tests/test_family.py", unmet.Record(ALL_PARTS), None, skips=[])
        self.assertTrue(ok, why)
        ok, why = unmet.check(self.t.root, "test:tests/test_family.py", unmet.Record(ALL_PARTS), None,
                              skips=[{"test": "test_sizing.X.y", "file": "tests/test_sizing.py", "reason": "r"}])
        self.assertTrue(ok, why)


class CiTime(unittest.TestCase):
    def judge(self, rec):
        return unmet.check(ROOT, "ci_time:60:2", rec, None)

    def test_each_side_of_60_minutes(self):
        self.assertEqual(self.judge(unmet.Record(ALL_PARTS, timing(60.0)))[0], True)
        ok, why = self.judge(unmet.Record(ALL_PARTS, timing(60.05)))
        self.assertIs(ok, False)
        self.assertIn("over 60 min", why)
        self.assertIs(self.judge(unmet.Record(ALL_PARTS, timing(59.9, cores=1)))[0], True)

    def test_a_run_of_another_shape_or_none_is_unverified(self):
        ok, why = self.judge(unmet.Record(ALL_PARTS, timing(20, cores=8)))
        self.assertIsNone(ok)
        self.assertIn("8 cores, CI has 2", why)
        ok, why = self.judge(unmet.Record(ALL_PARTS, timing(20, built=dict(FRESH_ALL, **{"build/char.json": False}))))
        self.assertIsNone(ok)
        self.assertIn("made before the run: build/char.json", why)
        self.assertIsNone(self.judge(None)[0])

    def test_a_record_without_a_figure_fails(self):
        self.assertIs(self.judge(unmet.Record(ALL_PARTS, None, "not run under make"))[0], False)
        self.assertIn("not run under make", self.judge(unmet.Record(ALL_PARTS, None, "not run under make"))[1])
        self.assertIs(self.judge(unmet.Record(ALL_PARTS, dict(timing(20), wall_s="soon")))[0], False)
        self.assertIs(self.judge(unmet.Record(ALL_PARTS, dict(timing(20), wall_s=float("nan"))))[0], False)
        bad = timing(20)
        del bad["built"]
        self.assertIs(self.judge(unmet.Record(ALL_PARTS, bad))[0], False)

    def test_over_60_minutes_reaches_the_list(self):
        t = Tree()
        try:
            rc, out = run(t.root, "check", "--record", t.record(ALL_PARTS, timing(61)))
            self.assertEqual(rc, 1, out)
            self.assertIn("- item:ci_within_60_min:", out)
            self.assertIn("make test 61.0 min wall", out)
            rc, out = run(t.root, "check", "--record", t.record(ALL_PARTS, timing(59)))
            self.assertNotIn("item:ci_within_60_min", out)
        finally:
            t.close()

    def test_record_takes_the_wall_and_cpu_time_of_its_make(self):
        """A real make: its recipe sleeps 1.5 s, burns about 0.4 s of CPU in a child, builds two of the FRESH
        files (the third was there before), then calls `unmet.py record` as make test does."""
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            (d / "target/release").mkdir(parents=True)
            (d / "target/release/nlcm").write_text("made before the run\n")
            os.utime(d / "target/release/nlcm", (1, 1))
            py = sys.executable
            (d / "Makefile").write_text(
                "t:\n"
                f"\t@sleep 1.5; mkdir -p build; touch build/char.json build/family_char.json; \\\n"
                f"\t{py} -c 'import time; t = time.process_time(); exec(\"while time.process_time() - t < 0.4: pass\")'; \\\n"
                f"\t{py} {ROOT / 'tools/unmet.py'} record --root {d} --passed 'cargo unittest'\n")
            r = subprocess.run(["make", "-s", "-j2", "t"], cwd=d, capture_output=True, text=True)
            self.assertEqual(r.returncode, 0, r.stdout + r.stderr)
            rec = json.loads((d / "build/test_record.json").read_text())
            t = rec["timing"]
            self.assertGreaterEqual(t["wall_s"], 1.5)
            self.assertLess(t["wall_s"], 60)
            self.assertGreaterEqual(t["cpu_s"], 0.4)
            self.assertEqual(t["jobs"], 2)
            self.assertEqual(t["cores"], len(os.sched_getaffinity(0)))
            self.assertEqual(t["built"], {"build/char.json": True, "build/family_char.json": True,
                                          "target/release/nlcm": False})
            self.assertEqual(rec["passed"], ["cargo", "unittest"])
            self.assertIn("make test:", r.stdout)

    def test_the_outermost_make_is_measured(self):
        """A made-up process chain (pid: command, parent, [utime, stime, cutime, cstime], start in ticks): the
        record's shell under a sub-make under the top make under a shell; the wall runs from the top make's
        start, the CPU sums the chain up to it; with no make in the chain there is no figure."""
        tck = os.sysconf("SC_CLK_TCK")
        btime = next(float(l.split()[1]) for l in Path("/proc/stat").read_text().splitlines() if l.startswith("btime"))
        start = int((time.time() - btime - 100) * tck)  # the top make started 100 s ago
        procs = {50: ("sh", 40, [1, 1, 3 * tck, 0], start + 90 * tck), 40: ("make", 30, [0, 0, 2 * tck, 0], start + 5 * tck),
                 30: ("make", 20, [tck, 0, 10 * tck, 4 * tck], start), 20: ("bash", 1, [7 * tck, 0, 0, 0], start - tck)}
        t, why = unmet.make_run_times(ROOT, pid=50, stat=procs.__getitem__)
        self.assertEqual(why, "")
        self.assertAlmostEqual(t["wall_s"], 100, delta=2)
        self.assertAlmostEqual(t["cpu_s"], (2 + 3 * tck + 2 * tck + tck + 14 * tck) / tck, delta=0.05)
        # a make that a test (a Python process) runs inside `make test`: measured from its own start, not from
        # the start of the make above the test (which had run 1000 s)
        nested = {50: ("sh", 40, [0, 0, 0, 0], start + 99 * tck), 40: ("make", 35, [0, 0, tck, 0], start + 98 * tck),
                  35: ("python3", 30, [5 * tck, 0, 0, 0], start), 30: ("make", 20, [0, 0, 0, 0], start - 900 * tck),
                  20: ("bash", 1, [0, 0, 0, 0], start - 901 * tck)}
        t, why = unmet.make_run_times(ROOT, pid=50, stat=nested.__getitem__)
        self.assertEqual(why, "")
        self.assertAlmostEqual(t["wall_s"], 2, delta=2)
        self.assertAlmostEqual(t["cpu_s"], 1, delta=0.05)
        procs[40] = ("ninja", 30, [0, 0, 0, 0], 0)
        procs[30] = ("bash", 20, [0, 0, 0, 0], 0)
        self.assertEqual(unmet.make_run_times(ROOT, pid=50, stat=procs.__getitem__), (None, "not run under make"))


class OtherChecks(unittest.TestCase):
    def setUp(self):
        self.t = Tree()

    def tearDown(self):
        self.t.close()

    def test_crate_not_used_fails(self):
        self.assertTrue(unmet.check(self.t.root, "crate:gds21", None, None)[0])
        self.t.edit("crates/nlcm/Cargo.toml", lambda s: re.sub(r"(?m)^gds21\s*=.*\n", "", s))
        ok, why = unmet.check(self.t.root, "crate:gds21", None, None)
        self.assertIs(ok, False)
        self.assertIn("used by no crate", why)
        self.assertIs(unmet.check(self.t.root, "crate:gds99", None, None)[0], False)
        rc, out = run(self.t.root, "check")
        self.assertEqual(rc, 1, out)
        self.assertIn("item:view_gds21_lef21", out)

    def test_paper_column_missing_fails(self):
        self.assertTrue(unmet.check(self.t.root, "datasheet_column:default:paper", None, None)[0])
        self.t.edit("docs/datasheets/default.md", lambda s: s.replace("| paper |", "| other |"))
        self.assertIs(unmet.check(self.t.root, "datasheet_column:default:paper", None, None)[0], False)

    def test_committed_gds_fails(self):
        spec = "not_committed:*.gds,*.raw"
        self.assertTrue(unmet.check(self.t.root, spec, None, None)[0])
        (self.t.root / "variants/x.gds").write_bytes(b"\0")
        self.t.commit("a layout")
        ok, why = unmet.check(self.t.root, spec, None, None)
        self.assertIs(ok, False)
        self.assertIn("variants/x.gds", why)

    def test_fault_switch_in_product_code_fails(self):
        """no_fault_switch: a tree whose product files hold no switch passes; one line with --expect-fail in a tool,
        or a [faults] table read by the generator, fails naming that file alone; a test file may hold them."""
        with tempfile.TemporaryDirectory() as d:
            root = Path(d)

            def commit(msg):
                subprocess.run(["git", "add", "-A"], cwd=root, check=True, capture_output=True)
                subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "--allow-empty", "-m", msg],
                               cwd=root, check=True, capture_output=True)
            subprocess.run(["git", "init", "-q"], cwd=root, check=True)
            (root / "tools").mkdir()
            (root / "tools/gate.py").write_text("x = 1\n")
            (root / "crates/nlcm/tests").mkdir(parents=True)
            (root / "crates/nlcm/tests/cli.rs").write_text("// a test may plant: [faults] --test-faults\n")
            commit("clean")
            self.assertEqual(unmet.check(root, "no_fault_switch", None, None), (True, "no fault switch in product code"))
            for rel, line in (("tools/gate.py", 'ap.add_argument("--expect-fail")\n'),
                              ("crates/nlcm/src/params.rs", "pub faults: Faults, // the [faults] table\n")):
                (root / rel).parent.mkdir(parents=True, exist_ok=True)
                (root / rel).write_text("x = 1\n" + line)
                commit(rel)
                ok, why = unmet.check(root, "no_fault_switch", None, None)
                self.assertIs(ok, False)
                self.assertIn(f"{rel} (1)", why)
                self.assertIn("in 1 product files", why)
                (root / rel).write_text("x = 1\n")
                commit(f"{rel} clean")
        # this tree: the switches issue 33 has not removed yet are found (the unmet list carries them)
        ok, why = unmet.check(self.t.root, "no_fault_switch", None, None)
        self.assertIs(ok, False)
        self.assertIn("crates/nlcm/src/params.rs", why)

    def test_page_without_the_stamp_of_its_run_fails(self):
        """run_stamp:<pages>: every committed datasheet and each page named carries a complete Run line; one page
        without it, or with a field not recorded, fails naming that page alone."""
        stamp = ("Run: command: make signoff VARIANT=x; commit: 0123456; date: 2026-12-17 10:00 UTC; "
                 "wall time: 1800 s; cores: 2 of 8 (record: build/x/signoff_run.json)\n")
        pages = sorted((self.t.root / "docs/datasheets").glob("*.md")) + [self.t.root / "docs/family.md"]
        for p in pages:
            p.write_text(stamp + p.read_text())
        self.t.commit("stamped")
        spec = "run_stamp:docs/family.md"
        ok, why = unmet.check(self.t.root, spec, None, None)
        self.assertTrue(ok, why)
        no_run = lambda s: "".join(l for l in s.splitlines(True) if not l.startswith("Run: "))  # noqa: E731
        for garble, words in ((no_run, "default.md"),
                              (lambda s: no_run(s).replace("Generated", stamp.replace("wall time: 1800 s", "wall time: not recorded") + "Generated", 1), "default.md")):
            self.t.edit("docs/datasheets/default.md", garble)
            ok, why = unmet.check(self.t.root, spec, None, None)
            self.assertIs(ok, False)
            self.assertIn(words, why)
            self.assertIn("1 of", why)
            self.t.edit("docs/datasheets/default.md", lambda s: stamp + no_run(s))
        (self.t.root / "docs/family.md").unlink()
        self.t.commit("family page removed")
        ok, why = unmet.check(self.t.root, spec, None, None)
        self.assertIs(ok, False)
        self.assertIn("docs/family.md", why)


if __name__ == "__main__":
    unittest.main()
