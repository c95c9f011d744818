"""Every gate and every verdict-giving tool: its inputs removed and garbled (issue 32, part 2).

A test that removes an input, or garbles it (cut short, of another format, a number replaced by text), must see
the tool fail (a non-zero exit, a FAIL, a refusal), never pass and never stop with a bare Python traceback, and
say which input: its file name, or where the tool reads one file of that role, the tool's word for it (the
gate's "schematic", "class-A", "post-layout", "layout"; the verdict's "report", "layout", "cross-check",
"preview"), beside a word of failure. Each tool runs on small made-up inputs (or copies of committed ones) in a
scratch folder: no sign-off, no bench, no DRC or LVS run (ngspice runs only where a file it cannot open stops it
at once; xschem once, on a schematic that is not there).

The audit: every gate of tests/test_gate_boundaries.py's GATES and every other verdict-giving tool, its inputs,
and the tests that remove (R) and garble (G) each. "here" is this file; tci = tests/test_check_inputs.py,
tfe = tests/test_flow_exits.py, ttt = tests/test_tile_tools.py, tsc = tests/test_spec_check.py.

GATES
- spec_plausibility (spec_check implausible): results figures: tsc TrustsNoLabel.test_string_figure (G); sizing.toml
  [predicted]: R tsc test_no_hand_prediction, G here SpecCheck.test_sizing_truncated, test_sizing_number_replaced_by_text.
- area_generate, aspect_generate (nlcm generate): variant TOML, sizing TOML: R and G here
  GenerateInputs.test_each_input_removed_or_garbled.
- area_layout_check (layout_check main): GDS, CDL, SPICE, variant file: R here LayoutCheckMain.
  test_each_netlist_or_gds_removed, test_variant_file_removed; G test_gds_truncated, test_gds_wrong_format,
  test_gds_of_another_cell, test_variant_file_truncated.
- lef (lef_check): LEF, GDS: R, G tci LayoutInputs.test_lef (lef_removed, lef_empty, lef_truncated,
  lef_no_end_library, lef_rect_text, lef_size_text, lef_gds_as_lef, lef_spice_as_lef, lef_gds_removed,
  lef_gds_truncated, lef_gds_without_cell), test_lef_cli.
- tile_lef (tile_lef_check): LEF, GDS: R, G tci LayoutInputs.test_tile_lef; its GDS truncated: through
  lef_check.read_gds_cell (tci lef_gds_truncated).
- drc (drc_count; layout_check's DRC step): .lyrdb: R tci DrcCount.test_removed, LayoutInputs.test_layout_check_drc
  (drc_no_report); G DrcCount.test_empty, test_truncated, test_wrong_format, test_no_items_section,
  test_no_categories, test_number_replaced_by_text, test_unparsed_item, drc_one_report_truncated.
- density (block_drc): .lyrdb, run log, density log, GDS: R tfe BlockDrc.test_no_report_fails, here
  TileCheckInputs.test_block_drc_gds_removed; G tfe test_report_without_items_fails, test_exit_0_without_the_kits_
  verdict_fails, tests/test_gate_boundaries.py Gates.test_density (a log without the density report).
- lvs_klayout (lvs_check; check_steps.klayout_lvs): .lvsdb: R tci lvs_removed, kit_lvs_no_db; G lvs_empty,
  lvs_truncated, lvs_truncated_in_xref, lvs_no_xref, lvs_wrong_format, lvs_plain_text, lvs_number_as_text.
- lvs_netgen (netgen_check): .out, .json: R tci Netgen.test_report_removed, test_json_removed, netgen_no_report;
  G test_empty, test_report_garbled, test_json_garbled, netgen_empty_json.
- gr1 (guard_ring_check): GDS, cell: R tci gr1_removed, gr1_cli_removed; G gr1_empty, gr1_truncated, gr1_tail_cut,
  gr1_wrong_format, gr1_wrong_cell.
- mc1 (matching_check): GDS, .lvsdb, match.json: R tci mc1_gds_removed, mc1_lvsdb_removed, mc1_match_removed;
  G mc1_gds_truncated, mc1_lvsdb_truncated, mc1_lvsdb_empty, mc1_mc_empty .. mc1_mc_noname.
- kcl (run_benches opcheck_eval): the deck's opcheck lines, the log's currents: R tests/test_multi_item.py
  KirchhoffEachRail.test_a_check_that_cannot_run_fails, here BenchChecks.test_kirchhoff_untouched_and_garbled;
  G the same two (a line removed or garbled, NaN, a value as text, a value cut).
- region (run_benches region_check): each device's op line: R here BenchChecks.test_region_operating_point_removed;
  G test_region_operating_point_cut_short, test_region_operating_point_text.
- model_compare: figures: R, G tci ModelCompare.test_a_figure_removed_or_garbled; model_params.json: tci
  test_model_params; variant file, netlist, .osdi: R here ModelCompareMain.test_variant_file_removed,
  test_netlist_removed, test_osdi_removed; G test_variant_file_number_replaced_by_text.
- tile_rows: loop results, wrdata tables, Kirchhoff values, class-A results: R, G tci TileReading.
  test_tile_rows_loop_results, test_tile_rows_data_files, test_tile_rows_kirchhoff_reads, test_tile_rows_class_a;
  ttt WrdataTables.
- tile_kcl: the tile's rail currents: R, G ttt TileKirchhoffEachRail.test_a_check_that_cannot_run_fails, tci
  test_tile_rows_kirchhoff_reads.
- tile_op: RESULT lines: R, G tci TileReading.test_read_results, test_tile_op_main; ttt NgspiceExit.
- tile_fault: the reference record: R, G tci TileReading.test_tile_op_fault_reference.
- tile_mc: RESULT lines per run: R, G tci TileReading.test_tile_mc_main.
- tile_xtalk (a report): the extraction: R tests/test_no_silent_skip.py MakeRecipes.test_tile_xtalk_fails_without_
  the_extraction; its table xt.dat: R, G here BenchChecks.test_xtalk_table, tests/test_judge_inputs.py
  TileXtalkTable.
- family (tools/family.py member): variant file, the sign-off record (.rc), report.json, results.json, layout.json:
  R tests/test_family.py Overview.test_missing_report_is_incomplete, test_missing_signoff_record_is_incomplete,
  here FamilyMember.test_*_removed; G Overview.test_non_finite_tt_figure_is_incomplete, here FamilyMember.
  test_*_truncated, test_*_number_replaced_by_text.
- unmet (tools/unmet.py check): spec/unmet.toml, spec/brief_items.toml, the test record, the skipped-tests record,
  the committed datasheets: R here UnmetCheck.test_entries_removed, test_registry_removed, test_record_removed,
  test_skips_removed, tests/test_unmet.py Planted.test_variant_without_datasheet_is_listed; G test_entries_truncated,
  test_registry_truncated, test_registry_list_replaced_by_text, test_record_truncated, test_skips_truncated,
  test_datasheet_truncated, test_datasheet_number_replaced_by_text, tests/test_unmet.py test_malformed_entry_is_
  refused, CiTime.test_a_record_without_a_figure_fails.
- preview (tools/preview.py): variant file, char.json, family_char.json: R here Preview.test_variant_file_removed,
  test_char_removed; G test_variant_file_truncated, test_char_truncated, test_char_number_replaced_by_text,
  test_family_char_truncated.
- pdf_overlap: the PDF: R here PdfOverlap.test_removed; G test_truncated, test_wrong_format.

Other verdict-giving tools
- tools/spec_check.py (the gate over results): results, class-A results, layout.json, post-layout results,
  sizing.toml, variant file, netlists, the specification's table: R tsc Cli.test_missing_layout_fails_in_short_
  form, here SpecCheck.test_results_removed, test_class_a_removed, test_post_layout_removed, test_variant_file_
  removed, test_netlist_removed, test_spec_removed (sizing: tsc test_no_hand_prediction); G tsc TrustsNoLabel.
  test_string_figure, test_malformed_shapes, test_duplicated_condition, here SpecCheck.test_results_truncated,
  test_results_wrong_format, test_class_a_truncated, test_class_a_number_replaced_by_text, test_layout_truncated,
  test_layout_number_replaced_by_text, test_post_layout_truncated, test_sizing_*, test_variant_file_garbled,
  test_spec_truncated, test_spec_number_replaced_by_text.
- tools/crosscheck.py judge: the cross-check document, results, class-A results, the gate's report, the variant
  file: R, G here CrosscheckJudge (one test per input and damage); tests/test_crosscheck.py Judging judges the
  same data in memory (no file).
- tools/verdict.py: report.json, layout.json (and the GDS it checked), crosscheck.json, results.json, the preview's
  log: R, G here Verdict; tests/test_user_loop.py Verdict.test_stale_report_is_not_read; tests/test_judge_inputs.py
  Verdict.test_layout_not_verified_fails, test_crosscheck_missing_fails.
- tools/pex_compare.py: both results, pex_caps.json, sizing.toml: R, G here PexCompare.
- flow/pex_expect.py: the fault's variant file, the post-layout and schematic results (through spec_check), and
  `visible`'s two caps files: R, G here PexExpect.
- tools/compare_results.py: each side's results.json and class_a/results.json: R, G here CompareResults.
- tools/two_stage_compare.py: each design's report.json and layout.json, the verdict file: R, G here TwoStageCompare.
- tools/tile_sym_check.py: the symbol, the SPICE subcircuit: R, G here TileSymCheck.
- tools/xschem_compare.py: the schematic, the SPICE netlist: R, G here XschemCompare; tests/test_views_xschem.py
  test_missing_symbol_is_caught (a symbol the schematic names).
- flow/*_check.py: lef, tile_lef, lvs, netgen, guard_ring, matching, layout_check as above; flow/peer_check.py:
  cases.txt, ours.gds: R, G here PeerCheckInputs (its kit runs: tfe PeerCheck); flow/tile_check.py: its GDS, CDL,
  SPICE, fill.json: R, G here TileCheckInputs, tests/test_judge_inputs.py TileCheckFill.test_fill_report_missing_
  or_garbled_fails (block_drc's JSON record, read by tile_check, is written on every path of block_drc: tfe
  BlockDrc reads it in each case).

Run (python -m unittest tests.test_gate_inputs, taskset -c 2,3, on commit 348650d, 2026-12-17): 151 tests in
about 25 s on 2 cores; 66 of them failed on that commit, the tools not meeting them yet; the tools were then changed
(commits 9bf3c23, ad76c9f, bd1f219, b0485f7, 2026-12-17) and all 151 pass. The 66, by what the tool did then:
  the tool passes with the input removed or garbled (14): SpecCheck.test_sizing_number_replaced_by_text;
    PexExpect.test_post_layout_removed, test_post_layout_truncated (the planted layout fault counted as caught);
    PexCompare.test_sizing_given_and_removed; CompareResults.test_class_a_removed, test_results_number_replaced_
    by_text; TwoStageCompare.test_layout_removed, test_report_number_replaced_by_text, test_verdict_file_removed;
    FamilyMember.test_layout_number_replaced_by_text, test_report_number_replaced_by_text, test_variant_file_
    number_replaced_by_text; UnmetCheck.test_skips_removed, test_datasheet_number_replaced_by_text;
  the tool stops with a bare traceback (41): CrosscheckJudge.test_document_removed, test_document_truncated,
    test_variant_file_removed, test_variant_file_garbled; PexCompare (the other six); PexExpect.test_fault_
    variant_file_removed, test_visible_reference_removed, test_visible_fault_truncated, test_visible_number_
    replaced_by_text; CompareResults.test_results_truncated, test_class_a_truncated; TwoStageCompare.test_report_
    truncated, test_layout_truncated; TileSymCheck.test_symbol_removed, test_spice_removed; XschemCompare (the
    four but the untouched); ModelCompareMain (all four); Preview.test_char_number_replaced_by_text;
    LayoutCheckMain.test_gds_truncated, test_gds_wrong_format, test_gds_of_another_cell, test_variant_file_removed,
    test_variant_file_truncated; PeerCheckInputs.test_cases_removed, test_ours_removed, test_ours_truncated,
    test_ours_without_a_case; UnmetCheck.test_entries_removed, test_registry_removed; BenchChecks.test_region_
    operating_point_cut_short;
  the tool fails without naming the input (11): SpecCheck.test_class_a_number_replaced_by_text (it says the slew
    rate was not measured), test_spec_truncated, test_spec_number_replaced_by_text; Preview.test_variant_file_
    truncated, test_char_truncated, test_family_char_truncated; UnmetCheck.test_entries_truncated, test_registry_
    truncated, test_registry_list_replaced_by_text (it reads the text letter by letter), test_record_truncated,
    test_skips_truncated.
The baselines (every test_untouched_*) pass; ModelCompareMain has none here (a whole model comparison is the
sign-off's, not run in this test).
"""
import contextlib
import io
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import traceback
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(1, str(ROOT / "flow"))
sys.path.append(str(ROOT / "tests"))
import crosscheck as xc  # noqa: E402
import run_benches as rb  # noqa: E402
import spec_check as sc  # noqa: E402
import unmet  # noqa: E402
import verdict  # noqa: E402
import test_crosscheck as t_xc  # noqa: E402  (its synthetic cross-check document: a module, so no test is run twice)
import test_spec_check as t_sc  # noqa: E402  (its synthetic results, class-A reference, layout and build folder)

