#!/usr/bin/env python3
"""Planted inputs for the gate, on real measured data (make bench-gate-faults, after the CI short form).

Copies the default variant's short-form results, class-A results and layout.json into a scratch build
folder, checks that the untouched copy PASSES, then damages one thing at a time and demands that
tools/spec_check.py FAILS with the cause named in its output:
  missing condition, only tt_27 left, short Monte Carlo, missing Monte Carlo set, infinite figure,
  bench error (the record a failed ngspice run leaves), post-layout results with an error and a
  missing figure, results of the other form, missing layout.json, unclean layout, missing class-A
  condition; and a stale PASS report left on disk must be gone after a failing run;
  (issue 19) results of another variant, load or cell, layout.json and class-A results of another cell,
  a relabelled and an unplanned condition, one Monte Carlo run with a NaN offset, Iq 2.5025 uA or PM 59.9
  deg with the summary left as it was, negative Iq and area, GBW in Hz, a string in pm_mean and in
  offset_mean_mv.

  gate_faults.py --build build --variant default
"""
import argparse
import json
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def damage_cases():
    """(name, function(results, class_a, layout, post) -> (results, class_a, layout, post), cause text)."""
    def drop_cond(r, ca, lay, post):
        del r["conditions"]["ff_85"]
        return r, ca, lay, post

    def only_tt(r, ca, lay, post):
        r["conditions"] = {"tt_27": r["conditions"]["tt_27"]}
        return r, ca, lay, post

    def short_mc(r, ca, lay, post):
        s = r["mc"]["tt_mismatch"]
        s["runs"], s["n"] = s["runs"][:2], 2
        return r, ca, lay, post

    def drop_mc(r, ca, lay, post):
        del r["mc"]["ss_mismatch"]
        return r, ca, lay, post

    def inf_fig(r, ca, lay, post):
        r["conditions"]["tt_27"]["gbw"] = float("inf")
        return r, ca, lay, post

    def bench_err(r, ca, lay, post):
        r["errors"]["step_ss_m40"] = "ngspice run failed: simulation aborted: tran simulation(s) aborted"
        return r, ca, lay, post

    def post_err(r, ca, lay, post):
        post = json.loads(json.dumps(r))
        post["meta"]["label"] = "post-layout"
        post["errors"]["ac_loop_tt_27"] = "ngspice run failed: timestep too small"
        del post["conditions"]["ff_85"]["iq"]
        return r, ca, lay, post

    def other_form(r, ca, lay, post):
        r["meta"]["mode"] = "full"
        return r, ca, lay, post

    def no_layout(r, ca, lay, post):
        return r, ca, None, post

    def unclean_layout(r, ca, lay, post):
        lay["lvs_netgen_match"] = False
        return r, ca, lay, post

    def ca_missing(r, ca, lay, post):
        del ca["conditions"]["ss_m40"]
        return r, ca, lay, post

    # issue 19: labels are not trusted
    def other_variant(r, ca, lay, post):
        r["meta"]["variant"] = "cl47"
        return r, ca, lay, post

    def claimed_load(r, ca, lay, post):
        r["meta"]["bias"]["cl"] = 47e-12
        return r, ca, lay, post

    def other_cell(r, ca, lay, post):
        r["meta"]["cell"] = "nlcm_ota_cl47"
        return r, ca, lay, post

    def layout_other_cell(r, ca, lay, post):
        lay["cell"] = "nlcm_ota_k2"
        return r, ca, lay, post

    def class_a_other_cell(r, ca, lay, post):
        ca["meta"]["cell"] = "nlcm_ota_k2_class_a"
        return r, ca, lay, post

    def relabelled(r, ca, lay, post):
        r["conditions"]["ss_m40"] = json.loads(json.dumps(r["conditions"]["tt_27"]))
        return r, ca, lay, post

    def unplanned(r, ca, lay, post):
        r["conditions"]["tt_50"] = dict(r["conditions"]["tt_27"], temp=50)
        return r, ca, lay, post

    def run_nan(r, ca, lay, post):
        r["mc"]["tt_mismatch"]["runs"][4]["offset_mv"] = float("nan")
        return r, ca, lay, post

    def run_iq(r, ca, lay, post):
        r["mc"]["ss_mismatch"]["runs"][2]["iq"] = 2.5025
        return r, ca, lay, post

    def run_pm(r, ca, lay, post):
        r["mc"]["ff_mismatch"]["runs"][6]["pm"] = 59.9
        return r, ca, lay, post

    def neg_iq(r, ca, lay, post):
        r["conditions"]["tt_27"]["iq"] = -r["conditions"]["tt_27"]["iq"]
        return r, ca, lay, post

    def neg_area(r, ca, lay, post):
        lay["area_um2"] = -lay["area_um2"]
        return r, ca, lay, post

    def gbw_hz(r, ca, lay, post):
        for c in r["conditions"].values():
            if "gbw" in c:
                c["gbw"] *= 1000.0
        return r, ca, lay, post

    def str_pm_mean(r, ca, lay, post):
        r["mc"]["tt_mismatch"]["pm_mean"] = "89"
        return r, ca, lay, post

    def str_offset_mean(r, ca, lay, post):
        r["mc"]["ss_mismatch"]["offset_mean_mv"] = "-0.9"
        return r, ca, lay, post

    return [("missing condition", drop_cond, "planned condition ff_85 missing"),
            ("only tt_27 left", only_tt, "planned condition ss_m40 missing"),
            ("short Monte Carlo", short_mc, "tt_mismatch has 2 runs"),
            ("missing Monte Carlo set", drop_mc, "Monte Carlo set ss_mismatch missing"),
            ("infinite figure", inf_fig, "figure not finite"),
            ("aborted transient", bench_err, "bench step_ss_m40 failed"),
            ("post-layout error and missing figure", post_err, "post-layout: bench ac_loop_tt_27 failed"),
            ("results of the other form", other_form, "results of the 'full' form"),
            ("missing layout", no_layout, "layout.json missing"),
            ("unclean layout", unclean_layout, "lvs_netgen_match = False"),
            ("class-A condition missing", ca_missing, "class-A reference: planned condition ss_m40 missing"),
            ("results of another variant", other_variant, "variant = 'cl47', expected 'default'"),
            ("results claiming another load", claimed_load, "bias.cl = 4.7e-11, the variant file gives 1.6e-10"),
            ("results of another cell", other_cell, "cell = 'nlcm_ota_cl47', expected 'nlcm_ota_default'"),
            ("layout.json of another cell", layout_other_cell, "cell = 'nlcm_ota_k2', expected 'nlcm_ota_default'"),
            ("class-A results of another cell", class_a_other_cell, "cell = 'nlcm_ota_k2_class_a'"),
            ("ss_m40 relabelled tt_27", relabelled, "condition ss_m40 records corner = 'tt', the plan has 'ss'"),
            ("unplanned condition", unplanned, "unplanned condition tt_50"),
            ("NaN offset in one Monte Carlo run", run_nan, "offset_mv = nan is not a finite number"),
            ("one run at Iq 2.5025 uA, summary left", run_iq, "summary iq_max = "),
            ("one run at PM 59.9 deg, summary left", run_pm, "summary pm_worst = "),
            ("negative Iq", neg_iq, "implausible figure: iq = -"),
            ("negative area", neg_area, "area = -"),
            ("GBW in Hz", gbw_hz, "is not within 2x of the hand prediction"),
            ("string in pm_mean", str_pm_mean, "summary pm_mean = '89'"),
            ("string in offset_mean_mv", str_offset_mean, "summary offset_mean_mv = '-0.9'")]


