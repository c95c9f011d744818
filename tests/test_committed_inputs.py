"""Every file that the tests and benches open under tests/ is committed.

.gitignore hides *.log, *.spef, *.def (extraction and run output); a fixture of such a kind is committed all the
same (git add -f). Two checks, each shown to fail on a planted case in a scratch repository:
  - the files the sources name: every path under tests/ that a test, tool, flow script, Makefile or Rust test
    names (a literal "tests/cases/x", a join of literals ("tests", "cases", "x") or ROOT / "tests" / ...,
    globs such as bench_*.toml) matches at least one file that `git ls-files` lists;
  - the files on disk: no file under tests/ is left untracked (ignored ones included), so a fixture that
    .gitignore hides cannot pass here and be missing on a clean clone.
"""
import glob
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["tests", "tools", "flow", "sizing", "benches", "crates", "Makefile", ".ci"]
SOURCE_EXT = {".py", ".mk", ".rs", ".tcl", ".sh", ".cir", ""}

# a string literal, then (join) further literals separated by , or / : os.path.join(ROOT, "tests", "cases", "x"),
# ROOT / "tests" / "cases" / "x", "tests/cases/x"
LIT = r'"([^"\n]*)"'
CHAIN = re.compile(LIT + r'(?:\s*[,/]\s*' + LIT + r')*')
LITS = re.compile(LIT)
# a bare path in a Makefile or shell line: tests/cases/variants/bench_*.toml
BARE = re.compile(r'(?<![\w/.])(tests/(?:cases|fixtures)/[A-Za-z0-9_.*/-]*)')


def tracked(root):
    out = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, text=True, check=True).stdout
    return {p for p in out.split("\0") if p}


def untracked_under_tests(root):
    """Files on disk under tests/ that git does not track, ignored ones included (caches excepted)."""
    out = subprocess.run(["git", "ls-files", "--others", "-z", "--", "tests"], cwd=root, capture_output=True,
                         text=True, check=True).stdout
    return sorted(p for p in out.split("\0") if p and "__pycache__" not in p)


def source_files(root):
    for s in SOURCES:
        p = Path(root) / s
        if p.is_file():
            yield p
        elif p.is_dir():
            for f in p.rglob("*"):
                if (f.is_file() and f.suffix in SOURCE_EXT and "__pycache__" not in f.parts
                        and "target" not in f.parts and f.name != Path(__file__).name):  # this file plants paths
                    yield f


PATH_CHARS = re.compile(r"[A-Za-z0-9_.*?/-]+")


def _clean(ref):
    """The path part of a reference: up to the first character a path here never has, trailing dots cut."""
    m = PATH_CHARS.match(ref)
    return m.group(0).rstrip("/.-_") if m else ""


def referenced_paths(text):
    """Paths under tests/cases or tests/fixtures that a source names (globs kept as globs)."""
    refs = set()
    for m in CHAIN.finditer(text):
        # literals and the separators between them: "/" joins (pathlib); "," joins only the components of a
        # join that began with a bare "tests" (os.path.join(ROOT, "tests", "cases", ...)), not a list of paths
        cur, joined_by_comma, sep = None, False, None
        for lit, s in re.findall(r'"([^"\n]*)"|([,/])', m.group(0)):
            if s:
                sep = s
                continue
            i = max(lit.find("tests/cases"), lit.find("tests/fixtures"))
            if i >= 0 or lit == "tests":     # a new reference starts
                if cur:
                    refs.add(cur)
                cur, joined_by_comma = (lit[i:] if i >= 0 else lit), lit == "tests"
            elif cur is not None and PATH_CHARS.fullmatch(lit) and (sep == "/" or joined_by_comma):
                cur = cur.rstrip("/") + "/" + lit.strip("/")
            else:
                if cur:
                    refs.add(cur)
                cur = None
            sep = None
        if cur:
            refs.add(cur)
    for m in BARE.finditer(text):
        refs.add(m.group(1))
    out = set()
    for r in refs:
        r = _clean(r)
        if r.startswith(("tests/cases", "tests/fixtures")):
            out.add(r)
    return out


def missing_references(root):
    """[(source, path)] of named paths under tests/ that match no tracked file."""
    files = tracked(root)
    dirs = {str(Path(f).parent) for f in files}
    while True:  # every ancestor folder of a tracked file
        more = {str(Path(d).parent) for d in dirs} - dirs
        if not more:
            break
        dirs |= more
    bad = []
    for src in source_files(root):
        try:
            text = src.read_text(errors="replace")
        except OSError:
            continue
        for ref in sorted(referenced_paths(text)):
            if any(c in ref for c in "*?["):
                ok = any(glob.fnmatch.fnmatch(f, ref) for f in files)
            else:
                ok = ref in files or ref in dirs or any(f.startswith(ref) for f in files)
            if not ok:
                bad.append((str(src.relative_to(root)), ref))
    return bad


class CommittedInputs(unittest.TestCase):
    def test_gitignore_hides_run_output(self):
        text = (ROOT / ".gitignore").read_text().split()
        for pat in ("*.spef", "*.def", "*.log"):
            self.assertIn(pat, text, f".gitignore must hide {pat}")

    def test_named_inputs_are_committed(self):
        bad = missing_references(ROOT)
        self.assertEqual(bad, [], "paths under tests/ named by a source but not committed (git ls-files)")

    def test_finds_the_known_inputs(self):
        """The scan sees the inputs it is meant to see (else it could pass on finding nothing)."""
        refs = set()
        for src in source_files(ROOT):
            refs |= referenced_paths(src.read_text(errors="replace"))
        for r in ("tests/cases/ngspice/aborted_tran.cir", "tests/cases/golden/nlcm_ota_golden_ab.spice",
                  "tests/cases/variants/bench_x1.toml", "tests/cases/variants/pex_cap_node_a.toml"):
            self.assertIn(r, refs)

    def test_no_untracked_file_under_tests(self):
        self.assertEqual(untracked_under_tests(ROOT), [],
                         "files under tests/ that git does not track (git add -f a fixture that .gitignore hides)")

    def test_planted_ignored_fixture_fails(self):
        """A fixture named by a test but hidden by .gitignore (a .log) fails both checks."""
        with tempfile.TemporaryDirectory() as d:
            def git(*a):
                subprocess.run(["git", *a], cwd=d, check=True, capture_output=True)
            git("init", "-q")
            Path(d, ".gitignore").write_text("*.log\n")
            (Path(d) / "tests/cases/ngspice").mkdir(parents=True)
            Path(d, "tests/cases/ngspice/run.log").write_text("fixture\n")
            Path(d, "tests/cases/ngspice/deck.cir").write_text("* deck\n")
            Path(d, "tests/test_x.py").write_text(
                'A = "tests/cases/ngspice/run.log"\nB = os.path.join(ROOT, "tests", "cases", "ngspice", "deck.cir")\n')
            git("add", ".")
            git("-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "x")
            self.assertEqual(missing_references(d), [("tests/test_x.py", "tests/cases/ngspice/run.log")])
            self.assertEqual(untracked_under_tests(d), ["tests/cases/ngspice/run.log"])
            git("add", "-f", "tests/cases/ngspice/run.log")  # committed all the same: both pass
            self.assertEqual(missing_references(d), [])
            self.assertEqual(untracked_under_tests(d), [])


if __name__ == "__main__":
    unittest.main()
