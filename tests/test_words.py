"""Words of the committed text (issue 32, part 5), held so that they stay as the project's rules ask.

Every committed text file outside tests/ (the index of the git checkout, `git ls-files`; a file with a NUL byte
is binary and not read) is scanned for three things, each reported as file:line with the words found:
  * brief_limit: a limit called "the brief's" ("the brief's 10 kHz", "the brief's figure", "the brief's row",
    also wrapped over a line break). A limit is the specification's; "the brief's starting point" is no limit
    and is not reported.
  * by_hand: writing or checking said to be done by a person ("written by hand", "checked by hand",
    "hand-written", ...). The hand analysis, and a file "edited" by its user, are not reported.
  * reference_file: a reference document cited by its file name: the names of the seeds (every file in
    ../shared/seeds/ beside the checkout when it is there, and the two seeds' names written below, so the check
    runs without it), the users' request `brief.md`, and the flow and peer notes (`flow-notes`, `peer-notes`).
    A reference document is cited by its title and section ("the NL-CM OTA paper, section III.A").
tests/ is not scanned: its planted inputs (tests/cases/words/) and this file hold the very words.

The check cannot pass without running: a directory that is not a git checkout, or a checkout whose index lists no
text file outside tests/, is an error. Planted inputs: tests/cases/words/planted_*.md must each be reported on
exactly the lines they plant, tests/cases/words/clean.md (near misses) on none, and a made-up checkout with a
planted file in docs/ and another in tests/ reports the first, by file and line, and not the second.
Cost: well under a second (about 300 files).
"""
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "words"
SEEDS = ROOT.parent / "shared" / "seeds"
# The seeds' names, so that the check holds when ../shared/ is not beside the checkout.
SEED_NAMES = ("nlcm-ota-paper", "two-stage-classab-ota-paper")
OTHER_REFERENCE_NAMES = ("flow-notes", "peer-notes")

LIMIT_WORDS = (r"limits?|rows?|figures?|values?|tables?|budgets?|bounds?|thresholds?|minimum|maximum|targets?"
               r"|spec(?:ification)?s?|requirements?")
BRIEF_LIMIT = re.compile(
    r"\bthe\s+brief['’]s\s+(?:[^\s.;:!?()]+\s+){0,3}?(?:" + LIMIT_WORDS + r")\b"  # "the brief's GBW limit"
    r"|\bthe\s+brief['’]s\s+[≥≤<>=≈~]?\s*[0-9][0-9.,]*(?:\s?[µ°%a-zA-Z]+)?",           # "the brief's 10 kHz"
    re.IGNORECASE)
BY_HAND = re.compile(
    r"\b(?:written|wrote|checked|verified|measured|drawn|typed|computed|calculated|derived|counted|tuned|traced)"
    r"\s+by\s+hand\b|\bhand[-\s]?written\b|\bhandwritten\b",
    re.IGNORECASE)


def reference_names():
    """The file names (without extension) of the reference documents."""
    names = set(SEED_NAMES) | set(OTHER_REFERENCE_NAMES)
    if SEEDS.is_dir():
        names |= {p.stem for p in SEEDS.iterdir() if p.is_file()}
    return sorted(names)


def reference_file_rule():
    stems = "|".join(re.escape(n) for n in reference_names())
    return re.compile(r"(?<![\w-])(?:" + stems + r")(?![\w-])|(?<![\w-])brief\.md\b", re.IGNORECASE)


def rules():
    return (("brief_limit", "a limit called the brief's: say the specification's", BRIEF_LIMIT),
            ("by_hand", "a person said to have written or checked something", BY_HAND),
            ("reference_file", "a reference document cited by its file name: cite its title and section",
             reference_file_rule()))


def scan_text(text):
    """[(rule, line, words)] for every finding in text, one per rule and line."""
    found, seen = [], set()
    for name, _why, rx in rules():
        for m in rx.finditer(text):
            line = text.count("\n", 0, m.start()) + 1
            if (name, line) not in seen:
                seen.add((name, line))
                found.append((name, line, " ".join(m.group(0).split())))
    return sorted(found, key=lambda f: (f[1], f[0]))


