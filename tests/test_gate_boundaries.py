"""Every gate tested just past its limit on each side (issue 23).

One table (SPEC_ROWS, GATES and LIMITS below) lists every gate the project has with the limit in force; for each,
the gate's own function is called on a case just inside its limit (it must pass) and one just past it (it must
fail), for each side and each kind the gate can fail on. "Just" is one part in EPS = 1e-6 of the limit for a
figure, one grid step (5 nm, 1 nm where the rule is in nm) for a drawing, one count for a count. Where the
limit is inclusive the case at the limit itself passes and is shown too.

Gates that read a tool's output are fed real outputs of the tools, committed in tests/cases/tool_outputs/ (its
README says how each was made): a clean run, and runs with one violation, one mismatch, one property error.
The layout gates that need KLayout run in one python3.13 process (tests/gate_boundary_k13.py), on layouts that
file draws (nothing here reads build/).

META: every row of spec/spec.toml and spec/two_stage.toml must be in SPEC_ROWS with its limit, and every named
limit of tools/ and flow/ (an upper-case module constant holding a number) must be in LIMITS (a gate's limit,
with the gate's entry in GATES and its test) or in NOT_LIMITS (with the reason it is not one): a row, a gate or
a limit added without boundary cases fails here.
"""
import contextlib
import gzip
import importlib.util
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import types
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(1, str(ROOT / "flow"))
import benchplan  # noqa: E402
import block_drc  # noqa: E402
import drc_count  # noqa: E402
import model_compare  # noqa: E402
import netgen_check  # noqa: E402
import pdf_overlap  # noqa: E402
import run_benches as rb  # noqa: E402
import spec_check as sc  # noqa: E402
import tile_bench  # noqa: E402
import tile_mc  # noqa: E402
import tile_op  # noqa: E402
import tile_rows  # noqa: E402
import unmet  # noqa: E402


def _load(name, path):
    """A module by path (tools/family.py and sizing/family.py share a name)."""
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


fam_overview = _load("family_overview", ROOT / "tools" / "family.py")


def _preview():
    """tools/preview.py, with sizing/family.py as its `family` (whatever another test left in sys.modules)."""
    keep = sys.modules.pop("family", None)
    try:
        sys.path.insert(0, str(ROOT / "sizing"))
        return _load("preview_gate", ROOT / "tools" / "preview.py")
    finally:
        if keep is not None:
            sys.modules["family"] = keep


preview = _preview()

EPS = 1e-6
OUT = ROOT / "tests" / "cases" / "tool_outputs"
BOUND = ROOT / "tests" / "cases" / "gate_boundaries"
NLCM = ROOT / "target" / "release" / "nlcm"
K13 = shutil.which("python3.13")

# ---------------------------------------------------------------- the table
# The spec rows: (table, row id) -> (kind, limit at 27 C and the reference load, where, temperature law, load law).
# Every row of both tables is here; a limited row is held at each condition of the plan it names, scaled by its
# laws (inv_T: x 300.15 K / T; inv_CL: x load_ref / CL), a report row must be a finite figure.
REPORT_IDS = ("sr_ratio_mixed", "sr_pos", "sr_neg", "settle_pos", "settle_neg", "overshoot_pos", "overshoot_neg",
              "boost_src", "boost_snk", "boost_src_q", "boost_snk_q", "ce_src", "ce_snk", "psrr_p", "psrr_n", "cmrr",
              "noise_1k", "noise_int", "thd")
SPEC_ROWS = {
    ("spec.toml", "iq"): ("max", 2.5, "corners", None, None),
    ("spec.toml", "iq_mc"): ("max", 2.5, "mc", None, None),
    ("spec.toml", "gbw"): ("min", 21.4, "corners", "inv_T", ("inv_CL", 160)),
    ("spec.toml", "dc_gain"): ("min", 36.0, "corners", None, None),
    ("spec.toml", "pm"): ("min", 60.0, "corners", None, None),
    ("spec.toml", "pm_mc"): ("min", 60.0, "mc", None, None),
    ("spec.toml", "sr_ratio"): ("min", 10.0, "corners", None, None),
    ("spec.toml", "offset_3sigma"): ("max", 10.0, "mc", None, None),
    ("spec.toml", "area"): ("max", 1500.0, "layout", None, None),
    ("two_stage.toml", "iq"): ("max", 2.5, "corners", None, None),
    ("two_stage.toml", "iq_mc"): ("max", 2.5, "mc", None, None),
    ("two_stage.toml", "gbw"): ("min", 10.0, "corners", None, None),
    ("two_stage.toml", "dc_gain"): ("min", 60.0, "corners", None, None),
    ("two_stage.toml", "pm"): ("min", 60.0, "corners", None, None),
    ("two_stage.toml", "pm_mc"): ("min", 60.0, "mc", None, None),
    ("two_stage.toml", "sr_ratio"): ("min", 10.0, "corners", None, None),
    ("two_stage.toml", "offset_3sigma"): ("max", 10.0, "mc", None, None),
    ("two_stage.toml", "area"): ("max", 1500.0, "layout", None, None),
    **{(t, r): ("report", None, "corners", None, None) for t in ("spec.toml", "two_stage.toml") for r in REPORT_IDS},
}

# The other gates: id -> (where it is judged, the limit in force, the cases below). Each has its test, test_<id>.
GATES = {
    "spec_plausibility": ("tools/spec_check.py implausible()", "GBW within x2 of the hand prediction scaled to T and "
                          "Iq, DC gain within x2, Iq within x4; PM in (-180, 180], THD < 0 dB, current efficiency in "
                          "(0, 1], magnitudes > 0", "each window end inside / just outside"),
    "area_generate": ("nlcm generate --area-max (crates/nlcm/src/layout/cell.rs check_macro; two_stage_cli.rs)",
                      "area <= the area row's limit (the Makefile passes 1500 um2)",
                      "golden_ab and ts_cl160 at their own area: written; 1e-6 um2 less: refused"),
    "area_layout_check": ("flow/layout_check.py main (passed['area'], read by spec_check's area row through "
                          "layout.json)", "area <= --area-max", "50 x 30 um = 1500 um2 passes, 50.005 x 30 um "
                          "fails; 1500.000775 um2 must fail (it passes: the area is rounded to 0.01 um2 first)"),
    "aspect_generate": ("nlcm generate (cell.rs check_macro, MAX_ASPECT)", "long side / short side <= 2",
                        "lengths_nm.input 4000 nm: 1.82:1 written; 4005 nm (the next 5 nm step): 2.30:1 refused"),
    "lef": ("flow/lef_check.py check()", "aspect <= 2:1 (MAX_ASPECT); every pin touches the boundary; vdd/vss run "
            "edge to edge; LEF = GDS pins and outline", "2:1 wide and tall pass, 5 nm more fail; a pin on each edge "
            "passes, 5 nm inside fails; a stripe 5 nm short of either edge fails; outline and pin 5 nm off fail"),
    "tile_lef": ("flow/tile_lef_check.py check()", "every tile pin on the boundary", "on each edge / 5 nm inside"),
    "drc": ("flow/drc_count.py count()/main() on the kit's .lyrdb (layout_check: drc_errors == 0)",
            "0 violations", "default (0) passes; planted spacing_cut (1 violation, M1.b) fails"),
    "density": ("flow/block_drc.py judge() on the kit's .lyrdb with density (tile_check's drc / unfilled)",
                "0 violations with density on the filled block; the unfilled block fails on density rules only",
                "filled default clean / unfilled fails; unfilled caught as 'fill removed' / filled not; a log without "
                "the density report fails both; one non-density rule spoils the expected density failure; the kit's "
                "Metal1 global density: 35.000 % / 34.995 % (M1.j), 60.000 % / 60.005 % (M1.k)"),
    "lvs_klayout": ("flow/lvs_check.py judge() on the kit's .lvsdb", "every circuit/net/device/pin pair Match, pin "
                    "names equal", "default and gate_block match; open_net, short_a_out (mismatch), missized_m1 "
                    "(property error, MatchWithWarning), gate_block_swapped (pin names) fail"),
    "lvs_netgen": ("flow/netgen_check.py judge() on Netgen's report and JSON", "unique match, no property error, "
                   "pins matched", "default passes; open_net, short_a_out (mismatch), missized_m1 (property error) fail"),
    "gr1": ("flow/guard_ring_check.py check() (GR.1)", ">= 1 Cont per 2 um of ring perimeter, Metal1 over >= 80 % "
            "of the ring, one closed ring round every input gate, tied to vss", "38 contacts on 76 um pass, 37 fail; "
            "80.000 % passes, 5 nm less Metal1 fails; closed / 5 nm gap; tied / not; inside / a gate outside"),
    "mc1": ("flow/matching_check.py check() (MC.1) on the kit's .lvsdb", "centroid offset <= 5 nm in x and y; equal "
            "neighbour environments", "a member moved 5.0 nm passes, 5.5 nm fails, +x -x +y -y; an Activ 5 nm "
            "longer on one finger fails"),
    "kcl": ("tools/run_benches.py opcheck_eval()", "on vdd |I(supply) - bias - devices| and on vss |I(supply) - devices| <= 1 % of I(supply) (KCL_TOL)",
            "either sign, one op and one Monte Carlo run"),
    "region": ("tools/run_benches.py region_check()", "sat: vds >= vdss; triode: vds < vdss; triode edge: vds3 "
               "+-35 % (VDS3_TOL) below vdss; off: |ids| < 1e-12 A (OFF_CURRENT_A)", "each band end inside / just outside"),
    "model_compare": ("tools/model_compare.py compare()", "ROWS: DC gain 1 dB, GBW 10 %, PM 5 deg, slew 20 %, peak "
                      "currents 20 %", "each row, model above and below the transistor netlist"),
    "tile_rows": ("tools/tile_rows.py corners() / monte_carlo() (spec_check judge and scaled_limit per channel)",
                  "spec rows gbw (inv_T, inv_CL), pm, dc_gain, iq, offset_3sigma, sr_ratio, pm_mc per channel",
                  "each row on one channel at a hot and a cold condition; pm_mc on one channel"),
    "tile_kcl": ("tools/tile_bench.py kirchhoff (run_benches.opcheck_eval on the tile's Vdd and Vss), through "
                 "tools/tile_rows.py Tile.kirchhoff; tile_op and tile_mc call it",
                 "on vdd |I(Vdd) - devices on vdd| and on vss |I(Vss) - devices on vss| <= 1 % of I(source) "
                 "(run_benches.KCL_TOL)", "either sign, each rail"),
    "tile_op": ("tools/tile_op.py nominal_rows()", "iq_tile <= channels x row iq; iq_spread <= 10 %; vos_k <= row "
                "offset_3sigma", "each row inside / just past"),
    "tile_fault": ("tools/tile_op.py fault_rows()", "another channel's offset moves <= 10 % of row offset_3sigma, "
                   "its Iq <= 5 %", "either sign"),
    "tile_mc": ("tools/tile_mc.py mc_rows()", "offset_3sigma_k <= row offset_3sigma, iq_mc_k <= row iq_mc, "
                "iq_tile_mc <= channels x row iq_mc", "each row inside / just past"),
    "tile_xtalk": ("tools/tile_xtalk.py", "none: a report (the brief gives no limit; flow/tile.mk runs it as a "
                   "report bench)", "the tool judges nothing: no limit appears without its cases here"),
    "family": ("tools/family.py member() and cell()", "PASS only when the report passes, is of the full form, is "
               "not older than what it judged, the sign-off exited 0 and the figures are finite",
               "same mtime passes / 1 ms newer results: INCOMPLETE; rc 0 / 1; full / short; finite / NaN; margin "
               "0 / just below"),
    "unmet": ("tools/unmet.py judge(), plan_check(), release_blockers()", "an entry is stale when none of its keys "
              "fails; a failing key without an entry is missing; Monte Carlo sets 20..60 runs; out of reach with 3 "
              "attempts", "covered failing key / passing key (stale) / uncovered; 20, 60 / 19, 61; 3 / 2"),
    "preview": ("tools/preview.py class_ab_rows() (the limits of sizing/family.py)", "a firm row predicted past its "
                "limit is a MISS", "Iq, GBW, DC gain, PM at the limit / just past"),
    "pdf_overlap": ("tools/pdf_overlap.py overlaps()", "words overlap when they share more than OVERLAP_X = 1 pt in "
                    "x and more than OVERLAP_Y = 45 % of the smaller height in y", "each at the limit / just past"),
}

