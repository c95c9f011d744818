"""The user's loop (issue 20): fail fast, one verdict, datasheets that agree with the gate, docs that match the code.

- tools/preview.py refuses "like the default but K = 2, 47 pF" (tests/cases/variants/preview_k2_cl47.toml) on the
  rows it misses, with a suggestion that the same preview accepts; every committed variant passes the preview
  (the sign-off runs it first);
- the README's example variant passes `nlcm check` and the preview; its condition counts are the plan's;
- every committed datasheet prints each row's label and limit as the gate computes them for its variant, names
  its missed drive targets in the headline, and its PDF has no word printed over another (read back with
  pdftotext, tools/pdf_overlap.py);
- tools/verdict.py's line and tools/watch_fail.sh's stop file.
"""
import json
import os
import re
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import benchplan  # noqa: E402
import pdf_overlap  # noqa: E402
import spec_check  # noqa: E402
import variant_files  # noqa: E402
import verdict  # noqa: E402

PY = sys.executable
NLCM = ROOT / "target" / "release" / "nlcm"
CHAR, LCHAR = ROOT / "build" / "char.json", ROOT / "build" / "family_char.json"
NEEDS = "needs target/release/nlcm, build/char.json and build/family_char.json (make test builds them)"
HAVE = NLCM.exists() and CHAR.exists() and LCHAR.exists()
COMMITTED = sorted(p for d in ("variants", "variants/family", "variants/compare") for p in (ROOT / d).glob("*.toml"))


