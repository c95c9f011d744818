#!/usr/bin/env python3
"""The unmet list: every figure not yet met and every item of the brief not yet built, in one printed table.

What is unmet is derived, so that it cannot be forgotten:
  * every committed variant and tile (variants/, variants/family/, variants/compare/, tiles/) has a committed
    datasheet in docs/datasheets/ from a full sign-off (the full plan's condition count) that is not older, in
    git, than its variant file;
  * every FAIL, MISSED, "not run" or "not yet measured" row of a committed datasheet;
  * every item of the brief's registry (spec/brief_items.toml: each row of the table, each bench, the corners and
    Monte Carlo, DRC/LVS, extraction, the peer check, the views, the datasheet, the family, the two-stage at
    equal power, the tile, each named planted fault on the row the brief names, each CI fault kind) whose checks
    do not all pass. Checks that need a test run (target:, test:, ci_time:) are judged on the record that
    `make test` writes when every part of it passed (build/test_record.json, valid for the tree it ran on, with
    the wall and CPU time of the make that ran it);
  * every test that tools/run_unittests.py recorded as skipped on this tree (build/unittest_skips.json), with
    its reason; an item whose check is `test:<file>` stays unmet while a test of that file was skipped, and
    unverified while there is no record of skipped tests for this tree (`check --ci` then fails, naming it);
  * every sentence of README.md, docs/**/*.md and <folder>/README.md that calls something not measured, not
    run or not done (also "not yet ..."; the items under a heading that says so), with its file.
The registry or spec/unmet.toml missing, not TOML or of another shape (a list of checks written as one text),
and a test record or record of skipped tests that is not JSON, stop `check` with exit 2, naming the file (a
test record missing is no run: its items stay unverified); a datasheet row read by a check whose figure is
written as text fails that item, naming the datasheet.
Each such key must be covered by an entry of spec/unmet.toml (id, kind, asks, limit, best, where, attempts,
analysis); an entry none of whose keys still fails, or one of whose keys no longer fails, is stale. A sentence
that reports nothing unmet is named in spec/unmet.toml's [[not_unmet]] with the reason; one that no page says any
more is stale too. Missing and stale entries fail `check`, and so does any file in docs/datasheets/ that belongs
to no committed variant or tile (<name>.md, <name>.pdf, <name>_<plot>.png of a design of variants/,
variants/family/, variants/compare/ or tiles/). `release` also refuses while any entry is not shown out of
reach by an analysis and three recorded attempts, while an item is unverified, or when this tree has no passing
test record.

  python3 tools/unmet.py check [--ci]      print the list; exit 1 on a missing or stale entry
  python3 tools/unmet.py release           exit 1 unless a release may be cut
  python3 tools/unmet.py record --passed "cargo unittest bench-ci ..."   (make test, after every part passed;
                                           records the wall and CPU time of the make that runs it)
"""
import argparse
import fnmatch
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

import benchplan
import spec_check

ROOT = Path(__file__).resolve().parents[1]
ENTRY_KINDS = ("row", "block", "bench", "fault", "view")
FAIL_CELL = re.compile(r"(^|\s|\*)(FAIL|MISSED)(\*|\s|$)|^not run$|not yet measured")
VARIANT_DIRS = ("variants", "variants/family", "variants/compare")
RECORD = "build/test_record.json"
SKIPS = "build/unittest_skips.json"  # tools/run_unittests.py
# the files a full sign-off leaves in docs/datasheets/ (tools/datasheet.py): <name>.md, <name>.pdf and its plots
DATASHEET_PLOTS = ("bode", "iout", "layout", "offset", "step")
# built by every fresh `make test` (its prerequisites): a record in which all were made by the run itself is a run
# from a fresh tree, as CI's; one that found them made measures less than CI does
FRESH = ("build/char.json", "build/family_char.json", "target/release/nlcm")
# a sentence that calls something not measured, not run or not done; a phrase in quotes is a mention, not a claim
NOT_DONE = re.compile(r"(?<![\"'`])\bnot\s+(?:yet\s+)?(?:been\s+)?(?:measured|run|done)\b(?![\"'`])", re.I)
# a legend defines a symbol ("n/m = not measured"): the page's key, not a claim
LEGEND = re.compile(r"\S\s*=\s*not\s+(?:yet\s+)?measured\b", re.I)
ATTEMPTS_FOR_OUT_OF_REACH = 3


class Malformed(Exception):
    pass


def read_toml(path, what):
    """A TOML file's table; a file that is missing, unreadable or not TOML is Malformed, named."""
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as e:
        raise Malformed(f"{what} {path}: cannot be read ({e.strerror or e})") from None
    except tomllib.TOMLDecodeError as e:
        raise Malformed(f"{what} {path}: not valid TOML ({e})") from None


def read_json_record(p, what):
    """A JSON record (an object) of file p; one that cannot be read or is not an object is Malformed, named."""
    try:
        rec = json.loads(Path(p).read_text())
    except OSError as e:
        raise Malformed(f"{what} {p}: cannot be read ({e.strerror or e})") from None
    except ValueError as e:
        raise Malformed(f"{what} {p}: not valid JSON ({e})") from None
    if not isinstance(rec, dict):
        raise Malformed(f"{what} {p}: not a JSON object")
    return rec


# ------------------------------------------------------------------ the tree's state
def git(root, *args):
    r = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    return r.returncode, r.stdout.strip()


def tree_id(root):
    """HEAD and a hash of the uncommitted changes to tracked files: what a test record is valid for."""
    rc, head = git(root, "rev-parse", "HEAD")
    if rc != 0:
        return None
    _, diff = git(root, "diff", "HEAD")
    return {"head": head, "diff_sha": hashlib.sha256(diff.encode()).hexdigest()}


class Record:
    """A passing `make test` of this tree: the parts that passed and the wall and CPU time of its make."""

    def __init__(self, passed, timing=None, timing_missing=""):
        self.passed = set(passed)
        self.timing = timing
        self.timing_missing = timing_missing

    def __contains__(self, part):
        return part in self.passed


