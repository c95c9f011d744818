"""tools/shrink_lengths.py: the trial variants it writes (the search itself runs the sign-off: minutes)."""
import sys
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import shrink_lengths as sh  # noqa: E402


class Render(unittest.TestCase):
    def test_trial_changes_only_name_and_lengths(self):
        base = (ROOT / "variants" / "default.toml").read_text()
        t = tomllib.loads(sh.render(base, "trial_1", {"load": 700, "cascode": 700, "output": 700}))
        b = tomllib.loads(base)
        self.assertEqual(t["name"], "trial_1")
        self.assertEqual(t["lengths_nm"]["load"], 700)
        self.assertEqual(t["lengths_nm"]["output"], 700)
        self.assertEqual(t["lengths_nm"]["input"], b["lengths_nm"]["input"])
        for k in ("mirror_ratio_k", "tail_current_pa", "vds3_mv", "load_class_pf", "bias_ratio"):
            self.assertEqual(t[k], b[k])

    def test_ladders_descend_and_tied_groups_stay_equal(self):
        for group, ladder in sh.LADDERS.items():
            self.assertEqual(ladder, sorted(ladder, reverse=True), group)
            self.assertTrue(all(v % 5 == 0 and v >= 130 for v in ladder), group)
        self.assertEqual(set(sh.TIED["load"]), {"load", "cascode", "output"})

    def test_unknown_length_key_is_refused(self):
        with self.assertRaises(SystemExit):
            sh.render("name = \"x\"\n", "y", {"input": 1000})


if __name__ == "__main__":
    unittest.main()