def preview(variant, out):
    return subprocess.run([PY, str(ROOT / "tools" / "preview.py"), "--variant", str(variant), "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT)


def readme_variant():
    text = (ROOT / "README.md").read_text().split("## A variant", 1)[1]
    return re.search(r"```toml\n(.*?)```", text, re.S).group(1)


class Preview(unittest.TestCase):
    def test_k2_cl47_like_the_default_is_refused_with_a_working_suggestion(self):
        with tempfile.TemporaryDirectory() as d:
            r = preview(ROOT / "tests/cases/variants/preview_k2_cl47.toml", d)
            self.assertEqual(r.returncode, 1, r.stdout + r.stderr)
            last = r.stdout.strip().splitlines()[-1]
            self.assertIn("REFUSED", last)
            self.assertIn("Iq at tt 27 C", last)        # the hand Iq over the row
            self.assertIn("core area drawn 1899.6", last)  # the drawn cell over the area row
            self.assertIn("Change: tail_current_pa 1000000 -> 750000", last)
            sug = Path(d) / "preview_k2_cl47.suggested.toml"
            s = tomllib.loads(sug.read_text())
            member = tomllib.loads((ROOT / "variants/family/k2_cl47.toml").read_text())
            self.assertEqual({k: v for k, v in s.items() if k != "name"}, {k: v for k, v in member.items() if k != "name"})
            r2 = preview(sug, d)
            self.assertEqual(r2.returncode, 0, r2.stdout)
            self.assertIn("every row and the area predicted to hold", r2.stdout)

    def test_every_committed_variant_passes_the_preview(self):
        with tempfile.TemporaryDirectory() as d:
            for v in COMMITTED:
                r = preview(v, d)
                self.assertEqual(r.returncode, 0, f"{v}: {r.stdout[-800:]}")

    def test_generator_refusal_is_named(self):
        """A parameter the generator refuses ends the preview with the generator's message (exit 2)."""
        bad = ROOT / "tests/cases/bad/vds3_too_small.toml"
        with tempfile.TemporaryDirectory() as d:
            r = preview(bad, d)
        self.assertEqual(r.returncode, 2)
        self.assertIn("vds3_mv", r.stdout)


class ReadmeMatchesCode(unittest.TestCase):
    def test_example_variant_is_accepted(self):
        with tempfile.TemporaryDirectory() as d:
            f = Path(d) / "mine.toml"
            f.write_text(readme_variant())
            r = subprocess.run([str(NLCM), "check", str(f)], capture_output=True, text=True)
            self.assertEqual(r.returncode, 0, r.stdout + r.stderr)
            r = preview(f, d)
            self.assertEqual(r.returncode, 0, r.stdout)

    def test_condition_counts_are_the_plans(self):
        text = (ROOT / "README.md").read_text()
        m = re.search(r"\((\d+) conditions: (\d+) process × temperature points.*?(\d+) supply points.*?(\d+) common-mode "
                      r"points", text, re.S)
        self.assertIsNotNone(m, "the README's condition counts")
        kinds = [c.kind for c in benchplan.plan("full").conditions]
        self.assertEqual([int(x) for x in m.groups()],
                         [len(kinds), kinds.count("pvt"), kinds.count("supply"), kinds.count("cm")])


def datasheet_tables(text):
    """[(header, rows)] of the markdown tables, cells unescaped (\\| -> |)."""
    out, cur = [], None
    for line in text.splitlines():
        if line.startswith("|"):
            cells = [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
            if cur is None:
                cur = (cells, [])
                out.append(cur)
            elif not all(re.fullmatch(r":?-+:?", c) for c in cells):
                cur[1].append(cells)
        else:
            cur = None
    return out


SHEETS = [p for p in sorted((ROOT / "docs/datasheets").glob("*.md")) if variant_files.find(p.stem)]


class Datasheets(unittest.TestCase):
    def test_printed_labels_and_limits_are_the_gates(self):
        self.assertTrue(SHEETS)
        for ds in SHEETS:
            v = tomllib.loads(variant_files.find(ds.stem).read_text())
            spec = tomllib.loads((ROOT / "spec" / ("two_stage.toml" if v.get("topology") == "two_stage" else "spec.toml"))
                                 .read_text())["row"]
            cl = v["load_class_pf"]
            header, rows = next(t for t in datasheet_tables(ds.read_text()) if t[0][:4] == ["row", "unit", "brief", "limit"])
            by_label = {r[0]: r for r in rows}
            for row in spec:
                label = spec_check.row_label(row, cl)
                self.assertIn(label, by_label, f"{ds.name}: row {row['id']} not printed as {label!r}")
                want = spec_check.limit_text(row, spec_check.scaled_limit(row, 27.0, cl) if row.get("limit") is not None else None)
                self.assertEqual(by_label[label][3], want, f"{ds.name}: {row['id']} limit")
            # the report of the last sign-off on this machine, if any, printed the same
            for rep_name in ("report.json", "report_short.json"):
                rp = ROOT / "build" / ds.stem / rep_name
                if rp.exists():
                    rep = json.loads(rp.read_text())
                    for rid, g in (rep.get("rows") or {}).items():
                        self.assertIn(g["label"], by_label, f"{ds.name}: {rid} label against {rp}")
                        self.assertEqual(by_label[g["label"]][3], g["limit_text"], f"{ds.name}: {rid} against {rp}")

    def test_headline_names_missed_targets(self):
        for ds in SHEETS:
            text = ds.read_text()
            missed = [r for h, rows in datasheet_tables(text) if h and h[0] == "target" for r in rows if r[-1] == "MISSED"]
            status = re.search(r"status: (.*?)\. ", text).group(1)
            if missed:
                self.assertIn("drive targets missed", status, ds.name)
            else:
                self.assertNotIn("missed", status, ds.name)

    def test_no_overlapping_text_on_any_page(self):
        pdfs = sorted((ROOT / "docs/datasheets").glob("*.pdf"))
        self.assertTrue(pdfs)
        self.assertIsNotNone(__import__("shutil").which("pdftotext"), "pdftotext (poppler-utils; .ci/run installs it)")
        for p in pdfs:
            words = pdf_overlap.words(p)
            self.assertGreater(len(words), 100, p.name)
            hits = pdf_overlap.overlaps(words)
            self.assertEqual(hits[:3], [], f"{p.name}: {len(hits)} overlapping words")

    def test_overlap_check_sees_text_over_text(self):
        """A planted page with a footnote printed over a table row."""
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        with tempfile.TemporaryDirectory() as d:
            fig = plt.figure(figsize=(8.27, 11.69))
            fig.text(0.1, 0.5, "Integrated input noise 1 Hz - 100 kHz 40.4 uVrms", fontsize=8)
            fig.text(0.12, 0.5, "Monte Carlo: mismatch in each corner's own section", fontsize=8)
            fig.savefig(Path(d) / "p.pdf")
            plt.close(fig)
            self.assertTrue(pdf_overlap.overlaps(pdf_overlap.words(Path(d) / "p.pdf")))


class Verdict(unittest.TestCase):
    def run_v(self, d, **kw):
        import contextlib
        import io
        args = ["--variant", "v", "--build", str(Path(d) / "build"), "--t0", str(kw.pop("t0", 0))]
        for k, val in kw.items():
            args += [f"--{k}", str(val)]
        buf = io.StringIO()
        with contextlib.redirect_stdout(buf):
            rc = verdict.main(args)
        return rc, buf.getvalue().strip()

    def write(self, d, status="PASS", entries=None):
        """A complete sign-off's report and layout record (verdict.py judges both for itself): the two-stage's
        cell, whose sign-off has no cross-check (the class-AB's: tests/test_judge_inputs.py)."""
        import hashlib
        b = Path(d) / "build" / "v"
        b.mkdir(parents=True)
        rows = ("gbw", "iq", "pm", "noise_1k")
        e = entries or [{"row": r, "condition": "tt_27", "status": "REPORT" if r == "noise_1k" else "PASS"} for r in rows]
        gds = b / "ts_ota_v.gds"
        gds.write_bytes(b"made-up GDS: read for its sha256 only\n")
        (b / "report.json").write_text(json.dumps({"status": status, "mode": "full", "identity": {"cell": "ts_ota_v"},
                                                   "rows": {r: {} for r in rows}, "entries": e, "post_layout_entries": e,
                                                   "failed_rows": [] if status == "PASS" else ["iq"], "causes": []}))
        (b / "layout.json").write_text(json.dumps({"drc_errors": 0, "lvs_klayout_match": True, "lvs_netgen_match": True,
                                                   "guard_ring_pass": True, "matching_pass": True, "cell": "ts_ota_v",
                                                   "gds": str(gds), "gds_sha256": hashlib.sha256(gds.read_bytes()).hexdigest()}))
        return b

    def test_pass_line(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d)
            rc, line = self.run_v(d)
        self.assertEqual(rc, 0)
        self.assertRegex(line, r"^signoff of v: PASS; table 3/3 rows schematic; 3/3 post-layout; DRC 0; KLayout LVS "
                               r"match; Netgen LVS match; GR.1 pass; MC.1 pass; \d+ s$")

    def test_failed_step_is_named(self):
        with tempfile.TemporaryDirectory() as d:
            b = self.write(d)
            err = "make[1]: *** [flow/layout.mk:30: build/v/layout.json] Error 2"
            (b / ".stop").write_text(err + "\n")
            (b / "parts.log").write_text(f"layout_check: missing build/v/nlcm_ota_v.gds\n{err}\n")
            rc, line = self.run_v(d, rc=2, stop=b / ".stop", log=b / "parts.log")
        self.assertEqual(rc, 1)
        self.assertIn("FAIL", line)
        self.assertIn("cause: step build/v/layout.json failed (exit 2): layout_check: missing build/v/nlcm_ota_v.gds", line)

    def test_stale_report_is_not_read(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d)
            rc, line = self.run_v(d, t0=4e9)  # the files are older than this run's start
        self.assertEqual(rc, 1)
        self.assertIn("no report from this run", line)

    def test_watch_fail_records_the_first_broken_step(self):
        with tempfile.TemporaryDirectory() as d:
            stop = Path(d) / ".stop"
            wf = str(ROOT / "tools" / "watch_fail.sh")

            def feed(text):
                return subprocess.run([wf, str(stop)], input=text, capture_output=True, text=True).stdout
            out = feed("a line\nmake[1]: *** [benches/benches.mk:55: bench-check] Error 1\n")
            self.assertIn("a line", out)          # everything passes through
            self.assertFalse(stop.exists())       # the gate's FAIL is a verdict, not a broken step
            feed("make[1]: *** [flow/layout.mk:30: build/v/layout.json] Error 2\n"
                 "make[1]: *** [Makefile:70: build/v/nlcm_ota_v.spice] Error 1\n")
            self.assertEqual(stop.read_text(), "make[1]: *** [flow/layout.mk:30: build/v/layout.json] Error 2\n")


if __name__ == "__main__":
    unittest.main()
