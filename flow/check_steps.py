"""Steps the layout checks share (flow/layout_check.py for one OTA, flow/tile_check.py for the tile):
a logged tool run, the kit's KLayout LVS and the Magic + Netgen LVS judged, and the planted-fault
verdict. Imported by those scripts (python3.13 flow/<script>.py puts flow/ first on the path)."""
import argparse
import os
import shutil
import subprocess
import time
from pathlib import Path

import lvs_check
import netgen_check

HERE = Path(__file__).resolve().parent


def check_args(doc, checks):
    """The arguments of a layout check: --dir, --cell, --ihp, --checks (default checks), --expect-fail."""
    ap = argparse.ArgumentParser(description=doc, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--ihp", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2"))
    ap.add_argument("--checks", default=checks)
    ap.add_argument("--expect-fail", default="")
    return ap


def run(cmd, log, env=None, cwd=None):
    t = time.time()
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    return r.returncode, round(time.time() - t, 2)


def fresh(rd):
    shutil.rmtree(rd, ignore_errors=True)
    rd.mkdir(parents=True)
    return rd


# the words every problem of a run that did not finish carries: such a check judged nothing, so under a planted
# fault (expect) it is not a catch (verdict's unjudged)
UNFINISHED = "a run that did not finish"


def exit_problem(tool, rc, log):
    """The problem of a tool run that exited rc (None when it exited 0)."""
    return None if rc == 0 else f"{tool} exited {rc} ({UNFINISHED}; see {log})"


def unfinished(problems):
    """True when one of the problems is a run that did not finish (it judged nothing)."""
    return any(UNFINISHED in p for p in problems)


def klayout_lvs(ihp, gds, cdl, cell, rd, extra=(), any_db=False):
    """The kit's LVS of gds against cdl in the folder rd: (problems, seconds). any_db: judge the first
    *.lvsdb written (the deep mode names it after the layout), else <cell>.lvsdb. The kit's run_lvs.py
    exits 0 on a match and on a mismatch alike (the database tells them apart): a non-zero exit is a
    run that did not finish and fails, whatever database it left."""
    fresh(rd)
    rc, t = run(["python3.13", str(ihp / "libs.tech/klayout/tech/lvs/run_lvs.py"), f"--layout={gds}",
                 f"--netlist={cdl}", f"--topcell={cell}", f"--run_dir={rd}", *extra], rd / "run.log")
    dbs = sorted(rd.glob("*.lvsdb")) if any_db else [db for db in [rd / f"{cell}.lvsdb"] if db.exists()]
    probs = [p for p in [exit_problem("the kit's LVS (run_lvs.py)", rc, rd / "run.log")] if p]
    return probs + (lvs_check.judge(str(dbs[0])) if dbs else [f"the kit's LVS wrote no lvsdb in {rd} ({UNFINISHED})"]), t


def netgen_lvs(ihp, gds, spice, cell, rd, env_extra=None):
    """Magic extraction of gds (flow/magic_lvs.tcl) and Netgen against spice in the folder rd:
    (problems, magic seconds, netgen seconds). Magic and Netgen exit 0 whether the netlists match or
    not (the report tells): a non-zero exit of either fails."""
    fresh(rd)
    env = dict(os.environ, LVS_GDS=str(gds), LVS_CELL=cell, LVS_DIR=str(rd), **(env_extra or {}))
    rc, t1 = run(["magic", "-dnull", "-noconsole", "-rcfile", str(ihp / "libs.tech/magic/ihp-sg13g2.magicrc"),
                  str(HERE / "magic_lvs.tcl")], rd / "magic.log", env=env)
    ext = rd / f"{cell}_magic.spice"
    shutil.copy(ihp / "libs.tech/netgen/ihp-sg13g2_setup.tcl", rd / "setup.tcl")
    t2 = 0.0
    probs = [p for p in [exit_problem("Magic", rc, rd / "magic.log")] if p]
    log = (rd / "magic.log").read_text(errors="replace") if (rd / "magic.log").exists() else ""
    if not ext.exists() or f"MAGIC-LVS-DONE {cell}" not in log:
        return probs + [f"magic extraction failed: no {ext.name} or no 'MAGIC-LVS-DONE {cell}' in magic.log ({UNFINISHED})"], t1, t2
    rc, t2 = run(["netgen", "-batch", "lvs", f"{ext} {cell}", f"{spice} {cell}", "setup.tcl",
                  "netgen.out", "-json"], rd / "netgen.log", cwd=rd)
    probs += [p for p in [exit_problem("Netgen", rc, rd / "netgen.log")] if p]
    # netgen_check names a missing, empty or unreadable report or JSON itself
    return probs + netgen_check.judge(str(rd / "netgen.out"), str(rd / "netgen.json")), t1, t2


def verdict(passed, expect, need_some=False, unjudged=()):
    """(ok, verdict): with expect (a planted fault), every expected check ran to its end and FAILED (a check in
    unjudged, whose run did not finish, caught nothing) and every other passed; else every check passed
    (need_some: and at least one ran)."""
    if expect:
        missing = [c for c in expect if c not in passed]
        caught = [c for c in expect if passed.get(c) is False and c not in unjudged]
        others_bad = [c for c, ok in passed.items() if c not in expect and not ok]
        ok = not missing and len(caught) == len(expect) and not others_bad
        return ok, "fault caught" if ok else "FAULT NOT CAUGHT AS EXPECTED"
    ok = (bool(passed) or not need_some) and all(passed.values())
    return ok, "clean" if ok else "FAIL"