K13 = shutil.which("python3.13")
NLCM = ROOT / "target" / "release" / "nlcm"
# a line that states a failure: one of these words beside the input's name
FAILS = re.compile(r"missing|unreadable|not |\bno\b|cannot|empty|invalid|error|fail|truncat|malformed|refus|unparsed|"
                   r"disagree|differ|could not|expecting|unterminated|illegal|unexpected|errno|needed|expected|"
                   r"does not|\bcolumns\b", re.I)


def half(data):
    return data[: len(data) // 2]


def cut_after(text, key):
    """The text cut short just after the first line's `key =` (a file that ends in the middle of its line)."""
    return text[: re.search(rf"^\s*{re.escape(key)}\s*=", text, re.M).end()]


def call(fn, argv=None, sys_argv=None):
    """(exit code, output, crash) of a tool's main run here: fn(argv), or fn() with sys.argv = sys_argv. A
    SystemExit is an exit (its message, when it has one, is output and the code 1); any other exception escaping
    the tool is a crash (its traceback: the tool stopped without a named failure), exit code None."""
    out = io.StringIO()
    rc, crash = None, None
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(out):
        try:
            if sys_argv is not None:
                with mock.patch.object(sys, "argv", list(sys_argv)):
                    rc = fn()
            else:
                rc = fn(argv)
        except SystemExit as e:
            if isinstance(e.code, str):
                print(e.code)
                rc = 1
            else:
                rc = e.code or 0
        except Exception:  # noqa: BLE001 - what a user would see: a bare traceback
            crash = traceback.format_exc()
    return rc, out.getvalue(), crash


def run_cli(cmd, **kw):
    """(exit code, output, crash) of a command: crash is its output when it ends in a Python traceback."""
    r = subprocess.run([str(c) for c in cmd], capture_output=True, text=True, **kw)
    out = r.stdout + r.stderr
    return r.returncode, out, (out if "Traceback (most recent call last)" in out else None)


class InputTest(unittest.TestCase):
    def fails_naming(self, result, name, text=None):
        """The tool failed (a non-zero exit, no traceback) and a line of its output (or of `text`, where the tool
        states its failures: a report's causes) names the input beside a word of failure. name: the input's file
        name, or a tuple (file name, the tool's own word for that input where it reads one file of that role)."""
        rc, out, crash = result
        names = (name,) if isinstance(name, str) else tuple(name)
        if crash:
            self.fail(f"the tool stopped with a bare traceback, not a failure naming {names[0]}:\n{crash[-1200:]}")
        self.assertIsNotNone(rc)
        self.assertNotEqual(rc, 0, f"the tool passed (exit 0) with {names[0]} removed or garbled:\n{out[-1500:]}")
        self.names(out if text is None else text, names)

    def names(self, text, names):
        names = (names,) if isinstance(names, str) else tuple(names)
        lines = [ln for ln in text.splitlines() if any(n in ln for n in names) and FAILS.search(ln)]
        self.assertTrue(lines, f"no line names {' or '.join(map(repr, names))} as failing:\n{text[-1500:]}")


# ---------------------------------------------------------------- tools/spec_check.py: the gate over results

class SpecCheck(InputTest):
    """The gate on a synthetic build folder (tests/test_spec_check.py's: every file passes untouched), with one
    input removed or garbled. Its failures are stated in the report's causes and the failing entries' notes."""

    def gate(self, damage=None, post=True):
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            (d / "spec.toml").write_text(t_sc.SPEC)
            b = t_sc.write_build(d)
            (b / "results_short.json").write_text(json.dumps(t_sc.results()))
            (b / "class_a" / "results_short.json").write_text(json.dumps(t_sc.CLASS_A))
            (b / "layout.json").write_text(json.dumps(t_sc.CLEAN))
            (d / "post.json").write_text(json.dumps(t_sc.results(label="post-layout")))
            files = {"results": b / "results_short.json", "class_a": b / "class_a" / "results_short.json",
                     "layout": b / "layout.json", "post": d / "post.json", "sizing": b / "sizing.toml",
                     "variant": d / "v.toml", "spec": d / "spec.toml", "netlist": b / "nlcm_ota_v.spice"}
            if damage:
                damage(files)
            args = ["--variant", "v", "--variant-file", str(files["variant"]), "--spec", str(files["spec"]),
                    "--build", str(d / "build"), "--suffix", "_short"] + (["--post-layout", str(files["post"])] if post else [])
            res = call(sc.main, args)
            rep_p = b / "report_short.json"
            rep = json.loads(rep_p.read_text()) if rep_p.exists() else None
        text = ""
        if rep:
            es = (rep.get("entries") or []) + (rep.get("post_layout_entries") or [])
            text = "\n".join(list(rep.get("causes") or []) + [
                f"{e['row']} {e['condition']}: {e.get('note')}" for e in es if e.get("status") == "FAIL"])
        return res, rep, text

    def fails(self, damage, name, post=True):
        res, rep, text = self.gate(damage, post)
        if res[0] == 2 and rep is None:  # refused before judging: the message is the output
            return self.fails_naming(res, name)
        self.assertIsNotNone(rep, f"no report written:\n{res[1][-1500:]}")
        self.assertEqual(rep["status"], "FAIL")
        self.fails_naming(res, name, text)

    def test_untouched_passes(self):
        res, rep, _ = self.gate()
        self.assertEqual((res[0], res[2], rep["status"]), (0, None, "PASS"), res[1][-2000:])

    # the schematic results
    def test_results_removed(self):
        self.fails(lambda f: f["results"].unlink(), ("results_short.json", "schematic"))

    def test_results_truncated(self):
        self.fails(lambda f: f["results"].write_text(half(f["results"].read_text())), ("results_short.json", "schematic"))

    def test_results_wrong_format(self):
        self.fails(lambda f: f["results"].write_text("[1, 2, 3]\n"), ("results_short.json", "schematic"))

    # the class-A reference's results (the slew-rate ratio row)
    def test_class_a_removed(self):
        self.fails(lambda f: f["class_a"].unlink(), ("class_a/results_short.json", "class-A"))

    def test_class_a_truncated(self):
        self.fails(lambda f: f["class_a"].write_text(half(f["class_a"].read_text())), ("class_a/results_short.json", "class-A"))

    def test_class_a_number_replaced_by_text(self):
        def damage(f):
            ca = json.loads(f["class_a"].read_text())
            ca["conditions"]["tt_27"]["sr_pos"] = "fast"
            f["class_a"].write_text(json.dumps(ca))
        self.fails(damage, ("class_a/results_short.json", "class-A"))

    # layout.json
    def test_layout_truncated(self):
        self.fails(lambda f: f["layout"].write_text(half(f["layout"].read_text())), ("layout.json", "layout"))

    def test_layout_number_replaced_by_text(self):
        def damage(f):
            f["layout"].write_text(json.dumps(dict(t_sc.CLEAN, area_um2="1000 um2")))
        self.fails(damage, ("layout.json", "layout"))

    # the post-layout results
    def test_post_layout_removed(self):
        self.fails(lambda f: f["post"].unlink(), ("post.json", "post-layout"))

    def test_post_layout_truncated(self):
        self.fails(lambda f: f["post"].write_text(half(f["post"].read_text())), ("post.json", "post-layout"))

    # the hand analysis (sizing.toml): the plausibility windows
    def test_sizing_truncated(self):
        self.fails(lambda f: f["sizing"].write_text(t_sc.SIZING.replace("gbw_khz = 25.0", "gbw_khz = ")), "sizing.toml")

    def test_sizing_number_replaced_by_text(self):
        self.fails(lambda f: f["sizing"].write_text(t_sc.SIZING.replace("gbw_khz = 25.0", 'gbw_khz = "25 kHz"')),
                   "sizing.toml")

    # the variant file, the netlist (identity) and the specification's table
    def test_variant_file_removed(self):
        self.fails(lambda f: f["variant"].unlink(), "v.toml")

    def test_variant_file_garbled(self):
        self.fails(lambda f: f["variant"].write_text(t_sc.VARIANT_TOML.replace("1_000_000", "one million")), "v.toml")

    def test_netlist_removed(self):
        self.fails(lambda f: f["netlist"].unlink(), "nlcm_ota_v.spice")

    def test_spec_removed(self):
        self.fails(lambda f: f["spec"].unlink(), "spec.toml")

    def test_spec_truncated(self):
        self.fails(lambda f: f["spec"].write_text(cut_after(t_sc.SPEC, "temp_scale")), "spec.toml")

    def test_spec_number_replaced_by_text(self):
        self.fails(lambda f: f["spec"].write_text(t_sc.SPEC.replace("limit = 2.5", 'limit = "2.5 uA"')), "spec.toml")


# ---------------------------------------------------------------- tools/crosscheck.py judge

class CrosscheckJudge(InputTest):
    """`crosscheck.py judge` on files: tests/test_crosscheck.py's synthetic document (its second runs agree with
    the results), results, class-A results and the gate's report, and variants/default.toml as the document's
    variant file. Untouched it passes; one file removed or garbled must fail naming it."""

    def judge(self, damage=None):
        doc, res, ca, rep = t_xc.synthetic()
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            files = {"doc": d / "crosscheck.json", "results": d / "results_short.json", "class_a": d / "ca_results_short.json",
                     "report": d / "report_short.json", "variant": d / "default.toml"}
            shutil.copy(ROOT / "variants" / "default.toml", files["variant"])
            doc["meta"].update(results=str(files["results"]), report=str(files["report"]),
                               class_a_results=str(files["class_a"]), variant_file=str(files["variant"]), variant="default")
            for k, v in (("doc", doc), ("results", res), ("class_a", ca), ("report", rep)):
                files[k].write_text(json.dumps(v))
            if damage:
                damage(files)
            return call(xc.main, ["judge", "--crosscheck", str(files["doc"])])

    def test_untouched_passes(self):
        rc, out, crash = self.judge()
        self.assertEqual((rc, crash), (0, None), out[-2000:])

    def test_document_removed(self):
        self.fails_naming(self.judge(lambda f: f["doc"].unlink()), "crosscheck.json")

    def test_document_truncated(self):
        self.fails_naming(self.judge(lambda f: f["doc"].write_text(half(f["doc"].read_text()))), "crosscheck.json")

    def test_document_number_replaced_by_text(self):
        def damage(f):
            doc = json.loads(f["doc"].read_text())
            doc["second"][xc.run_key("xc_thd", "ota", "tt_27")]["figures"]["thd"] = "-81 dB"
            f["doc"].write_text(json.dumps(doc))
        self.fails_naming(self.judge(damage), ("crosscheck.json", "second figure"))

    def test_results_removed(self):
        self.fails_naming(self.judge(lambda f: f["results"].unlink()), "results_short.json")

    def test_results_truncated(self):
        self.fails_naming(self.judge(lambda f: f["results"].write_text(half(f["results"].read_text()))), "results_short.json")

    def test_results_number_replaced_by_text(self):
        def damage(f):
            res = json.loads(f["results"].read_text())
            res["conditions"]["tt_27"]["thd"] = "-81 dB"
            f["results"].write_text(json.dumps(res))
        self.fails_naming(self.judge(damage), ("results_short.json", "first figure"))

    def test_class_a_removed(self):
        self.fails_naming(self.judge(lambda f: f["class_a"].unlink()), "ca_results_short.json")

    def test_class_a_truncated(self):
        self.fails_naming(self.judge(lambda f: f["class_a"].write_text(half(f["class_a"].read_text()))),
                          "ca_results_short.json")

    def test_report_removed(self):
        self.fails_naming(self.judge(lambda f: f["report"].unlink()), "report_short.json")

    def test_report_truncated(self):
        self.fails_naming(self.judge(lambda f: f["report"].write_text(half(f["report"].read_text()))), "report_short.json")

    def test_report_number_replaced_by_text(self):
        def damage(f):
            rep = json.loads(f["report"].read_text())
            next(e for e in rep["entries"] if e["row"] == "iq")["measured"] = "2 uA"
            f["report"].write_text(json.dumps(rep))
        self.fails_naming(self.judge(damage), ("report_short.json", "report:"))

    def test_variant_file_removed(self):
        self.fails_naming(self.judge(lambda f: f["variant"].unlink()), "default.toml")

    def test_variant_file_garbled(self):
        self.fails_naming(self.judge(lambda f: f["variant"].write_text(cut_after(f["variant"].read_text(), "topology"))),
                          "default.toml")


# ---------------------------------------------------------------- tools/verdict.py: the sign-off's line

class Verdict(InputTest):
    """The sign-off's verdict on a made-up class-AB build folder of this run: the gate's report (PASS), the
    layout's record of the GDS in the folder, the cross-check of these results, the results; one removed or
    garbled."""

    def verdict(self, damage=None, preview=None):
        import hashlib
        with tempfile.TemporaryDirectory() as d:
            t0 = time.time() - 5
            b = Path(d) / "build" / "v"
            b.mkdir(parents=True)
            files = {"report": b / "report.json", "layout": b / "layout.json", "crosscheck": b / "crosscheck.json",
                     "results": b / "results.json", "gds": b / "nlcm_ota_v.gds", "preview": Path(d) / "preview.log"}
            files["gds"].write_bytes(b"made up: read for its sha256 only\n")
            es = [{"row": r, "condition": "tt_27", "status": "PASS"} for r in ("iq", "gbw")]
            files["report"].write_text(json.dumps({
                "status": "PASS", "mode": "full", "rows": {"iq": {}, "gbw": {}}, "identity": {"cell": "nlcm_ota_v"},
                "entries": es, "post_layout_entries": es, "failed_rows": [], "post_layout_failed_rows": [], "causes": []}))
            files["layout"].write_text(json.dumps({
                "drc_errors": 0, "lvs_klayout_match": True, "lvs_netgen_match": True, "guard_ring_pass": True,
                "matching_pass": True, "cell": "nlcm_ota_v", "gds": str(files["gds"]),
                "gds_sha256": hashlib.sha256(files["gds"].read_bytes()).hexdigest()}))
            files["results"].write_text(json.dumps({"conditions": {"tt_27": {"iq": 2.0}}}))
            sha = hashlib.sha256(files["results"].read_bytes()).hexdigest()
            files["crosscheck"].write_text(json.dumps({"status": "PASS", "meta": {"results_sha256": sha},
                                                       "pairs": [{"verdict": "PASS"}], "worst": [{"verdict": "PASS"}]}))
            files["preview"].write_text("preview of v: every row and the area predicted to hold\n")
            if damage:
                damage(files)
            args = ["--variant", "v", "--build", str(Path(d) / "build"), "--t0", str(t0)]
            if preview:
                args += ["--preview", str(files["preview"])]
            return call(verdict.main, args)

    def test_untouched_passes(self):
        rc, out, crash = self.verdict()
        self.assertEqual((rc, crash), (0, None), out)
        self.assertIn("signoff of v: PASS", out)

    def test_report_removed(self):
        self.fails_naming(self.verdict(lambda f: f["report"].unlink()), ("report.json", "report"))

    def test_report_truncated(self):
        self.fails_naming(self.verdict(lambda f: f["report"].write_text(half(f["report"].read_text()))), ("report.json", "report"))

    def test_report_wrong_format(self):
        self.fails_naming(self.verdict(lambda f: f["report"].write_text('["PASS"]\n')), ("report.json", "report"))

    def test_layout_removed(self):
        self.fails_naming(self.verdict(lambda f: f["layout"].unlink()), ("layout.json", "layout"))

    def test_layout_truncated(self):
        self.fails_naming(self.verdict(lambda f: f["layout"].write_text(half(f["layout"].read_text()))), ("layout.json", "layout"))

    def test_layout_number_replaced_by_text(self):
        def damage(f):
            lay = json.loads(f["layout"].read_text())
            lay["drc_errors"] = "none"
            f["layout"].write_text(json.dumps(lay))
        self.fails_naming(self.verdict(damage), ("layout.json", "layout"))

    def test_crosscheck_removed(self):
        self.fails_naming(self.verdict(lambda f: f["crosscheck"].unlink()), ("crosscheck.json", "cross-check"))

    def test_crosscheck_truncated(self):
        self.fails_naming(self.verdict(lambda f: f["crosscheck"].write_text(half(f["crosscheck"].read_text()))),
                          ("crosscheck.json", "cross-check"))

    def test_results_removed(self):
        self.fails_naming(self.verdict(lambda f: f["results"].unlink()), "results.json")

    def test_gds_removed(self):
        self.fails_naming(self.verdict(lambda f: f["gds"].unlink()), "nlcm_ota_v.gds")

    def test_preview_log_removed(self):
        self.fails_naming(self.verdict(lambda f: f["preview"].unlink(), preview=True), ("preview.log", "preview"))

    def test_preview_log_empty(self):
        self.fails_naming(self.verdict(lambda f: f["preview"].write_text(""), preview=True), ("preview.log", "preview"))


# ---------------------------------------------------------------- tools/unmet.py check

class UnmetCheck(InputTest):
    """`unmet.py check` on a copy of the tree (tests/test_unmet.py's Tree), with a passing test record and an
    empty record of skipped tests. The copy is made to pass first: a doc sentence that the committed list does
    not cover yet gets a [[not_unmet]] in the copy only (the committed list is tests/test_unmet.py's to hold)."""

    @classmethod
    def setUpClass(cls):
        import test_unmet as t_un
        cls.t_un = t_un

    def setUp(self):
        self.t = self.t_un.Tree()
        root = self.t.root
        j = unmet.judge(root, None, set(self.t_un.DEPS.split()), None)
        extra = "".join(f'\n[[not_unmet]]\nkey = {json.dumps(k)}\nwhy = "the copy of this test"\n'
                        for k in j["missing"] if k.startswith("doc:"))
        if extra:
            p = root / "spec" / "unmet.toml"
            p.write_text(p.read_text() + extra)
            self.t.commit("baseline")
        self.rec = Path(self.t.record(self.t_un.ALL_PARTS, self.t_un.timing(30)))
        self.skips = Path(self.t.skips([]))

    def tearDown(self):
        self.t.close()

    def check(self, damage=None, ci=False):
        if damage:
            damage(self.t.root)
        out = io.StringIO()
        crash = None
        rc = None
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(out):
            try:
                rc = unmet.main(["check", "--root", str(self.t.root), "--test-deps", self.t_un.DEPS, "--record",
                                 str(self.rec), "--skips", str(self.skips)] + (["--ci"] if ci else []))
            except Exception:  # noqa: BLE001
                crash = traceback.format_exc()
        return rc, out.getvalue(), crash

    def test_untouched_passes(self):
        rc, out, crash = self.check()
        self.assertEqual((rc, crash), (0, None), out[-3000:])

    def test_entries_removed(self):
        self.fails_naming(self.check(lambda r: (r / "spec" / "unmet.toml").unlink()), "unmet.toml")

    def test_entries_truncated(self):
        def damage(r):
            p = r / "spec" / "unmet.toml"
            p.write_text(cut_after(p.read_text(), "asks"))
        self.fails_naming(self.check(damage), "unmet.toml")

    def test_registry_removed(self):
        self.fails_naming(self.check(lambda r: (r / "spec" / "brief_items.toml").unlink()), "brief_items.toml")

    def test_registry_truncated(self):
        def damage(r):
            p = r / "spec" / "brief_items.toml"
            p.write_text(cut_after(p.read_text(), "checks"))
        self.fails_naming(self.check(damage), "brief_items.toml")

    def test_registry_list_replaced_by_text(self):
        """An item's list of checks written as one text: its checks must not be read letter by letter."""
        def damage(r):
            p = r / "spec" / "brief_items.toml"
            p.write_text(p.read_text().replace('checks = ["ci_time:60:2"]', 'checks = "ci_time:60:2"', 1))
        self.fails_naming(self.check(damage), "brief_items.toml")

    def test_record_removed(self):
        self.fails_naming(self.check(lambda r: self.rec.unlink(), ci=True), (self.rec.name, "test record"))

    def test_record_truncated(self):
        self.fails_naming(self.check(lambda r: self.rec.write_text(half(self.rec.read_text()))), self.rec.name)

    def test_skips_removed(self):
        """The record of skipped tests gone: a test skipped on this tree can no longer keep its item unmet."""
        self.fails_naming(self.check(lambda r: self.skips.unlink(), ci=True), self.skips.name)

    def test_skips_truncated(self):
        self.fails_naming(self.check(lambda r: self.skips.write_text(half(self.skips.read_text()))), self.skips.name)

    def test_datasheet_truncated(self):
        """A committed datasheet cut short (its rows after the first table gone): it is not a full sign-off's."""
        def damage(r):
            p = r / "docs" / "datasheets" / "default.md"
            text = p.read_text()
            p.write_text(text[: text.index("|", text.index("|---")) + 1])
            self.t.commit("cut")
        self.fails_naming(self.check(damage), "default")

    def test_datasheet_number_replaced_by_text(self):
        """The datasheet's Iq typical figure replaced by text: a row whose figure is not a number is not met."""
        def damage(r):
            p = r / "docs" / "datasheets" / "default.md"
            lines = p.read_text().splitlines(keepends=True)
            i = next(i for i, ln in enumerate(lines) if ln.startswith(f"| {self.t_un.IQ_NAME} |"))
            cells = lines[i].split("|")
            cells[3] = " about two "
            lines[i] = "|".join(cells)
            p.write_text("".join(lines))
            self.t.commit("text")
        self.fails_naming(self.check(damage), "default")


# ---------------------------------------------------------------- tools/family.py: the family overview

def load_module(name, path):
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


class FamilyMember(InputTest):
    """tools/family.py member() (its status decides the overview's exit) on one made-up member that passes
    untouched (tests/test_family.py's Overview files), with one of its files removed or garbled."""

    def setUp(self):
        self.ft = load_module("family_overview_inputs", ROOT / "tools" / "family.py")
        self.tmp = Path(tempfile.mkdtemp(prefix="family_inputs_"))
        self.ft.ROOT = self.tmp
        (self.tmp / "variants" / "family").mkdir(parents=True)
        (self.tmp / "build" / "family").mkdir(parents=True)
        shutil.copy(ROOT / "variants" / "family" / "k1_cl47.toml", self.tmp / "variants" / "family" / "m.toml")
        b = self.tmp / "build" / "m"
        (b / "class_a").mkdir(parents=True)
        e = {"row": "iq", "condition": "tt_27", "measured": 2.3, "limit": 2.5, "margin": 0.2, "status": "PASS"}
        rep = {"mode": "full", "status": "PASS", "entries": [e], "post_layout_entries": [dict(e)],
               "failed_rows": [], "post_layout_failed_rows": []}
        res = {"conditions": {"tt_27": {"iq": 2.3, "gbw": 80.0, "sr_pos": 1.0, "sr_neg": 0.8, "boost_src": 140.0,
                                        "boost_snk": 35.0}}}
        self.f = {"variant": self.tmp / "variants" / "family" / "m.toml", "rc": self.tmp / "build" / "family" / "m.rc",
                  "report": b / "report.json", "results": b / "results.json", "layout": b / "layout.json"}
        self.f["results"].write_text(json.dumps(res))
        self.f["layout"].write_text(json.dumps({"area_um2": 1200.0}))
        self.f["report"].write_text(json.dumps(rep))
        self.f["rc"].write_text("0 100\n")
        t = time.time()
        for p in (self.f["results"], self.f["layout"]):
            os.utime(p, (t - 10, t - 10))  # the report is newer than what it judged

    def tearDown(self):
        shutil.rmtree(self.tmp, ignore_errors=True)

    def member(self, damage=None):
        if damage:
            damage(self.f)
        try:
            m = self.ft.member("m")
        except Exception:  # noqa: BLE001
            return None, "", traceback.format_exc()
        return (0 if m["status"] == "PASS" else 1), f"{m['status']}: " + "\n".join(m["causes"]), None

    def edit(self, key, fn):
        p = self.f[key]
        st = p.stat()
        p.write_text(fn(p.read_text()))
        os.utime(p, (st.st_atime, st.st_mtime))  # garbled, not newer: the report's age is not what fails it

    def test_untouched_passes(self):
        rc, out, crash = self.member()
        self.assertEqual((rc, crash), (0, None), out)

    def test_variant_file_removed(self):
        self.fails_naming(self.member(lambda f: f["variant"].unlink()), "m.toml")

    def test_variant_file_number_replaced_by_text(self):
        self.fails_naming(self.member(lambda f: self.edit("variant", lambda t: re.sub(
            r"load_class_pf = \d+", 'load_class_pf = "47 pF"', t))), "m.toml")

    def test_signoff_record_removed(self):
        self.fails_naming(self.member(lambda f: f["rc"].unlink()), "m.rc")

    def test_signoff_record_number_replaced_by_text(self):
        self.fails_naming(self.member(lambda f: f["rc"].write_text("zero 100\n")), "m.rc")

    def test_report_removed(self):
        self.fails_naming(self.member(lambda f: f["report"].unlink()), "report.json")

    def test_report_truncated(self):
        self.fails_naming(self.member(lambda f: self.edit("report", half)), "report.json")

    def test_report_number_replaced_by_text(self):
        def damage(f):
            self.edit("report", lambda t: t.replace('"margin": 0.2', '"margin": "0.2 uA"'))
        self.fails_naming(self.member(damage), "report.json")

    def test_results_removed(self):
        self.fails_naming(self.member(lambda f: f["results"].unlink()), "results.json")

    def test_results_truncated(self):
        self.fails_naming(self.member(lambda f: self.edit("results", half)), "results.json")

    def test_results_number_replaced_by_text(self):
        self.fails_naming(self.member(lambda f: self.edit("results", lambda t: t.replace('"gbw": 80.0', '"gbw": "80 kHz"'))),
                          ("results.json", "tt 27 C figure"))

    def test_layout_removed(self):
        self.fails_naming(self.member(lambda f: f["layout"].unlink()), "layout.json")

    def test_layout_truncated(self):
        self.fails_naming(self.member(lambda f: self.edit("layout", half)), "layout.json")

    def test_layout_number_replaced_by_text(self):
        self.fails_naming(self.member(lambda f: self.edit("layout", lambda t: t.replace("1200.0", '"1200 um2"'))),
                          "layout.json")


# ---------------------------------------------------------------- tools/pex_compare.py, flow/pex_expect.py

import pex_compare  # noqa: E402
import pex_expect  # noqa: E402


class PexCompare(InputTest):
    """tools/pex_compare.py: the schematic and post-layout results, the extracted capacitances and the hand sizing
    (made up, small); one removed or garbled must stop the table with its name, not write a table without it."""

    def compare(self, damage=None):
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            cond = {"iq": 2.0, "gbw": 25.0, "pm": 80.0, "sr_pos": 0.3, "sr_neg": 0.4, "iout_max_ua": 100.0}
            sch = {"meta": {"mode": "short", "bias": {"cl": 160e-12}}, "conditions": {"tt_27": cond}, "mc": {}}
            post = {"meta": {"mode": "short", "netlist": "x_pex.spice"}, "conditions": {"tt_27": dict(cond, gbw=24.0)},
                    "mc": {}}
            caps = {"cell": "nlcm_ota_v", "nodes": {n: {"total_ff": 10.0, "to": {"vss": 5.0}} for n in pex_compare.NODES},
                    "fingers": 40, "capacitors": 120, "c_total_ff": 300.0}
            f = {"sch": d / "results.json", "post": d / "results_post.json", "caps": d / "pex_caps.json",
                 "sizing": d / "sizing.toml"}
            f["sch"].write_text(json.dumps(sch))
            f["post"].write_text(json.dumps(post))
            f["caps"].write_text(json.dumps(caps))
            f["sizing"].write_text('variant = "v"\n[predicted]\nc_a_ff = 50.0\n')
            if damage:
                damage(f)
            return call(pex_compare.main, ["--schematic", str(f["sch"]), "--post", str(f["post"]), "--caps", str(f["caps"]),
                                           "--sizing", str(f["sizing"]), "--out", str(d / "pex_compare.md")])

    def test_untouched_writes_the_table(self):
        rc, out, crash = self.compare()
        self.assertEqual((rc, crash), (0, None), out)

    def test_schematic_removed(self):
        self.fails_naming(self.compare(lambda f: f["sch"].unlink()), "results.json")

    def test_schematic_truncated(self):
        self.fails_naming(self.compare(lambda f: f["sch"].write_text(half(f["sch"].read_text()))), "results.json")

    def test_post_removed(self):
        self.fails_naming(self.compare(lambda f: f["post"].unlink()), "results_post.json")

    def test_post_number_replaced_by_text(self):
        self.fails_naming(self.compare(lambda f: f["post"].write_text(f["post"].read_text().replace("24.0", '"24 kHz"'))),
                          "results_post.json")

    def test_caps_removed(self):
        self.fails_naming(self.compare(lambda f: f["caps"].unlink()), "pex_caps.json")

    def test_caps_number_replaced_by_text(self):
        self.fails_naming(self.compare(lambda f: f["caps"].write_text(f["caps"].read_text().replace("300.0", '"300 fF"')
                                                                        .replace('"total_ff": 10.0', '"total_ff": "10 fF"'))),
                          "pex_caps.json")

    def test_sizing_given_and_removed(self):
        self.fails_naming(self.compare(lambda f: f["sizing"].unlink()), "sizing.toml")


class PexExpect(InputTest):
    """flow/pex_expect.py: the planted layout fault's verdict. Its spec_check runs through a stand-in of --python (a
    shell script in the scratch folder) that adds the scratch build folder, variant file and table of
    tests/test_spec_check.py; the post-layout results fail GBW at 85 C (the fault), the schematic passes."""

    def expect(self, damage=None):
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            (d / "spec.toml").write_text(t_sc.SPEC)
            b = t_sc.write_build(d)
            f = {"results": b / "results_short.json", "class_a": b / "class_a" / "results_short.json",
                 "post": b / "results_post_short.json", "report": b / "report_post_short.json",
                 "fault": d / "pex_fault.toml"}
            f["results"].write_text(json.dumps(t_sc.results()))
            f["class_a"].write_text(json.dumps(t_sc.CLASS_A))
            (b / "layout.json").write_text(json.dumps(t_sc.CLEAN))
            f["post"].write_text(json.dumps(t_sc.results(gbw_hot=15.0, label="post-layout")))
            f["fault"].write_text("# expect-fail-post-layout: gbw\n" + t_sc.VARIANT_TOML)
            py = d / "python"
            py.write_text(f'#!/bin/sh\nexec "{sys.executable}" "$@" --build "{d / "build"}" --variant-file "{d / "v.toml"}" '
                          f'--spec "{d / "spec.toml"}" --suffix _short\n')
            py.chmod(0o755)
            if damage:
                damage(f)
            return call(pex_expect.main, ["--variant-file", str(f["fault"]), "--variant", "v", "--results", str(f["results"]),
                                          "--class-a", str(f["class_a"]), "--post-layout", str(f["post"]),
                                          "--report", str(f["report"]), "--python", str(py)])

    def test_untouched_catches_the_fault(self):
        rc, out, crash = self.expect()
        self.assertEqual((rc, crash), (0, None), out[-3000:])
        self.assertIn("EXPECTED LAYOUT FAULT CAUGHT post-layout on row gbw", out)

    def test_post_layout_removed(self):
        """No post-layout results: every post-layout entry fails with no figure; that is no catch of the fault."""
        self.fails_naming(self.expect(lambda f: f["post"].unlink()), ("results_post_short.json", "post-layout"))

    def test_post_layout_truncated(self):
        self.fails_naming(self.expect(lambda f: f["post"].write_text(half(f["post"].read_text()))),
                          ("results_post_short.json", "post-layout"))

    def test_schematic_results_removed(self):
        self.fails_naming(self.expect(lambda f: f["results"].unlink()), ("results_short.json", "schematic"))

    def test_fault_variant_file_removed(self):
        self.fails_naming(self.expect(lambda f: f["fault"].unlink()), "pex_fault.toml")

    def test_fault_variant_file_without_its_row(self):
        self.fails_naming(self.expect(lambda f: f["fault"].write_text(t_sc.VARIANT_TOML)), "pex_fault.toml")

    def visible(self, damage=None):
        with tempfile.TemporaryDirectory() as d:
            f = {"ref": Path(d) / "ref_caps.json", "fault": Path(d) / "fault_caps.json"}
            f["ref"].write_text(json.dumps({"nodes": {"a": {"total_ff": 58.6}}}))
            f["fault"].write_text(json.dumps({"nodes": {"a": {"total_ff": 73.1}}}))
            if damage:
                damage(f)
            return call(pex_expect.main, ["visible", "--ref", str(f["ref"]), "--fault", str(f["fault"]), "--min-ff", "10"])

    def test_visible_untouched(self):
        rc, out, crash = self.visible()
        self.assertEqual((rc, crash), (0, None), out)

    def test_visible_reference_removed(self):
        self.fails_naming(self.visible(lambda f: f["ref"].unlink()), "ref_caps.json")

    def test_visible_fault_truncated(self):
        self.fails_naming(self.visible(lambda f: f["fault"].write_text(half(f["fault"].read_text()))), "fault_caps.json")

    def test_visible_number_replaced_by_text(self):
        self.fails_naming(self.visible(lambda f: f["fault"].write_text('{"nodes": {"a": {"total_ff": "73 fF"}}}')),
                          "fault_caps.json")


# ---------------------------------------------------------------- tools/compare_results.py, tools/two_stage_compare.py

import compare_results  # noqa: E402


class CompareResults(InputTest):
    """tools/compare_results.py: two made-up sign-off folders (results.json and class_a/results.json each)."""

    def compare(self, damage=None):
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            f = {}
            for side, k in (("before", 1.0), ("after", 1.25)):
                (d / side / "class_a").mkdir(parents=True)
                f[side] = d / side / "results.json"
                f[f"{side}_ca"] = d / side / "class_a" / "results.json"
                f[side].write_text(json.dumps({"conditions": {"tt_27": {"iq": 2.0 * k, "gbw": 25.0 * k, "sr_pos": 0.3 * k,
                                                                       "sr_neg": 0.4 * k}}, "mc": {}}))
                f[f"{side}_ca"].write_text(json.dumps({"conditions": {"tt_27": {"sr_pos": 0.01, "sr_neg": 0.012}}}))
            if damage:
                damage(f)
            out = d / "compare.md"
            res = call(compare_results.main, ["--before", str(d / "before"), "--after", str(d / "after"), "--out", str(out)])
            page = out.read_text() if out.exists() else ""
        return res, page

    def test_untouched_writes_the_page(self):
        (rc, out, crash), page = self.compare()
        self.assertEqual((rc, crash), (0, None), out)
        self.assertIn("| tt_27 |", page)
        self.assertNotIn("n/m", page.split("| tt_27 |")[1].splitlines()[0])

    def test_results_removed(self):
        self.fails_naming(self.compare(lambda f: f["before"].unlink())[0], "results.json")

    def test_results_truncated(self):
        self.fails_naming(self.compare(lambda f: f["after"].write_text(half(f["after"].read_text())))[0], "results.json")

    def test_results_number_replaced_by_text(self):
        """A figure garbled on one side is not 'not measured' (n/m): the page would say it was never measured."""
        def damage(f):
            f["after"].write_text(f["after"].read_text().replace('"gbw": 31.25', '"gbw": "31.25 kHz"'))
        self.fails_naming(self.compare(damage)[0], "results.json")

    def test_class_a_removed(self):
        """Without a side's class-A results its slew-rate ratio would read n/m (not measured)."""
        self.fails_naming(self.compare(lambda f: f["after_ca"].unlink())[0], "class_a/results.json")

    def test_class_a_truncated(self):
        self.fails_naming(self.compare(lambda f: f["before_ca"].write_text(half(f["before_ca"].read_text())))[0],
                          "class_a/results.json")


def ts_report(rows=("iq", "gbw"), mode="full"):
    es = [{"row": r, "condition": "tt_27", "measured": 2.0, "limit": 2.5, "margin": 0.5, "status": "PASS", "kind": "max"}
          for r in rows]
    return {"mode": mode, "status": "PASS", "entries": es, "post_layout_entries": es, "failed_rows": [],
            "post_layout_failed_rows": [], "causes": []}


class TwoStageCompare(InputTest):
    """tools/two_stage_compare.py at one load: an NL-CM and a two-stage sign-off folder (report.json, layout.json)
    and the verdict file; one removed or garbled."""

    def compare(self, damage=None):
        import two_stage_compare
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            f = {}
            for name in ("cl47", "ts_cl47"):
                (d / name).mkdir()
                f[f"{name}_report"] = d / name / "report.json"
                f[f"{name}_layout"] = d / name / "layout.json"
                f[f"{name}_report"].write_text(json.dumps(ts_report()))
                f[f"{name}_layout"].write_text(json.dumps({"area_um2": 1200.0, "width_um": 40.0, "height_um": 30.0,
                                                           "drc_errors": 0}))
            f["verdict"] = d / "two-stage-verdict.md"
            f["verdict"].write_text("The verdict.\n")
            if damage:
                damage(f)
            return call(two_stage_compare.main, ["--load", f"47:{d / 'cl47'}:{d / 'ts_cl47'}", "--verdict", str(f["verdict"]),
                                                 "--out", str(d / "page.md")])

    def test_untouched_writes_the_page(self):
        rc, out, crash = self.compare()
        self.assertEqual((rc, crash), (0, None), out)

    def test_report_removed(self):
        self.fails_naming(self.compare(lambda f: f["ts_cl47_report"].unlink()), "report.json")

    def test_report_truncated(self):
        self.fails_naming(self.compare(lambda f: f["cl47_report"].write_text(half(f["cl47_report"].read_text()))),
                          "report.json")

    def test_report_number_replaced_by_text(self):
        self.fails_naming(self.compare(lambda f: f["cl47_report"].write_text(
            f["cl47_report"].read_text().replace('"measured": 2.0', '"measured": "2 uA"'))), "report.json")

    def test_layout_removed(self):
        self.fails_naming(self.compare(lambda f: f["cl47_layout"].unlink()), "layout.json")

    def test_layout_truncated(self):
        self.fails_naming(self.compare(lambda f: f["ts_cl47_layout"].write_text(half(f["ts_cl47_layout"].read_text()))),
                          "layout.json")

    def test_verdict_file_removed(self):
        self.fails_naming(self.compare(lambda f: f["verdict"].unlink()), "two-stage-verdict.md")


# ---------------------------------------------------------------- tools/xschem_compare.py, tools/tile_sym_check.py

GOLD = ROOT / "tests" / "cases" / "golden"


class XschemCompare(InputTest):
    """tools/xschem_compare.py: the generator's SPICE netlist removed or garbled (xschem's netlist of the schematic
    stands in as the golden class-A netlist: no xschem run), and the schematic removed (xschem itself runs)."""

    def compare(self, damage=None, stand_in=True):
        import xschem_compare
        with tempfile.TemporaryDirectory() as d:
            f = {"sch": Path(d) / "nlcm_ota_golden_a.sch", "spice": Path(d) / "nlcm_ota_golden_a.spice"}
            f["sch"].write_text("v {xschem version=3.4.4 file_version=1.2}\n")
            shutil.copy(GOLD / "nlcm_ota_golden_a.spice", f["spice"])
            if damage:
                damage(f)
            argv = ["xschem_compare.py", str(f["sch"]), str(f["spice"]), "--workdir", str(Path(d) / "xs")]
            if stand_in:
                with mock.patch.object(xschem_compare, "netlist_schematic",
                                       return_value=(GOLD / "nlcm_ota_golden_a.spice").read_text()):
                    return call(xschem_compare.main, sys_argv=argv)
            return call(xschem_compare.main, sys_argv=argv)

    def test_untouched_passes(self):
        rc, out, crash = self.compare()
        self.assertEqual((rc, crash), (0, None), out)

    def test_spice_removed(self):
        self.fails_naming(self.compare(lambda f: f["spice"].unlink()), "nlcm_ota_golden_a.spice")

    def test_spice_truncated(self):
        self.fails_naming(self.compare(lambda f: f["spice"].write_text(half(f["spice"].read_text()))),
                          "nlcm_ota_golden_a.spice")

    def test_spice_number_replaced_by_text(self):
        self.fails_naming(self.compare(lambda f: f["spice"].write_text(f["spice"].read_text().replace("w=20u", "w=wide", 1))),
                          "nlcm_ota_golden_a.spice")

    def test_schematic_removed(self):
        """(xschem_compare refuses the missing schematic before it starts xschem)"""
        self.fails_naming(self.compare(lambda f: f["sch"].unlink(), stand_in=False), "nlcm_ota_golden_a.sch")


class TileSymCheck(InputTest):
    """tools/tile_sym_check.py: the symbol or the SPICE subcircuit removed or garbled. xschem is replaced by a
    stand-in that writes the instance card a matching symbol gives (no xschem run)."""

    SPICE = ".subckt nlcm_tile_t in0p in0n out0 vdd vss\n.ends nlcm_tile_t\n"
    SYM = "".join(f"B 5 {i * 20 - 2.5} -2.5 {i * 20 + 2.5} 2.5 {{name={p} dir=inout}}\n"
                  for i, p in enumerate(("in0p", "in0n", "out0", "vdd", "vss")))

    def check(self, damage=None):
        import tile_sym_check
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            f = {"sym": d / "nlcm_tile_t.sym", "spice": d / "nlcm_tile_t.spice"}
            f["sym"].write_text("v {xschem version=3.4.4 file_version=1.2}\nK {type=subcircuit}\n" + self.SYM)
            f["spice"].write_text(self.SPICE)
            if damage:
                damage(f)

            def xschem(cmd, **kw):
                work = Path(kw["cwd"])
                pins = re.findall(r"lab=([^}\s]+)", (work / "t.sch").read_text())
                (work / "t.spice").write_text(f"x1 {' '.join(pins)} nlcm_tile_t\n")
                return subprocess.CompletedProcess(cmd, 0, "", "")
            argv = ["tile_sym_check.py", str(f["sym"]), str(f["spice"]), "nlcm_tile_t", "--ihp", "/opt/pdk/ihp-sg13g2",
                    "--workdir", str(d / "work")]
            with mock.patch.object(tile_sym_check.subprocess, "run", xschem):
                return call(tile_sym_check.main, sys_argv=argv)

    def test_untouched_passes(self):
        rc, out, crash = self.check()
        self.assertEqual((rc, crash), (0, None), out)

    def test_symbol_removed(self):
        self.fails_naming(self.check(lambda f: f["sym"].unlink()), "nlcm_tile_t.sym")

    def test_symbol_without_pins(self):
        self.fails_naming(self.check(lambda f: f["sym"].write_text("v {xschem version=3.4.4 file_version=1.2}\n")),
                          ("nlcm_tile_t.sym", "pin"))

    def test_spice_removed(self):
        self.fails_naming(self.check(lambda f: f["spice"].unlink()), "nlcm_tile_t.spice")

    def test_spice_truncated(self):
        self.fails_naming(self.check(lambda f: f["spice"].write_text(".subckt nlcm_tile_t in0p in0n\n")),
                          ("nlcm_tile_t.spice", "pin"))


# ---------------------------------------------------------------- tools/model_compare.py main

class ModelCompareMain(InputTest):
    """tools/model_compare.py's own main: the variant file, the transistor netlist and the .osdi removed or garbled
    (its figures and model_params.json are tests/test_check_inputs.py's). Where the transistor side is not the
    input under test its benches are replaced by fixed figures (no ngspice run for it); model_compare refuses a
    missing or garbled input before any bench runs."""

    TR = {"dc_gain_db": 50.0, "gbw_khz": 25.0, "pm_deg": 75.0, "sr_pos_v_per_ms": 3000.0, "sr_neg_v_per_ms": 3200.0,
          "iout_src_max_ua": 230.0, "iout_snk_max_ua": 210.0, "iq_ua": 2.0, "vos_mv": 0.1, "wall_s": 0.0}

    def run_main(self, damage=None, stand_in_transistor=True):
        import model_compare
        real = model_compare.measure

        def measure(dut, c, work):
            if stand_in_transistor and dut.kind == "transistor":
                return dict(self.TR)
            return real(dut, c, work)
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            f = {"variant": d / "golden_ab.toml", "spice": d / "nlcm_ota_golden_ab.spice", "osdi": d / "nlcm_ota_golden_ab.osdi"}
            shutil.copy(GOLD / "golden_ab.toml", f["variant"])
            shutil.copy(GOLD / "nlcm_ota_golden_ab.spice", f["spice"])
            f["osdi"].write_bytes(b"")
            (d / "model_params.json").write_text('{"topology": "class_ab", "gm": 1e-6, "gbw_hz": 2e4}')
            if damage:
                damage(f)
            argv = ["model_compare.py", "--variant", str(f["variant"]), "--spice", str(f["spice"]), "--osdi", str(f["osdi"]),
                    "--cell", "nlcm_ota_golden_ab", "--work", str(d / "work")]
            with mock.patch.object(model_compare, "measure", measure):
                return call(model_compare.main, sys_argv=argv)

    def test_variant_file_removed(self):
        self.fails_naming(self.run_main(lambda f: f["variant"].unlink()), "golden_ab.toml")

    def test_variant_file_number_replaced_by_text(self):
        self.fails_naming(self.run_main(lambda f: f["variant"].write_text(
            re.sub(r"load_class_pf = \d+", 'load_class_pf = "160 pF"', f["variant"].read_text()))), "golden_ab.toml")

    def test_netlist_removed(self):
        self.fails_naming(self.run_main(lambda f: f["spice"].unlink(), stand_in_transistor=False), "nlcm_ota_golden_ab.spice")

    def test_osdi_removed(self):
        self.fails_naming(self.run_main(lambda f: f["osdi"].unlink()), "nlcm_ota_golden_ab.osdi")


# ---------------------------------------------------------------- tools/preview.py and nlcm generate (area, aspect)

class Preview(InputTest):
    """tools/preview.py on variants/default.toml with the kit's characterisation (build/char.json and
    build/family_char.json, which `make test` builds before the unit tests; copies are garbled here)."""

    def preview(self, damage=None):
        keep = sys.modules.pop("family", None)  # tools/preview.py's `family` is sizing/family.py
        try:
            sys.path.insert(0, str(ROOT / "sizing"))
            pv = load_module("preview_inputs", ROOT / "tools" / "preview.py")
        finally:
            sys.path.remove(str(ROOT / "sizing"))
            if keep is not None:
                sys.modules["family"] = keep
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            f = {"variant": d / "default.toml", "char": d / "char.json", "lchar": d / "family_char.json"}
            shutil.copy(ROOT / "variants" / "default.toml", f["variant"])
            for k, src in (("char", "build/char.json"), ("lchar", "build/family_char.json")):
                self.assertTrue((ROOT / src).is_file(), f"{src} missing (make test builds it first): this test cannot run")
                shutil.copy(ROOT / src, f[k])
            if damage:
                damage(f)
            return call(pv.main, ["--variant", str(f["variant"]), "--char", str(f["char"]), "--lchar", str(f["lchar"]),
                                  "--out", str(d / "out")])

    def test_variant_file_removed(self):
        self.fails_naming(self.preview(lambda f: f["variant"].unlink()), "default.toml")

    def test_variant_file_truncated(self):
        self.fails_naming(self.preview(lambda f: f["variant"].write_text(cut_after(f["variant"].read_text(), "topology"))),
                          "default.toml")

    def test_char_removed(self):
        self.fails_naming(self.preview(lambda f: f["char"].unlink()), "char.json")

    def test_char_truncated(self):
        self.fails_naming(self.preview(lambda f: f["char"].write_text(half(f["char"].read_text()))), "char.json")

    def test_char_number_replaced_by_text(self):
        self.fails_naming(self.preview(lambda f: f["char"].write_text(
            f["char"].read_text().replace('"avt_n_mv_um": 3.9', '"avt_n_mv_um": "3.9 mV um"'))), "char.json")

    def test_family_char_truncated(self):
        self.fails_naming(self.preview(lambda f: f["lchar"].write_text(half(f["lchar"].read_text()))), "family_char.json")


class GenerateInputs(InputTest):
    """`nlcm generate` (the area and aspect gates) on tests/cases/golden/golden_ab (its drawn area, 2457 um2, under
    the --area-max given here): the variant file or the sizing file removed or garbled must be refused naming it,
    no view written."""

    def generate(self, damage=None):
        self.assertTrue(NLCM.is_file(), "target/release/nlcm missing (make test builds it first): this test cannot run")
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            f = {"variant": d / "golden_ab.toml", "sizing": d / "golden_ab.sizing.toml"}
            shutil.copy(GOLD / "golden_ab.toml", f["variant"])
            shutil.copy(GOLD / "golden_ab.sizing.toml", f["sizing"])
            if damage:
                damage(f)
            res = run_cli([NLCM, "generate", f["variant"], "--sizing", f["sizing"], "--out", d / "out", "--area-max", "3000"])
            written = sorted(p.name for p in (d / "out").glob("*")) if (d / "out").exists() else []
        return res, written

    def test_untouched_writes_the_views(self):
        (rc, out, _), written = self.generate()
        self.assertEqual(rc, 0, out)
        self.assertIn("nlcm_ota_golden_ab.gds", written)

    def test_each_input_removed_or_garbled(self):
        cases = {"variant removed": (lambda f: f["variant"].unlink(), "golden_ab.toml"),
                 "variant truncated": (lambda f: f["variant"].write_text(cut_after(f["variant"].read_text(), "topology")),
                                       "golden_ab.toml"),
                 "variant number as text": (lambda f: f["variant"].write_text(re.sub(
                     r"load_class_pf = \d+", 'load_class_pf = "160 pF"', f["variant"].read_text())), "golden_ab.toml"),
                 "sizing removed": (lambda f: f["sizing"].unlink(), "golden_ab.sizing.toml"),
                 "sizing truncated": (lambda f: f["sizing"].write_text(cut_after(f["sizing"].read_text(), "wf_nm")),
                                      "golden_ab.sizing.toml"),
                 "sizing number as text": (lambda f: f["sizing"].write_text(f["sizing"].read_text().replace(
                     "wf_nm = 5000", 'wf_nm = "5 um"', 1)), "golden_ab.sizing.toml")}
        for what, (damage, name) in cases.items():
            with self.subTest(what):
                res, written = self.generate(damage)
                self.fails_naming(res, name)
                self.assertEqual(written, [], f"{what}: views written")


# ---------------------------------------------------------------- the benches' own checks: Kirchhoff, regions, tables

class BenchChecks(InputTest):
    """tools/run_benches.py's Kirchhoff (opcheck_eval) and region check (region_check) on an op deck's RESULT lines,
    and tools/tile_xtalk.py's reading of its wrdata table: a value removed or garbled (text in place of a number,
    a line cut short) fails naming the rail, the device or the file, never a traceback."""

    def kcl_log(self, change=None):
        groups = rb.opcheck_groups((ROOT / "benches" / "op.cir").read_text())
        lines = []
        for k, g in enumerate(groups):
            dev = [1e-6, 1e-6]
            sup = sum(dev) + (62.5e-9 if g.get("rail", "vdd") == "vdd" else 0.0)
            lines += [f"RESULT opk_sup_{k} {-sup if g.get('rail', 'vdd') == 'vdd' else sup}"]
            lines += [f"RESULT opk_dev_{k} {v}" for v in dev]
        text = "\n".join(lines) + "\n"
        return groups, (change(text) if change else text)

    def test_kirchhoff_untouched_and_garbled(self):
        groups, log = self.kcl_log()
        recs, err = rb.opcheck_eval(rb.parse_results(log), groups, 62.5e-9)
        self.assertIsNone(err, err)
        cases = (("vss supply as text", lambda t: t.replace("RESULT opk_sup_1 2e-06", "RESULT opk_sup_1 two"), "vss"),
                 ("vdd device cut short", lambda t: t.replace("RESULT opk_dev_0 1e-06\n", "RESULT opk_dev_0\n", 1), "vdd"),
                 ("vss lines removed", lambda t: "\n".join(ln for ln in t.splitlines() if "_1 " not in ln), "vss"))
        for what, change, rail in cases:
            with self.subTest(what):
                _, log = self.kcl_log(change)
                try:
                    _, err = rb.opcheck_eval(rb.parse_results(log), groups, 62.5e-9)
                except Exception:  # noqa: BLE001
                    self.fail(f"{what}: a traceback:\n{traceback.format_exc()[-800:]}")
                self.assertIsNotNone(err, f"{what}: passed")
                self.names(err, f"({rail})")

    def region_case(self, value):
        sch = rb.dut_devices((GOLD / "nlcm_ota_golden_ab.spice").read_text(), "nlcm_ota_golden_ab")
        dev = [d for d in sch if d["name"] == "XM5"]
        res = {} if value is None else {"opdev_XM5": [value]}
        try:
            return None, rb.region_check(res, dev, {"XM5": "XM5"}, "class_ab", 60)[1]
        except Exception:  # noqa: BLE001
            return traceback.format_exc(), None

    def test_region_untouched_passes(self):
        crash, err = self.region_case([0.6e-6, 0.60, 0.111, 0.34, 0.35])
        self.assertEqual((crash, err), (None, None))

    def test_region_operating_point_removed(self):
        crash, err = self.region_case(None)
        self.assertIsNone(crash)
        self.names(err or "", "XM5")

    def test_region_operating_point_cut_short(self):
        """The device's line holds 4 of its 5 values (ids vds vdss vgs vth): an error naming it, not a traceback."""
        crash, err = self.region_case([0.6e-6, 0.60, 0.111, 0.34])
        if crash:
            self.fail(f"region_check stopped with a traceback:\n{crash[-800:]}")
        self.names(err or "", "XM5")

    def test_region_operating_point_text(self):
        """A value of the device's line written as text by ngspice: parse_results drops the line, and the region
        check names the device."""
        res = rb.parse_results("RESULT opdev_XM5 6e-07 0.6 nan? 0.34 0.35\n")
        crash, err = self.region_case(res.get("opdev_XM5", [None])[0])
        self.assertIsNone(crash)
        self.names(err or "", "XM5")

    def test_xtalk_table(self):
        import tile_xtalk
        good = "\n".join(f"{i * 1e-6:.6e} {0.6 + i * 1e-5:.6e} {i * 1e-6:.6e} {0.6:.6e}" for i in range(11)) + "\n"
        data, errs = tile_xtalk.read_table({"xt.dat": good}, "xt.dat", 2, 10e-6)
        self.assertEqual((data.shape, errs), ((11, 4), []))
        for what, files in (("removed", {}), ("truncated", {"xt.dat": half(good)}), ("empty", {"xt.dat": ""}),
                            ("text", {"xt.dat": good.replace("6.000500e-01", "n/a", 1)}),
                            ("another file", {"xt.dat": "Circuit: tile\nDoing analysis at TEMP = 27\n"})):
            with self.subTest(what):
                try:
                    data, errs = tile_xtalk.read_table(files, "xt.dat", 2, 10e-6)
                except Exception:  # noqa: BLE001
                    self.fail(f"{what}: a traceback:\n{traceback.format_exc()[-800:]}")
                self.assertIsNone(data)
                self.names("\n".join(errs), "xt.dat")


# ---------------------------------------------------------------- tools/pdf_overlap.py

class PdfOverlap(InputTest):
    """tools/pdf_overlap.py (the datasheet's one-page PDF has no overlapping words): the PDF removed, cut short, or
    another file under its name."""

    @classmethod
    def setUpClass(cls):
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        cls.d = Path(tempfile.mkdtemp(prefix="pdf_inputs_"))
        fig = plt.figure(figsize=(8.27, 11.69))
        for i in range(40):
            fig.text(0.1, 0.95 - i * 0.022, f"row {i}: a line of the datasheet with its figure {i * 1.5:.1f} uA", fontsize=8)
        fig.savefig(cls.d / "page.pdf")
        plt.close(fig)
        cls.pdf = (cls.d / "page.pdf").read_bytes()

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.d, ignore_errors=True)

    def overlap(self, name, data):
        import pdf_overlap
        p = self.d / name
        if data is not None:
            p.write_bytes(data)
        return call(pdf_overlap.main, [str(p)])

    def test_untouched_passes(self):
        rc, out, crash = self.overlap("clean.pdf", self.pdf)
        self.assertEqual((rc, crash), (0, None), out)

    def test_removed(self):
        self.fails_naming(self.overlap("gone.pdf", None), "gone.pdf")

    def test_truncated(self):
        self.fails_naming(self.overlap("cut.pdf", half(self.pdf)), "cut.pdf")

    def test_wrong_format(self):
        self.fails_naming(self.overlap("text.pdf", b"| row | unit |\n|---|---|\n| Iq | uA |\n"), "text.pdf")