# The named limits of tools/ and flow/ (upper-case module constants): (file, name) -> (value, gate). The meta-test
# holds each value against the module and each gate against GATES.
LIMITS = {
    ("tools/run_benches.py", "KCL_TOL"): (0.01, "kcl"),
    ("tools/run_benches.py", "VDS3_TOL"): (0.35, "region"),
    ("tools/run_benches.py", "OFF_CURRENT_A"): (1e-12, "region"),
    ("tools/spec_check.py", "T_REF_K"): (300.15, "spec rows (inv_T)"),
    ("tools/spec_check.py", "GBW_FACTOR"): (2.0, "spec_plausibility"),
    ("tools/spec_check.py", "DC_GAIN_FACTOR"): (2.0, "spec_plausibility"),
    ("tools/spec_check.py", "IQ_FACTOR"): (4.0, "spec_plausibility"),
    ("tools/model_compare.py", "ROWS"): ([("dc_gain_db", "abs", 1.0), ("gbw_khz", "rel", 0.10), ("pm_deg", "abs", 5.0),
                                          ("sr_pos_v_per_ms", "rel", 0.20), ("sr_neg_v_per_ms", "rel", 0.20),
                                          ("iout_src_max_ua", "rel", 0.20), ("iout_snk_max_ua", "rel", 0.20)],
                                         "model_compare"),
    ("tools/tile_op.py", "IQ_SPREAD_MAX_PCT"): (10.0, "tile_op"),
    ("tools/tile_op.py", "FAULT_DVOS_SHARE"): (0.1, "tile_fault"),
    ("tools/tile_op.py", "FAULT_DIQ_MAX_PCT"): (5.0, "tile_fault"),
    ("tools/unmet.py", "ATTEMPTS_FOR_OUT_OF_REACH"): (3, "unmet"),
    ("tools/preview.py", "ASPECT_MAX"): (2.0, "aspect_generate"),
    ("tools/pdf_overlap.py", "OVERLAP_X"): (1.0, "pdf_overlap"),
    ("tools/pdf_overlap.py", "OVERLAP_Y"): (0.45, "pdf_overlap"),
    ("flow/lef_check.py", "MAX_ASPECT"): (2.0, "lef"),
    ("flow/matching_check.py", "LIMIT_NM"): (5, "mc1"),
    ("flow/matching_check.py", "WINDOW_NM"): (3000, "mc1"),
    ("flow/guard_ring_check.py", "CONT_PITCH_UM"): (2.0, "gr1"),
    ("flow/guard_ring_check.py", "M1_COVERAGE_MIN"): (0.8, "gr1"),
}
# Upper-case numeric constants that are no gate's limit, and why.
NOT_LIMITS = {
    ("tools/benchplan.py", n): "the bench plan's conditions and Monte Carlo sets (held against the brief in "
                               "tests/test_brief_limits.py)"
    for n in ("VDD_NOM", "VCM_NOM", "SUPPLY_TOL", "CM_LOW", "CM_HEADROOM", "CM_HIGH", "MC_RUNS_PER_SEED",
              "MC_SEEDS_FULL", "MC_SEEDS_SHORT", "MC_TEMP")
}
NOT_LIMITS.update({
    ("tools/crosscheck.py", "PAIRS"): "the cross-check's pairs: every tolerance held at its boundary, both sides, "
                                      "in tests/test_crosscheck.py (test_every_tolerance_at_its_boundary)",
    **{("tools/crosscheck.py", n): "a cross-check deck's stimulus or grid" for n in
       ("NOISE_PPDS", "OL_DC_SPAN", "OL_DC_FIT_HALF", "PSRR_DELTA", "SMALL_STEP", "SMALL_EDGE", "STEP_LEVELS")},
    ("tools/crosscheck.py", "SETTLE_BAND_TOL"): "the settling pairs' band bracket on the second waveform (the two "
                                                "methods' measured waveform agreement, docs/crosscheck/methods.md); the "
                                                "pairs' tolerance around it is held at its boundary in "
                                                "tests/test_crosscheck.py (test_settling_bracket_at_its_boundaries)",
    ("tools/crosscheck.py", "STEP_SHAPE_SPREAD"): "held at its boundary in tests/test_crosscheck.py "
                                                  "(test_step_shape_spread_at_its_boundary)",
    ("tools/run_benches.py", "STEP_POINTS_SHORT"): "the step bench's grid (its convergence: benches/step.cir)",
    ("tools/run_benches.py", "STEP_POINTS_FULL"): "the step bench's grid (its convergence: benches/step.cir)",
    ("tools/datasheet.py", "ROW_H"): "page layout of the datasheet PDF",
    ("tools/datasheet.py", "PAPER_CL_PF"): "the NL-CM OTA paper's load (its chips' 160 pF), which the datasheet names "
                                           "beside the paper's figures",
    ("tools/model_benches.py", "VCM"): "bench bias",
    ("tools/model_extract.py", "ROWS_V"): "model fit grid",
    ("tools/model_extract.py", "POLE_STEP"): "model fit grid",
    ("tools/model_extract.py", "TAU_GRID"): "model fit grid",
    ("tools/model_extract.py", "ISTEP_V"): "model fit grid",
    ("tools/model_extract_ts.py", "VROWS"): "model fit grid",
    ("tools/model_extract_ts.py", "DQ"): "model fit grid",
    ("tools/model_extract_ts.py", "POLE_STEP"): "model fit grid",
    ("tools/model_extract_ts.py", "CM_ROWS"): "model fit grid",
    ("tools/model_extract_ts.py", "CM_ROW_STEP"): "model fit grid",
    ("tools/model_extract_ts.py", "SLEW_GRID"): "model fit grid",
    ("tools/model_extract_ts.py", "SLEW_REFINE"): "model fit grid",
    ("tools/model_extract_ts.py", "FIT_DT"): "model fit time step",
    ("tools/model_extract_ts.py", "ISTEP_HOLD"): "model fit stimulus",
    ("tools/model_extract_ts.py", "ISTEP_RUNS"): "model fit stimulus",
    ("tools/run_benches.py", "MAX_ANALYSIS_POINTS"): "ngspice's count limit (a run that hits it is an error, "
                                                     "tests/test_bench_helpers.py)",
    ("tools/shrink_lengths.py", "LADDERS"): "length search ladder of the shrink tool",
    ("tools/shrink_lengths.py", "MC_GUARD"): "design guard band of the shrink tool (not a gate: the sign-off judges)",
    ("tools/veriloga_write.py", "IZ"): "model internal scaling",
    ("tools/xschem_compare.py", "SUFFIX"): "SPICE unit suffixes",
    ("flow/pex_wrap.py", "SUFFIX"): "SPICE unit suffixes",
    ("flow/tile_coupling.py", "UNIT"): "SPICE unit suffixes",
    ("flow/fill.py", "GRID"): "drawing grid of the fill",
    ("flow/fill.py", "LAYERS"): "GDS layer numbers",
    ("flow/fill.py", "OTHER"): "GDS layer numbers",
    ("flow/fill.py", "FILLER_DT"): "GDS datatypes",
    ("flow/fill.py", "NOFILL_DT"): "GDS datatypes",
    ("flow/peer_check.py", "L"): "GDS layer numbers",
    ("flow/peer_check.py", "PITCH_UM"): "placement pitch of the peer devices",
    ("tools/unmet.py", "ROOT"): "the repository's path",
    ("tools/run_unittests.py", "ROOT"): "the repository's path",
    ("flow/block_drc.py", "KIT_VERDICT"): "the kit DRC's own verdict lines (text matched, not a limit; "
                                          "tests/test_flow_exits.py)",
    ("flow/fill.py", "GAP_EXTRAS"): "search ladder of the fill's Activ/GatPoly row pattern (the density limits judge)",
    ("flow/fill.py", "ROW_HEIGHTS"): "search ladder of the fill's GatPoly row heights (the density limits judge)",
    ("tools/run_benches.py", "STEP_POINT_FACTOR"): "the step's count limit over its grid (a run that hits it is an "
                                                   "error, tests/test_bench_helpers.py)",
    **{("tools/model_extract_ts.py", n): "model fit sweep" for n in ("CM_LO", "CM_HI", "CM_STEP", "NLO", "NHI", "NSTEP",
                                                                       "VO_LO", "VO_HI", "VO_STEP", "SETTLE_STEPS",
                                                                       "SETTLE_DT")},
})

