"""The short form holds every limited row at its worst condition (issue 24).

spec/worst_conditions.toml must be what tools/worst_conditions.py derives from the committed datasheets (stale:
FAIL, shown on a planted datasheet whose worst condition moved), and tools/benchplan.py's short plan of each
variant must contain every such condition with the benches that measure its rows, and every worst Monte Carlo
set.
"""
import shutil
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import benchplan  # noqa: E402
import worst_conditions as wc  # noqa: E402


class WorstConditions(unittest.TestCase):
    def test_committed_file_is_current(self):
        self.assertEqual(wc.main(["check"]), 0, "spec/worst_conditions.toml is stale: tools/worst_conditions.py write")

    def test_stale_file_is_found(self):
        """A datasheet whose GBW worst condition moved makes the committed file stale."""
        table = wc.derive()
        ds = ROOT / "docs" / "datasheets" / "default.md"
        old = table["default"]["gbw"]
        text = ds.read_text().replace(f"({old})", "(tt_27)", 1)
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "default.md"
            p.write_text(text)
            moved = wc.worst_of(p, ROOT / "variants" / "default.toml")
        self.assertNotEqual(moved, table["default"])
        self.assertNotEqual(wc.render(dict(table, default=moved)), wc.OUT.read_text())

    def test_short_plan_holds_every_row_at_its_worst(self):
        table = tomllib.loads(wc.OUT.read_text())
        self.assertIn("default", table)
        for v in ("default", "ts_cl160", "k1_cl10", "k2_cl47", "k4_cl160"):
            self.assertIn(v, table, f"{v}: a CI variant without its worst conditions")
            p = benchplan.plan("short", variant=v)
            conds = {c.name: c for c in p.conditions}
            sets = {m.name for m in p.mc}
            for row, at in table[v].items():
                if at.startswith("mc:"):
                    self.assertIn(at[3:], sets, f"{v}: {row}'s worst set {at} not in the short form")
                    continue
                self.assertIn(at, conds, f"{v}: {row}'s worst condition {at} not in the short form")
                for b in benchplan.WORST_ROW_BENCHES.get(row, ()):
                    self.assertIn(b, conds[at].benches, f"{v}: {row} at {at} without bench {b}")
            # typical and the two extreme corners with every bench (the brief's CI)
            for c in ("tt_27", "ss_m40", "ff_85"):
                self.assertEqual(conds[c].benches, benchplan.ALL_BENCHES)

    def test_class_a_and_test_cases_take_their_designs_worst(self):
        # a class-A reference takes its variant's table; a test case without one (x = 1) the default's
        self.assertEqual(benchplan.worst_conditions("bench_x1"), benchplan.worst_conditions("default"))
        self.assertEqual(benchplan.worst_conditions("default_class_a"), benchplan.worst_conditions("default"))


if __name__ == "__main__":
    unittest.main()
