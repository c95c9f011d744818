#!/usr/bin/env python3.13
"""The LVS of a block as its users place it (flow/lvs_use.py) on one design, clean and under the planted LVS
faults of the design in the one fixed list tests/faults/list.toml (its [[lvs_fault]] tables; issue 33, parts 3
and 4), each applied to a copy. On each of the default, ts_cl160 and the tile the list holds:

  port_swap  the block's first two ports exchanged in its .subckt line (CDL and SPICE): the kit's KLayout
             LVS (flat, its default mode, as a user runs it) and Netgen must fail
  w_1p1      M1's W x1.011 on the schematic side: KLayout (flat) and Netgen must fail
  l_1p1      M1's L x1.011 on the schematic side: KLayout (flat) and Netgen must fail
  w_0p5      M1's W x1.005 on the schematic side: KLayout (flat) must fail; Netgen matches (its tolerance,
             the kit's setup, is 1 % on W and L), and a Netgen failure there is reported as a change
(ids of ts_cl160's and the tile's with ts_ and tile_ before them). The design is the list's [[design]] whose
cell is --cell. The clean run holds every flow, deep mode included; a damage runs the flows its entry names
(must_fail and must_match: KLayout flat and Netgen for each of these, not deep mode again, about 1 CPU-min less
on the three designs).

  python3.13 tests/lvs_use_faults.py --dir build/<design> --cell CELL --out build/lvs_use/<design> [--ihp ...]

The clean run reads the design folder; each fault copies CELL.gds, .cdl, .spice and .sym to
<out>/<fault>/design, applies its script there and runs flow/lvs_use.py on the copy (its Netgen flow on the
clean run's Magic extraction, --magic-from: the scripts change the netlists only, and flow/lvs_use.py
refuses the extraction unless the wrapper GDS is byte-identical). A fault is caught when
every flow it names ran to its end and failed, and every flow it expects to match matched. The damage
scripts in tests/faults/lvs/ must be exactly those the list names (a missing, unknown or unreadable script
fails), and a list that is missing, garbled or cut short, or names no LVS fault of the design, fails.
Exit 0 only when the clean run matches in every flow and every fault is caught; <out>/lvs_use_faults.json
records each case."""
import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIST = ROOT / "tests" / "faults" / "list.toml"
FAULT_DIR = ROOT / "tests" / "faults" / "lvs"
HELPERS = {"netlist_edit.py"}  # imported by the damage scripts, damages nothing itself
sys.path.insert(0, str(ROOT / "tests" / "faults"))
import run_faults  # noqa: E402  (the one list's reader)

FLOWS = run_faults.LVS_FLOWS
HEADER = "# DELIBERATE TEST BUG"


def lvs_faults(cell, list_path=LIST):
    """(design name, {fault id: (script name, flows that must fail, flows that must match)}, problems) of the
    list's [[lvs_fault]] tables of the design whose cell is `cell`, in the list's order; the problems name a list
    that cannot be read, a cell of no design and a design without LVS faults (then the faults are empty)."""
    try:
        designs, faults = run_faults.load_lvs(list_path, ROOT)
    except run_faults.ListError as e:
        return None, {}, [str(e)]
    name = next((n for n, d in designs.items() if d["cell"] == cell), None)
    if name is None:
        return None, {}, [f"{list_path}: no [[design]] whose cell is {cell}"]
    mine = {f["id"]: (Path(f["script"]).name, tuple(f["must_fail"]), tuple(f["must_match"]))
            for f in faults if f["design"] == name}
    return name, mine, ([] if mine else [f"{list_path}: no [[lvs_fault]] of {name}"])


def fault_list_problems(folder=FAULT_DIR, list_path=LIST):
    """Problems of the folder of damage scripts against the list's [[lvs_fault]] tables (all designs): each named
    script present, opening (after its #! line) with the deliberate-test-bug header; no script in the folder
    that the list does not name; a list that cannot be read."""
    try:
        _, faults = run_faults.load_lvs(list_path, ROOT)
    except run_faults.ListError as e:
        return [str(e)]
    named = sorted({Path(f["script"]).name for f in faults})
    probs = []
    have = {p.name for p in Path(folder).glob("*.py")} - HELPERS
    for s in named:
        p = Path(folder) / s
        if not p.exists():
            probs.append(f"damage script {p} missing")
            continue
        lines = p.read_text(errors="replace").splitlines()
        first = lines[1] if lines and lines[0].startswith("#!") and len(lines) > 1 else (lines[0] if lines else "")
        if not first.startswith(HEADER):
            probs.append(f"damage script {p}: does not open with '{HEADER}'")
    for extra in sorted(have - set(named)):
        probs.append(f"damage script {Path(folder) / extra} is named by no [[lvs_fault]] of {list_path}")
    for h in HELPERS:
        if not (Path(folder) / h).exists():
            probs.append(f"helper {Path(folder) / h} missing")
    return probs