# ---------------------------------------------------------------- helpers


def L(f, name):
    """A named limit as this table states it (the cases are built from the table, so a limit moved in its tool
    fails them as well as the meta-test)."""
    return LIMITS[(f, name)][0]


def inside(kind, lim):
    return lim * (1 + EPS) if kind == "min" else lim * (1 - EPS)


def past(kind, lim):
    return lim * (1 - EPS) if kind == "min" else lim * (1 + EPS)


def spec_table(name):
    return {r["id"]: r for r in sc.load_spec(ROOT / "spec" / name)}


def expected_limit(entry, temp_c, cl_pf):
    """The limit a row holds at temp_c and load cl_pf, from the table's laws (not from the gate's code)."""
    kind, lim, _, tlaw, llaw = entry
    if llaw is not None:
        lim = lim * llaw[1] / cl_pf
    if tlaw == "inv_T":
        lim = lim * 300.15 / (temp_c + 273.15)
    return lim


CA_POS, CA_NEG = 0.01, 0.012  # class-A reference slew rates (V/us) of every condition
PLAUSIBLE = {"thd": -60.0, "ce_src": 0.9, "ce_snk": 0.9, "pm": 75.0}


def cond_rec(c):
    return {"corner": c.corner, "section": f"mos_{c.corner}", "temp": c.temp, "vdd": c.vdd, "vcm": c.vcm}


def class_a(mode):
    return {"conditions": {c.name: dict(cond_rec(c), sr_pos=CA_POS, sr_neg=CA_NEG)
                           for c in benchplan.plan(mode, "class_a").conditions}, "errors": {}}


def corner_results(row_id, mode, value_at):
    """Results of the plan of `mode` where the row measures value_at(condition) at each condition (sr_ratio /
    sr_ratio_mixed: a (rising, falling) pair of ratios to the class-A reference)."""
    conds = {}
    for c in benchplan.plan(mode).conditions:
        rec = cond_rec(c)
        v = value_at(c)
        if row_id in ("sr_ratio", "sr_ratio_mixed"):
            rec["sr_pos"], rec["sr_neg"] = v[0] * CA_POS, v[1] * CA_NEG
        else:
            rec[row_id] = v
        conds[c.name] = rec
    return {"conditions": conds, "mc": {}, "errors": {}}


def mc_runs(ms, off3=5.0, iq_max=2.0, pm_min=80.0):
    """The planned runs of one set with |mean| + 3 sigma of the offset = off3 (mean 1 mV), highest Iq iq_max and
    worst PM pm_min."""
    n, s = ms.n, (off3 - 1.0) / 3.0
    a = math.sqrt((n - 1) / n)
    runs, i = [], 0
    for seed in ms.seeds:
        for k in range(ms.runs_per_seed):
            runs.append({"seed": seed, "run": k, "offset_mv": 1.0 + s * (a if i % 2 == 0 else -a),
                         "iq": iq_max if i == 0 else iq_max * 0.9, "pm": pm_min if i == 0 else pm_min + 5.0,
                         "gbw": 25.0, "dc_gain": 50.0})
            i += 1
    return runs


MC_ARG = {"offset_3sigma": "off3", "iq_mc": "iq_max", "pm_mc": "pm_min"}


def mc_results(mode, row_id, value_of):
    """Results whose Monte Carlo set s has the row's statistic value_of(s) (others at their defaults)."""
    mc = {}
    for ms in benchplan.plan(mode).mc:
        mc[ms.name] = rb.mc_summary(ms, mc_runs(ms, **{MC_ARG[row_id]: value_of(ms)}))
    return {"conditions": {}, "mc": mc, "errors": {}}


def statuses(entries):
    return {e["condition"]: e["status"] for e in entries}


def gunzip(path, d):
    out = Path(d) / path.name.removesuffix(".gz")
    with gzip.open(path, "rb") as f:
        out.write_bytes(f.read())
    return str(out)


# ---------------------------------------------------------------- the spec rows


class SpecRows(unittest.TestCase):
    """Each row of both tables through tools/spec_check.py's Gate, on results built for the bench plan."""

    def gate(self, table, rid, mode, cl=160.0):
        row = spec_table(table)[rid]
        return sc.Gate([row], mode, vdd=benchplan.VDD_NOM, cl_pf=cl, pred=None)

    def loads(self, entry):
        return (160.0, 47.0, 10.0) if entry[4] is not None else (160.0,)

    def test_corner_rows_every_condition_both_sides(self):
        for (table, rid), entry in SPEC_ROWS.items():
            kind, lim27, where = entry[:3]
            if where != "corners" or kind == "report":
                continue
            for mode in ("short", "full"):
                for cl in self.loads(entry):
                    with self.subTest(table=table, row=rid, mode=mode, cl=cl):
                        g = self.gate(table, rid, mode, cl)
                        ca = class_a(mode)
                        lim = lambda c: expected_limit(entry, c.temp, cl)  # noqa: E731
                        both = (lambda v: (v, v)) if rid == "sr_ratio" else (lambda v: v)
                        for side, fn, want in (("inside", inside, "PASS"), ("past", past, "FAIL")):
                            es = g.evaluate(corner_results(rid, mode, lambda c: both(fn(kind, lim(c)))), ca, None)
                            self.assertTrue(es)
                            planned = [c for c in g.plan.conditions if sc.ROW_BENCH[rid] in c.benches]
                            self.assertEqual(len(es), len(planned))
                            for e, c in zip(es, planned):
                                self.assertEqual(e["condition"], c.name)
                                self.assertAlmostEqual(e["limit"] / lim(c), 1.0, places=12, msg=f"limit at {c.name}")
                                self.assertEqual(e["status"], want, f"{side} at {c.name}: {e}")
                        if entry[3] is None and entry[4] is None:  # unscaled: the limit itself passes
                            es = g.evaluate(corner_results(rid, mode, lambda c: both(lim27)), ca, None)
                            self.assertEqual(set(statuses(es).values()), {"PASS"})

    def test_corner_rows_fail_at_the_one_condition_past(self):
        """Short plan: just past at one condition, just inside everywhere else: that condition alone fails."""
        for (table, rid), entry in SPEC_ROWS.items():
            kind, _, where = entry[:3]
            if where != "corners" or kind == "report":
                continue
            for cl in self.loads(entry):
                g = self.gate(table, rid, "short", cl)
                ca = class_a("short")
                both = (lambda v: (v, v)) if rid == "sr_ratio" else (lambda v: v)
                for bad in [c for c in g.plan.conditions if sc.ROW_BENCH[rid] in c.benches]:
                    with self.subTest(table=table, row=rid, cl=cl, condition=bad.name):
                        fn = lambda c: both((past if c.name == bad.name else inside)(kind, expected_limit(entry, c.temp, cl)))  # noqa: E731,E501
                        st = statuses(g.evaluate(corner_results(rid, "short", fn), ca, None))
                        self.assertEqual({k for k, v in st.items() if v == "FAIL"}, {bad.name})

    def test_slew_ratio_each_edge(self):
        """The slew-ratio row fails on either edge alone (edge by edge: the smaller of rising and falling)."""
        for table in ("spec.toml", "two_stage.toml"):
            entry = SPEC_ROWS[(table, "sr_ratio")]
            g = self.gate(table, "sr_ratio", "short")
            ca = class_a("short")
            lim = entry[1]
            for pair, want in (((inside("min", lim), inside("min", lim)), "PASS"),
                               ((past("min", lim), 100.0), "FAIL"), ((100.0, past("min", lim)), "FAIL")):
                with self.subTest(table=table, pair=pair):
                    st = statuses(g.evaluate(corner_results("sr_ratio", "short", lambda c: pair), ca, None))
                    self.assertEqual(set(st.values()), {want})

    def test_mc_rows_each_set_both_sides(self):
        for (table, rid), entry in SPEC_ROWS.items():
            kind, lim, where = entry[:3]
            if where != "mc":
                continue
            for mode in ("short", "full"):
                g = self.gate(table, rid, mode)
                sets = g.plan.mc
                self.assertTrue(any(not m.judged for m in sets))
                inside_v = inside(kind, lim)
                for bad in sets:
                    with self.subTest(table=table, row=rid, mode=mode, set=bad.name):
                        res = mc_results(mode, rid, lambda m: past(kind, lim) if m.name == bad.name else inside_v)
                        es = g.evaluate(res, None, None)
                        self.assertEqual(len(es), len(sets))
                        for e, m in zip(es, sets):
                            if not m.judged:  # the global-process set is reported beside, never judged
                                self.assertEqual((e["status"], e["limit"]), ("REPORT", None), e)
                                continue
                            self.assertEqual(e["limit"], lim)
                            self.assertEqual(e["status"], "FAIL" if m.name == bad.name else "PASS", e)
                if rid in ("iq_mc", "pm_mc"):  # a highest / worst run exactly at the limit passes
                    st = statuses(g.evaluate(mc_results(mode, rid, lambda m: lim), None, None))
                    self.assertEqual({v for k, v in st.items()} - {"REPORT"}, {"PASS"})

    def test_layout_rows_both_sides(self):
        for (table, rid), entry in SPEC_ROWS.items():
            kind, lim, where = entry[:3]
            if where != "layout":
                continue
            g = self.gate(table, rid, "short")
            for v, want in ((lim, "PASS"), (inside(kind, lim), "PASS"), (past(kind, lim), "FAIL")):
                with self.subTest(table=table, row=rid, area=v):
                    es = g.evaluate({}, None, {"area_um2": v})
                    self.assertEqual([(e["condition"], e["limit"], e["status"]) for e in es], [("layout", lim, want)])

    def test_report_rows_need_a_finite_figure(self):
        for (table, rid), entry in SPEC_ROWS.items():
            if entry[0] != "report":
                continue
            g = self.gate(table, rid, "short")
            ca = class_a("short")
            ok = (1.5, 1.5) if rid.startswith("sr_ratio") else PLAUSIBLE.get(rid, 1.0)
            nan = (math.nan, math.nan) if rid.startswith("sr_ratio") else math.nan
            conds = [c for c in g.plan.conditions if sc.ROW_BENCH[rid] in c.benches]
            with self.subTest(table=table, row=rid):
                st = statuses(g.evaluate(corner_results(rid, "short", lambda c: ok), ca, None))
                self.assertEqual(set(st.values()), {"REPORT"})
                bad = conds[-1].name
                st = statuses(g.evaluate(corner_results(rid, "short", lambda c: nan if c.name == bad else ok), ca, None))
                self.assertEqual({k for k, v in st.items() if v == "FAIL"}, {bad})