def run_gate(tmp, variant, r, ca, lay, post, src=None):
    b = tmp / "build" / variant
    if b.exists():
        shutil.rmtree(b)
    (b / "class_a").mkdir(parents=True)
    # what the gate derives identity and predictions from: the netlists, the class-A variant, the sizing
    for f in IDENTITY_FILES:
        if (src / f).exists():
            shutil.copy(src / f, b / f)
    (b / "results_short.json").write_text(json.dumps(r))
    (b / "class_a" / "results_short.json").write_text(json.dumps(ca))
    if lay is not None:
        (b / "layout.json").write_text(json.dumps(lay))
    (b / "report_short.json").write_text(json.dumps({"status": "PASS", "note": "stale, must not survive"}))
    args = [sys.executable, str(ROOT / "tools" / "spec_check.py"), "--variant", variant, "--build", str(tmp / "build"),
            "--suffix", "_short", "--spec", str(ROOT / "spec" / "spec.toml")]
    if post is not None:
        (tmp / "post.json").write_text(json.dumps(post))
        args += ["--post-layout", str(tmp / "post.json")]
    p = subprocess.run(args, capture_output=True, text=True, cwd=ROOT)
    rep = b / "report_short.json"
    status = json.loads(rep.read_text()).get("status") if rep.exists() else None
    return p.returncode, p.stdout + p.stderr, status


IDENTITY_FILES = []  # set by main: the generated files of the variant under test, relative to build/<v>


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--variant", default="default")
    a = ap.parse_args(argv)
    src = Path(a.build) / a.variant
    files = [src / "results_short.json", src / "class_a" / "results_short.json", src / "layout.json"]
    for f in files:
        if not f.exists():
            print(f"gate_faults: {f} missing (run the CI short form first)")
            return 1
    base = [json.loads(f.read_text()) for f in files]
    cell = base[0]["meta"]["cell"]
    IDENTITY_FILES[:] = [f"{cell}.spice", f"{cell}_pex.spice", "sizing.toml", f"class_a/{a.variant}_class_a.toml",
                         f"class_a/{cell}_class_a.spice"]
    ok = True
    with tempfile.TemporaryDirectory() as d:
        tmp = Path(d)
        rc, out, status = run_gate(tmp, a.variant, *json.loads(json.dumps(base)), None, src=src)
        if rc != 0 or status != "PASS":
            print(f"gate_faults: the untouched copy does not pass (rc {rc}); cannot judge the planted inputs\n{out[-2000:]}")
            return 1
        print("gate_faults: untouched short-form results PASS")
        for name, fn, cause in damage_cases():
            r, ca, lay = json.loads(json.dumps(base))
            rc, out, status = run_gate(tmp, a.variant, *fn(r, ca, lay, None), src=src)
            caught = rc == 1 and status == "FAIL" and cause in out
            ok &= caught
            print(f"  {'caught' if caught else 'NOT CAUGHT'}: {name} (exit {rc}, report {status}, cause "
                  f"{'named' if cause in out else 'NOT named: ' + cause!r})")
    print("gate_faults: " + ("every planted input failed the gate with its cause" if ok else "FAILED"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
