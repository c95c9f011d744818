#!/usr/bin/env python3
# The harness of the planted layout faults (issue 33). It plants nothing itself: the DELIBERATE TEST BUGS are the
# damage scripts that tests/faults/list.toml names; this applies each to a COPY of a design's generated views and
# judges the checks' record. "This fault must fail these checks" lives here, not in a product tool.
"""Planted layout faults on copies of the CI-built views, from the one fixed list tests/faults/list.toml.

  python3 tests/faults/run_faults.py --design default [--fault ID ...] [--list tests/faults/list.toml]
        [--root .] [--out build/faults] [--ihp $PDK_ROOT/ihp-sg13g2] [--validate-only]

For each fault of the design, in the list's order: the design's views are copied from its CI-built folder
(build/<design>) into <out>/<design>/<fault>/, the fault's damage script changes its view there
(python3.13 <script> <args>), and flow/layout_check.py runs the fault's checks on the copy WITHOUT
--expect-fail (with --record-only: it exits 0 once its layout.json is written). Its layout.json is judged
here: exactly the checks of must_fail failed, each on a run that finished (not in "unjudged"; a DRC run with
drc_judged true), and every other listed check passed. A damage script that exits non-zero or leaves its view
unchanged, a missing view or LVS database, a layout_check that exits non-zero or writes no record, and a
list or script that is missing or garbled all fail the fault, named. Exit 0 iff every fault of the design
was caught as listed; one line per fault."""
import argparse
import hashlib
import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CHECKS = ("drc", "lvs", "netgen", "ring", "match")
MARK = "DELIBERATE TEST BUG"
SCRIPT_DIR = "tests/faults/layout"


class ListError(Exception):
    """The list (or a script it names) cannot be used: every fault fails."""


def _strs(v):
    return isinstance(v, list) and all(isinstance(s, str) and s for s in v)


def load(path, root):
    """(designs by name, faults) of the list, validated; ListError naming the first problem."""
    p = Path(path)
    try:
        doc = tomllib.loads(p.read_text())
    except FileNotFoundError:
        raise ListError(f"the fault list {p} is missing") from None
    except (OSError, UnicodeDecodeError) as e:
        raise ListError(f"the fault list {p} cannot be read ({e})") from None
    except tomllib.TOMLDecodeError as e:
        raise ListError(f"the fault list {p} is not valid TOML (cut short or garbled): {e}") from None
    # [[bench_fault]]: tests/faults/bench/harness.py; [[lvs_fault]]: load_lvs (tests/lvs_use_faults.py)
    extra = set(doc) - {"design", "fault", "bench_fault", "lvs_fault"}
    if extra:
        raise ListError(f"{p}: unknown tables or keys {sorted(extra)}")
    designs = {}
    for d in doc.get("design", []):
        if not isinstance(d, dict):
            raise ListError(f"{p}: a [[design]] is not a table")
        for k in ("name", "cell", "build"):
            if not isinstance(d.get(k), str) or not d[k]:
                raise ListError(f"{p}: a [[design]] without {k} = \"...\" ({d.get('name', '?')})")
        if not _strs(d.get("views")) or "gds" not in d["views"]:
            raise ListError(f"{p}: design {d['name']}: views must list the copied files, gds among them")
        if not isinstance(d.get("lvsdb"), str):
            raise ListError(f"{p}: design {d['name']}: lvsdb = \"...\" missing (\"\" when none is read)")
        if set(d) - {"name", "cell", "build", "views", "lvsdb"}:
            raise ListError(f"{p}: design {d['name']}: unknown keys {sorted(set(d) - {'name', 'cell', 'build', 'views', 'lvsdb'})}")
        if d["name"] in designs:
            raise ListError(f"{p}: design {d['name']} listed twice")
        designs[d["name"]] = d
    faults, ids = [], set()
    keys = {"id", "design", "what", "view", "script", "args", "checks", "must_fail"}
    for f in doc.get("fault", []):
        if not isinstance(f, dict):
            raise ListError(f"{p}: a [[fault]] is not a table")
        fid = f.get("id")
        if not isinstance(fid, str) or not fid:
            raise ListError(f"{p}: a [[fault]] without id")
        if set(f) != keys:
            raise ListError(f"{p}: fault {fid}: keys missing {sorted(keys - set(f))}, unknown {sorted(set(f) - keys)}")
        if fid in ids:
            raise ListError(f"{p}: fault {fid} listed twice")
        ids.add(fid)
        if f["design"] not in designs:
            raise ListError(f"{p}: fault {fid}: no [[design]] {f['design']!r}")
        if f["view"] not in designs[f["design"]]["views"]:
            raise ListError(f"{p}: fault {fid}: its view {f['view']!r} is not a view of {f['design']}")
        if not (_strs(f["checks"]) and _strs(f["must_fail"]) and isinstance(f["args"], list)
                and all(isinstance(a, str) for a in f["args"]) and isinstance(f["what"], str) and f["what"]):
            raise ListError(f"{p}: fault {fid}: what, args, checks and must_fail must be strings and lists of strings")
        bad = [c for c in f["checks"] if c not in CHECKS]
        if bad or len(set(f["checks"])) != len(f["checks"]):
            raise ListError(f"{p}: fault {fid}: checks {f['checks']} (known: {', '.join(CHECKS)}, each once)")
        if not f["must_fail"] or not set(f["must_fail"]) <= set(f["checks"]):
            raise ListError(f"{p}: fault {fid}: must_fail {f['must_fail']} must be a non-empty part of checks {f['checks']}")
        s = Path(f["script"])
        if s.is_absolute() or s.parent != Path(SCRIPT_DIR) or s.suffix != ".py":
            raise ListError(f"{p}: fault {fid}: script {f['script']} is not a .py file of {SCRIPT_DIR}/")
        faults.append(f)
    if not designs or not faults:
        raise ListError(f"{p}: {len(designs)} designs and {len(faults)} faults: the list is empty or cut short")
    return designs, faults