class Gates(unittest.TestCase):
    """The gates outside the spec tables that run in this Python."""

    # ------------------------------------------------ spec_check's plausibility windows
    def test_spec_plausibility(self):
        pred = {"gbw_khz": 25.0, "iq_ua": 2.0, "dc_gain_db": 50.0}
        rec = {"temp": 85, "iq": 2.4}
        want = 25.0 * 300.15 / (85 + 273.15) * 2.4 / 2.0  # the prediction scaled to 85 C and the measured Iq
        gf, df, qf = (L("tools/spec_check.py", k) for k in ("GBW_FACTOR", "DC_GAIN_FACTOR", "IQ_FACTOR"))
        cases = [("gbw", want * gf, False), ("gbw", want * gf * (1 + EPS), True), ("gbw", want / gf, False),
                 ("gbw", want / gf * (1 - EPS), True), ("dc_gain", 50.0 * df, False), ("dc_gain", 50.0 * df * (1 + EPS), True),
                 ("dc_gain", 50.0 / df, False), ("dc_gain", 50.0 / df * (1 - EPS), True), ("iq", 2.0 * qf, False),
                 ("iq", 2.0 * qf * (1 + EPS), True), ("iq", 2.0 / qf, False), ("iq", 2.0 / qf * (1 - EPS), True),
                 ("pm", 180.0, False), ("pm", 180.0 + EPS, True), ("pm", -180.0 + EPS, False), ("pm", -180.0, True),
                 ("thd", -EPS, False), ("thd", 0.0, True), ("ce_src", 1.0, False), ("ce_src", 1.0 + EPS, True),
                 ("ce_snk", EPS, False), ("ce_snk", 0.0, True), ("sr_pos", EPS, False), ("sr_pos", 0.0, True)]
        for rid, v, bad in cases:
            with self.subTest(row=rid, value=v):
                why = sc.implausible(rid, v, rec, pred)
                self.assertEqual(why is not None, bad, why)

    # ------------------------------------------------ KCL and the region check
    def test_kcl(self):
        groups = [{"supply": "vdd", "bias": ["ib"], "insts": ["x1"]}]
        i_sup, ibias = 2e-6, 62.5e-9
        tol = L("tools/run_benches.py", "KCL_TOL")
        for sign in (1, -1):
            for rel, bad in ((tol * (1 - EPS), False), (tol * (1 + EPS), True)):
                i_sum = i_sup * (1 + sign * rel)
                devs = [(i_sum - ibias) * 0.25] * 4
                with self.subTest(sign=sign, rel=rel):
                    recs, err = rb.opcheck_eval({"opk_sup_0": [-i_sup], "opk_dev_0": devs}, groups, ibias)
                    self.assertEqual(err is not None, bad, err)
                    self.assertAlmostEqual(recs[0]["rel"], rel, delta=1e-12)
                    # the same in run 1 of a two-run Monte Carlo set (run 0 clean)
                    res = {"opk_sup_0": [-i_sup, -i_sup], "opk_dev_0": [(i_sup - ibias) * 0.25] * 4 + devs}
                    self.assertEqual(rb.opcheck_eval(res, groups, ibias, run=1)[1] is not None, bad)
                    self.assertIsNone(rb.opcheck_eval(res, groups, ibias, run=0)[1])
        # the ground rail: the current vss's source takes = the devices' currents into vss, each side of KCL_TOL,
        # with vdd balanced (only vss may fail, and it is named)
        both = [{"rail": "vdd", "supply": "Vdd", "bias": ["ib"], "insts": ["x1"]},
                {"rail": "vss", "supply": "Vss", "bias": [], "insts": ["x1"]}]
        for sign in (1, -1):
            for rel, bad in ((tol * (1 - EPS), False), (tol * (1 + EPS), True)):
                i_vss = i_sup * (1 + sign * rel)
                res = {"opk_sup_0": [-i_sup], "opk_dev_0": [(i_sup - ibias) * 0.5] * 2,
                       "opk_sup_1": [i_sup], "opk_dev_1": [i_vss * 0.5] * 2}
                with self.subTest(rail="vss", sign=sign, rel=rel):
                    recs, err = rb.opcheck_eval(res, both, ibias)
                    self.assertEqual(err is not None, bad, err)
                    if bad:
                        self.assertIn("(vss)", err)
                        self.assertNotIn("(vdd)", err)
                    self.assertAlmostEqual(recs[1]["rel"], abs(i_sup - i_vss) / i_sup, delta=1e-12)

    def test_region(self):
        vds3 = 40.0  # mV
        tol = L("tools/run_benches.py", "VDS3_TOL")
        lo, hi = (1 - tol) * vds3 * 1e-3, (1 + tol) * vds3 * 1e-3
        vdss = 0.1
        cases = [  # (schematic device, ids, vds, vdss, bad)
            ("XM1", 1e-7, vdss, vdss, False), ("XM1", 1e-7, vdss * (1 - EPS), vdss, True),        # sat
            ("XM7", 1e-7, vdss * (1 - EPS), vdss, False), ("XM7", 1e-7, vdss, vdss, True),        # triode
            ("XM3", 1e-7, lo * (1 + EPS), vdss, False), ("XM3", 1e-7, lo * (1 - EPS), vdss, True),  # triode edge, low
            ("XM3", 1e-7, hi * (1 - EPS), vdss, False), ("XM3", 1e-7, hi * (1 + EPS), vdss, True),  # triode edge, high
            ("XMD", 1e-12 * (1 - EPS), 0.0, 0.05, False), ("XMD", 1e-12, 0.0, 0.05, True),       # off
            ("XMD", -1e-12 * (1 - EPS), 0.0, 0.05, False), ("XMD", -1e-12, 0.0, 0.05, True),
        ]
        for sch, ids, vds, vd, bad in cases:
            with self.subTest(device=sch, ids=ids, vds=vds):
                dev = {"name": "Xd", "d": "a", "g": "b", "s": "c", "b": "vss", "model": "sg13_lv_nmos"}
                res = {"opdev_Xd": [[ids, vds, vd, 0.3, 0.35]]}
                table, err = rb.region_check(res, [dev], {"Xd": sch}, "class_ab", vds3)
                self.assertEqual(err is not None, bad, (table, err))

    # ------------------------------------------------ the Verilog-A model's error limits
    def test_model_compare(self):
        tr = {"dc_gain_db": 50.0, "gbw_khz": 25.0, "pm_deg": 75.0, "sr_pos_v_per_ms": 3000.0,
              "sr_neg_v_per_ms": 3200.0, "iout_src_max_ua": 230.0, "iout_snk_max_ua": 210.0}
        rows = L("tools/model_compare.py", "ROWS")
        self.assertEqual(sorted(tr), sorted(r[0] for r in rows))
        for key, kind, lim in rows:
            a = tr[key]
            for sign in (1, -1):
                for f, good in ((1 - EPS, True), (1 + EPS, False)):
                    b = a * (1 + sign * lim * f) if kind == "rel" else a + sign * lim * f
                    with self.subTest(row=key, sign=sign, factor=f):
                        ok, rows = model_compare.compare(tr, dict(tr, **{key: b}))
                        self.assertEqual(ok, good)
                        self.assertEqual([r["key"] for r in rows if not r["pass"]], [] if good else [key])

    # ------------------------------------------------ the tile
    def tile_args(self, d, conds):
        ca = Path(d) / "class_a.json"
        ca.write_text(json.dumps({"conditions": {c: {"sr_pos": CA_POS, "sr_neg": CA_NEG} for c in conds}}))
        return types.SimpleNamespace(mode="short", conditions=",".join(conds), class_a=str(ca), workdir=str(d),
                                     out=str(Path(d) / "rows.json"), jobs=1, benches=["loop", "step"], mc=0)

    def test_tile_rows(self):
        spec = tile_bench.spec_rows(str(ROOT / "spec" / "spec.toml"))
        n, conds = 3, ("ff_85", "ss_m40")
        temps = {"ff_85": 85, "ss_m40": -40}
        entry = {r: SPEC_ROWS[("spec.toml", sc_id)] for r, sc_id in tile_rows.SPEC_OF.items()}

        def run(values):
            """values(row, channel, condition) -> measured; the loop / step benches patched to report them."""
            def loop(tile, c, ppd, work):
                return {"time_s": 0.0, "channels": {k: {**{r: values(r, k, c.name) for r in ("gbw", "pm", "dc_gain", "iq", "offset")},
                                                        "loop_flags": []} for k in range(n)}}

            def step(tile, c, s, work):
                return {"time_s": 0.0, "channels": {k: {"sr": values("sr_ratio", k, c.name) * CA_POS} for k in range(n)}}
            with tempfile.TemporaryDirectory() as d:
                a = self.tile_args(d, conds)
                tile = types.SimpleNamespace(n=n, a=a, bias={"vdd": 1.2, "cl": 47e-12, "itail": 1e-6},
                                             cl={k: 47e-12 for k in range(n)})
                with mock.patch.object(tile_rows, "job_loop", loop), mock.patch.object(tile_rows, "job_step", step), \
                        mock.patch.object(tile_rows, "bench_settings", return_value={"ac_loop": {"PPD": 10}, "step": {}}):
                    return tile_rows.corners(a, tile, spec)[0]

        lim = lambda r, c: expected_limit(entry[r], temps[c], 47.0)  # noqa: E731
        kind = lambda r: entry[r][0]  # noqa: E731
        es = run(lambda r, k, c: inside(kind(r), lim(r, c)))
        self.assertEqual(len(es), n * len(conds) * 6)
        for e in es:
            self.assertAlmostEqual(e["limit"] / lim(e["id"], e["condition"]), 1.0, places=12)
        self.assertEqual({e["status"] for e in es}, {"PASS"})
        for r in tile_rows.SPEC_OF:
            for c in conds:
                with self.subTest(row=r, condition=c):
                    es = run(lambda r_, k, c_: (past if (r_, k, c_) == (r, 1, c) else inside)(kind(r_), lim(r_, c_)))
                    self.assertEqual([(e["row"], e["condition"]) for e in es if e["status"] == "FAIL"], [(f"{r}_1", c)])

    def test_tile_rows_mc(self):
        spec = tile_bench.spec_rows(str(ROOT / "spec" / "spec.toml"))
        lim, n, runs = spec["pm_mc"]["limit"], 3, 4
        for worst, want in ((lim, "PASS"), (inside("min", lim), "PASS"), (past("min", lim), "FAIL")):
            figs = iter([{"gbw": 25.0, "pm": worst if (i, k) == (2, 1) else 80.0} for i in range(runs) for k in range(n)])
            log = "".join(f"RESULT run 1\nRESULT ivdd -6e-6\n" for _ in range(runs)) + "RESULT done 1\n"
            tile = types.SimpleNamespace(n=n, bias={"vdd": 1.2, "vcm": 0.6}, loop_deck=lambda *a, **k: [],
                                         kirchhoff=lambda run: ({0: 2e-6, 1: 2e-6, 2: 2e-6}, None))
            with tempfile.TemporaryDirectory() as d, \
                    mock.patch.object(tile_rows, "run_deck", return_value=(log, {})), \
                    mock.patch.object(tile_rows, "read_wrdata", return_value=None), \
                    mock.patch.object(tile_rows, "split_runs", return_value=[None] * runs), \
                    mock.patch.object(tile_rows, "loop_of", side_effect=lambda lv, li: next(figs)):
                a = types.SimpleNamespace(workdir=d, out=str(Path(d) / "o.json"), mc=runs, seed=101, corner="tt", cell="c",
                                          label="l", spiceinit="spiceinit")
                es, info = tile_rows.monte_carlo(a, tile, spec)
            with self.subTest(worst=worst):
                self.assertEqual(info["errors"], [])
                self.assertEqual({e["row"]: e["status"] for e in es},
                                 {"pm_mc_0": "PASS", "pm_mc_1": want, "pm_mc_2": "PASS"})

    def test_tile_kcl(self):
        tol = L("tools/run_benches.py", "KCL_TOL")
        t = object.__new__(tile_rows.Tile)
        t.n, t.on_vdd, t.on_vss, t.owner = 2, [None, None, None], [None, None], [0, 1, None]
        i_vdd, i_vss = 5e-6, 4e-6
        for rail in ("vdd", "vss"):
            for sign in (1, -1):
                for rel, bad in ((tol * (1 - EPS), False), (tol * (1 + EPS), True)):
                    f = {r: 1 + sign * rel if r == rail else 1.0 for r in ("vdd", "vss")}
                    with self.subTest(rail=rail, sign=sign, rel=rel):
                        run = {"ivdd": -i_vdd, "ivss": i_vss, "ids0": i_vdd * f["vdd"] * 0.45, "ids1": i_vdd * f["vdd"] * 0.45,
                               "ids2": i_vdd * f["vdd"] * 0.1, "ids_vss0": i_vss * f["vss"] * 0.5,
                               "ids_vss1": i_vss * f["vss"] * 0.5}
                        err = t.kirchhoff(run)[1]
                        self.assertEqual(err is not None, bad, err)
                        self.assertEqual(tile_bench.kirchhoff(run, 3, 2)[1], err)
                        if bad:
                            self.assertIn(f"Kirchhoff at V{rail[1:]} ({rail})", err)

    def test_tile_op(self):
        spec = tile_bench.spec_rows(str(ROOT / "spec" / "spec.toml"))
        n, vcm = 4, 0.6
        iq_lim, off_lim = spec["iq"]["limit"], spec["offset_3sigma"]["limit"]
        base = {k: 2e-6 for k in range(n)}
        vo = {k: vcm + 1e-3 for k in range(n)}

        def failed(ivdd=8e-6, per=base, vo=vo):
            return sorted(k for k, r in tile_op.nominal_rows(spec, n, ivdd, per, vo, vcm).items() if not r["pass"])
        self.assertEqual(failed(), [])
        self.assertEqual(failed(ivdd=n * iq_lim * 1e-6), [])  # at the limit
        self.assertEqual(failed(ivdd=inside("max", n * iq_lim) * 1e-6), [])
        self.assertEqual(failed(ivdd=past("max", n * iq_lim) * 1e-6), ["iq_tile"])
        # spread: one channel off the mean by just inside / past 10 % (the others share the rest)
        for sign in (1, -1):
            for f, want in ((1 - EPS, []), (1 + EPS, ["iq_spread"])):
                d = sign * L("tools/tile_op.py", "IQ_SPREAD_MAX_PCT") / 100 * f
                mean = 2e-6
                per = {0: mean * (1 + d), **{k: mean * (1 - d / (n - 1)) for k in range(1, n)}}
                with self.subTest(spread_sign=sign, factor=f):
                    self.assertEqual(failed(per=per), want)
        for sign in (1, -1):
            for f, want in ((1 - EPS, []), (1 + EPS, ["vos_2"])):
                with self.subTest(vos_sign=sign, factor=f):
                    self.assertEqual(failed(vo={**vo, 2: vcm + sign * off_lim * f * 1e-3}), want)

    def test_tile_fault(self):
        spec = tile_bench.spec_rows(str(ROOT / "spec" / "spec.toml"))
        n, vcm = 4, 0.6
        ref = {"vos_signed_mv": {str(k): 1.0 for k in range(n)}, "iq_channel_ua": {str(k): 2.0 for k in range(n)}}
        dv = L("tools/tile_op.py", "FAULT_DVOS_SHARE") * spec["offset_3sigma"]["limit"]  # mV
        for sign in (1, -1):
            for f, bad in ((1 - EPS, False), (1 + EPS, True)):
                with self.subTest(sign=sign, factor=f):
                    vo = {k: vcm + 1e-3 for k in range(n)}
                    vo[2] = vcm + (1.0 + sign * dv * f) * 1e-3
                    per = {k: 2e-6 for k in range(n)}
                    per[1] = 2e-6 * (1 + sign * L("tools/tile_op.py", "FAULT_DIQ_MAX_PCT") / 100 * f)
                    rows = tile_op.fault_rows(spec, n, 3, per, vo, vcm, ref)
                    self.assertNotIn("dvos_3", rows)  # the shorted channel itself is not judged
                    self.assertEqual(sorted(k for k, r in rows.items() if not r["pass"]), ["diq_1", "dvos_2"] if bad else [])

    def test_tile_mc(self):
        spec = tile_bench.spec_rows(str(ROOT / "spec" / "spec.toml"))
        n, runs = 3, 20
        off_lim, iqmc = spec["offset_3sigma"]["limit"], spec["iq_mc"]["limit"]
        a = math.sqrt((runs - 1) / runs)

        def vos(target_mv):  # mean 1 mV, |mean| + 3 sigma = target
            s = (target_mv - 1.0) / 3.0
            return [(1.0 + s * (a if i % 2 == 0 else -a)) * 1e-3 for i in range(runs)]

        def failed(off=5.0, iq=2.0, tot=6.0):
            vk = {k: vos(off if k == 1 else 5.0) for k in range(n)}
            ik = {k: [(iq if k == 2 else 2.0) * 1e-6] + [1.9e-6] * (runs - 1) for k in range(n)}
            rows = tile_mc.mc_rows(spec, n, vk, ik, [tot * 1e-6] + [5.0e-6] * (runs - 1))
            return sorted(k for k, r in rows.items() if not r["pass"])
        self.assertEqual(failed(), [])
        self.assertEqual(failed(off=inside("max", off_lim)), [])
        self.assertEqual(failed(off=past("max", off_lim)), ["offset_3sigma_1"])
        self.assertEqual(failed(iq=iqmc), [])
        self.assertEqual(failed(iq=past("max", iqmc)), ["iq_mc_2"])
        self.assertEqual(failed(tot=n * iqmc), [])
        self.assertEqual(failed(tot=past("max", n * iqmc)), ["iq_tile_mc"])

    def test_tile_xtalk(self):
        """The crosstalk bench is a report: it writes no limit and no pass. A limit added to it must come with
        boundary cases here (this test then fails until it has them)."""
        src = (ROOT / "tools" / "tile_xtalk.py").read_text()
        self.assertNotRegex(src, r"\"limit\"|\"pass\"|judge\(|spec_rows\(")
        self.assertIn("Report benches (not gates", (ROOT / "flow" / "tile.mk").read_text())

    # ------------------------------------------------ real tool outputs: DRC, density, Netgen
    def test_drc(self):
        with tempfile.TemporaryDirectory() as d:
            clean = gunzip(OUT / "default_drc.lyrdb.gz", d)
            bad = gunzip(OUT / "layout_spacing_cut_drc.lyrdb.gz", d)
            self.assertEqual(drc_count.count([clean]), {})
            self.assertEqual(drc_count.count([bad]), {"M1.b": 1})
            with contextlib.redirect_stdout(io.StringIO()):
                self.assertEqual(drc_count.main([clean]), 0)
                self.assertEqual(drc_count.main([bad]), 1)
                self.assertEqual(drc_count.main([clean, bad]), 1)

    def test_density(self):
        with tempfile.TemporaryDirectory() as d:
            per_un = drc_count.count([gunzip(OUT / "default_unfilled_density.lyrdb.gz", d)])
            per_fi = drc_count.count([gunzip(OUT / "default_filled_density.lyrdb.gz", d)])
            ran_un = block_drc.density_report_ran(Path(gunzip(OUT / "default_unfilled_density.log.gz", d)).read_text())
            ran_fi = block_drc.density_report_ran(Path(gunzip(OUT / "default_filled_density.log.gz", d)).read_text())
        self.assertTrue(ran_un and ran_fi)
        self.assertEqual(per_fi, {})
        self.assertTrue(per_un and all(block_drc.DENSITY.match(k) for k in per_un), per_un)
        j = block_drc.judge
        self.assertEqual(j(per_fi, True, True, False)[:2], (True, "clean"))
        self.assertEqual(j(per_un, True, True, False)[:2], (False, "FAIL"))
        self.assertEqual(j(per_un, True, True, True)[:2], (True, "fault caught"))
        self.assertEqual(j(per_fi, True, True, True)[:2], (False, "FAULT NOT CAUGHT AS EXPECTED"))
        self.assertFalse(j(per_fi, True, False, False)[0])   # the density deck did not run
        self.assertFalse(j(per_un, True, False, True)[0])
        self.assertFalse(j({}, False, True, False)[0])       # no report written
        self.assertFalse(j(dict(per_un, **{"M1.b": 1}), True, True, True)[0])  # one rule besides density

    def test_density_kit_limits(self):
        """The kit's global Metal1 density rules on a 100 x 100 um block (the full deck with density, run by
        flow/block_drc.py): 35.000 % holds M1.j (min 35 %), 34.995 % (one 5 nm row less) violates it; 60.000 % holds
        M1.k (max 60 %), 60.005 % violates it. Both pairs differ in that rule alone."""
        with tempfile.TemporaryDirectory() as d:
            per = {h: drc_count.count([gunzip(OUT / f"density_m1_{h}.lyrdb.gz", d)]) for h in (34995, 35000, 60000, 60005)}
        for inside_h, past_h, rule in ((35000, 34995, "M1.j"), (60000, 60005, "M1.k")):
            with self.subTest(rule=rule):
                self.assertNotIn(rule, per[inside_h])
                self.assertEqual(per[past_h].get(rule), 1)
                self.assertEqual(set(per[past_h]) - set(per[inside_h]), {rule})
                self.assertTrue(block_drc.DENSITY.match(rule))
                # the block's empty layers violate their own density rules in every run: not clean either way
                self.assertFalse(block_drc.judge(per[inside_h], True, True, False)[0])

    def test_lvs_netgen(self):
        import warnings
        warnings.simplefilter("ignore", ResourceWarning)  # netgen_check opens its files without closing them
        for v, bad in (("default", None), ("layout_open_net", "netlists do not match"),
                       ("layout_short_a_out", "netlists do not match"), ("layout_missized_m1", "property errors")):
            with self.subTest(variant=v):
                probs = netgen_check.judge(str(OUT / f"{v}.netgen.out"), str(OUT / f"{v}.netgen.json"))
                if bad is None:
                    self.assertEqual(probs, [])
                else:
                    self.assertTrue(any(bad in p for p in probs), probs)
        # the property error is one: one device, one property
        probs = netgen_check.judge(str(OUT / "layout_missized_m1.netgen.out"), str(OUT / "layout_missized_m1.netgen.json"))
        props = [p for p in probs if p.startswith("json") and "properties" in p]
        self.assertEqual(len(props), 1, probs)
        self.assertIn('"w"', props[0])

    # ------------------------------------------------ the generator's refusals
    def nlcm(self, *args):
        return subprocess.run([str(NLCM), *map(str, args)], capture_output=True, text=True)

    def test_area_generate(self):
        cases = (("golden_ab", ROOT / "tests/cases/golden/golden_ab.toml", ROOT / "tests/cases/golden/golden_ab.sizing.toml"),
                 ("ts_cl160", ROOT / "designs/two_stage/variants/ts_cl160.toml", ROOT / "designs/two_stage/cl160_sizing.toml"))
        for name, v, s in cases:
            with tempfile.TemporaryDirectory() as d, self.subTest(variant=name):
                r = self.nlcm("generate", v, "--sizing", s, "--out", Path(d) / "free")
                self.assertEqual(r.returncode, 0, r.stderr)
                m = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", next((Path(d) / "free").glob("*.lef")).read_text())
                area = round(float(m.group(1)) * 1000) * round(float(m.group(2)) * 1000) * 1e-6  # as the generator
                r = self.nlcm("generate", v, "--sizing", s, "--out", Path(d) / "at", "--area-max", repr(area))
                self.assertEqual(r.returncode, 0, r.stderr)
                r = self.nlcm("generate", v, "--sizing", s, "--out", Path(d) / "past", "--area-max", repr(area - 1e-6))
                self.assertNotEqual(r.returncode, 0, r.stdout)
                self.assertIn("above the area row's limit", r.stderr)
                self.assertFalse((Path(d) / "past").exists() and any((Path(d) / "past").iterdir()), "nothing written")

    def test_aspect_generate(self):
        rust = (ROOT / "crates/nlcm/src/layout/cell.rs").read_text()
        self.assertEqual(float(re.search(r"pub const MAX_ASPECT: f64 = ([0-9.]+);", rust).group(1)), L("tools/preview.py", "ASPECT_MAX"))
        with tempfile.TemporaryDirectory() as d:
            r = self.nlcm("generate", BOUND / "aspect_in.toml", "--sizing", BOUND / "aspect_in.sizing.toml", "--out", d)
            self.assertEqual(r.returncode, 0, r.stderr)
            m = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", next(Path(d).glob("*.lef")).read_text())
            w, h = float(m.group(1)), float(m.group(2))
            self.assertLessEqual(max(w, h) / min(w, h), L("tools/preview.py", "ASPECT_MAX"))
            r = self.nlcm("generate", BOUND / "aspect_past.toml", "--sizing", BOUND / "aspect_past.sizing.toml",
                          "--out", Path(d) / "past")
        self.assertNotEqual(r.returncode, 0, r.stdout)
        got = float(re.search(r"aspect ratio ([0-9.]+) above 2:1", r.stderr).group(1))
        self.assertGreater(got, L("tools/preview.py", "ASPECT_MAX"))
        self.assertIn("parameter `lengths_nm.input`", r.stderr)

    # ------------------------------------------------ the family overview and the unmet list
    def family_member(self, root, rc=0, mode="full", results_dt=0.0, gbw=25.0, margin=1.0):
        m = "k1_cl10"
        b = root / "build" / m
        b.mkdir(parents=True, exist_ok=True)
        (root / "variants" / "family").mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "variants" / "family" / f"{m}.toml", root / "variants" / "family" / f"{m}.toml")
        (root / "build" / "family").mkdir(parents=True, exist_ok=True)
        (root / "build" / "family" / f"{m}.rc").write_text(f"{rc} 100\n")
        ent = [{"row": "iq", "condition": "tt_27", "limit": 2.5, "margin": margin, "status": "PASS" if margin >= 0 else "FAIL"}]
        (b / "report.json").write_text(json.dumps({"mode": mode, "status": "PASS" if margin >= 0 else "FAIL",
                                                   "entries": ent, "post_layout_entries": ent}))
        tt = {"iq": 2.0, "gbw": gbw, "sr_pos": 1.0, "sr_neg": 1.0, "boost_src": 200.0, "boost_snk": 200.0}
        (b / "results.json").write_text(json.dumps({"conditions": {"tt_27": tt}}))
        (b / "layout.json").write_text(json.dumps({"area_um2": 1000.0}))
        t = (b / "report.json").stat().st_mtime_ns
        for f in ("results.json", "layout.json"):
            os.utime(b / f, ns=(t, t))
        os.utime(b / "results.json", ns=(t + int(results_dt * 1e9), t + int(results_dt * 1e9)))
        return m

    def test_family(self):
        cases = [({}, "PASS"), ({"results_dt": 0.0}, "PASS"), ({"results_dt": 1e-3}, "INCOMPLETE"),
                 ({"rc": 1}, "FAIL"), ({"mode": "short"}, "INCOMPLETE"), ({"gbw": math.nan}, "INCOMPLETE")]
        for kw, want in cases:
            with tempfile.TemporaryDirectory() as d, self.subTest(**kw):
                root = Path(d)
                m = self.family_member(root, **kw)
                with mock.patch.object(fam_overview, "ROOT", root):
                    got = fam_overview.member(m)
                self.assertEqual(got["status"], want, got["causes"])
        for margin, fail in ((0.0, False), (-EPS, True)):
            with tempfile.TemporaryDirectory() as d, self.subTest(margin=margin):
                root = Path(d)
                m = self.family_member(root, margin=margin)
                with mock.patch.object(fam_overview, "ROOT", root):
                    got = fam_overview.member(m)
                self.assertEqual("FAIL" in fam_overview.cell(got["rep"], "iq"), fail)

    def unmet_root(self, d, check, covered):
        root = Path(d)
        (root / "spec").mkdir()
        (root / "present.txt").write_text("x\n")
        (root / "spec" / "brief_items.toml").write_text(
            f'[[item]]\nid = "it"\nkind = "row"\nasks = "a row"\nchecks = ["{check}"]\n')
        ent = ('[[entry]]\nid = "e"\nkind = "row"\nasks = "a row"\nlimit = "l"\nbest = "b"\nwhere = "w"\n'
               'covers = ["item:it"]\n') if covered else ""
        (root / "spec" / "unmet.toml").write_text(ent)
        return unmet.judge(root, record=None, test_deps=None)

    def test_unmet(self):
        for check, covered, missing, stale in (("file:absent.txt", True, [], []),          # failing, covered
                                               ("file:present.txt", True, [], [("e", ["item:it"])]),  # stale
                                               ("file:absent.txt", False, ["item:it"], []),           # missing
                                               ("file:present.txt", False, [], [])):
            with tempfile.TemporaryDirectory() as d, self.subTest(check=check, covered=covered):
                j = self.unmet_root(d, check, covered)
                self.assertEqual((j["missing"], j["stale"]), (missing, stale))
        # Monte Carlo sets of 20 to 60 runs
        for runs, ok in ((19, False), (20, True), (60, True), (61, False)):
            ms = benchplan.McSet("mos_tt_mismatch", (101,), runs_per_seed=runs)
            with self.subTest(runs=runs), mock.patch.object(unmet.benchplan, "plan",
                                                            return_value=benchplan.Plan("full", "ota", [], [ms])):
                self.assertEqual(unmet.plan_check("mc")[0], ok)
        # out of reach: an analysis and ATTEMPTS_FOR_OUT_OF_REACH attempts
        n = L("tools/unmet.py", "ATTEMPTS_FOR_OUT_OF_REACH")
        att = [{"date": "d", "tried": "t", "figure": "f"}] * n
        e = {"id": "e", "out_of_reach": True, "analysis": "a", "attempt": att}
        j = {"entries": [e], "missing": [], "stale": []}
        self.assertEqual(unmet.release_blockers(j, {"cargo"}), [])
        self.assertTrue(unmet.release_blockers(dict(j, entries=[dict(e, attempt=att[:n - 1])]), {"cargo"}))

    # ------------------------------------------------ the preview and the PDF overlap check
    def test_preview(self):
        fam = sys.modules.get("family") if getattr(sys.modules.get("family"), "IQ_LIMIT_UA", None) else None
        fam = fam or _load("family_sizing_gate", ROOT / "sizing" / "family.py")
        cl = 160.0
        base = {"iq_ua": 1.0, "iq_corner_ua": 1.0, "iq_mc_ua": 1.0, "gbw_khz": 100.0, "dc_gain_db": 80.0,
                "pm_hand_deg": 85.0, "sr_ratio_worst_est": 40.0, "offset_hand_mv": 2.0}
        firm = {  # predicted key -> (row name start, limit, kind, scale from the key to the row's figure)
            "iq_ua": ("Iq at tt 27 C", fam.IQ_LIMIT_UA, "max", fam.IQ_HAND_CAL),
            "gbw_khz": ("GBW into", fam.GBW_LIMIT_KHZ_160 * 160 / cl, "min", 1.0),
            "dc_gain_db": ("DC gain", fam.GAIN_LIMIT_DB, "min", 1.0),
            "pm_hand_deg": ("phase margin", fam.PM_LIMIT_DEG, "min", 1.0)}
        rows = {r[0]: r for r in preview.class_ab_rows(base, cl)}
        self.assertFalse([r for r in rows.values() if r[4] == "MISS"])
        for key, (name, lim, kind, scale) in firm.items():
            for v, miss in ((lim, False), (past(kind, lim), True)):
                with self.subTest(row=key, value=v):
                    rows = preview.class_ab_rows(dict(base, **{key: v / scale}), cl)
                    r = next(r for r in rows if r[0].startswith(name))
                    self.assertAlmostEqual(r[2], lim, places=9)
                    self.assertEqual(r[4] == "MISS", miss, r)

    def test_pdf_overlap(self):
        h = 10.0
        a = (1, 0.0, 0.0, 50.0, h, "a")
        ox, oy = L("tools/pdf_overlap.py", "OVERLAP_X"), L("tools/pdf_overlap.py", "OVERLAP_Y")
        for dx, dy, hit in ((ox, h, False), (ox * (1 + EPS), h, True), (5.0, oy * h, False), (5.0, oy * h * (1 + EPS), True)):
            b = (1, 50.0 - dx, h - dy, 90.0, 2 * h - dy, "b")
            with self.subTest(dx=dx, dy=dy):
                self.assertEqual(bool(pdf_overlap.overlaps([a, b])), hit)


