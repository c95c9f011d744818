#!/usr/bin/env python3.13
"""The kit's full DRC deck WITH its density rules on a finished (filled) block (issue 12).

  python3.13 flow/block_drc.py --gds X.gds --top CELL --dir RUN_DIR [--json out.json]
        [--expect-density-fail] [--threads 2] [--ihp $IHP]

Runs libs.tech/klayout/tech/drc/run_drc.py on the whole deck (main + extra rules + density; no
rule switched off) and counts the violations from every .lyrdb it writes (flow/drc_count.py's reader).
The run must have finished (kit_drc_step): a report that cannot be read in full, no report, an exit
its violations do not explain (flow/layout_check.py's drc_step), or an exit without the kit's own
verdict line for it in the run's log fails it. The density part must have run: its log must carry
the deck's density report, else the run counts as failed. Verdicts:
  default                 clean iff 0 violations;
  --expect-density-fail   (planted fault: fill removed) caught iff at least one density rule is
                          violated and nothing else is (the fault must be caught by the density rules
                          and only by them).
Exit 0 iff the verdict is the expected one.
"""
import argparse
import json
import os
import re
import shutil
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

# rule names of the kit's density deck (rule_decks/density.drc)
DENSITY = re.compile(r"^(AFil\.g\d?|GFil\.g|M\d\.[jk]|M\dFil\.[hk]|TM\d\.[cd]|LBE\.i)$")

# the kit's run_drc.py logs one of these as its last verdict, before it exits 0 (no violation) or 1 (violations);
# an error in one of its deck runs also exits 1 (Python's exit for an uncaught error), without either line
KIT_VERDICT = {0: "KLayout DRC Check Passed", 1: "KLayout DRC Check Failed"}
TRACEBACK = "Traceback (most recent call last)"


def kit_drc_step(rc, rd, log=None):
    """(violations per rule, problems) of one run of the kit's run_drc.py in the folder rd that exited rc, its
    output in log (default rd/run.log). The reports (rd/*.lyrdb) are read by flow/drc_count.py and the exit
    judged by flow/layout_check.py's drc_step (no report, a report that cannot be read in full, an exit other
    than 0, or 1 with no violation counted, is a problem). Beyond that, an exit of 0 or 1 counts only with the
    kit's own verdict line for it in the log, and no Python traceback there: run_drc.py exits 1 as well when
    one of its deck runs dies after another wrote its report, and a planted fault that expects violations (a
    density fault here, the kit PCell's known rules in flow/peer_check.py) would read such a run as complete."""
    import layout_check  # here, not at the top: judge() and DENSITY are imported without KLayout
    rd = Path(rd)
    log = Path(log) if log else rd / "run.log"
    per, probs = layout_check.drc_step(rc, sorted(str(p) for p in rd.glob("*.lyrdb")), rd)
    text = log.read_text(errors="replace") if log.exists() else None
    if text is None:
        probs.append(f"the kit's DRC left no log ({log} missing)")
    else:
        want = KIT_VERDICT.get(rc)
        if want and want not in text:
            probs.append(f"the kit's DRC exited {rc} without its verdict line '{want}' in {log} "
                         "(a deck run that did not finish)")
        if TRACEBACK in text:
            probs.append(f"the kit's DRC log {log} holds a Python traceback (a deck run that failed)")
    return per, probs


def judge(per, reports_written, density_ran, expect_density_fail, run_problems=()):
    """(ok, verdict, problems, density rules violated, other rules violated) of one run: per {rule: count} from
    the .lyrdb files, reports_written (any .lyrdb at all), density_ran (the density deck's report in its log),
    run_problems (kit_drc_step's: the run did not finish or a report could not be read; each fails)."""
    density_rules = sorted(k for k in per if DENSITY.match(k))
    other_rules = sorted(k for k in per if not DENSITY.match(k))
    problems = list(run_problems)
    if not reports_written:
        problems.append("no DRC report written")
    if not density_ran:
        problems.append("the density deck did not run (no density report in its log)")
    if expect_density_fail:
        ok = not problems and bool(density_rules) and not other_rules
        verdict = "fault caught" if ok else "FAULT NOT CAUGHT AS EXPECTED"
    else:
        ok = not problems and sum(per.values()) == 0
        verdict = "clean" if ok else "FAIL"
    return ok, verdict, problems, density_rules, other_rules


def density_report_ran(log_text):
    """The kit's density deck wrote its report into this log."""
    return "Density Report" in log_text


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--json")
    ap.add_argument("--expect-density-fail", action="store_true")
    ap.add_argument("--threads", type=int, default=2)
    ap.add_argument("--ihp", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2"))
    a = ap.parse_args()
    gds = Path(a.gds).resolve()
    if not gds.exists():
        sys.exit(f"block_drc: missing {gds}")
    rd = Path(a.dir).resolve()
    shutil.rmtree(rd, ignore_errors=True)
    rd.mkdir(parents=True)
    t = time.time()
    from check_steps import run  # the logged tool run of the layout checks (imports KLayout)
    rc, _ = run(["python3.13", str(Path(a.ihp) / "libs.tech/klayout/tech/drc/run_drc.py"), f"--path={gds}",
                 f"--topcell={a.top}", f"--run_dir={rd}", f"--density_thr={a.threads}"], rd / "run.log")
    dbs = sorted(str(p) for p in rd.glob("*.lyrdb"))
    per, run_probs = kit_drc_step(rc, rd)
    dlogs = list(rd.glob("*_density.log"))
    density_ran = any(density_report_ran(p.read_text(errors="replace")) for p in dlogs)
    dens = {}
    for p in dlogs:
        for m in re.finditer(r"(\w+)\s+Density % =\s*([\d.]+)%", p.read_text(errors="replace")):
            dens[m.group(1)] = float(m.group(2))
    ok, verdict, problems, density_rules, other_rules = judge(per, bool(dbs), density_ran, a.expect_density_fail,
                                                              run_probs)
    # drc_errors counts every problem as one more error (as flow/layout_check.py's): never 0 for a run that failed
    total = sum(per.values()) + len(problems)
    res = {"gds": str(gds), "top": a.top, "drc_errors": total, "drc_rules": per, "drc_exit": rc, "density_percent": dens,
           "density_rules_violated": density_rules, "other_rules_violated": other_rules, "problems": problems,
           "expect_density_fail": a.expect_density_fail, "verdict": verdict, "time_s": round(time.time() - t, 1)}
    out = Path(a.json) if a.json else rd / "block_drc.json"
    out.write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    print(f"{a.top}: full DRC deck with density: {total} violations {per if per else ''} -> {verdict} "
          f"({res['time_s']} s; densities % {dens})")
    for p in problems:
        print("  problem:", p)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
