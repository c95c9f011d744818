#!/usr/bin/env python3
"""Judge a Netgen LVS run: 'Circuits match uniquely' in the report is not enough (Netgen says so
even with property errors, flow-notes sec. 6), so also require no 'Property errors were found'
and, in the JSON, empty badnets / badelements / properties in every circuit entry.
Usage: netgen_check.py [--json out.json] netgen.out netgen.json ; exit 0 if clean."""
import json
import sys

import check_cli  # noqa: E402  (same folder)


def judge(report, js):
    probs = []
    txt = open(report).read()
    if "Circuits match uniquely" not in txt and "Netlists match uniquely" not in txt:
        probs.append("report: circuits do not match uniquely")
    if "Property errors were found" in txt:
        probs.append("report: property errors were found")
    if "Netlists do not match" in txt:
        probs.append("report: netlists do not match")
    # pins: Netgen matches the netlists up to renaming and says so ("Netlists match uniquely") even
    # when two top-level pins are exchanged; the pin table then marks them and the final line says
    if "failed pin matching" in txt or "**Mismatch**" in txt:
        probs.append("report: pin matching failed (" + "; ".join(
            l.strip() for l in txt.splitlines() if "**Mismatch**" in l)[:300] + ")")
    data = json.load(open(js))
    entries = data if isinstance(data, list) else [data]
    for e in entries:
        if not isinstance(e, dict):
            continue
        pins = e.get("pins")
        if pins and any("(no matching pin)" in side for side in pins if isinstance(side, list)):
            probs.append(f"json {e.get('name', '?')}: pins without a match")
        for k in ("badnets", "badelements", "properties"):
            v = e.get(k)
            if v:
                probs.append(f"json {e.get('name', '?')}: {k} = {json.dumps(v)[:300]}")
    return probs


def main(argv):
    return check_cli.run(argv, 2, __doc__, judge, "LVS (Netgen)")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