# ---------------------------------------------------------------- the layout flow's scripts (python3.13)

import test_flow_exits as t_fe  # noqa: E402  (its stand-ins of the kit's run_drc.py and of klayout; a module)

DRAW_BLOCK = """
import sys
import klayout.db as kdb
ly = kdb.Layout()
ly.dbu = 0.001
c = ly.create_cell(sys.argv[2])
c.shapes(ly.layer(189, 0)).insert(kdb.Box(0, 0, 40000, 30000))
c.shapes(ly.layer(8, 0)).insert(kdb.Box(1000, 1000, 5000, 2000))
ly.write(sys.argv[1])
"""


class LayoutCheckMain(InputTest):
    """flow/layout_check.py's own main with no kit run (--checks ''; its area and identity only), on a 40 x 30 um
    block drawn here: the GDS, the CDL, the SPICE netlist and the variant file removed or garbled."""

    CELL = "nlcm_ota_inputs"

    def setUp(self):
        self.assertIsNotNone(K13, "python3.13 not found: the layout flow's scripts cannot run (this test fails)")
        self.d = Path(tempfile.mkdtemp(prefix="layout_main_"))
        r = subprocess.run([K13, "-c", DRAW_BLOCK, str(self.d / f"{self.CELL}.gds"), self.CELL], capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr)
        (self.d / f"{self.CELL}.cdl").write_text(f".SUBCKT {self.CELL} vdd vss\n.ENDS\n")
        (self.d / f"{self.CELL}.spice").write_text(f".subckt {self.CELL} vdd vss\n.ends\n")
        (self.d / "v.toml").write_text(t_sc.VARIANT_TOML)

    def tearDown(self):
        shutil.rmtree(self.d, ignore_errors=True)

    def layout_check(self, damage=None):
        if damage:
            damage(self.d)
        return run_cli([K13, ROOT / "flow" / "layout_check.py", "--dir", self.d, "--cell", self.CELL, "--checks", "",
                        "--area-max", "1500", "--variant-file", self.d / "v.toml", "--json", self.d / "layout.json"])

    def test_untouched_passes(self):
        rc, out, crash = self.layout_check()
        self.assertEqual((rc, crash), (0, None), out)
        self.assertEqual(json.loads((self.d / "layout.json").read_text())["area_um2"], 1200.0)

    def test_each_netlist_or_gds_removed(self):
        for ext in ("gds", "cdl", "spice"):
            with self.subTest(ext):
                self.setUp()
                self.fails_naming(self.layout_check(lambda d: (d / f"{self.CELL}.{ext}").unlink()), f"{self.CELL}.{ext}")

    def test_gds_truncated(self):
        self.fails_naming(self.layout_check(lambda d: (d / f"{self.CELL}.gds").write_bytes(
            half((d / f"{self.CELL}.gds").read_bytes()))), f"{self.CELL}.gds")

    def test_gds_wrong_format(self):
        self.fails_naming(self.layout_check(lambda d: (d / f"{self.CELL}.gds").write_text(
            (d / f"{self.CELL}.spice").read_text())), f"{self.CELL}.gds")

    def test_gds_of_another_cell(self):
        def damage(d):
            subprocess.run([K13, "-c", DRAW_BLOCK, str(d / f"{self.CELL}.gds"), "another_cell"], check=True)
        self.fails_naming(self.layout_check(damage), self.CELL)

    def test_variant_file_removed(self):
        self.fails_naming(self.layout_check(lambda d: (d / "v.toml").unlink()), "v.toml")

    def test_variant_file_truncated(self):
        self.fails_naming(self.layout_check(lambda d: (d / "v.toml").write_text(cut_after(t_sc.VARIANT_TOML, "topology"))),
                          "v.toml")