def judge_case(res, must_fail, must_match):
    """Problems of one case's flow/lvs_use.py results (its JSON, None when it wrote none)."""
    if not isinstance(res, dict) or not isinstance(res.get("flows"), dict):
        return ["flow/lvs_use.py wrote no results"]
    probs = []
    for f in must_fail:
        r = res["flows"].get(f)
        if r is None:
            probs.append(f"{f}: not run")
        elif not r.get("finished"):
            probs.append(f"{f}: its run did not finish (caught nothing): {r.get('problems', [])[:2]}")
        elif r.get("match") or not r.get("problems"):
            probs.append(f"{f}: matched (the fault was not caught)")
    for f in must_match:
        r = res["flows"].get(f)
        if r is None:
            probs.append(f"{f}: not run")
        elif not r.get("match"):
            probs.append(f"{f}: failed where it is expected to match: {r.get('problems', [])[:3]}")
    return probs


def run_lvs_use(d, cell, out, ihp, log, extra=()):
    """flow/lvs_use.py on folder d: (exit code, its results or None)."""
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    with open(log, "w") as f:
        rc = subprocess.run(["python3.13", str(ROOT / "flow" / "lvs_use.py"), "--dir", str(d), "--cell", cell,
                             "--out", str(out), "--ihp", str(ihp), *extra], stdout=f, stderr=subprocess.STDOUT).returncode
    try:
        return rc, json.loads((out / "lvs_use.json").read_text())
    except (OSError, ValueError):
        return rc, None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--ihp", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2"))
    ap.add_argument("--list", default=str(LIST), help="the fault list (default tests/faults/list.toml)")
    a = ap.parse_args(argv)
    d, out, cell, ihp = Path(a.dir).resolve(), Path(a.out).resolve(), a.cell, Path(a.ihp)
    out.mkdir(parents=True, exist_ok=True)
    design, faults, bad = lvs_faults(cell, a.list)
    report = {"cell": cell, "design": design, "dir": str(d), "cases": {}}
    bad += [p for p in fault_list_problems(FAULT_DIR, a.list) if p not in bad]
    for p in bad:
        print(f"lvs_use_faults: {p}")
    rc, res = run_lvs_use(d, cell, out / "clean", ihp, out / "clean.log")
    probs = judge_case(res, (), FLOWS) + ([] if rc == 0 or not res else [f"flow/lvs_use.py exited {rc}"])
    if res is None:
        probs.append(f"flow/lvs_use.py exited {rc} and wrote no results (see {out / 'clean.log'})")
    report["cases"]["clean"] = {"problems": probs, "flows": (res or {}).get("flows")}
    bad += [f"clean: {p}" for p in probs]
    for fault, (script, must_fail, must_match) in faults.items():
        script = FAULT_DIR / script
        copy = out / fault / "design"
        shutil.rmtree(out / fault, ignore_errors=True)
        copy.mkdir(parents=True)
        for ext in ("gds", "cdl", "spice", "sym"):
            shutil.copy(d / f"{cell}.{ext}", copy)
        if not script.exists():
            report["cases"][fault] = {"problems": ["damage script missing"]}
            continue  # named by fault_list_problems
        r = subprocess.run([sys.executable, str(script), str(copy), cell], capture_output=True, text=True)
        if r.returncode != 0:
            probs = [f"the damage script exited {r.returncode}: {(r.stderr or r.stdout).strip()[-300:]}"]
        else:
            flows = [f for f in FLOWS if f in must_fail + must_match]
            rc, res = run_lvs_use(copy, cell, out / fault / "lvs", ihp, out / fault / "lvs.log",
                                  ("--magic-from", str(out / "clean"), "--flows", ",".join(flows)))
            probs = judge_case(res, must_fail, must_match)
            if res is not None and rc != (0 if not must_fail else 1):
                probs.append(f"flow/lvs_use.py exited {rc}")
        report["cases"][fault] = {"must_fail": list(must_fail), "must_match": list(must_match), "problems": probs,
                                  "flows": (res or {}).get("flows") if r.returncode == 0 else None}
        bad += [f"{fault}: {p}" for p in probs]
    report["ok"] = not bad
    (out / "lvs_use_faults.json").write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    for case, c in report["cases"].items():
        fl = c.get("flows") or {}
        print(f"{cell} {case}: " + ", ".join(f"{k}={'match' if v.get('match') else 'FAIL'}" for k, v in fl.items())
              + (f" -> {'caught' if not c['problems'] else 'NOT CAUGHT'}" if case != "clean" else
                 f" -> {'clean' if not c['problems'] else 'FAIL'}"))
        for p in c["problems"]:
            print(f"  {p}")
    print(f"lvs_use_faults {cell}: {'every fault caught, clean run matched' if not bad else 'FAIL'} "
          f"({out / 'lvs_use_faults.json'})")
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
