"""The unmet list (tools/unmet.py, spec/unmet.toml, spec/brief_items.toml).

Planted cases on a copy of the committed tree: a datasheet with a FAIL row and no entry fails the check, an
entry whose row now passes fails it as stale, a committed variant without a datasheet is listed, a registry
item whose fault names another row is listed, `release` refuses open entries and a tree without a passing
test record and allows a list of rows shown out of reach (analysis and three attempts). The committed list
itself covers every failing key and holds no stale entry.
"""
import io
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout, redirect_stderr
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import unmet  # noqa: E402

COPY = ["spec", "docs/datasheets", "docs/crosscheck", "variants", "tiles", "tests/cases/variants", "benches", "tests/test_family.py",
        "tests/test_sizing.py"]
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

    def record(self, passed):
        p = self.root / "record.json"
        p.write_text('{"passed": %s}' % str(list(passed)).replace("'", '"'))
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

    def test_registry_covers_the_brief(self):
        """The registry has every row of the brief's table, the seven benches and the four named faults."""
        ids = {i["id"] for i in unmet.load(ROOT)[0]}
        for i in ("row_iq", "row_gbw", "row_dc_gain", "row_pm", "row_sr_ratio", "row_offset", "row_area",
                  "bench_ac_loop", "bench_step", "bench_iout", "bench_psrr", "bench_cmrr", "bench_noise",
                  "bench_thd", "bench_corners", "bench_monte_carlo", "fault_x1_pm", "fault_m5_half_gbw",
                  "fault_short_a_out_lvs", "fault_guard_ring_rule", "block_family", "block_two_stage_equal_power",
                  "block_tile", "view_veriloga", "view_datasheet", "block_peer", "block_pex", "block_drc_lvs"):
            self.assertIn(i, ids)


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
        """x = 1 planted on the offset row instead of the phase margin the brief names."""
        self.t.edit("tests/cases/variants/bench_x1.toml", lambda s: s.replace("# expect-fail: pm", "# expect-fail: offset_3sigma"))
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


if __name__ == "__main__":
    unittest.main()