# ---------------------------------------------------------------- the layout gates that need KLayout

def k13_cases():
    lvsdb, match = str(OUT / "gate_block.lvsdb.gz"), str(OUT / "gate_block.match.json")
    c = []
    # GR.1: contacts (76 um perimeter: 38 needed), Metal1 coverage (80 % at 14720 nm removed), closed, tied, inside
    for name, blk, bad in (("base", {}, None), ("contacts_38", {"contacts": 38}, None),
                           ("contacts_37", {"contacts": 37}, "contacts for 76.0 um perimeter"),
                           ("m1_80pct", {"m1_gap": 14720}, None), ("m1_below_80pct", {"m1_gap": 14725}, "Metal1 covers"),
                           ("ring_gap_5nm", {"ring_gap": 5}, "not all inside one closed"),
                           ("not_tied", {"ring_tied": False}, "not tied to vss"),
                           ("gate_outside", {"outside": True}, "not all inside one closed")):
        c.append({"name": f"gr1_{name}", "gate": "gr1", "block": blk, "want": bad})
    # MC.1: one island of M2 moved (its centroid moves by half), one finger's Activ longer
    for name, blk, bad in (("base", {}, None), ("dx_5nm", {"shift": [1, 10, 0]}, None),
                           ("dx_5p5nm", {"shift": [1, 11, 0]}, "MC.1a"), ("dx_m5nm", {"shift": [2, -10, 0]}, None),
                           ("dx_m5p5nm", {"shift": [2, -11, 0]}, "MC.1a"), ("dy_5nm", {"shift": [1, 0, 10]}, None),
                           ("dy_5p5nm", {"shift": [1, 0, 11]}, "MC.1a"), ("dy_m5nm", {"shift": [0, 0, -10]}, None),
                           ("dy_m5p5nm", {"shift": [0, 0, -11]}, "MC.1a"), ("env_5nm", {"ext": [0, 5]}, "MC.1b")):
        c.append({"name": f"mc1_{name}", "gate": "mc1", "block": blk, "lvsdb": lvsdb, "match": match, "want": bad})
    # KLayout LVS on the kit's databases
    for name, bad in (("default", None), ("layout_open_net", "Mismatch"), ("layout_short_a_out", "Mismatch"),
                      ("layout_missized_m1", "MatchWithWarning"), ("gate_block", None),
                      ("gate_block_swapped", "different names on the two sides")):
        c.append({"name": f"lvs_{name}", "gate": "lvs", "lvsdb": str(OUT / f"{name}.lvsdb.gz"), "want": bad})
    # LEF: a 20 x 10 um macro (2:1), one pin on each edge, the supplies edge to edge
    def macro(w=20000, h=10000, cell="nlcm_ota_lefcase", **moves):
        pins = {"vdd": [[1000, 0, 1500, h]], "vss": [[w - 1500, 0, w - 1000, h]], "inp": [[0, 3000, 500, 3500]],
                "inn": [[w - 500, 6000, w, 6500]], "out": [[8000, 0, 8500, 500]], "ibias": [[12000, h - 500, 12500, h]]}
        for k, v in moves.items():
            pins[k] = [v]
        return {"cell": cell, "w": w, "h": h, "pins": pins}
    for name, m, bad in (
            ("wide_2to1", macro(), None), ("wide_past", macro(w=20005), "aspect ratio"),
            ("tall_2to1", macro(w=10000, h=20000, inn=[9500, 6000, 10000, 6500]), None),
            ("tall_past", macro(w=10000, h=20005, inn=[9500, 6000, 10000, 6500]), "aspect ratio"),
            ("left_inside", macro(inp=[5, 3000, 500, 3500]), "does not reach the cell boundary"),
            ("right_inside", macro(inn=[19500, 6000, 19995, 6500]), "does not reach the cell boundary"),
            ("bottom_inside", macro(out=[8000, 5, 8500, 500]), "does not reach the cell boundary"),
            ("top_inside", macro(ibias=[12000, 9500, 12500, 9995]), "does not reach the cell boundary"),
            ("vdd_short_top", macro(vdd=[1000, 0, 1500, 9995]), "supply stripe"),
            ("vss_short_bottom", macro(vss=[18500, 5, 19000, 10000]), "supply stripe")):
        c.append({"name": f"lef_{name}", "gate": "lef", "macro": m, "want": bad})
    m = macro()
    c.append({"name": "lef_outline_off", "gate": "lef", "macro": dict(m, lef_pins=m["pins"], lef_w=20005),
              "want": "LEF size"})
    c.append({"name": "lef_pin_off", "gate": "lef", "macro": dict(m, lef_pins=dict(m["pins"], inp=[[0, 3000, 505, 3500]])),
              "want": "pin inp: LEF"})
    # the tile's LEF (one channel): every pin on the boundary
    def tmacro(**moves):
        w, h = 20000, 10000
        pins = {"vdd": [[1000, 0, 1500, h]], "vss": [[w - 1500, 0, w - 1000, h]], "in0p": [[0, 3000, 500, 3500]],
                "in0n": [[0, 5000, 500, 5500]], "out0": [[w - 500, 6000, w, 6500]], "ibias": [[12000, h - 500, 12500, h]]}
        for k, v in moves.items():
            pins[k] = [v]
        return {"cell": "nlcm_tile_case", "w": w, "h": h, "pins": pins}
    for name, m, bad in (("on_edges", tmacro(), None), ("left_inside", tmacro(in0n=[5, 5000, 500, 5500]), "not on the boundary"),
                         ("right_inside", tmacro(out0=[19500, 6000, 19995, 6500]), "not on the boundary"),
                         ("top_inside", tmacro(ibias=[12000, 9500, 12500, 9995]), "not on the boundary")):
        c.append({"name": f"tile_lef_{name}", "gate": "tile_lef", "macro": m, "want": bad})
    # flow/layout_check.py's area verdict (its main, no other check): 1500 um2 and one 5 nm step above
    for name, w, h, bad in (("area_at_limit", 50000, 30000, False), ("area_step_past", 50005, 30000, True),
                            ("area_rounded_past", 30245, 49595, True)):
        c.append({"name": name, "gate": "area", "w": w, "h": h, "area_max": 1500.0, "want": bad})
    return c