def read_record(root, path=None):
    """The last passing `make test` on this very tree (a Record), or None."""
    p = Path(path) if path else Path(root) / RECORD
    if not p.exists():
        return None
    rec = read_json_record(p, "test record")
    if path is None and rec.get("tree") != tree_id(root):
        return None  # a record of another tree proves nothing here
    passed = rec.get("passed")
    if not isinstance(passed, list) or not all(isinstance(x, str) for x in passed):
        raise Malformed(f"test record {p}: 'passed' = {str(passed)[:60]!r} is not a list of make test parts")
    return Record(passed, rec.get("timing"), rec.get("timing_missing", ""))


def read_skips(root, path=None):
    """[{test, file, reason}] of the tests tools/run_unittests.py found skipped on this tree, or None (no run of
    it on this tree: the record missing or of another tree; then no `test:` check is verified, and `check --ci`
    fails naming the record)."""
    p = Path(path) if path else Path(root) / SKIPS
    if not p.exists():
        return None
    rec = read_json_record(p, "record of skipped tests")
    if path is None and rec.get("tree") != tree_id(root):
        return None
    skipped = rec.get("skipped")
    if not isinstance(skipped, list) or not all(isinstance(s, dict) and s.get("test") for s in skipped):
        raise Malformed(f"record of skipped tests {p}: 'skipped' is not a list of tests")
    return skipped


def proc_stat(pid):
    """(command, parent pid, [utime, stime, cutime, cstime] in ticks, start in ticks since boot) of a process."""
    s = Path(f"/proc/{pid}/stat").read_text()
    f = s[s.rindex(")") + 2:].split()
    return s[s.index("(") + 1:s.rindex(")")], int(f[1]), [int(x) for x in f[11:15]], int(f[19])


def make_run_times(root, pid=None, stat=proc_stat):
    """({wall_s, cpu_s, cores, jobs, built, measured} | None, why) of the outermost `make` among the ancestors of
    process pid (default: this one), up to the first Python process among them (the unit tests run a
    make of their own inside `make test`). The wall time runs from that make's start (the prerequisites it
    built, the test parts); the CPU time is that make's and the processes between it and pid, their finished
    children included. What ran before that make (.ci/run's set-up: packages, tools-check, the venv, the
    crates) is not counted."""
    tck = os.sysconf("SC_CLK_TCK")
    btime = next(float(l.split()[1]) for l in Path("/proc/stat").read_text().splitlines() if l.startswith("btime"))
    # from this process itself: a recipe shell may exec its last command (bash does), and then the CPU of the
    # children it reaped before (the recipe's earlier commands) is this process's own children time
    chain, p = [], pid or os.getpid()
    while p > 1:
        comm, ppid, cpu, start = stat(p)
        if comm.startswith("python") and chain:
            break  # a make that a program (a test) started is measured on its own, not with the make above it
        chain.append((comm, cpu, start))
        p = ppid
    makes = [i for i, c in enumerate(chain) if c[0] in ("make", "gmake")]
    if not makes:
        return None, "not run under make"
    top = makes[-1]
    start = btime + chain[top][2] / tck
    cpu = sum(sum(c[1]) for c in chain[:top + 1]) / tck
    m = re.search(r"(?:^|\s)-j\s*(\d+)|--jobs=(\d+)", os.environ.get("MAKEFLAGS", ""))
    built = {}
    for f in FRESH:
        q = Path(root) / f
        built[f] = q.exists() and q.stat().st_mtime >= start - 1.0  # btime has a resolution of 1 s
    return {"wall_s": round(time.time() - start, 1), "cpu_s": round(cpu, 1), "cores": len(os.sched_getaffinity(0)),
            "jobs": int(next(g for g in m.groups() if g)) if m else None, "built": built,
            "measured": "the outermost make from its start to the record (the set-up before it not counted)"}, ""


def write_record(root, passed, timing=None, why=""):
    p = Path(root) / RECORD
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".tmp")
    rec = {"tree": tree_id(root), "passed": sorted(set(passed)), "timing": timing}
    if timing is None:
        rec["timing_missing"] = why
    tmp.write_text(json.dumps(rec, indent=1))
    tmp.replace(p)