LVS_SCRIPT_DIR = "tests/faults/lvs"
LVS_FLOWS = ("flat", "deep", "netgen")  # flow/lvs_use.py's flows


def load_lvs(path, root):
    """(designs by name, LVS faults) of the list: its [[lvs_fault]] tables, validated (the designs and the rest
    of the list by load); ListError naming the first problem."""
    designs, _ = load(path, root)
    p = Path(path)
    doc = tomllib.loads(p.read_text())
    keys = {"id", "design", "what", "script", "must_fail", "must_match"}
    ids = {f.get("id") for table in ("fault", "bench_fault") for f in doc.get(table, []) if isinstance(f, dict)}
    out = []
    for f in doc.get("lvs_fault", []):
        if not isinstance(f, dict):
            raise ListError(f"{p}: an [[lvs_fault]] is not a table")
        fid = f.get("id")
        if not isinstance(fid, str) or not fid:
            raise ListError(f"{p}: an [[lvs_fault]] without id")
        if set(f) != keys:
            raise ListError(f"{p}: lvs fault {fid}: keys missing {sorted(keys - set(f))}, unknown {sorted(set(f) - keys)}")
        if fid in ids:
            raise ListError(f"{p}: fault {fid} listed twice")
        ids.add(fid)
        if f["design"] not in designs:
            raise ListError(f"{p}: lvs fault {fid}: no [[design]] {f['design']!r}")
        if not (isinstance(f["what"], str) and f["what"] and isinstance(f["must_fail"], list)
                and isinstance(f["must_match"], list)
                and all(isinstance(x, str) for x in f["must_fail"] + f["must_match"])):
            raise ListError(f"{p}: lvs fault {fid}: what must be a string, must_fail and must_match lists of strings")
        flows = f["must_fail"] + f["must_match"]
        if not f["must_fail"] or len(set(flows)) != len(flows) or not set(flows) <= set(LVS_FLOWS):
            raise ListError(f"{p}: lvs fault {fid}: must_fail {f['must_fail']} (not empty) and must_match "
                            f"{f['must_match']}: flows of {', '.join(LVS_FLOWS)}, each once in the two")
        s = Path(f["script"]) if isinstance(f["script"], str) else None
        if s is None or s.is_absolute() or s.parent != Path(LVS_SCRIPT_DIR) or s.suffix != ".py":
            raise ListError(f"{p}: lvs fault {fid}: script {f['script']} is not a .py file of {LVS_SCRIPT_DIR}/")
        out.append(f)
    if not out:
        raise ListError(f"{p}: no [[lvs_fault]]: the list is cut short")
    return designs, out


