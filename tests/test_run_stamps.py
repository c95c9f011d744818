"""Each generated page stamps the run that made its figures, from that run's record (issue 32, part 5).

A sign-off's last step (tools/verdict.py) writes build/<v>/signoff_run.json (tools/run_stamp.py): the outermost
make's command line, the commit and the tracked files with uncommitted changes at the run's end, start and end,
wall time, the CPUs the run could use, and the sha256 and time of each measured file. Held here, on made-up
build folders in temporary directories (no ngspice, no sign-off):

- the record: verdict.py writes it with every field, each one compared with a second reading (git run here,
  the CPU affinity, the report's sha256); the command is the outermost make's command line, read by a make
  started here (and, where this test itself runs under make, that make's, read from /proc/<pid>/status);
- the stamp comes from the record of the run that wrote the page's file: a report rewritten after the run
  (other bytes, or the same bytes later), or one the run did not write, gets 'not recorded' in every field,
  with the reason; a record without command, commit or cores says 'not recorded' for those; the stamp does
  not change with the time the page is rendered; without a record, the verdict line gives the wall time and
  its file's time the end, only when that run ended after the report was written;
- the pages: the datasheet (tools/datasheet.py main, its header's Run line; its table of the worst margin
  per part of the grid marks the one part where one condition is just past), the family overview, the
  two-stage comparison (its status follows the entries, as the family's does), the before/after comparison,
  the tile's datasheet (no run record: the measured files' times as the date, the rest not recorded), the
  cross-check's page (its JSON's wall time and ngspice processes; the rest not recorded unless meta.run);
- the check of committed pages (run_stamp.py check): a page without a stamp, or whose stamp lacks one field,
  fails, named; every page written here passes it.
"""
import contextlib
import io
import json
import os
import shlex
import shutil
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
if str(TOOLS) not in sys.path:
    sys.path.append(str(TOOLS))
import benchplan  # noqa: E402
import compare_results  # noqa: E402
import crosscheck  # noqa: E402
import datasheet  # noqa: E402
import run_stamp  # noqa: E402
import spec_check  # noqa: E402
import tile_datasheet  # noqa: E402
import two_stage_compare  # noqa: E402
import verdict  # noqa: E402