# ------------------------------------------------------------------ datasheets
def md_tables(text):
    """[(header cells, [row cells, ...]), ...] of the markdown tables of a page."""
    tables, cur = [], None
    for line in text.splitlines():
        if line.startswith("|") and line.rstrip().endswith("|"):
            raw = [c.replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
            cells = [c.strip() for c in raw]
            if cur is None:
                cur = (cells, [])
                tables.append(cur)
            elif all(re.fullmatch(r":?-+:?", c) for c in cells):
                continue
            else:
                extra = len(cells) - len(cur[0])
                if extra > 0:  # an unescaped | in the first cell (a row name such as "|mean| + 3 sigma")
                    cells = ["|".join(raw[:extra + 1]).strip()] + cells[extra + 1:]
                cur[1].append(cells)
        else:
            cur = None
    return tables


def measured_text(header, cells):
    """The figure a failing row shows: its min/typ/max and worst margin, or its schematic and post-layout cells."""
    want = ("min", "max", "worst margin (at)", "schematic", "post-layout", "at")
    parts = [f"{h} {c}" for h, c in zip(header, cells) if h in want and c not in ("", "-")]
    return "; ".join(parts) if parts else " | ".join(cells[1:])


def datasheet_failures(name, text):
    """{key: info} of the failing rows of one datasheet (and a FAIL status with no failing row)."""
    out = {}
    for header, rows in md_tables(text):
        for cells in rows:
            hits = [c for c in cells[1:] if FAIL_CELL.search(c)]
            if hits:
                key = f"ds:{name}:{cells[0]}"
                out[key] = {"what": f"{name}: {cells[0]}", "measured": measured_text(header, cells),
                            "limit": next((c for h, c in zip(header, cells) if h == "limit"), "")}
    if re.search(r"status: \*\*FAIL\*\*", text) and not out:
        out[f"ds:{name}:status"] = {"what": f"{name}: status FAIL", "measured": "", "limit": ""}
    return out


def committed_designs(root):
    """[(name, variant file, kind)] of every committed variant and tile."""
    out = []
    for d in VARIANT_DIRS:
        for f in sorted((Path(root) / d).glob("*.toml")):
            out.append((f.stem, f, "variant"))
    for f in sorted((Path(root) / "tiles").glob("*.toml")):
        out.append((f.stem, f, "tile"))
    return out


def orphan_datasheet_files(root):
    """The files of docs/datasheets/ that belong to no committed variant or tile: anything but <name>.md,
    <name>.pdf and <name>_<plot>.png of a design of committed_designs (a test case of tests/cases/variants/ is
    no committed design: its datasheet would be read by nothing here)."""
    names = {n for n, _, _ in committed_designs(root)}
    d = Path(root) / "docs/datasheets"
    out = []
    for f in sorted(d.iterdir()) if d.is_dir() else []:
        stem, ext = (f.name.rsplit(".", 1) + [""])[:2]
        if f.is_file() and ext in ("md", "pdf") and stem in names:
            continue
        if f.is_file() and ext == "png" and "_" in stem:
            name, plot = stem.rsplit("_", 1)
            if name in names and plot in DATASHEET_PLOTS:
                continue
        out.append(str(f.relative_to(root)) + ("/" if f.is_dir() else ""))
    return out


# ------------------------------------------------------------------ pages that say something was not done
def doc_files(root):
    """README.md, docs/**/*.md and the README.md of each top-level folder (tests/ and built trees left out: their
    pages are planted inputs or output)."""
    root = Path(root)
    out = [root / "README.md"] if (root / "README.md").is_file() else []
    out += sorted((root / "docs").rglob("*.md")) if (root / "docs").is_dir() else []
    out += sorted(p for p in root.glob("*/README.md")
                  if p.parent.name not in ("docs", "tests", "build", "target", ".venv") and not p.parent.name.startswith("."))
    return out


def md_blocks(text):
    """[(heading, text)] of a page's paragraphs and list items (whitespace collapsed; tables and code left out);
    a heading line is a block of its own with heading None."""
    out, cur, head, fence = [], [], "", False
    item = re.compile(r"^\s*(?:[-*+]|\d+[.)])\s+")

    def flush():
        if cur:
            out.append((head, re.sub(r"\s+", " ", " ".join(cur)).strip()))
            cur.clear()
    for line in text.splitlines():
        st = line.strip()
        if st.startswith("```"):
            flush()
            fence = not fence
            continue
        if fence:
            continue
        if not st or st.startswith("|"):
            flush()
            continue
        m = re.match(r"#+\s+(.*)", st)
        if m:
            flush()
            head = m.group(1).strip()
            out.append((None, head))
            continue
        if item.match(line):
            flush()
            line = item.sub("", line, count=1)
        cur.append(line.strip())
    flush()
    return out


def not_done_sentences(text):
    """The sentences of a page that call something not measured, not run or not done: each item or paragraph
    under a heading that says so ("<heading>: <item>"), and elsewhere each such sentence (a short one with the
    sentence before it). A legend that defines a symbol as "not measured" and a phrase in quotes are left out."""
    hits = []
    blocks = md_blocks(text)
    for i, (head, b) in enumerate(blocks):
        if head is None:
            if NOT_DONE.search(b) and (i + 1 == len(blocks) or blocks[i + 1][0] is None):
                hits.append(b)  # a heading with nothing under it
            continue
        if head and NOT_DONE.search(head):
            hits.append(f"{head}: {b}")
            continue
        sents = re.split(r"(?:(?<=[.!?])|(?<=[.!?]\)))\s+(?=[A-Z(*`\"]|[a-z_]+/)", b)
        for k, sent in enumerate(sents):
            if not NOT_DONE.search(sent) or LEGEND.search(sent):
                continue
            if k and len(NOT_DONE.sub("", sent).split()) < 4:
                sent = sents[k - 1] + " " + sent
            hits.append(sent)
    return hits


def doc_failures(root):
    """{key: info} of every such sentence: key doc:<file>:<sentence>."""
    out = {}
    for f in doc_files(root):
        rel = str(f.relative_to(root))
        for sent in not_done_sentences(f.read_text()):
            out[f"doc:{rel}:{sent}"] = {"what": "", "measured": "", "limit": ""}
    return out


def full_condition_count(variant_file):
    mv = read_toml(variant_file, "variant file").get("supply_mv", 1200)
    if not (spec_check.finite(mv) and mv > 0):
        raise Malformed(f"variant file {variant_file}: supply_mv = {mv!r} is not a number > 0")
    return len(benchplan.plan("full", vdd=mv / 1000.0).conditions)


def datasheet_presence(root, name, vfile, kind):
    """{key: info} when the committed datasheet is missing, not from a full sign-off, or older than its file."""
    ds = Path(root) / "docs/datasheets" / f"{name}.md"
    rel = vfile.relative_to(root)
    if not ds.exists():
        return {f"ds:{name}:(no datasheet)": {"what": f"{rel} has no committed datasheet",
                                              "measured": "none", "limit": "docs/datasheets/" + ds.name}}
    text = ds.read_text()
    if kind == "variant":
        n = full_condition_count(vfile)
        full = re.search(rf"Held over {n} conditions", text) is not None
    else:
        n = full_condition_count(Path(root) / "variants/default.toml")
        full = all(re.search(rf"\| {col}, full \| {n} \|", text) for col in ("schematic", "post-layout"))
    if not full:
        return {f"ds:{name}:(not a full sign-off)": {"what": f"docs/datasheets/{ds.name} is not from a full "
                                                     f"sign-off ({n} conditions)", "measured": "", "limit": ""}}
    rc, cv = git(root, "log", "-1", "--format=%H", "--", str(rel))
    rc2, cd = git(root, "log", "-1", "--format=%H", "--", str(ds.relative_to(root)))
    if rc == 0 and rc2 == 0 and cv and cd and cv != cd:
        if git(root, "merge-base", "--is-ancestor", cv, cd)[0] != 0:
            return {f"ds:{name}:(older than its variant)": {
                "what": f"docs/datasheets/{ds.name} is older than {rel} (commit {cv[:9]})", "measured": "",
                "limit": "re-sign-off and `make datasheet`"}}
    return {}


def datasheet_row(root, variant, row_id):
    """(cells, header) of a spec row of a committed datasheet, found by the row's name in its variant's table."""
    vfile = find_variant(root, variant)
    spec = spec_of(root, vfile)
    rows = {r["id"]: r for r in spec.get("row", [])}
    if row_id not in rows:
        raise Malformed(f"check datasheet:{variant}:{row_id}: no row {row_id!r} in the variant's table")
    ds = Path(root) / "docs/datasheets" / f"{variant}.md"
    if not ds.exists():
        return None, None
    label = spec_check.row_label(rows[row_id], read_toml(vfile, "variant file").get("load_class_pf"))
    for header, body in md_tables(ds.read_text()):
        for cells in body:
            if cells and cells[0] in (label, rows[row_id]["name"]):
                return cells, header
    return None, None


def find_variant(root, name):
    for d in VARIANT_DIRS:
        f = Path(root) / d / f"{name}.toml"
        if f.exists():
            return f
    raise Malformed(f"no committed variant {name!r}")


def spec_of(root, vfile):
    topo = read_toml(vfile, "variant file").get("topology", "class_ab")
    return read_toml(Path(root) / ("spec/two_stage.toml" if topo == "two_stage" else "spec/spec.toml"),
                     "specification table")


def num(cell):
    m = re.match(r"\s*(-?[0-9.]+(?:e-?[0-9]+)?)", cell or "")
    try:
        return float(m.group(1)) if m else math.nan
    except ValueError:  # "." or "1.2.3": not a figure
        return math.nan


# The figure columns of a datasheet's row (tools/datasheet.py): each a number (a cell may go on with the condition
# it was found at) or a placeholder: "-" (no limit, no brief figure) or "n/m" (not measured in that column, e.g. a
# Monte Carlo row's typical); a row judged PASS shows its min, max and worst margin as numbers.
FIGURE_COLS = ("brief", "min", "typ", "max", "worst margin (at)", "post-layout typ")
PLACEHOLDERS = ("-", "n/m")
PASS_FIGURES = ("min", "max", "worst margin (at)")


def row_figure_problems(col):
    """Why a datasheet row ({column: cell}) is not a row of figures: a figure cell written as text, a limit that
    is not "≤/≥ number" or "-", a PASS row without its min, max and worst margin."""
    bad = [f"{h} {col[h]!r} is not a number" for h in FIGURE_COLS
           if h in col and col[h] not in PLACEHOLDERS and not math.isfinite(num(col[h]))]
    lim = col.get("limit")
    if lim is not None and lim != "-" and not re.match(r"[≤≥]\s*-?[0-9.]+", lim):
        bad.append(f"limit {lim!r} is not a limit")
    if "PASS" in (col.get("schematic"), col.get("post-layout")):
        bad += [f"{h} {col.get(h)!r} is not a number (the row is PASS)" for h in PASS_FIGURES
                if h in col and not math.isfinite(num(col[h])) and f"{h} {col[h]!r} is not a number" not in bad]
    return bad


# ------------------------------------------------------------------ registry checks
FAULT_LIST = "tests/faults/list.toml"
# the tables of the fault list and what each names as failing: its must_fail checks or flows, or the one row
FAULT_TABLES = {"fault": "must_fail", "lvs_fault": "must_fail", "bench_fault": "row"}


def fault_check(root, arg):
    """fault:<id>:<check>: the fault <id> of the one fault list (tests/faults/list.toml; its harnesses run every
    entry and fail unless exactly what it names fails) names <check> among what must fail. A list that is
    missing or garbled, an id it lacks or holds twice, or an entry without what it names fails."""
    fid, _, what = arg.partition(":")
    if not fid or not what:
        return False, f"fault:{arg}: not fault:<id>:<check>"
    p = Path(root) / FAULT_LIST
    try:
        doc = tomllib.loads(p.read_text())
    except FileNotFoundError:
        return False, f"the fault list {FAULT_LIST} is missing"
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as e:
        return False, f"the fault list {FAULT_LIST} cannot be read ({e})"
    hits = [(table, f) for table, key in FAULT_TABLES.items() for f in (doc.get(table) or [])
            if isinstance(f, dict) and f.get("id") == fid]
    if len(hits) != 1:
        return False, f"{len(hits)} planted faults {fid} in {FAULT_LIST} (need exactly one)"
    table, f = hits[0]
    named = f.get(FAULT_TABLES[table])
    named = [named] if isinstance(named, str) else named
    if not isinstance(named, list) or not named or not all(isinstance(x, str) and x for x in named):
        return False, f"{FAULT_LIST} [[{table}]] {fid}: no {FAULT_TABLES[table]}"
    ok = what in named
    return ok, f"{fid} ([[{table}]] of {FAULT_LIST}) must fail {', '.join(named)}" + ("" if ok else f", not {what}")


def check(root, spec, record, test_deps, skips=None):
    """(True | False | None, why) of one registry check; None: needs a test run that this tree has not had (or,
    ci_time, a run of CI's shape). skips: the tests tools/run_unittests.py found skipped on this tree."""
    kind, _, arg = spec.partition(":")
    if kind == "file":
        ok = (Path(root) / arg).is_file()
        return ok, f"{arg} {'exists' if ok else 'missing'}"
    if kind == "spec":
        f, _, rid = arg.rpartition(":")
        rows = {r.get("id"): r for r in read_toml(Path(root) / f, "specification table").get("row", [])
                if isinstance(r, dict)}
        lim = rows[rid].get("limit") if rid in rows else None
        ok = rows.get(rid, {}).get("kind") in ("min", "max") and spec_check.finite(lim)
        return ok, f"{f} row {rid} {'has a limit' if ok else 'missing or without a limit that is a number'}"
    if kind == "datasheet":
        variant, _, rid = arg.partition(":")
        cells, header = datasheet_row(root, variant, rid)
        if cells is None:
            return False, f"docs/datasheets/{variant}.md has no row {rid}"
        col = dict(zip(header, cells))
        bad = row_figure_problems(col)
        if bad:
            return False, f"docs/datasheets/{variant}.md row {rid}: " + "; ".join(bad)
        verdicts = [col.get("schematic", ""), col.get("post-layout", "")]
        if all(v == "PASS" for v in verdicts):
            return True, f"{variant} {rid} PASS schematic and post-layout"
        if all(v == "REPORT" for v in verdicts) and math.isfinite(num(col.get("typ"))):
            return True, f"{variant} {rid} measured ({col.get('typ')} typ)"
        return False, f"{variant} {rid}: {' / '.join(verdicts)} (typ {col.get('typ')})"
    if kind == "fault":
        return fault_check(root, arg)
    if kind == "variant_fault":
        # the generator's route that remains (a test-case variant drawn by nlcm, its header names what fails)
        case, _, row = arg.partition(":")
        f = Path(root) / "tests/cases/variants" / f"{case}.toml"
        if not f.exists():
            return False, f"no planted fault {case}"
        named = set()
        for line in f.read_text().splitlines():
            m = re.match(r"#\s*(?:layout-)?expect-fail(?:-post-layout)?:\s*(.*)", line)
            if m:
                named |= {s.strip() for s in m.group(1).split(",") if s.strip()}
        ok = row in named
        return ok, f"{case} fails {', '.join(sorted(named)) or 'nothing named'}" + ("" if ok else f", not {row}")
    if kind == "plan":
        return plan_check(arg)
    if kind == "step_converged":
        # every committed datasheet of a variant names its step bench's integration (tools/datasheet.py
        # step_points): the error-controlled step of issue 30, on which the settling converges
        bad = []
        for name, vfile, k in committed_designs(root):
            ds = Path(root) / "docs" / "datasheets" / f"{name}.md"
            if k != "variant" or not ds.exists():
                continue
            if "the converged step of issue 30" not in ds.read_text():
                m = re.search(r"over (\d+) time points", ds.read_text())
                bad.append(f"{name} ({m.group(1) + ' fixed time points' if m else 'not stated'})")
        return (not bad), ("every datasheet's step from the error-controlled bench" if not bad
                           else "step not from the error-controlled bench: " + ", ".join(bad))
    if kind == "crosscheck":
        # a committed cross-check page (tools/crosscheck.py --md): every pair and worst row PASS
        f = Path(root) / arg
        if not f.exists():
            return False, f"{arg} missing (make crosscheck VARIANT=<v>)"
        bad = [l for l in f.read_text().splitlines() if l.startswith("|") and l.rstrip().endswith("| FAIL |")]
        return (not bad), (f"{arg}: every pair PASS" if not bad else f"{arg}: {len(bad)} FAIL, first: " + bad[0][:160])
    if kind == "family":
        return family_check(root)
    if kind == "equal_power":
        ts, nl, tol = arg.split(":")
        a, ha = datasheet_row(root, ts, "iq")
        b, hb = datasheet_row(root, nl, "iq")
        if a is None or b is None:
            return False, f"no Iq row in the datasheet of {ts if a is None else nl}"
        ia, ib = num(dict(zip(ha, a)).get("typ")), num(dict(zip(hb, b)).get("typ"))
        if not (math.isfinite(ia) and math.isfinite(ib)):
            return False, f"typ Iq not a number in {ts} or {nl}"
        d = abs(ia - ib) / ib * 100 if ib else math.inf
        ok = d <= float(tol)
        return ok, f"typ Iq {ts} {ia:g} uA vs {nl} {ib:g} uA: {d:.2f} % ({'within' if ok else 'over'} {tol} %)"
    if kind == "no_fault_switch":
        # issue 33: no planted fault lives in product code (the generator, sizing, tools, flow, the make files):
        # a planted bug is a patch or damage script a test applies to a copy. The patterns name each kind of switch
        # (a [faults] table, --test-faults, --expect-fail, --planted, --plant-swap / --plant-inside, the fault
        # enums); this file, which names them, is not scanned.
        pat = re.compile(r"\[faults\]|test[-_]faults|TEST_FAULTS|expect[-_]fail|--planted|plant[-_](?:swap|inside)"
                         r"|LayoutFault|TileFault")
        r = subprocess.run(["git", "ls-files", "crates/nlcm/src", "sizing", "tools", "flow", "Makefile"], cwd=root,
                           capture_output=True, text=True)
        if r.returncode:
            return False, f"git ls-files failed: {r.stderr.strip()[:200]}"
        hits = []
        for rel in r.stdout.split():
            if rel == "tools/unmet.py":
                continue
            try:
                text = (Path(root) / rel).read_text(errors="replace")
            except OSError:
                continue
            n = sum(1 for line in text.splitlines() if pat.search(line))
            if n:
                hits.append(f"{rel} ({n})")
        return (not hits), ("no fault switch in product code" if not hits else
                            f"fault switches in {len(hits)} product files (lines): " + ", ".join(hits))
    if kind == "run_stamp":
        # every committed datasheet (docs/datasheets/<design>.md) and the generated pages named after the colon
        # print the stamp of the run that made them (tools/run_stamp.py: command, commit, date, wall time, cores),
        # no field of it "not recorded"
        sys.path.insert(0, str(Path(__file__).resolve().parent))
        import run_stamp
        pages = [Path(root) / "docs" / "datasheets" / f"{n}.md" for n, _, _ in committed_designs(root)]
        pages += [Path(root) / p for p in (arg or "").split(",") if p]
        missing = [str(p.relative_to(root)) for p in pages if not p.is_file()]
        bad = [str(Path(p).relative_to(root)) for p in run_stamp.unstamped([str(p) for p in pages if p.is_file()], True)]
        ok = not missing and not bad
        return ok, (f"{len(pages)} pages stamped with their run" if ok else
                    f"{len(bad) + len(missing)} of {len(pages)} pages without the stamp of their run: "
                    + ", ".join(missing + bad))
    if kind == "ci_time":
        return ci_time_check(arg, record)
    if kind == "crate":
        # a crate the generator builds with: in Cargo.lock and a dependency of one of crates/*/Cargo.toml
        lock = Path(root) / "Cargo.lock"
        locked = lock.is_file() and re.search(rf'^name = "{re.escape(arg)}"$', lock.read_text(), re.M) is not None
        users = [str(f.relative_to(root)) for f in sorted((Path(root) / "crates").glob("*/Cargo.toml"))
                 if re.search(rf"^{re.escape(arg)}\s*=", f.read_text(), re.M)]
        ok = locked and bool(users)
        return ok, (f"crate {arg} in Cargo.lock, used by {', '.join(users)}" if ok else
                    f"crate {arg}: {'in' if locked else 'not in'} Cargo.lock, used by {', '.join(users) or 'no crate'}")
    if kind == "datasheet_column":
        variant, _, col = arg.partition(":")
        ds = Path(root) / "docs/datasheets" / f"{variant}.md"
        if not ds.exists():
            return False, f"docs/datasheets/{variant}.md missing"
        figs = [c for header, body in md_tables(ds.read_text()) if col in header
                for cells in body for h, c in zip(header, cells) if h == col and math.isfinite(num(c))]
        return bool(figs), (f"docs/datasheets/{variant}.md: column {col!r} with {len(figs)} figure(s)" if figs
                            else f"docs/datasheets/{variant}.md: no figure in a column {col!r}")
    if kind == "not_committed":
        rc, out = git(root, "ls-files")
        if rc != 0:
            return False, "git ls-files failed"
        pats = [g for g in arg.split(",") if g]
        hits = [f for f in out.splitlines() if any(fnmatch.fnmatch(Path(f).name, g) for g in pats)]
        return (not hits), (f"no committed file matches {arg}" if not hits else
                            f"{len(hits)} committed: " + ", ".join(hits[:5]) + (" ..." if len(hits) > 5 else ""))
    if kind == "test" and arg != "cargo" and skips:
        mine = [sk for sk in skips if sk.get("file") == arg]
        if mine:
            return False, (f"{arg}: {len(mine)} test(s) skipped on this tree, first {mine[0]['test']}: "
                           f"{mine[0].get('reason', '')}")
    if kind in ("target", "test"):
        part = arg if kind == "target" else ("cargo" if arg == "cargo" else "unittest")
        if kind == "target" and test_deps is not None and arg not in test_deps:
            return False, f"make target {arg} is not part of make test"
        if kind == "test" and arg != "cargo" and not (Path(root) / arg).is_file():
            return False, f"{arg} missing"
        if record is None:
            return None, f"{arg}: no passing make test on this tree"
        if kind == "test" and arg != "cargo" and skips is None:
            return None, (f"{arg}: no record of the skipped tests on this tree ({SKIPS}): a test of it skipped "
                          f"would not be seen")
        ok = part in record
        return ok, f"{arg} {'passed' if ok else 'did not pass'} in make test"
    raise Malformed(f"unknown check kind {spec!r}")


def ci_time_check(arg, record):
    """ci_time:<minutes>:<cores>: the passing `make test` of this tree, run as CI runs it (on at most <cores>
    cores, from a fresh tree: every FRESH file built by the run itself), took at most <minutes> wall. A run of
    another shape measures nothing about CI (None); no record: None (and `check --ci` fails)."""
    minutes, _, cores = arg.partition(":")
    minutes, cores = float(minutes), int(cores or 2)
    if record is None:
        return None, "no passing make test on this tree (build/test_record.json)"
    t = record.timing
    if not isinstance(t, dict):
        return False, "the test record has no wall time (" + (getattr(record, "timing_missing", "") or "none recorded") + ")"
    try:
        wall, cpu, ncores, built = float(t["wall_s"]), float(t["cpu_s"]), int(t["cores"]), dict(t["built"])
    except (KeyError, TypeError, ValueError) as e:
        return False, f"the test record's timing is malformed ({e!r})"
    if not (math.isfinite(wall) and math.isfinite(cpu)) or wall <= 0:
        return False, f"the test record's timing is not a figure (wall {t.get('wall_s')!r}, CPU {t.get('cpu_s')!r})"
    fig = f"make test {wall / 60:.1f} min wall, {cpu / 60:.1f} CPU-min on {ncores} core(s)"
    other = []
    if ncores > cores:
        other.append(f"{ncores} cores, CI has {cores}")
    made = [f for f in FRESH if not built.get(f)]
    if made:
        other.append("made before the run: " + ", ".join(made))
    if other:
        return None, f"{fig}: not a run of CI's shape ({'; '.join(other)})"
    ok = wall <= minutes * 60
    return ok, f"{fig}, fresh tree ({'within' if ok else 'over'} {minutes:g} min; the set-up before make not counted)"


def plan_check(what):
    full, short = benchplan.plan("full"), benchplan.plan("short")
    if what == "corners":
        # every bench at tt and at the extreme cornerMOSlv corners (ss, ff; sf, fs at 27 C) in the full plan,
        # and at tt and at least two extreme corners in the short form
        need = {"tt", "ss", "ff", "sf", "fs"}
        seen = {c.corner for c in full.conditions}
        per_bench = {b: {c.corner for c in full.conditions if b in c.benches} for b in benchplan.ALL_BENCHES}
        short_b = {b: {c.corner for c in short.conditions if b in c.benches} for b in benchplan.ALL_BENCHES}
        ok = need <= seen and all({"tt", "ss", "ff"} <= s for s in per_bench.values()) \
            and all({"tt", "ss", "ff"} <= s for s in short_b.values())
        return ok, f"full plan corners {sorted(seen)}; every bench at tt, ss, ff in full and short form: {ok}"
    if what == "mc":
        sets = [m for p in (full, short) for m in p.mc if m.judged]
        ok = bool(sets) and all(20 <= m.n <= 60 for m in sets) and len({m.seeds for m in sets}) >= 1
        return ok, "judged Monte Carlo sets of " + ", ".join(sorted({str(m.n) for m in sets})) + " fixed-seed runs"
    raise Malformed(f"unknown plan check {what!r}")


def family_check(root):
    members = sorted((Path(root) / "variants/family").glob("*.toml"))
    bad = []
    for f in members:
        ds = Path(root) / "docs/datasheets" / f"{f.stem}.md"
        if not ds.exists() or "status: **PASS**" not in ds.read_text():
            bad.append(f.stem)
    ok = len(members) == 9 and not bad
    return ok, f"{len(members)} members (9 asked), datasheets not PASS: {', '.join(bad) or 'none'}"


# ------------------------------------------------------------------ the list
def texts(v):
    """v is a non-empty list of non-empty texts (a list written as one text would be read letter by letter)."""
    return isinstance(v, list) and bool(v) and all(isinstance(x, str) and x for x in v)


def load(root):
    items = read_toml(Path(root) / "spec/brief_items.toml", "registry of the brief's items").get("item", [])
    entries = read_toml(Path(root) / "spec/unmet.toml", "unmet list").get("entry", [])
    if not isinstance(items, list) or not items or not all(isinstance(i, dict) for i in items):
        raise Malformed("spec/brief_items.toml: no [[item]] tables")
    if not isinstance(entries, list) or not all(isinstance(e, dict) for e in entries):
        raise Malformed("spec/unmet.toml: 'entry' is not a list of [[entry]] tables")
    ids = [i.get("id") for i in items]
    if not all(isinstance(x, str) and x for x in ids):
        raise Malformed("spec/brief_items.toml: an item without an id")
    if len(ids) != len(set(ids)):
        raise Malformed("spec/brief_items.toml: duplicate item id")
    for i in items:
        if not i.get("checks") or i.get("kind") not in ENTRY_KINDS or not i.get("asks"):
            raise Malformed(f"spec/brief_items.toml item {i.get('id')}: needs kind, asks and checks")
        if not texts(i["checks"]):
            raise Malformed(f"spec/brief_items.toml item {i['id']}: checks = {i['checks']!r} is not a list of checks "
                            f"(each a text such as \"test:tests/test_x.py\")")
    seen = set()
    for e in entries:
        eid = e.get("id", "?")
        if eid in seen:
            raise Malformed(f"spec/unmet.toml: duplicate entry {eid}")
        seen.add(eid)
        for k in ("kind", "asks", "limit", "best", "where", "covers"):
            if not e.get(k):
                raise Malformed(f"spec/unmet.toml entry {eid}: field {k!r} missing or empty")
        if e["kind"] not in ENTRY_KINDS:
            raise Malformed(f"spec/unmet.toml entry {eid}: kind {e['kind']!r} not one of {ENTRY_KINDS}")
        if not texts(e["covers"]):
            raise Malformed(f"spec/unmet.toml entry {eid}: covers = {str(e['covers'])[:60]!r} is not a list of keys")
        if not isinstance(e.get("attempt", []), list) or not all(isinstance(a, dict) for a in e.get("attempt", [])):
            raise Malformed(f"spec/unmet.toml entry {eid}: attempt is not a list of [[entry.attempt]] tables")
        for a in e.get("attempt", []):
            for k in ("date", "tried", "figure"):
                if not a.get(k):
                    raise Malformed(f"spec/unmet.toml entry {eid}: an attempt without {k!r}")
        if e.get("out_of_reach") and not e.get("analysis"):
            raise Malformed(f"spec/unmet.toml entry {eid}: out_of_reach needs its analysis")
    return items, entries


def load_not_unmet(root):
    """{key: why} of spec/unmet.toml's [[not_unmet]]: sentences of a page that say "not measured/run/done" and
    report nothing unmet (a rule, an estimate labelled so, superseded history), each with its reason."""
    out = {}
    named = read_toml(Path(root) / "spec/unmet.toml", "unmet list").get("not_unmet", [])
    if not isinstance(named, list) or not all(isinstance(n, dict) for n in named):
        raise Malformed("spec/unmet.toml: 'not_unmet' is not a list of [[not_unmet]] tables")
    for n in named:
        key, why = n.get("key", ""), n.get("why", "")
        if not isinstance(key, str) or not isinstance(why, str) or not key.startswith("doc:") or not why:
            raise Malformed(f"spec/unmet.toml not_unmet {key[:60]!r}: needs a doc: key and its why")
        if key in out:
            raise Malformed(f"spec/unmet.toml: duplicate not_unmet {key[:60]!r}")
        out[key] = why
    return out


def make_test_deps(root):
    r = subprocess.run(["make", "-s", "--no-print-directory", "print-test-deps"], cwd=root, capture_output=True,
                       text=True)
    return set(r.stdout.split()) if r.returncode == 0 else None


def evaluate(root, record, test_deps, skips=None):
    """(failing {key: info}, unverified [(item id, why)], item results {id: [(check, ok, why)]})."""
    failing, unverified, results = {}, [], {}
    for name, vfile, kind in committed_designs(root):
        failing.update(datasheet_presence(root, name, vfile, kind))
        ds = Path(root) / "docs/datasheets" / f"{name}.md"
        if ds.exists():
            failing.update(datasheet_failures(name, ds.read_text()))
    failing.update(doc_failures(root))
    for sk in skips or []:
        failing[f"skip:{sk['test']}"] = {"what": f"{sk.get('file') or '?'}: {sk['test']} skipped",
                                         "measured": f"reason: {sk.get('reason', '')}", "limit": "runs in make test"}
    items, _ = load(root)
    for it in items:
        res = [(c, *check(root, c, record, test_deps, skips)) for c in it["checks"]]
        results[it["id"]] = res
        bad = [(c, why) for c, ok, why in res if ok is False]
        if bad:
            failing[f"item:{it['id']}"] = {"what": f"{it['id']}: {it['asks']}",
                                           "measured": "; ".join(why for _, why in bad), "limit": ""}
        elif any(ok is None for _, ok, _ in res):
            unverified.append((it["id"], "; ".join(why for _, ok, why in res if ok is None)))
    return failing, unverified, results


def judge(root, record=None, test_deps=None, skips=None):
    items, entries = load(root)
    failing, unverified, results = evaluate(root, record, test_deps, skips)
    named = load_not_unmet(root)
    stale_named = sorted(k for k in named if k not in failing)
    not_unmet = {k: named[k] for k in named if k in failing}
    failing = {k: v for k, v in failing.items() if k not in not_unmet}
    unverified_keys = {f"item:{i}" for i, _ in unverified}
    covered, stale = set(), []
    for e in entries:
        keys = e["covers"]
        still = [k for k in keys if k in failing]
        gone = [k for k in keys if k not in failing and k not in unverified_keys]
        covered |= set(still)
        if gone:
            stale.append((e["id"], gone))
    missing = sorted(k for k in failing if k not in covered)
    return {"entries": entries, "failing": failing, "missing": missing, "stale": stale,
            "unverified": unverified, "results": results, "orphans": orphan_datasheet_files(root),
            "not_unmet": not_unmet, "stale_named": stale_named}


def wrap(s, w):
    return "\n".join(textwrap.wrap(str(s), w)) or "-"


def print_list(j, out=None):
    p = lambda *a: print(*a, file=out or sys.stdout)
    entries = j["entries"]
    p("")
    p("=" * 100)
    p(f"THE UNMET LIST ({len(entries)} entr{'y' if len(entries) == 1 else 'ies'}; spec/unmet.toml, derived by tools/unmet.py)")
    p("=" * 100)
    if not entries and not j["missing"]:
        p("empty: every row, bench, block, view and planted fault of the brief is built and met")
    for e in entries:
        state = "OUT OF REACH (analysis + attempts)" if e.get("out_of_reach") else "open"
        p(f"- [{e['kind']}] {e['id']}  ({state})")
        p(f"    asks:   {e['asks']}")
        p(f"    limit:  {e['limit']}")
        p(f"    best:   {e['best']}  at {e['where']}")
        for k in e["covers"]:
            if k in j["failing"]:
                m = j["failing"][k]["measured"]
                p(f"    now:    {k}" + (f" -> {m}" if m else ""))
        att = e.get("attempt", [])
        p(f"    attempts ({len(att)}):" + ("" if att else " none recorded"))
        for a in att:
            p(f"      {a['date']}: {a['tried']} -> {a['figure']}")
        if e.get("analysis"):
            p(f"    analysis: {e['analysis']}")
    if j["missing"]:
        p("")
        p(f"NOT ON THE LIST (add an entry to spec/unmet.toml): {len(j['missing'])}")
        for k in j["missing"]:
            f = j["failing"][k]
            p(f"- {k}" + (f": {f['what']}" if f["what"] else "") + (f" -> {f['measured']}" if f["measured"] else ""))
    if j["stale"]:
        p("")
        p(f"STALE ENTRIES (their checks pass now; remove them from spec/unmet.toml): {len(j['stale'])}")
        for eid, keys in j["stale"]:
            p(f"- {eid}: " + ", ".join(keys))
    if j.get("stale_named"):
        p("")
        p(f"STALE not_unmet SENTENCES (no page says them any more; remove them from spec/unmet.toml): {len(j['stale_named'])}")
        for k in j["stale_named"]:
            p(f"- {k}")
    if j.get("orphans"):
        p("")
        p(f"ORPHAN FILES IN docs/datasheets/ (no committed variant or tile; delete them or commit the design): "
          f"{len(j['orphans'])}")
        for f in j["orphans"]:
            p(f"- {f}")
    if j.get("not_unmet"):
        p("")
        p(f"read as reporting nothing unmet (spec/unmet.toml [[not_unmet]]): {len(j['not_unmet'])} sentence(s)")
        for k, why in j["not_unmet"].items():
            p(f"- {k[:110]}{' ...' if len(k) > 110 else ''}")
            p(f"    why: {why}")
    if j["unverified"]:
        p("")
        p(f"not verified on this tree (run make test): {', '.join(i for i, _ in j['unverified'])}")
        for i, why in j["unverified"]:
            if "no passing make test" not in why:
                p(f"- {i}: {why}")
    p("=" * 100)


def release_blockers(j, record):
    why = []
    if record is None:
        why.append("no passing `make test` on this tree (build/test_record.json)")
    if j["missing"] or j["stale"] or j.get("stale_named"):
        why.append("the list is out of date (missing or stale entries)")
    if j.get("orphans"):
        why.append("docs/datasheets/ holds files of no committed design: " + ", ".join(j["orphans"]))
    for i, w in j.get("unverified", []):
        why.append(f"item {i} not verified: {w}")
    for e in j["entries"]:
        n = len(e.get("attempt", []))
        if not e.get("out_of_reach") or not e.get("analysis") or n < ATTEMPTS_FOR_OUT_OF_REACH:
            why.append(f"{e['id']}: open ({n} recorded attempts; out of reach needs an analysis and "
                       f"{ATTEMPTS_FOR_OUT_OF_REACH})")
    return why


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cmd", choices=("check", "release", "record"))
    ap.add_argument("--root", default=str(ROOT))
    ap.add_argument("--record", help="a test record to use instead of the tree's own (tests)")
    ap.add_argument("--skips", help="a record of skipped tests to use instead of the tree's own (tests)")
    ap.add_argument("--test-deps", help="the make test parts, space separated (default: ask make)")
    ap.add_argument("--passed", default="", help="record: the parts of make test that passed")
    ap.add_argument("--ci", action="store_true", help="check: the test record must exist for this tree")
    a = ap.parse_args(argv)
    root = Path(a.root).resolve()
    if a.cmd == "record":
        try:
            timing, why = make_run_times(root)
        except (OSError, ValueError, StopIteration) as e:
            timing, why = None, f"/proc not readable: {e}"
        write_record(root, a.passed.split(), timing, why)
        if timing:
            print(f"make test: {timing['wall_s'] / 60:.1f} min wall, {timing['cpu_s'] / 60:.1f} CPU-min on "
                  f"{timing['cores']} core(s) (-j{timing['jobs']}); built by this run: "
                  + ", ".join(f for f, b in timing["built"].items() if b) + f" ({RECORD})")
        else:
            print(f"unmet record: no wall time recorded: {why}", file=sys.stderr)
        return 0
    try:
        record = read_record(root, a.record)
        skips = read_skips(root, a.skips)
        deps = set(a.test_deps.split()) if a.test_deps is not None else make_test_deps(root)
        j = judge(root, record, deps, skips)
    except (Malformed, tomllib.TOMLDecodeError, KeyError, ValueError, OSError) as e:
        print(f"unmet: {e}", file=sys.stderr)
        return 2
    print_list(j)
    rc = 1 if (j["missing"] or j["stale"] or j["stale_named"] or j["orphans"]) else 0
    if a.cmd == "check" and a.ci and record is None:
        print(f"unmet: no test record for this tree ({a.record or RECORD} missing or of another tree): make test "
              f"did not pass every part", file=sys.stderr)
        rc = 1
    if a.cmd == "check" and a.ci and skips is None:
        print(f"unmet: no record of the skipped tests for this tree ({a.skips or SKIPS} missing or of another tree): "
              f"the items checked by a unit test file are not verified", file=sys.stderr)
        rc = 1
    if a.cmd == "release":
        why = release_blockers(j, record)
        for w in why:
            print(f"release refused: {w}")
        if not why:
            print("release: the list holds only rows shown out of reach; a release may be cut")
        rc = 1 if why else 0
    return rc


if __name__ == "__main__":
    sys.exit(main())
