#!/usr/bin/env python3
"""Judge a Netgen LVS run: 'Circuits match uniquely' in the report is not enough (Netgen says so
even with property errors: "Flow notes: IHP SG13G2 analog tool flow", section 6, Netgen LVS), so
also require no property error in the report's words and, in the JSON, empty badnets / badelements /
properties in every circuit entry.
Usage: netgen_check.py [--json out.json] netgen.out netgen.json ; exit 0 if clean.

The report must be whole: its one 'Final result:' line says 'Circuits match uniquely.' (a report
without it is a run that did not finish), and none of these appears: 'Property errors were found'
(a flat run), 'The following cells had property errors' (a hierarchical run writes this line alone,
after the final result), 'match uniquely with property errors' (one cell's comparison), 'Netlists
do not match', a failed pin matching. The JSON must be Netgen's: a list (or one object) holding at
least one circuit comparison (an entry naming the two circuits) with its badnets and badelements; an
empty list or object, or entries that compare nothing, are no verdict and fail. A missing, empty or
unreadable file fails, named."""
import json
import re
import sys
from pathlib import Path

import check_cli  # noqa: E402  (same folder)

FINAL = re.compile(r"^Final result:\s*(.*?)\s*$", re.M)
PROPERTY_WORDS = ("Property errors were found", "The following cells had property errors",
                  "match uniquely with property errors")


def _text(path, what):
    """(text, problem) of one input file: missing, empty or not text is a problem naming it."""
    p = Path(path)
    if not p.exists():
        return None, f"{what} {path}: missing"
    raw = p.read_bytes()
    if not raw.strip():
        return None, f"{what} {path}: empty"
    try:
        return raw.decode(), None
    except UnicodeDecodeError as e:
        return None, f"{what} {path}: not text ({e})"


def report_problems(report):
    txt, bad = _text(report, "report")
    if bad:
        return [bad]
    probs = []
    finals = FINAL.findall(txt)
    if not finals:
        probs.append(f"report {report}: no 'Final result:' line (Netgen did not finish, or not a Netgen report)")
    elif len(finals) > 1:
        probs.append(f"report {report}: {len(finals)} 'Final result:' lines (more than one run in one report)")
    elif finals[0] != "Circuits match uniquely.":
        probs.append(f"report: final result: {finals[0]}")
    for w in PROPERTY_WORDS:
        if w in txt:
            line = next(ln.strip() for ln in txt.splitlines() if w in ln)
            if w.startswith("The following cells"):  # the cells follow, one per line
                after = txt[txt.index(w):].splitlines()[1:]
                line += " " + ", ".join(ln.strip() for ln in after[:8] if ln.strip())
            probs.append(f"report: property errors ({line})")
    if "Netlists do not match" in txt:
        probs.append("report: netlists do not match")
    # pins: Netgen matches the netlists up to renaming and says so ("Netlists match uniquely") even
    # when two top-level pins are exchanged; the pin table then marks them and the final line says
    if "failed pin matching" in txt or "**Mismatch**" in txt:
        probs.append("report: pin matching failed (" + "; ".join(
            ln.strip() for ln in txt.splitlines() if "**Mismatch**" in ln)[:300] + ")")
    return probs


def json_problems(js):
    txt, bad = _text(js, "json")
    if bad:
        return [bad]
    try:
        data = json.loads(txt)
    except json.JSONDecodeError as e:
        return [f"json {js}: not JSON ({e})"]
    if not isinstance(data, (list, dict)):
        return [f"json {js}: a {type(data).__name__}, not Netgen's list of comparisons"]
    entries = data if isinstance(data, list) else [data]
    probs = []
    compared = 0
    for i, e in enumerate(entries):
        if not isinstance(e, dict):
            probs.append(f"json entry {i}: a {type(e).__name__}, not an object")
            continue
        pins = e.get("pins")
        if pins and any("(no matching pin)" in side for side in pins if isinstance(side, list)):
            probs.append(f"json {e.get('name', '?')}: pins without a match")
        if "name" not in e:  # Netgen's entries for the device classes: pins only
            continue
        compared += 1
        name = e["name"]
        if not (isinstance(name, list) and len(name) == 2 and all(isinstance(n, str) for n in name)):
            probs.append(f"json entry {i}: name {json.dumps(name)[:100]} is not the two circuits' names")
        for k in ("badnets", "badelements"):
            if k not in e:
                probs.append(f"json {json.dumps(name)[:100]}: no {k} (not a whole comparison)")
            elif not isinstance(e[k], list):
                probs.append(f"json {json.dumps(name)[:100]}: {k} = {json.dumps(e[k])[:100]} is not a list")
        for k in ("badnets", "badelements", "properties"):
            v = e.get(k)
            if v:
                probs.append(f"json {e.get('name', '?')}: {k} = {json.dumps(v)[:300]}")
    if not compared:
        probs.append(f"json {js}: no circuit comparison in it (an entry naming two circuits)")
    return probs


def judge(report, js):
    return report_problems(report) + json_problems(js)


def main(argv):
    return check_cli.run(argv, 2, __doc__, judge, "LVS (Netgen)")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