def load_path(name, path):
    """The module at path under name, sys.path left as it was and the name not left in sys.modules
    (tools/family.py shares its name with sizing/family.py)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    saved = list(sys.path)
    sys.modules[name] = mod
    try:
        spec.loader.exec_module(mod)
    finally:
        sys.path[:] = saved
        sys.modules.pop(name, None)
    return mod


PY = sys.executable
NOT = "not recorded"


def git(*args):
    env = {k: v for k, v in os.environ.items() if not k.startswith("GIT_")}
    return subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True, env=env, check=True).stdout


def make_ancestor_argv():
    """argv of the outermost make above this test process, read through /proc/<pid>/status (PPid) and
    /proc/<pid>/cmdline, or None."""
    pid, found = os.getpid(), None
    while pid > 1:
        try:
            argv = [a.decode() for a in Path(f"/proc/{pid}/cmdline").read_bytes().split(b"\0") if a]
            ppid = next(int(l.split()[1]) for l in Path(f"/proc/{pid}/status").read_text().splitlines()
                        if l.startswith("PPid:"))
        except (OSError, StopIteration, ValueError):
            return found
        if argv and os.path.basename(argv[0]) in ("make", "gmake"):
            found = argv
        pid = ppid
    return found


def fields_of(line):
    """{field: text} of a 'Run: ...' line."""
    assert line.startswith("Run: "), line
    body = line[len("Run: "):]
    out = {}
    for k in run_stamp.FIELDS:
        i = body.index(f"{k}: ")
        nxt = [body.index(f"; {j}: ") for j in run_stamp.FIELDS if f"; {j}: " in body and body.index(f"; {j}: ") > i]
        end = min(nxt) if nxt else body.index(" (record: ")
        out[k] = body[i + len(k) + 2:end]
    return out


def write_report(b, status="PASS", text=None):
    b.mkdir(parents=True, exist_ok=True)
    (b / "report.json").write_text(text or json.dumps({"mode": "full", "status": status, "entries": [], "causes": []}))


def record(b, t0, **kw):
    rec = run_stamp.collect(b, t0)
    rec.update(kw)
    run_stamp.write_record(b, rec)
    return rec


# ====================================================================== the record and the stamp
class RunRecord(unittest.TestCase):
    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp())
        self.b = self.tmp / "build" / "v"

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def test_verdict_writes_the_record(self):
        """The sign-off's verdict step writes the record: the commit git gives here, the CPUs this process may
        use, start = t0, wall = end - start, the report's sha256 marked as written by this run; the stamp of
        the report then carries every field but the command (no make above a plain unittest run, unless this
        test runs under make: then that make's command line)."""
        t0 = time.time() - 30
        write_report(self.b)
        with contextlib.redirect_stdout(io.StringIO()) as out:
            rc = verdict.main(["--variant", "v", "--build", str(self.tmp / "build"), "--t0", str(t0)])
        line = out.getvalue().strip()
        rec = json.loads((self.b / run_stamp.RECORD).read_text())
        # the made-up report is no complete table (0/0 rows, no layout): the verdict FAILs, and writes its record
        self.assertEqual((rc, rec["rc"], rec["verdict"]), (1, 1, line))
        self.assertIn("signoff of v: FAIL", line)
        self.assertEqual(rec["commit"]["head"], git("rev-parse", "HEAD").strip())
        self.assertEqual(rec["commit"]["dirty"], sorted(git("diff", "--name-only", "HEAD").split()))
        self.assertEqual(rec["cores"]["available"], len(os.sched_getaffinity(0)))
        self.assertEqual(rec["cores"]["machine"], os.cpu_count())
        self.assertEqual(rec["started"], t0)
        self.assertAlmostEqual(rec["wall_s"], rec["ended"] - t0, places=0)
        self.assertRegex(line, rf"; {rec['wall_s']:.0f} s")
        self.assertEqual(rec["files"]["report.json"]["sha256"], run_stamp.sha256(self.b / "report.json"))
        self.assertTrue(rec["files"]["report.json"]["this_run"])
        above = make_ancestor_argv()
        self.assertEqual(rec["command"], shlex.join(above) if above else None)
        f = run_stamp.signoff_stamp(self.b)
        self.assertIn(rec["commit"]["head"][:12], f["commit"])
        self.assertEqual(f["date"], f"started {run_stamp.utc(t0)}, ended {run_stamp.utc(rec['ended'])}")
        self.assertEqual(f["wall time"], f"{rec['wall_s']:.0f} s")
        self.assertEqual(f["cores"], f"{len(os.sched_getaffinity(0))} (CPUs {rec['cores']['cpus']} of the machine's "
                                     f"{os.cpu_count()})")
        self.assertEqual(f["command"], f"`{rec['command']}`" if above else NOT)
        self.assertTrue(run_stamp.stamped(run_stamp.stamp_line(f)))

    def test_command_is_the_outermost_make(self):
        """A make that starts a sub-make whose recipe writes the record: the command is the outer make's
        command line (or, when this test itself runs under make, that outermost make's)."""
        if shutil.which("make") is None:
            self.fail("make is not installed: the command's record cannot be tested")
        mk = self.tmp / "stamp.mk"
        mk.write_text(f"outer:\n\t$(MAKE) -f {mk} inner\ninner:\n\t{PY} {TOOLS / 'run_stamp.py'} record "
                      f"--dir {self.b} --t0 {time.time():.0f}\n")
        write_report(self.b)
        subprocess.run(["make", "-s", "--no-print-directory", "-f", str(mk), "-j2", "outer", "X=1"], cwd=self.tmp,
                       check=True, capture_output=True)
        rec = json.loads((self.b / run_stamp.RECORD).read_text())
        want = make_ancestor_argv() or ["make", "-s", "--no-print-directory", "-f", str(mk), "-j2", "outer", "X=1"]
        self.assertEqual(rec["command"], shlex.join(want))
        self.assertEqual(run_stamp.signoff_stamp(self.b)["command"], f"`{shlex.join(want)}`")

    def test_stamp_only_from_the_run_that_wrote_the_report(self):
        t0 = time.time() - 60
        write_report(self.b)
        os.utime(self.b / "report.json", (t0 + 10, t0 + 10))
        rec = record(self.b, t0)
        self.assertIn(rec["commit"]["head"][:12], run_stamp.signoff_stamp(self.b)["commit"])
        # rendered later: the same stamp (nothing of it is the time of rendering)
        first = run_stamp.stamp_line(run_stamp.signoff_stamp(self.b))
        with mock.patch.object(run_stamp.time, "time", return_value=t0 + 1e6):
            self.assertEqual(run_stamp.stamp_line(run_stamp.signoff_stamp(self.b)), first)
        cases = {
            "other bytes": lambda: write_report(self.b, status="FAIL"),
            "same bytes, written after the run": lambda: os.utime(self.b / "report.json", (time.time() + 100,) * 2),
            "not written by the run": lambda: record(self.b, t0, files={
                "report.json": dict(rec["files"]["report.json"], this_run=False)}),
            "record garbled": lambda: (self.b / run_stamp.RECORD).write_text("{not json"),
            "record without its times": lambda: record(self.b, t0, started=None),
        }
        for name, plant in cases.items():
            with self.subTest(case=name):
                write_report(self.b)
                os.utime(self.b / "report.json", (t0 + 10, t0 + 10))
                record(self.b, t0)
                plant()
                f = run_stamp.signoff_stamp(self.b)
                self.assertEqual([f[k] for k in run_stamp.FIELDS], [NOT] * 5, f)
                self.assertIn("no record of the run that wrote", f["record"])

    def test_fields_the_record_lacks_are_not_recorded(self):
        t0 = time.time() - 60
        write_report(self.b)
        record(self.b, t0, command=None, commit=None, cores=None)
        f = run_stamp.signoff_stamp(self.b)
        self.assertEqual((f["command"], f["commit"], f["cores"]), (NOT, NOT, NOT))
        self.assertTrue(f["date"].startswith(f"started {run_stamp.utc(t0)}"))
        self.assertRegex(f["wall time"], r"^\d+ s$")

    def test_verdict_line_without_a_record(self):
        """A sign-off that ended before runs were recorded left its verdict line: its wall time, and its
        file's time as the end, stamp the report when that run ended after the report was written; the other
        fields are not recorded. A report from before that run, or a verdict line without its seconds, gives
        no stamp."""
        write_report(self.b)
        (self.b / "signoff.verdict").write_text("0 signoff of v: PASS; table 3/3 rows schematic; 823 s\n")
        end = time.time() - 5
        os.utime(self.b / "signoff.verdict", (end, end))
        os.utime(self.b / "report.json", (end - 100, end - 100))
        f = run_stamp.signoff_stamp(self.b)
        self.assertEqual((f["command"], f["commit"], f["cores"], f["wall time"]), (NOT, NOT, NOT, "823 s"))
        self.assertEqual(f["date"], f"ended {run_stamp.utc(end)} (the modification time of the verdict line)")
        self.assertTrue(run_stamp.stamped(run_stamp.stamp_line(f)))
        os.utime(self.b / "report.json", (end - 900, end - 900))  # before that run started
        self.assertEqual([run_stamp.signoff_stamp(self.b)[k] for k in run_stamp.FIELDS], [NOT] * 5)
        os.utime(self.b / "report.json", (end - 100, end - 100))
        (self.b / "signoff.verdict").write_text("0 signoff of v: PASS; table 3/3 rows schematic\n")
        os.utime(self.b / "signoff.verdict", (end, end))
        self.assertEqual([run_stamp.signoff_stamp(self.b)[k] for k in run_stamp.FIELDS], [NOT] * 5)

    def test_no_report_no_stamp(self):
        f = run_stamp.signoff_stamp(self.b)
        self.assertEqual([f[k] for k in run_stamp.FIELDS], [NOT] * 5)
        self.assertIn("no ", f["record"])


# ====================================================================== the check of committed pages
class StampCheck(unittest.TestCase):
    GOOD = ("Run: command: `make -j2 signoff VARIANT=x`; commit: 0123456789ab at the run's end; date: started "
            "2026-12-17 12:00:00 UTC, ended 2026-12-17 12:10:00 UTC; wall time: 600 s; cores: 2 (CPUs 0,1 of the "
            "machine's 8) (record: build/x/signoff_run.json).")

    def test_check_names_each_page_without_a_full_stamp(self):
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            pages = {"good.md": f"# x\n\n{self.GOOD}\n",
                     "none.md": "# x\n\nGenerated by a tool.\n",
                     "no_cores.md": "# x\n\n" + self.GOOD.replace("; cores: 2 (CPUs 0,1 of the machine's 8)", "") + "\n",
                     "runs.md": "# x\n\n" + "\n".join(run_stamp.runs_table([("sign-off of a", run_stamp.fields_of_record(
                         {}, "none"))])) + "\n",
                     "runs_no_commit.md": "# x\n\nRuns: two.\n\n| run of | command | date | wall time | cores |\n|---|\n"}
            for n, t in pages.items():
                (d / n).write_text(t)
            paths = [str(d / n) for n in sorted(pages)] + [str(d / "missing.md")]
            want = sorted(str(d / n) for n in ("none.md", "no_cores.md", "runs_no_commit.md", "missing.md"))
            self.assertEqual(sorted(run_stamp.unstamped(paths)), want)
            p = subprocess.run([PY, str(TOOLS / "run_stamp.py"), "check", *paths], capture_output=True, text=True)
            self.assertEqual(p.returncode, 1)
            self.assertEqual(sorted(l.split(": ")[1] for l in p.stdout.splitlines()), want)
            p = subprocess.run([PY, str(TOOLS / "run_stamp.py"), "check", str(d / "good.md"), str(d / "runs.md")],
                               capture_output=True, text=True)
            self.assertEqual((p.returncode, p.stdout), (0, ""))

    def test_all_fields_names_each_field_not_recorded(self):
        """check --all-fields: a complete stamp whose fields are all recorded passes; one that says a field is
        not recorded (in its Run line, or in any row of its Runs table) fails, naming the fields."""
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            (d / "good.md").write_text(f"# x\n\n{self.GOOD}\n")
            (d / "no_cores.md").write_text("# x\n\n" + self.GOOD.replace("cores: 2 (CPUs 0,1 of the machine's 8)",
                                                                     f"cores: {NOT}") + "\n")
            full = run_stamp.fields_of_record(run_stamp.collect(d, time.time() - 5), "r")
            (d / "runs.md").write_text("# x\n\n" + "\n".join(run_stamp.runs_table(
                [("a", full), ("b", dict(full, commit=NOT, date=NOT))])) + "\n")
            self.assertEqual(run_stamp.unrecorded((d / "no_cores.md").read_text()), ["cores"])
            self.assertEqual(run_stamp.unrecorded((d / "good.md").read_text()), [])
            want = {"no_cores.md": "cores", "runs.md": "command, commit, date" if full["command"] == NOT else "commit, date"}
            p = subprocess.run([PY, str(TOOLS / "run_stamp.py"), "check", "--all-fields",
                                *(str(d / n) for n in ("good.md", "no_cores.md", "runs.md"))], capture_output=True, text=True)
            self.assertEqual(p.returncode, 1)
            self.assertEqual(sorted(p.stdout.splitlines()),
                             sorted(f"run_stamp: {d / n}: its stamp says not recorded: {w}" for n, w in want.items()))


# ====================================================================== the datasheet
SPEC_ROWS = spec_check.load_spec(ROOT / "spec" / "spec.toml")
LIMITED = [r for r in SPEC_ROWS if r["kind"] in ("min", "max")]


def ds_build(root, v, past=None):
    """A made-up full sign-off of variant v under root/build/v (the short plan's conditions, reported as the
    full form; every limited entry inside its limit except past = (row, condition), just past)."""
    plan = benchplan.plan("short")
    b = root / "build" / v
    b.mkdir(parents=True)
    if not (root / "spec").exists():
        (root / "spec").symlink_to(ROOT / "spec")
    entries = []
    for r in LIMITED:
        if r["where"] == "corners":
            conds = [(c.name, c.temp) for c in plan.conditions if spec_check.ROW_BENCH[r["id"]] in c.benches]
        elif r["where"] == "mc":
            conds = [(f"mc {m.name} n={m.n}", 27.0) for m in plan.mc]
        else:
            conds = [("layout", 27.0)]
        for j, (c, temp) in enumerate(conds):
            lim = spec_check.scaled_limit(r, temp, 160.0)
            g = -1e-6 * abs(lim) if (r["id"], c) == past else 0.05 * abs(lim) + 0.01 * j
            meas = lim + g if r["kind"] == "min" else lim - g
            entries.append({"row": r["id"], "condition": c, "measured": meas, "limit": lim, "margin": g,
                            "status": "PASS" if g >= 0 else "FAIL", "note": ""})
    fails = sorted({e["row"] for e in entries if e["status"] == "FAIL"})
    rows = {r["id"]: {"label": spec_check.row_label(r, 160.0), "short": spec_check.row_label(r, 160.0, short=True),
                      "limit_27c": spec_check.scaled_limit(r, 27.0, 160.0),
                      "limit_text": spec_check.limit_text(r, spec_check.scaled_limit(r, 27.0, 160.0))} for r in SPEC_ROWS}
    rep = {"mode": "full", "status": "FAIL" if fails else "PASS", "entries": entries, "post_layout_entries": entries,
           "rows": rows, "plan": plan.to_json(), "failed_rows": fails, "post_layout_failed_rows": fails,
           "causes": [], "post_layout": None}
    conds = {c.name: {"iq": 2.0, "gbw": 40.0, "sr_pos": 0.5, "sr_neg": 0.7,
                      **({"iout_src_peak_in_sweep": True, "iout_snk_peak_in_sweep": True, "vid_max_v": 0.6}
                         if "iout" in c.benches else {})} for c in plan.conditions}
    (b / "results.json").write_text(json.dumps({"meta": {}, "conditions": conds, "mc": {}, "errors": {}}))
    (b / "layout.json").write_text(json.dumps({"area_um2": 1400.0}))
    (b / "report.json").write_text(json.dumps(rep))
    t = time.time()
    for f in ("results.json", "layout.json"):
        os.utime(b / f, (t - 20, t - 20))
    os.utime(b / "report.json", (t - 10, t - 10))
    return b


def render_datasheet(root, v, a4=False):
    out = root / "out"
    patches = [mock.patch.object(datasheet, "ROOT", root), mock.patch.object(datasheet, "tool_versions", lambda: {})]
    if not a4:
        patches.append(mock.patch.object(datasheet, "a4_page", lambda *a, **k: None))
    with contextlib.ExitStack() as st:
        for p in patches:
            st.enter_context(p)
        st.enter_context(contextlib.redirect_stdout(io.StringIO()))
        st.enter_context(contextlib.redirect_stderr(io.StringIO()))
        rc = datasheet.main(["--variant", v, "--variant-file", str(ROOT / "variants" / "default.toml"),
                             "--out", str(out)])
    return rc, (out / f"{v}.md").read_text()


class DatasheetStamp(unittest.TestCase):
    def setUp(self):
        self.root = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.root)

    def test_header_stamps_the_run_from_its_record(self):
        """With the record of the run that wrote the report, the header's Run line (after the first
        paragraph) carries every field of it; the one-page PDF's notes carry the same line."""
        b = ds_build(self.root, "dsx")
        rec = record(b, time.time() - 60)
        notes = {}
        with mock.patch.object(datasheet, "a4_page", lambda path, title, cond, table, imgs, n, tg=(): notes.update(n=n)):
            rc, page = render_datasheet(self.root, "dsx", a4=True)
        self.assertEqual(rc, 0)
        lines = page.splitlines()
        self.assertTrue(lines[2].startswith("Generated by `make datasheet VARIANT=dsx`"), lines[2])
        f = fields_of(lines[4])
        self.assertEqual(f, {k: run_stamp.signoff_stamp(b)[k] for k in run_stamp.FIELDS})
        self.assertIn(rec["commit"]["head"][:12], f["commit"])
        self.assertEqual(f["wall time"], f"{rec['wall_s']:.0f} s")
        self.assertNotIn(NOT, [f["commit"], f["date"], f["wall time"], f["cores"]])
        self.assertIn(lines[4], notes["n"])
        self.assertTrue(run_stamp.stamped(page))

    def test_no_record_says_not_recorded(self):
        """No record (the sign-off's own copy of the page is written before its last step), or the record of
        another report: every field not recorded, with the reason; the page still has a complete stamp."""
        b = ds_build(self.root, "dsx")
        for case in ("no record", "another report"):
            with self.subTest(case=case):
                if case == "another report":
                    rec = run_stamp.collect(b, time.time() - 60)
                    rec["files"]["report.json"]["sha256"] = "0" * 64
                    run_stamp.write_record(b, rec)
                rc, page = render_datasheet(self.root, "dsx")
                line = page.splitlines()[4]
                self.assertEqual(fields_of(line), {k: NOT for k in run_stamp.FIELDS})
                self.assertIn("no record of the run that wrote", line)
                self.assertTrue(run_stamp.stamped(page))

    def test_grid_part_table_marks_the_one_part_past(self):
        """One condition of one part just past (GBW, a lower limit, at a supply end; Iq, an upper limit, at a
        common-mode end; the Monte Carlo PM): the page's table of the worst margin per part marks that part of
        that row alone, FAIL in both columns; the rest of the page's per-part cells unmarked."""
        for row, cond, part in (("gbw", "ff_m40_vdd1p32", 2), ("iq", "ff_m40_vdd1p32_cm0p8", 3),
                                ("pm_mc", "mc ss_mismatch n=20", 4), (None, None, None)):
            with self.subTest(row=row):
                v = f"ds_{row}"
                ds_build(self.root, v, past=(row, cond))
                _, page = render_datasheet(self.root, v)
                lines = page.splitlines()
                i = next(k for k, l in enumerate(lines) if l.startswith("Worst margin of each limited row per part"))
                table = [l for l in lines[i + 4:] if l.startswith("| ")]
                table = table[:next((k for k, l in enumerate(table) if not l.split("|")[1].strip() in
                                     {r["id"] for r in LIMITED}), len(table))]
                marked = [(l.split("|")[1].strip(), k) for l in table for k, c in enumerate(l.split("|")[1:-1])
                          if "FAIL" in c]
                self.assertEqual(marked, [] if row is None else [(row, part)], table)
                if row is not None:
                    cell = next(l for l in table if l.split("|")[1].strip() == row).split("|")[part + 1]
                    self.assertIn(cond.replace("mc ", ""), cell)
                    self.assertIn("(schematic, post-layout)", cell)