class LayoutGates(unittest.TestCase):
    """GR.1, MC.1, KLayout LVS, the LEF checks and layout_check's area verdict, in one python3.13 run."""

    @classmethod
    def setUpClass(cls):
        cls.cases = {c["name"]: c for c in k13_cases()}
        with tempfile.TemporaryDirectory() as d:
            cf, rf = Path(d) / "cases.json", Path(d) / "results.json"
            cf.write_text(json.dumps(list(cls.cases.values())))
            r = subprocess.run([K13, str(ROOT / "tests" / "gate_boundary_k13.py"), "run", str(cf), str(rf)],
                               capture_output=True, text=True)
            cls.err = r.stdout + r.stderr
            cls.results = json.loads(rf.read_text()) if rf.exists() else {}

    def check(self, prefix):
        names = [n for n in self.cases if n.startswith(prefix)]
        self.assertTrue(names)
        self.assertTrue(any(self.cases[n]["want"] is None for n in names) or prefix == "area")
        self.assertTrue(any(self.cases[n]["want"] for n in names))
        for n in names:
            with self.subTest(case=n):
                got, want = self.results.get(n), self.cases[n]["want"]
                self.assertIsInstance(got, list, f"{n}: {got} {self.err[-500:]}")
                if want is None:
                    self.assertEqual(got, [])
                else:
                    self.assertTrue(got and all(isinstance(p, str) for p in got), got)
                    self.assertTrue(any(want in p for p in got), got)

    def test_gr1(self):
        self.check("gr1_")

    def test_mc1(self):
        self.check("mc1_")

    def test_lvs_klayout(self):
        self.check("lvs_")
        # the swapped pins: every pair Match, only the names differ
        self.assertTrue(all("different names" in p for p in self.results["lvs_gate_block_swapped"]))

    def test_lef(self):
        self.check("lef_")

    def test_tile_lef(self):
        self.check("tile_lef_")

    def area(self, name):
        got = self.results.get(name)
        self.assertIsInstance(got, dict, f"{name}: {got} {self.err[-500:]}")
        return got

    def test_area_layout_check(self):
        self.assertEqual(self.area("area_at_limit")["passed"], {"area": True})
        self.assertEqual(self.area("area_step_past")["passed"], {"area": False})

    def test_area_layout_check_rounding(self):
        """layout_check judges the exact area (it once judged round(w x h, 2): 30.245 x 49.595 um = 1500.000775 um2
        passed as 1500.0, while the generator, exact, refused it); spec_check's area row reads the same figure."""
        got = self.area("area_rounded_past")
        self.assertGreater(30245 * 49595 * 1e-6, 1500.0)
        self.assertEqual(got["passed"], {"area": False}, got)


