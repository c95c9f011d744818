#!/usr/bin/env python3
"""`make test`'s unit tests: `python -m unittest discover -s tests -p 'test_*.py' -v`, where a skipped test fails.

A test that cannot run is never a pass: every skipped test (a skip decorator, skipTest, a module or class that
raises SkipTest) is named with its reason, and the run exits non-zero. So is a run in which no test ran. The
skipped tests are recorded in build/unittest_skips.json for the tree they ran on (HEAD and a hash of the
uncommitted changes to tracked files, as build/test_record.json); `tools/unmet.py check` lists each with its
reason, and a registry item whose check is `test:<file>` stays unmet while a test of that file was skipped.

  python3 tools/run_unittests.py [--skips build/unittest_skips.json] [--start tests] [--pattern 'test_*.py']
"""
import argparse
import json
import os
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SKIPS = "build/unittest_skips.json"


def test_file(test_id, start):
    """tests/test_x.py of a test id ("test_x.Class.method", "setUpClass (test_x.Class)",
    "unittest.loader.ModuleSkipped.test_x"), or "" when none of its names is a file of the start folder."""
    for tok in re.findall(r"\b(test_\w+)\b", test_id):
        f = Path(start) / f"{tok}.py"
        if f.is_file():
            try:
                return str(f.resolve().relative_to(ROOT))
            except ValueError:
                return str(f)
    return ""


def write_skips(path, tree, ran, skipped, ok):
    p = Path(path)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps({"tree": tree, "ran": ran, "passed": ok, "skipped": skipped}, indent=1) + "\n")
    tmp.replace(p)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--start", default=str(ROOT / "tests"), help="the folder discover starts in")
    ap.add_argument("--pattern", default="test_*.py")
    ap.add_argument("--skips", default=str(ROOT / SKIPS), help="where the skipped tests are recorded")
    ap.add_argument("--root", default=str(ROOT), help="the git tree the record is valid for")
    a = ap.parse_args(argv)
    print(f"{sys.executable} -m unittest discover -s {a.start} -p '{a.pattern}' -v   (tools/run_unittests.py: "
          f"a skipped test fails)", flush=True)
    prog = unittest.main(module=None, exit=False, verbosity=2,
                         argv=["run_unittests", "discover", "-s", a.start, "-p", a.pattern])
    res = prog.result
    # after the run, so that the tests find sys.path as `python -m unittest discover` leaves it
    sys.path.insert(0, str(ROOT / "tools"))
    import unmet  # the tree id of a record (tools/unmet.py)
    skipped = [{"test": t.id(), "file": test_file(t.id(), a.start), "reason": str(why)} for t, why in res.skipped]
    ok = res.wasSuccessful() and not skipped and res.testsRun > 0
    write_skips(a.skips, unmet.tree_id(Path(a.root)), res.testsRun, skipped, ok)
    if skipped:
        print(f"\nrun_unittests: FAILED: {len(skipped)} skipped test(s) (a test that cannot run is never a pass; "
              f"tools/unmet.py lists them from {os.path.relpath(a.skips, ROOT)}):")
        for s in skipped:
            print(f"  SKIPPED {s['test']} ({s['file'] or 'file not found'}): {s['reason']}")
    if res.testsRun == 0:
        print("run_unittests: FAILED: no test ran")
    if not res.wasSuccessful():
        print(f"run_unittests: FAILED: {len(res.failures)} failure(s), {len(res.errors)} error(s), "
              f"{len(res.unexpectedSuccesses)} unexpected success(es)")
    if ok:
        print(f"run_unittests: {res.testsRun} tests ran, none skipped, all passed")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