def script_problem(path):
    """None when the damage script exists, opens (its first three lines) with the deliberate-test-bug mark and
    compiles; else the problem, naming it."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return f"the damage script {path} is missing"
    except (OSError, UnicodeDecodeError) as e:
        return f"the damage script {path} cannot be read ({e})"
    if not any(MARK in line for line in text.splitlines()[:3]):
        return f"the damage script {path} does not open with the line '{MARK}' (its first three lines)"
    try:
        compile(text, str(path), "exec")
    except SyntaxError as e:
        return f"the damage script {path} does not compile (garbled): {e}"
    return None


def sha(p):
    return hashlib.sha256(Path(p).read_bytes()).hexdigest()


def judge(rec, f):
    """[] when the record shows exactly must_fail failed, on runs that finished, and the other checks passed."""
    probs = []
    passed = rec.get("passed")
    if not isinstance(passed, dict):
        return ["layout.json has no 'passed' table"]
    unjudged = rec.get("unjudged")
    if not isinstance(unjudged, list):
        return ["layout.json has no 'unjudged' list"]
    for c in f["checks"]:
        if c not in passed or not isinstance(passed[c], bool):
            probs.append(f"check {c} has no verdict in layout.json")
    extra = set(passed) - set(f["checks"])
    if extra:
        probs.append(f"checks run that were not asked: {sorted(extra)}")
    for c in f["must_fail"]:
        if passed.get(c) is True:
            probs.append(f"{c} passed: the fault was not caught by it")
        elif passed.get(c) is False and c in unjudged:
            probs.append(f"{c} failed on a run that did not finish: it caught nothing")
        elif passed.get(c) is False and c == "drc" and rec.get("drc_judged") is not True:
            probs.append("drc failed on a run that did not finish (drc_judged is not true): it caught nothing")
    for c in f["checks"]:
        if c not in f["must_fail"] and passed.get(c) is False:
            probs.append(f"{c} failed too (only {', '.join(f['must_fail'])} may)")
    return probs


def run_fault(f, d, a, root):
    """The problems of one fault (empty when it was caught as listed)."""
    src = root / d["build"]
    wd = Path(a.out) / d["name"] / f["id"]
    shutil.rmtree(wd, ignore_errors=True)
    wd.mkdir(parents=True)
    cell = d["cell"]
    for v in d["views"]:
        s = src / f"{cell}.{v}"
        if not s.is_file():
            return [f"the view {s} is missing (the design's CI build writes it)"]
        shutil.copy(s, wd / f"{cell}.{v}")
    lvsdb = ""
    if d["lvsdb"]:
        s = root / d["lvsdb"]
        if not s.is_file():
            return [f"the clean design's LVS database {s} is missing (its CI layout sign-off writes it)"]
        lvsdb = str(wd / "clean.lvsdb")
        shutil.copy(s, lvsdb)
    script = root / f["script"]
    p = script_problem(script)
    if p:
        return [p]
    view = wd / f"{cell}.{f['view']}"
    subst = {"{gds}": str(wd / f"{cell}.gds"), "{cell}": cell, "{lvsdb}": lvsdb, "{view}": str(view)}
    args = []
    for x in f["args"]:
        for k, v in subst.items():
            x = x.replace(k, v)
        if "{" in x or "}" in x or x == "":
            return [f"argument {x!r} of the damage: an unknown or empty placeholder"]
        args.append(x)
    before = sha(view)
    with open(wd / "damage.log", "w") as log:
        r = subprocess.run(["python3.13", str(script), *args], stdout=log, stderr=subprocess.STDOUT, cwd=wd)
    if r.returncode != 0:
        return [f"the damage {f['script']} exited {r.returncode}: "
                + " ".join((wd / "damage.log").read_text(errors="replace").split())[-300:]]
    if sha(view) == before:
        return [f"the damage {f['script']} left {view.name} unchanged"]
    rec_path = wd / "layout.json"
    with open(wd / "layout_check.log", "w") as log:
        r = subprocess.run(["python3.13", str(root / "flow/layout_check.py"), "--dir", str(wd), "--cell", cell,
                            "--ihp", a.ihp, "--checks", ",".join(f["checks"]), "--record-only"],
                           stdout=log, stderr=subprocess.STDOUT, cwd=root)
    if r.returncode != 0 or not rec_path.is_file():
        return [f"flow/layout_check.py exited {r.returncode}{'' if rec_path.is_file() else ' and wrote no layout.json'} "
                f"(see {wd / 'layout_check.log'})"]
    try:
        rec = json.loads(rec_path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        return [f"{rec_path} cannot be read: {e}"]
    if not isinstance(rec, dict):
        return [f"{rec_path} is not a JSON object"]
    return judge(rec, f)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--design", required=True)
    ap.add_argument("--fault", action="append", default=[], help="only these faults of the design (default: all)")
    ap.add_argument("--list", default=None)
    ap.add_argument("--root", default=str(ROOT))
    ap.add_argument("--out", default=None)
    ap.add_argument("--ihp", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2"))
    ap.add_argument("--validate-only", action="store_true", help="check the list and its scripts, run nothing")
    ap.add_argument("--bench", action="store_true",
                    help="the [[bench_fault]] tables instead (tests/faults/bench/harness.py: damages on a copy of the "
                         "design's netlist, judged on a row of the specification's table; --design variants: those "
                         "built from a test-case variant)")
    ap.add_argument("--spiceinit", default=str(ROOT / "build" / "spiceinit"), help="with --bench: ngspice's init")
    a = ap.parse_args(argv)
    root = Path(a.root).resolve()
    a.out = a.out or str(root / "build/faults")
    lst = a.list or str(root / "tests/faults/list.toml")
    try:
        designs, faults = load(lst, root)
    except ListError as e:
        print(f"run_faults: FAIL, {e}")
        return 1
    if a.bench:  # the bench faults' own path (tests/faults/bench/harness.py)
        sys.path.insert(0, str(Path(__file__).resolve().parent / "bench"))
        import harness
        a.list = lst
        return harness.run(tomllib.loads(Path(lst).read_text()), designs, a, root)
    if a.design not in designs:
        print(f"run_faults: FAIL, no [[design]] {a.design} in {lst}")
        return 1
    mine = [f for f in faults if f["design"] == a.design]
    unknown = [x for x in a.fault if x not in {f["id"] for f in mine}]
    if unknown:
        print(f"run_faults: FAIL, no fault {', '.join(unknown)} of {a.design} in {lst}")
        return 1
    if a.fault:
        mine = [f for f in mine if f["id"] in a.fault]
    if not mine:
        print(f"run_faults: FAIL, {lst} lists no fault of {a.design}")
        return 1
    bad = 0
    for f in mine:
        if a.validate_only:
            probs = [p for p in [script_problem(root / f["script"])] if p]
        else:
            probs = run_fault(f, designs[a.design], a, root)
        bad += bool(probs)
        verdict = "caught" if not probs else "NOT CAUGHT AS LISTED"
        print(f"{a.design} {f['id']}: {verdict}; must fail {','.join(f['must_fail'])} of {','.join(f['checks'])}"
              + "".join(f"\n  {p}" for p in probs))
    print(f"run_faults {a.design}: {len(mine) - bad} of {len(mine)} faults {'valid' if a.validate_only else 'caught as listed'}"
          + ("" if not bad else " -> FAIL"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