# ---------------------------------------------------------------- the meta-test

GATE_SOURCES = ("tools", "flow")
CONST = re.compile(r"^((?:[A-Z][A-Z0-9_]*)(?:\s*,\s*[A-Z][A-Z0-9_]*)*)\s*(?::[^=\n]*)?=(?!=)(.*)$")


def named_constants(root=ROOT):
    """{(file, name): statement text} of the upper-case module constants of tools/ and flow/ whose value holds a
    number outside its strings (the statement read to its closing bracket)."""
    out = {}
    for d in GATE_SOURCES:
        for f in sorted((Path(root) / d).glob("*.py")):
            lines = f.read_text().splitlines()
            i = 0
            while i < len(lines):
                m = CONST.match(lines[i])
                if not m:
                    i += 1
                    continue
                stmt, depth = m.group(2), 0
                j = i
                depth = sum(stmt.count(o) - stmt.count(c) for o, c in ("()", "[]", "{}"))
                while depth > 0 and j + 1 < len(lines):
                    j += 1
                    stmt += "\n" + lines[j]
                    depth += sum(lines[j].count(o) - lines[j].count(c) for o, c in ("()", "[]", "{}"))
                code = re.sub(r"#[^\n]*", "", re.sub(r"\"[^\"\n]*\"|'[^'\n]*'", "", stmt))  # strings, comments
                if re.search(r"(?<![\w.])\d", code):
                    for name in re.split(r"\s*,\s*", m.group(1)):
                        out[(f"{d}/{f.name}", name)] = stmt
                i = j + 1
    return out