def committed_text_files(root):
    """{path relative to root: text} of every committed text file outside tests/; an error when it cannot tell."""
    try:
        out = subprocess.run(["git", "-C", str(root), "ls-files", "-z"], capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as e:
        raise RuntimeError(f"words: cannot list the committed files of {root}: {e}") from e
    files = {}
    for rel in out.decode().split("\0"):
        if not rel or rel.startswith("tests/"):
            continue
        p = Path(root) / rel
        if not p.is_file():  # listed in the index but deleted in the tree: nothing of it is committed text here
            continue
        data = p.read_bytes()
        if b"\0" in data:
            continue
        files[rel] = data.decode("utf-8", errors="replace")
    if not files:
        raise RuntimeError(f"words: no committed text file outside tests/ in {root}: nothing was checked")
    return files


def scan_tree(root):
    """['path:line: rule: words'] over every committed text file outside tests/."""
    return [f"{rel}:{line}: {name}: {words}"
            for rel, text in sorted(committed_text_files(root).items())
            for name, line, words in scan_text(text)]


class PlantedInputs(unittest.TestCase):
    def lines_of(self, case, rule):
        return sorted(line for name, line, _ in scan_text((CASES / case).read_text()) if name == rule)

    def test_a_limit_called_the_briefs_is_reported(self):
        self.assertEqual(self.lines_of("planted_brief_limit.md", "brief_limit"), [4, 5, 7, 8])

    def test_writing_by_hand_is_reported(self):
        self.assertEqual(self.lines_of("planted_by_hand.md", "by_hand"), [4, 5, 6])

    def test_a_reference_document_by_file_name_is_reported(self):
        self.assertEqual(self.lines_of("planted_reference_file.md", "reference_file"), [4, 5, 6, 7])

    def test_each_planted_file_plants_one_rule_only(self):
        for case, rule in (("planted_brief_limit.md", "brief_limit"), ("planted_by_hand.md", "by_hand"),
                           ("planted_reference_file.md", "reference_file")):
            others = [f for f in scan_text((CASES / case).read_text()) if f[0] != rule]
            self.assertEqual(others, [], case)

    def test_near_misses_are_not_reported(self):
        self.assertEqual(scan_text((CASES / "clean.md").read_text()), [])

    def test_the_seeds_names_are_known_without_shared(self):
        for n in SEED_NAMES:
            self.assertTrue(reference_file_rule().search(f"see {n}.pdf"), n)


class MadeUpCheckout(unittest.TestCase):
    def test_a_planted_file_outside_tests_is_named_by_file_and_line(self):
        with tempfile.TemporaryDirectory() as d:
            (Path(d) / "docs").mkdir()
            (Path(d) / "tests").mkdir()
            (Path(d) / "docs" / "note.md").write_text("fine\nthe limit is the brief's 30 dB\n")
            (Path(d) / "tests" / "case.md").write_text("written by hand\n")
            (Path(d) / "logo.bin").write_bytes(b"\0written by hand\n")
            subprocess.run(["git", "init", "-q", d], check=True)
            subprocess.run(["git", "-C", d, "add", "."], check=True)
            self.assertEqual(scan_tree(d), ["docs/note.md:2: brief_limit: the brief's 30 dB"])

    def test_a_directory_that_is_no_checkout_fails(self):
        with tempfile.TemporaryDirectory() as d:
            (Path(d) / "README.md").write_text("the brief's 10 kHz\n")
            with self.assertRaises(RuntimeError):
                scan_tree(d)

    def test_a_checkout_with_nothing_outside_tests_fails(self):
        with tempfile.TemporaryDirectory() as d:
            (Path(d) / "tests").mkdir()
            (Path(d) / "tests" / "t.md").write_text("x\n")
            subprocess.run(["git", "init", "-q", d], check=True)
            subprocess.run(["git", "-C", d, "add", "."], check=True)
            with self.assertRaises(RuntimeError):
                scan_tree(d)


class Words(unittest.TestCase):
    def test_committed_text_outside_tests(self):
        found = scan_tree(ROOT)
        self.assertEqual(found, [], "\n" + "\n".join(
            found + [f"({name}: {why})" for name, why, _ in rules()]))


if __name__ == "__main__":
    unittest.main()