class PeerCheckInputs(t_fe.Tools, InputTest):
    """flow/peer_check.py's own inputs (its kit runs are tests/test_flow_exits.py's): cases.txt and ours.gds
    removed or garbled, with klayout and the kit's run_drc.py replaced by tests/test_flow_exits.py's stand-ins."""

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.draw_err = "python3.13 not found"
        if K13:
            r = subprocess.run([K13, str(t_fe.HELPER), "peer", str(cls.d)], capture_output=True, text=True)
            cls.draw_err = "" if r.returncode == 0 else r.stdout + r.stderr
        cls.clean = t_fe.gunzip(t_fe.OUT / "default_drc.lyrdb.gz", cls.d)

    def peer(self, case, damage=None):
        self.assertEqual(self.draw_err, "", self.draw_err)
        d = self.d / case
        d.mkdir()
        for f in ("ours.gds", "cases.txt"):
            shutil.copy(self.d / f, d / f)
        if damage:
            damage(d)
        plan = {"klayout": {"rc": 0, "write": str(self.d / "kit_src.gds")}}
        for name in ("drc_ours", "drc_kit"):
            plan[name] = {"rc": 0, "files": {f"{name}.lyrdb": str(self.clean)}, "log": t_fe.PASSED}
        rc, out = self.run_flow("peer_check.py", ["--dir", d, "--ihp", self.kit], plan, stand_in_klayout=True)
        return rc, out, (out if "Traceback (most recent call last)" in out else None)

    def test_untouched_passes(self):
        rc, out, crash = self.peer("in_clean")
        self.assertEqual((rc, crash), (0, None), out)

    def test_cases_removed(self):
        self.fails_naming(self.peer("in_cases_gone", lambda d: (d / "cases.txt").unlink()), "cases.txt")

    def test_cases_number_replaced_by_text(self):
        def damage(d):
            p = d / "cases.txt"
            p.write_text(re.sub(r" 150 ", " narrow ", p.read_text(), count=1))
        self.fails_naming(self.peer("in_cases_text", damage), "cases.txt")

    def test_ours_removed(self):
        self.fails_naming(self.peer("in_ours_gone", lambda d: (d / "ours.gds").unlink()), "ours.gds")

    def test_ours_truncated(self):
        self.fails_naming(self.peer("in_ours_cut", lambda d: (d / "ours.gds").write_bytes(half((d / "ours.gds").read_bytes()))),
                          "ours.gds")

    def test_ours_without_a_case(self):
        """ours.gds of another drawing (no cell of the cases): each case named, not a traceback."""
        def damage(d):
            subprocess.run([K13, "-c", DRAW_BLOCK, str(d / "ours.gds"), "OTHER"], check=True)
        self.fails_naming(self.peer("in_ours_other", damage), ("ours.gds", "OURS_"))