def rows_without_cases(table, rows):
    """Row ids of a spec table that SPEC_ROWS lacks, and SPEC_ROWS ids the table no longer has."""
    listed = {r for t, r in SPEC_ROWS if t == table}
    return sorted(set(rows) - listed), sorted(listed - set(rows))


def unclassified(consts):
    return sorted(set(consts) - set(LIMITS) - set(NOT_LIMITS))


class Meta(unittest.TestCase):
    def test_every_spec_row_is_in_the_table_with_its_limit(self):
        for table in ("spec.toml", "two_stage.toml"):
            rows = spec_table(table)
            new, gone = rows_without_cases(table, rows)
            self.assertEqual(new, [], f"spec/{table} rows without boundary cases")
            self.assertEqual(gone, [], f"table rows no longer in spec/{table}")
            for rid, r in rows.items():
                kind, lim, where, tlaw, llaw = SPEC_ROWS[(table, rid)]
                with self.subTest(table=table, row=rid):
                    self.assertEqual((r["kind"], r.get("limit"), r["where"], r.get("temp_scale")), (kind, lim, where, tlaw))
                    self.assertEqual((r.get("load_scale"), r.get("load_ref_pf")), llaw or (None, None))

    def test_every_named_limit_is_a_gate_with_cases(self):
        consts = named_constants()
        self.assertEqual(unclassified(consts), [], "named limits without an entry in LIMITS (gate, cases) or NOT_LIMITS")
        for key in list(LIMITS) + list(NOT_LIMITS):
            if key not in consts:
                self.fail(f"{key} is in the table but no longer in its file")

    def test_limits_in_the_table_are_the_tools(self):
        mods = {"tools/run_benches.py": rb, "tools/spec_check.py": sc, "tools/model_compare.py": model_compare,
                "tools/tile_bench.py": tile_bench, "tools/tile_op.py": tile_op, "tools/unmet.py": unmet,
                "tools/preview.py": preview, "tools/pdf_overlap.py": pdf_overlap}
        src = lambda f: (ROOT / f).read_text()  # noqa: E731  (the klayout modules: read from their source)
        for (f, name), (value, gate) in LIMITS.items():
            with self.subTest(limit=f"{f}:{name}"):
                if f in mods:
                    got = getattr(mods[f], name)
                    if name == "ROWS":
                        got = [(k, kind, lim) for k, _, _, kind, lim in got]
                    self.assertEqual(got, value)
                else:
                    m = re.search(rf"^{name}\s*=\s*([0-9.]+)", src(f), re.M)
                    self.assertIsNotNone(m, f"{name} not found in {f}")
                    self.assertEqual(float(m.group(1)), value)
                self.assertTrue(gate in GATES or gate.startswith("spec rows"), gate)

    def test_every_gate_has_its_cases(self):
        tests = {n for cls in (Gates, LayoutGates) for n in dir(cls) if n.startswith("test_")}
        for g in GATES:
            with self.subTest(gate=g):
                self.assertIn(f"test_{g}", tests, f"gate {g} has no boundary test")
        for n in tests:  # test_<gate> or test_<gate>_<part>
            self.assertTrue(any(n == f"test_{g}" or n.startswith(f"test_{g}_") for g in GATES), f"{n}: no entry in GATES")


def fails(case):
    """Run one test (a TestCase instance) quietly: did it fail?"""
    r = unittest.TestResult()
    case.run(r)
    return bool(r.failures or r.errors)


class CasesCanFail(unittest.TestCase):
    """The boundary tests and the meta-test fail on planted cases: a limit moved in its tool (by far less than the
    gap between the two cases a test holds it to), a spec limit eased by 1 %, a row or a limit without cases."""

    def test_a_moved_limit_fails_its_boundary_test(self):
        rows = [tuple(r) if r[0] != "gbw_khz" else r[:4] + (0.101,) for r in model_compare.ROWS]
        for target, attr, value, test in (
                (rb, "KCL_TOL", 0.0101, Gates("test_kcl")), (rb, "VDS3_TOL", 0.351, Gates("test_region")),
                (model_compare, "ROWS", rows, Gates("test_model_compare")),
                (sc, "GBW_FACTOR", 2.01, Gates("test_spec_plausibility")),
                (tile_op, "IQ_SPREAD_MAX_PCT", 10.01, Gates("test_tile_op")),
                (tile_op, "FAULT_DIQ_MAX_PCT", 5.01, Gates("test_tile_fault")),
                (rb, "KCL_TOL", 0.0101, Gates("test_tile_kcl")),
                (unmet, "ATTEMPTS_FOR_OUT_OF_REACH", 2, Gates("test_unmet")),
                (pdf_overlap, "OVERLAP_X", 1.01, Gates("test_pdf_overlap"))):
            with self.subTest(limit=attr):
                self.assertFalse(fails(test), f"{test} fails unplanted")
                with mock.patch.object(target, attr, value):
                    self.assertTrue(fails(test))

    def test_a_moved_layout_limit_fails_its_boundary_cases(self):
        """GR.1, MC.1 and the LEF aspect limit moved in their modules (in the python3.13 run): the case on the
        other side of each now gets the other verdict."""
        flips = {"matching_check.LIMIT_NM": (5.5, "mc1_dx_5p5nm"), "guard_ring_check.CONT_PITCH_UM": (1.99, "gr1_contacts_38"),
                 "guard_ring_check.M1_COVERAGE_MIN": (0.80001, "gr1_m1_80pct"), "lef_check.MAX_ASPECT": (2.001, "lef_wide_past")}
        cases = {c["name"]: c for c in k13_cases()}
        with tempfile.TemporaryDirectory() as d:
            cf, rf = Path(d) / "cases.json", Path(d) / "results.json"
            cf.write_text(json.dumps([cases[n] for _, n in flips.values()]))
            env = dict(os.environ, GATE_PATCH=json.dumps({k: v for k, (v, _) in flips.items()}))
            subprocess.run([K13, str(ROOT / "tests" / "gate_boundary_k13.py"), "run", str(cf), str(rf)], env=env,
                           capture_output=True, text=True)
            got = json.loads(rf.read_text())
        for key, (_, n) in flips.items():
            with self.subTest(limit=key, case=n):
                self.assertIsInstance(got[n], list, got[n])
                self.assertEqual(bool(got[n]), cases[n]["want"] is None, got[n])  # the verdict flipped

    def test_a_spec_limit_eased_by_one_percent_fails(self):
        real = sc.load_spec

        def eased(path, rid):
            rows = real(path)
            for r in rows:
                if r["id"] == rid:
                    r["limit"] = r["limit"] * (0.99 if r["kind"] == "min" else 1.01)
            return rows
        for rid, test in (("gbw", "test_corner_rows_every_condition_both_sides"), ("iq", "test_corner_rows_fail_at_the_one_condition_past"),
                          ("offset_3sigma", "test_mc_rows_each_set_both_sides"), ("area", "test_layout_rows_both_sides")):
            with self.subTest(row=rid), mock.patch.object(sc, "load_spec", lambda p, rid=rid: eased(p, rid)):
                self.assertTrue(fails(SpecRows(test)))
                self.assertTrue(fails(Meta("test_every_spec_row_is_in_the_table_with_its_limit")))

    def test_a_row_or_a_limit_without_cases_fails_the_meta_test(self):
        rows = dict(spec_table("spec.toml"), slew_new={"id": "slew_new", "kind": "min", "limit": 1.0, "where": "corners"})
        self.assertEqual(rows_without_cases("spec.toml", rows), (["slew_new"], []))
        self.assertEqual(rows_without_cases("spec.toml", {k: v for k, v in rows.items() if k != "pm"})[1], ["pm"])
        with tempfile.TemporaryDirectory() as d:
            for sub in GATE_SOURCES:
                shutil.copytree(ROOT / sub, Path(d) / sub, ignore=shutil.ignore_patterns("__pycache__", "*.mk", "*.tcl"))
            self.assertEqual(unclassified(named_constants(d)), [])
            f = Path(d) / "tools" / "new_gate.py"
            f.write_text('"""a new gate"""\nNOISE_MAX_NV = (\n    300.0,\n)\nNAMES = ("a1", "b2")\n')
            self.assertEqual(unclassified(named_constants(d)), [("tools/new_gate.py", "NOISE_MAX_NV")])
            g = Path(d) / "flow" / "guard_ring_check.py"
            g.write_text(g.read_text() + "\nGR_SPACE_UM, GR_WIDTH_UM = 0.5, 0.6\n")
            self.assertIn(("flow/guard_ring_check.py", "GR_WIDTH_UM"), unclassified(named_constants(d)))


if __name__ == "__main__":
    unittest.main()
