#!/usr/bin/env python3
"""Planted inputs for the gate, on real measured data (make bench-gate-faults, after the CI short form).

Copies the default variant's short-form results, class-A results and layout.json into a scratch build
folder, checks that the untouched copy PASSES, then damages one thing at a time and demands that
tools/spec_check.py FAILS with the cause named in its output:
  missing condition, only tt_27 left, short Monte Carlo, missing Monte Carlo set, infinite figure,
  bench error (the record a failed ngspice run leaves), post-layout results with an error and a
  missing figure, results of the other form, missing layout.json, unclean layout, missing class-A
  condition; and a stale PASS report left on disk must be gone after a failing run.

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
            ("class-A condition missing", ca_missing, "class-A reference: planned condition ss_m40 missing")]


def run_gate(tmp, variant, r, ca, lay, post):
    b = tmp / "build" / variant
    if b.exists():
        shutil.rmtree(b)
    (b / "class_a").mkdir(parents=True)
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
    ok = True
    with tempfile.TemporaryDirectory() as d:
        tmp = Path(d)
        rc, out, status = run_gate(tmp, a.variant, *json.loads(json.dumps(base)), None)
        if rc != 0 or status != "PASS":
            print(f"gate_faults: the untouched copy does not pass (rc {rc}); cannot judge the planted inputs\n{out[-2000:]}")
            return 1
        print("gate_faults: untouched short-form results PASS")
        for name, fn, cause in damage_cases():
            r, ca, lay = json.loads(json.dumps(base))
            rc, out, status = run_gate(tmp, a.variant, *fn(r, ca, lay, None))
            caught = rc == 1 and status == "FAIL" and cause in out
            ok &= caught
            print(f"  {'caught' if caught else 'NOT CAUGHT'}: {name} (exit {rc}, report {status}, cause "
                  f"{'named' if cause in out else 'NOT named: ' + cause!r})")
    print("gate_faults: " + ("every planted input failed the gate with its cause" if ok else "FAILED"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