class TileCheckInputs(InputTest):
    """flow/tile_check.py: its three inputs removed (it stops, naming the file, before any tool runs), and flow/
    fill.py's report (fill.json) read by fill_problems: removed, cut short, another format, a flag as text."""

    def test_inputs_removed(self):
        self.assertIsNotNone(K13, "python3.13 not found")
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            for ext in ("gds", "cdl", "spice"):
                (d / f"t.{ext}").write_text("x\n")
            for ext in ("gds", "cdl", "spice"):
                with self.subTest(ext):
                    keep = (d / f"t.{ext}").read_text()
                    (d / f"t.{ext}").unlink()
                    self.fails_naming(run_cli([K13, ROOT / "flow" / "tile_check.py", "--dir", d, "--cell", "t", "--checks", ""]),
                                      f"t.{ext}")
                    (d / f"t.{ext}").write_text(keep)

    def test_block_drc_gds_removed(self):
        """flow/block_drc.py (tile_check's drc and unfilled steps) on a GDS that is not there: it stops naming it
        before the kit's DRC runs."""
        self.assertIsNotNone(K13, "python3.13 not found")
        with tempfile.TemporaryDirectory() as d:
            self.fails_naming(run_cli([K13, ROOT / "flow" / "block_drc.py", "--gds", Path(d) / "gone.gds", "--top", "t",
                                       "--dir", Path(d) / "drc", "--json", Path(d) / "drc.json", "--ihp", Path(d) / "kit"]),
                              "gone.gds")

    def test_fill_report(self):
        self.assertIsNotNone(K13, "python3.13 not found")
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            (d / "t_filled.gds").write_bytes(b"x")
            good = json.dumps({"ok": True, "layers": {"Metal1": {"verdict": "ok"}}})
            cases = {"untouched": good, "removed": None, "truncated": half(good), "a list": "[true]",
                     "flag as text": good.replace("true", '"yes"')}
            script = ("import json, sys\nsys.path.insert(0, sys.argv[1])\nimport tile_check\n"
                      "print(json.dumps(tile_check.fill_problems(0, sys.argv[2], sys.argv[3], 'fill.log')[1]))\n")
            for what, text in cases.items():
                with self.subTest(what):
                    rep = d / "fill.json"
                    rep.unlink(missing_ok=True)
                    if text is not None:
                        rep.write_text(text)
                    rc, out, crash = run_cli([K13, "-c", script, ROOT / "flow", d / "t_filled.gds", rep])
                    self.assertEqual((rc, crash), (0, None), out)
                    probs = json.loads(out.splitlines()[-1])
                    if what == "untouched":
                        self.assertEqual(probs, [])
                    else:
                        self.names("\n".join(probs), "fill.json")