# ====================================================================== the other pages
class OtherPages(unittest.TestCase):
    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def runs_rows(self, text):
        """{run of: {field: cell}} of a page's Runs table."""
        lines = text.splitlines()
        i = next(k for k, l in enumerate(lines) if l.startswith("Runs: "))
        head = [c.strip() for c in lines[i + 2].strip("|").split("|")]
        out = {}
        for l in lines[i + 4:]:
            if not l.startswith("|"):
                break
            cells = [c.strip() for c in l.strip("|").split("|")]
            out[cells[0]] = dict(zip(head, cells))
        return out

    def check_rows(self, rows, with_record, without, rec):
        self.assertIn(rec["commit"]["head"][:12], rows[with_record]["commit"])
        self.assertEqual(rows[with_record]["wall time"], f"{rec['wall_s']:.0f} s")
        self.assertEqual([rows[without][k] for k in run_stamp.FIELDS], [NOT] * 5)

    def test_family_overview(self):
        fam = load_path("family_overview_stamp", TOOLS / "family.py")
        members = ("k1_cl10", "k2_cl47")
        (self.tmp / "variants" / "family").mkdir(parents=True)
        (self.tmp / "build" / "family").mkdir(parents=True)
        for m in members:
            shutil.copy(ROOT / "variants" / "family" / f"{m}.toml", self.tmp / "variants" / "family" / f"{m}.toml")
            (self.tmp / "build" / "family" / f"{m}.rc").write_text("0 100\n")
            b = self.tmp / "build" / m
            b.mkdir(parents=True)
            (b / "results.json").write_text(json.dumps({"conditions": {"tt_27": {
                "iq": 2.3, "gbw": 80.0, "sr_pos": 1.0, "sr_neg": 0.8, "boost_src": 140.0, "boost_snk": 35.0}}}))
            (b / "layout.json").write_text(json.dumps({"area_um2": 1200.0}))
            es = [{"row": "iq", "condition": "tt_27", "measured": 2.0, "limit": 2.5, "margin": 0.5, "status": "PASS"}]
            (b / "report.json").write_text(json.dumps({"mode": "full", "status": "PASS", "entries": es,
                                                       "post_layout_entries": es, "causes": []}))
            t = time.time()
            for f in ("results.json", "layout.json"):
                os.utime(b / f, (t - 20, t - 20))
            os.utime(b / "report.json", (t - 10, t - 10))
        rec = record(self.tmp / "build" / "k1_cl10", time.time() - 60)
        out = self.tmp / "docs" / "family.md"
        out.parent.mkdir()
        with mock.patch.object(fam, "ROOT", self.tmp), mock.patch.object(fam, "plots", lambda *a: {}), \
                contextlib.redirect_stdout(io.StringIO()):
            rc = fam.main(["--members", " ".join(members), "--out", str(out), "--choices", str(self.tmp / "none.json")])
        text = out.read_text()
        self.assertEqual(rc, 0)
        self.assertTrue(run_stamp.stamped(text))
        self.check_rows(self.runs_rows(text), "sign-off of k1_cl10", "sign-off of k2_cl47", rec)

    def ts_design(self, name, status="PASS", fail=False):
        b = self.tmp / "build" / name
        b.mkdir(parents=True)
        es = [{"row": "gbw", "condition": c, "measured": 9.0 if (fail and c == "ss_m40") else 30.0, "limit": 10.0,
               "margin": -1.0 if (fail and c == "ss_m40") else 20.0,
               "status": "FAIL" if (fail and c == "ss_m40") else "PASS"} for c in ("tt_27", "ss_m40", "ff_85")]
        (b / "report.json").write_text(json.dumps({"mode": "full", "status": status, "entries": es,
                                                   "post_layout_entries": es, "failed_rows": [], "causes": []}))
        (b / "layout.json").write_text(json.dumps({"area_um2": 1200.0}))
        return b

    def test_two_stage_comparison(self):
        """Each design's sign-off stamped in the Runs table; a design whose report is labelled PASS over a
        failing entry is shown FAIL."""
        nl, ts = self.ts_design("nl160"), self.ts_design("ts160", fail=True)
        rec = record(nl, time.time() - 60)
        out = self.tmp / "cmp.md"
        with contextlib.redirect_stdout(io.StringIO()):
            verdict = self.tmp / "verdict.md"
            verdict.write_text("The verdict: engineering judgement, kept in the milestone note.\n")
            rc = two_stage_compare.main(["--load", f"160:{nl}:{ts}", "--verdict", str(verdict),
                                         "--out", str(out)])
        text = out.read_text()
        self.assertEqual(rc, 0)
        self.assertTrue(run_stamp.stamped(text))
        self.check_rows(self.runs_rows(text), "sign-off of nl160", "sign-off of ts160", rec)
        self.assertIn("- two-stage `ts160`: **FAIL (its report is labelled PASS over failing entries)**; fails gbw", text)
        self.assertIn("- NL-CM `nl160`: **PASS**.", text)

    def test_before_after_comparison(self):
        dirs = {}
        for w in ("before", "after"):
            b = self.tmp / w
            b.mkdir()
            (b / "results.json").write_text(json.dumps({"conditions": {"tt_27": {"iq": 2.0 if w == "before" else 2.1}}}))
            (b / "class_a").mkdir()
            (b / "class_a" / "results.json").write_text(json.dumps({"conditions": {"tt_27": {"iq": 2.0}}}))
            dirs[w] = b
        rec = record(dirs["after"], time.time() - 60)
        out = self.tmp / "ba.md"
        with contextlib.redirect_stdout(io.StringIO()):
            rc = compare_results.main(["--before", str(dirs["before"]), "--after", str(dirs["after"]), "--out", str(out)])
        self.assertEqual(rc, 0)
        text = out.read_text()
        self.assertTrue(run_stamp.stamped(text))
        self.check_rows(self.runs_rows(text), f"after ({dirs['after']})", f"before ({dirs['before']})", rec)

    def test_tile_datasheet(self):
        """No run record: the date is the span of the measured files' times, every other field not recorded;
        with a record of the run that wrote them all, its fields."""
        d = self.tmp / "tile"
        d.mkdir()
        g = {"channels": 2, "ota_cell": "o", "width_um": 10.0, "height_um": 5.0, "area_um2": 50.0,
             "area_per_channel_um2": 25.0, "ota_area_um2": 20.0, "bank_area_um2": 5.0, "pitch_um": 5.0,
             "rail_metal": "Metal5", "rail_width_um": 2.0, "rail_end_to_end_ohm": 1.0, "rail_sheet_mohm_sq": 20,
             "iq_tile_ua": 5.0, "ir_drop_quiescent_uv": 1.0, "peak_tile_ua": 10.0, "ir_drop_peak_mv": 0.1}
        (d / "cellx.json").write_text(json.dumps(g))
        (d / "coupling.json").write_text(json.dumps({"inter_channel_fF": {"ch0-ch1": 1.0}, "out_to_other_channels_fF": {}}))
        t = time.time() - 1000
        os.utime(d / "cellx.json", (t, t))
        os.utime(d / "coupling.json", (t + 90, t + 90))
        out = self.tmp / "tile.md"

        def page():
            with mock.patch.object(sys, "argv", ["tile_datasheet.py", "--dir", str(d), "--cell", "cellx", "--out", str(out)]), \
                    contextlib.redirect_stdout(io.StringIO()):
                tile_datasheet.main()
            return out.read_text()
        text = page()
        f = fields_of(next(l for l in text.splitlines() if l.startswith("Run: ")))
        self.assertEqual(f["date"], f"files written {run_stamp.utc(t)} to {run_stamp.utc(t + 90)} (their modification times)")
        self.assertEqual([f[k] for k in ("command", "commit", "wall time", "cores")], [NOT] * 4)
        self.assertTrue(run_stamp.stamped(text))
        rec = record(d, t - 10)
        f = fields_of(next(l for l in page().splitlines() if l.startswith("Run: ")))
        self.assertIn(rec["commit"]["head"][:12], f["commit"])
        self.assertEqual(f["date"], f"started {run_stamp.utc(t - 10)}, ended {rec['ended_utc']}")

    def test_crosscheck_page(self):
        doc = {"meta": {"cell": "c", "mode": "short", "results": "r.json", "wall_s": 149.2, "jobs": 2}, "status": "PASS",
               "failed": [], "pairs": [], "worst": []}
        out = self.tmp / "xc.md"
        crosscheck.write_md(doc, out)
        text = out.read_text()
        line = next(l for l in text.splitlines() if l.startswith("Run: "))
        f = fields_of(line)
        self.assertEqual(f["wall time"], "149 s")
        self.assertEqual([f[k] for k in ("command", "commit", "date", "cores")], [NOT] * 4)
        self.assertIn("meta.jobs: 2 ngspice processes at once", line)
        self.assertNotIn("cores.", text.split("\n\n")[1])  # the processes are not called cores
        rec = run_stamp.collect(self.tmp, time.time() - 149)
        doc["meta"]["run"] = rec
        crosscheck.write_md(doc, out)
        f = fields_of(next(l for l in out.read_text().splitlines() if l.startswith("Run: ")))
        self.assertIn(rec["commit"]["head"][:12], f["commit"])
        self.assertTrue(run_stamp.stamped(out.read_text()))


if __name__ == "__main__":
    unittest.main()
