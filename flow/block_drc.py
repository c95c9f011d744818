#!/usr/bin/env python3.13
"""The kit's full DRC deck WITH its density rules on a finished (filled) block (issue 12).

  python3.13 flow/block_drc.py --gds X.gds --top CELL --dir RUN_DIR [--json out.json]
        [--expect-density-fail] [--threads 2] [--ihp $IHP]

Runs libs.tech/klayout/tech/drc/run_drc.py on the whole deck (main + extra rules + density; no
rule switched off) and counts the violations from every .lyrdb it writes (never from the exit
code). The density part must have run: its log must carry the deck's density report, else the run
counts as failed. Verdicts:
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
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import drc_count  # noqa: E402

# rule names of the kit's density deck (rule_decks/density.drc)
DENSITY = re.compile(r"^(AFil\.g\d?|GFil\.g|M\d\.[jk]|M\dFil\.[hk]|TM\d\.[cd]|LBE\.i)$")


def judge(per, reports_written, density_ran, expect_density_fail):
    """(ok, verdict, problems, density rules violated, other rules violated) of one run: per {rule: count} from
    the .lyrdb files, reports_written (any .lyrdb at all), density_ran (the density deck's report in its log)."""
    density_rules = sorted(k for k in per if DENSITY.match(k))
    other_rules = sorted(k for k in per if not DENSITY.match(k))
    problems = []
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
    with open(rd / "run.log", "w") as f:
        subprocess.run(["python3.13", str(Path(a.ihp) / "libs.tech/klayout/tech/drc/run_drc.py"), f"--path={gds}",
                        f"--topcell={a.top}", f"--run_dir={rd}", f"--density_thr={a.threads}"],
                       stdout=f, stderr=subprocess.STDOUT)
    dbs = sorted(str(p) for p in rd.glob("*.lyrdb"))
    per = drc_count.count(dbs) if dbs else {}
    dlogs = list(rd.glob("*_density.log"))
    density_ran = any(density_report_ran(p.read_text(errors="replace")) for p in dlogs)
    dens = {}
    for p in dlogs:
        for m in re.finditer(r"(\w+)\s+Density % =\s*([\d.]+)%", p.read_text(errors="replace")):
            dens[m.group(1)] = float(m.group(2))
    total = sum(per.values())
    ok, verdict, problems, density_rules, other_rules = judge(per, bool(dbs), density_ran, a.expect_density_fail)
    res = {"gds": str(gds), "top": a.top, "drc_errors": total, "drc_rules": per, "density_percent": dens,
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
