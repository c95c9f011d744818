#!/usr/bin/env python3
"""Choose the smallest channel lengths that still hold the specification table (the brief's variant
family: "the generator choosing the smallest lengths that still hold the table").

Greedy search, one length group at a time, down a ladder of candidate lengths; a candidate is kept only
if the full sign-off check passes, schematic AND post-layout (every bench at 11 corner/temperature
conditions, 60-run Monte Carlo, class-A reference, layout DRC/LVS/area, Magic extraction): `make pex-check`
with the trial variant. (Schematic alone is not enough: a first search that accepted on the schematic
check chose a variant whose post-layout Monte Carlo offset failed, 11.35 vs 9.74 mV.)
The first failing step ends the group's descent (the rows depend monotonically on length in the
directions that matter: offset, Early voltage and mirror accuracy all get worse as L shrinks).
Monte Carlo rows get a guard band: a 3-sigma figure estimated from 60 runs has a relative standard error
of about 1/sqrt(2*60) = 9 %, so a trial passes only if its MC rows keep at least MC_GUARD (10 %) of their
limit as margin, schematic and post-layout (the table's limits themselves are not touched).
Groups, in order of the area they hold: tail/bias, output mirror, input pair, NL-CM (load = cascode =
output, which must stay equal: see params.rs).

  shrink_lengths.py --variant variants/default.toml --name default_min --out variants/default_min.toml

Writes the chosen variant (atomically) with the search log in its header comment; every trial's
measured verdict is kept in build/shrink/<name>/log.json.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

LADDERS = {
    "tail": [8000, 6000, 4000, 3000, 2000, 1500],
    "out_mirror": [4000, 3000, 2000, 1500, 1000],
    "input": [2000, 1500, 1000, 700, 500],
    "load": [1000, 700, 500, 350, 250],
}
# Lengths that must move together (eq. 6 and K assume equal channel lengths in the NL-CM).
TIED = {"load": ["load", "cascode", "output"]}
MC_GUARD = 0.10
MC_ROWS = ("offset_3sigma", "pm_mc")


def render(base_text, name, lengths):
    text = re.sub(r'^name = ".*"', f'name = "{name}"', base_text, count=1, flags=re.M)
    for key, val in lengths.items():
        text, n = re.subn(rf"^{key} = \d+", f"{key} = {val}", text, count=1, flags=re.M)
        if n != 1:
            raise SystemExit(f"shrink: lengths_nm.{key} not found in the base variant")
    return text


def trial(base_text, name, lengths, workdir, jobs):
    path = workdir / f"{name}.toml"
    path.write_text(render(base_text, name, lengths))
    t0 = time.time()
    r = subprocess.run(["make", "--no-print-directory", f"-j{jobs}", "pex-check", f"VARIANT={name}",
                        f"VARIANT_FILE={path}"], cwd=ROOT, capture_output=True, text=True)
    rep_path = ROOT / "build" / name / "report.json"
    failed = []
    if rep_path.exists():
        rep = json.loads(rep_path.read_text())
        failed = rep.get("failed_rows", []) + [f"{r} (post-layout)" for r in rep.get("post_layout_failed_rows", [])]
        if r.returncode == 0:
            for col in ("entries", "post_layout_entries"):
                for e in rep.get(col) or []:
                    if e["row"] in MC_ROWS and e.get("margin") is not None and e["margin"] < MC_GUARD * abs(e["limit"]):
                        failed.append(f"{e['row']} inside the MC guard band ({e['measured']:.3g} vs {e['limit']:.3g},"
                                      f" {'post-layout' if col.startswith('post') else 'schematic'})")
    if r.returncode != 0 and not failed:
        lines = (r.stdout + r.stderr).strip().splitlines()
        why = next((l for l in lines if "error:" in l), lines[-1] if lines else "?")
        failed = ["flow error: " + why.split("error: ")[-1][:200]]
    return {"name": name, "lengths": dict(lengths), "pass": r.returncode == 0 and not failed, "failed_rows": failed,
            "seconds": round(time.time() - t0, 1)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--variant", required=True)
    ap.add_argument("--name", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    a = ap.parse_args(argv)
    base_text = Path(a.variant).read_text()
    base = tomllib.loads(base_text)
    lengths = dict(base["lengths_nm"])
    workdir = ROOT / "build" / "shrink" / a.name
    workdir.mkdir(parents=True, exist_ok=True)
    log = []
    k = 0
    for group, ladder in LADDERS.items():
        for cand in [c for c in ladder if c < lengths[group]]:
            k += 1
            trial_lengths = dict(lengths)
            for key in TIED.get(group, [group]):
                trial_lengths[key] = cand
            res = trial(base_text, f"{a.name}_t{k}", trial_lengths, workdir, a.jobs)
            res["group"] = group
            log.append(res)
            print(f"shrink: {group} -> {cand} nm: {'PASS' if res['pass'] else 'FAIL ' + ','.join(res['failed_rows'])}"
                  f" ({res['seconds']} s)", flush=True)
            (workdir / "log.json").write_text(json.dumps(log, indent=1))
            if not res["pass"]:
                break
            lengths = trial_lengths
    header = [f"# Chosen by tools/shrink_lengths.py from {a.variant}: the smallest lengths on the ladders that",
              "# still pass the full sign-off, schematic and post-layout (11 conditions, 60-run MC, class-A, layout).",
              "# Search log (group -> length: verdict):"]
    header += [f"#   {r['group']} -> {r['lengths'][r['group']]} nm: "
               f"{'pass' if r['pass'] else 'FAIL ' + ','.join(r['failed_rows'])}" for r in log]
    body = render(base_text, a.name, lengths)
    body = "\n".join(l for l in body.splitlines() if not l.startswith("# Default variant")) + "\n"
    out = Path(a.out)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text("\n".join(header) + "\n" + body)
    os.replace(tmp, out)
    print(f"shrink: wrote {out}: lengths {lengths}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
