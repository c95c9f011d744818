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
    do not all pass. Checks that need a test run (target:, test:) are judged on the record that `make test`
    writes when every part of it passed (build/test_record.json, valid for the tree it ran on).
Each such key must be covered by an entry of spec/unmet.toml (id, kind, asks, limit, best, where, attempts,
analysis); an entry none of whose keys still fails, or one of whose keys no longer fails, is stale. Missing and
stale entries fail `check`. `release` also refuses while any entry is not shown out of reach by an analysis and
three recorded attempts, or when this tree has no passing test record.

  python3 tools/unmet.py check [--ci]      print the list; exit 1 on a missing or stale entry
  python3 tools/unmet.py release           exit 1 unless a release may be cut
  python3 tools/unmet.py record --passed "cargo unittest bench-ci ..."   (make test, after every part passed)
"""
import argparse
import fnmatch
import hashlib
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import benchplan
import spec_check

ROOT = Path(__file__).resolve().parents[1]
ENTRY_KINDS = ("row", "block", "bench", "fault", "view")
FAIL_CELL = re.compile(r"(^|\s|\*)(FAIL|MISSED)(\*|\s|$)|^not run$|not yet measured")
VARIANT_DIRS = ("variants", "variants/family", "variants/compare")
RECORD = "build/test_record.json"
ATTEMPTS_FOR_OUT_OF_REACH = 3


class Malformed(Exception):
    pass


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


def read_record(root, path=None):
    """The parts that passed in the last `make test` on this very tree, or None."""
    p = Path(path) if path else Path(root) / RECORD
    if not p.exists():
        return None
    rec = json.loads(p.read_text())
    if path is None and rec.get("tree") != tree_id(root):
        return None  # a record of another tree proves nothing here
    return set(rec.get("passed", []))


def write_record(root, passed):
    p = Path(root) / RECORD
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps({"tree": tree_id(root), "passed": sorted(set(passed))}, indent=1))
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


def full_condition_count(variant_file):
    v = tomllib.loads(variant_file.read_text())
    return len(benchplan.plan("full", vdd=v.get("supply_mv", 1200) / 1000.0).conditions)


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
    label = spec_check.row_label(rows[row_id], tomllib.loads(vfile.read_text()).get("load_class_pf"))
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
    topo = tomllib.loads(vfile.read_text()).get("topology", "class_ab")
    return tomllib.loads((Path(root) / ("spec/two_stage.toml" if topo == "two_stage" else "spec/spec.toml")).read_text())


def num(cell):
    m = re.match(r"\s*(-?[0-9.]+(?:e-?[0-9]+)?)", cell or "")
    return float(m.group(1)) if m else math.nan


# ------------------------------------------------------------------ registry checks
def check(root, spec, record, test_deps):
    """(True | False | None, why) of one registry check; None: needs a test run that this tree has not had."""
    kind, _, arg = spec.partition(":")
    if kind == "file":
        ok = (Path(root) / arg).is_file()
        return ok, f"{arg} {'exists' if ok else 'missing'}"
    if kind == "spec":
        f, _, rid = arg.rpartition(":")
        rows = {r["id"]: r for r in tomllib.loads((Path(root) / f).read_text()).get("row", [])}
        ok = rid in rows and rows[rid].get("kind") in ("min", "max") and math.isfinite(float(rows[rid].get("limit", math.nan)))
        return ok, f"{f} row {rid} {'has a limit' if ok else 'missing or without a limit'}"
    if kind == "datasheet":
        variant, _, rid = arg.partition(":")
        cells, header = datasheet_row(root, variant, rid)
        if cells is None:
            return False, f"docs/datasheets/{variant}.md has no row {rid}"
        col = dict(zip(header, cells))
        verdicts = [col.get("schematic", ""), col.get("post-layout", "")]
        if all(v == "PASS" for v in verdicts):
            return True, f"{variant} {rid} PASS schematic and post-layout"
        if all(v == "REPORT" for v in verdicts) and math.isfinite(num(col.get("typ"))):
            return True, f"{variant} {rid} measured ({col.get('typ')} typ)"
        return False, f"{variant} {rid}: {' / '.join(verdicts)} (typ {col.get('typ')})"
    if kind == "fault":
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
    if kind in ("target", "test"):
        part = arg if kind == "target" else ("cargo" if arg == "cargo" else "unittest")
        if kind == "target" and test_deps is not None and arg not in test_deps:
            return False, f"make target {arg} is not part of make test"
        if kind == "test" and arg != "cargo" and not (Path(root) / arg).is_file():
            return False, f"{arg} missing"
        if record is None:
            return None, f"{arg}: no passing make test on this tree"
        ok = part in record
        return ok, f"{arg} {'passed' if ok else 'did not pass'} in make test"
    raise Malformed(f"unknown check kind {spec!r}")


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
def load(root):
    items = tomllib.loads((Path(root) / "spec/brief_items.toml").read_text()).get("item", [])
    entries = tomllib.loads((Path(root) / "spec/unmet.toml").read_text()).get("entry", [])
    ids = [i["id"] for i in items]
    if len(ids) != len(set(ids)):
        raise Malformed("spec/brief_items.toml: duplicate item id")
    for i in items:
        if not i.get("checks") or i.get("kind") not in ENTRY_KINDS or not i.get("asks"):
            raise Malformed(f"spec/brief_items.toml item {i.get('id')}: needs kind, asks and checks")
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
        for a in e.get("attempt", []):
            for k in ("date", "tried", "figure"):
                if not a.get(k):
                    raise Malformed(f"spec/unmet.toml entry {eid}: an attempt without {k!r}")
        if e.get("out_of_reach") and not e.get("analysis"):
            raise Malformed(f"spec/unmet.toml entry {eid}: out_of_reach needs its analysis")
    return items, entries


def make_test_deps(root):
    r = subprocess.run(["make", "-s", "--no-print-directory", "print-test-deps"], cwd=root, capture_output=True,
                       text=True)
    return set(r.stdout.split()) if r.returncode == 0 else None


def evaluate(root, record, test_deps):
    """(failing {key: info}, unverified [(item id, why)], item results {id: [(check, ok, why)]})."""
    failing, unverified, results = {}, [], {}
    for name, vfile, kind in committed_designs(root):
        failing.update(datasheet_presence(root, name, vfile, kind))
        ds = Path(root) / "docs/datasheets" / f"{name}.md"
        if ds.exists():
            failing.update(datasheet_failures(name, ds.read_text()))
    items, _ = load(root)
    for it in items:
        res = [(c, *check(root, c, record, test_deps)) for c in it["checks"]]
        results[it["id"]] = res
        bad = [(c, why) for c, ok, why in res if ok is False]
        if bad:
            failing[f"item:{it['id']}"] = {"what": f"{it['id']}: {it['asks']}",
                                           "measured": "; ".join(why for _, why in bad), "limit": ""}
        elif any(ok is None for _, ok, _ in res):
            unverified.append((it["id"], "; ".join(why for _, ok, why in res if ok is None)))
    return failing, unverified, results


def judge(root, record=None, test_deps=None):
    items, entries = load(root)
    failing, unverified, results = evaluate(root, record, test_deps)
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
            "unverified": unverified, "results": results}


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
            p(f"- {k}: {f['what']}" + (f" -> {f['measured']}" if f["measured"] else ""))
    if j["stale"]:
        p("")
        p(f"STALE ENTRIES (their checks pass now; remove them from spec/unmet.toml): {len(j['stale'])}")
        for eid, keys in j["stale"]:
            p(f"- {eid}: " + ", ".join(keys))
    if j["unverified"]:
        p("")
        p(f"not verified on this tree (run make test): {', '.join(i for i, _ in j['unverified'])}")
    p("=" * 100)


def release_blockers(j, record):
    why = []
    if record is None:
        why.append("no passing `make test` on this tree (build/test_record.json)")
    if j["missing"] or j["stale"]:
        why.append("the list is out of date (missing or stale entries)")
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
    ap.add_argument("--test-deps", help="the make test parts, space separated (default: ask make)")
    ap.add_argument("--passed", default="", help="record: the parts of make test that passed")
    ap.add_argument("--ci", action="store_true", help="check: the test record must exist for this tree")
    a = ap.parse_args(argv)
    root = Path(a.root).resolve()
    if a.cmd == "record":
        write_record(root, a.passed.split())
        return 0
    try:
        record = read_record(root, a.record)
        deps = set(a.test_deps.split()) if a.test_deps is not None else make_test_deps(root)
        j = judge(root, record, deps)
    except (Malformed, tomllib.TOMLDecodeError, KeyError, ValueError) as e:
        print(f"unmet: {e}", file=sys.stderr)
        return 2
    print_list(j)
    rc = 1 if (j["missing"] or j["stale"]) else 0
    if a.cmd == "check" and a.ci and record is None:
        print("unmet: no test record for this tree: make test did not pass every part", file=sys.stderr)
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
