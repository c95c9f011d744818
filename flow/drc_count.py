#!/usr/bin/env python3
"""Count DRC violations in KLayout report databases (.lyrdb): prints per-rule counts and a JSON
summary line; exit 1 if any violation or if any report cannot be read in full.
Usage: drc_count.py [--json out.json] file.lyrdb...

A report that cannot be read is never a count of 0: a missing or empty file, XML that does not parse
(a truncated report), a root other than <report-database>, no <categories> section or no category in
it (the deck's rules not listed), no <items> section, an item without a category or with one the
report does not declare, and a multiplicity that is not a positive whole number each give a problem
naming the report and what is wrong. count() folds each problem in as one violation under a key
that starts with PROBLEM_KEY, so every caller that sums the counts fails on it."""
import json
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

PROBLEM_KEY = "report problem: "


def _declared(cats, prefix=()):
    """Every category path of a <categories> element, as the forms an item may cite it in:
    'a'.'b' (quoted, as KLayout writes it) and a.b."""
    out = set()
    for c in cats.findall("category"):
        name = (c.findtext("name") or "").strip()
        if not name:
            continue
        path = prefix + (name,)
        out.add(".".join(f"'{p}'" for p in path))
        out.add(".".join(path))
        sub = c.find("categories")
        if sub is not None:
            out |= _declared(sub, path)
    return out


def read(path):
    """(per-rule counts, problems) of one report database; a problem names the report and what in
    it could not be read (the counts are then not a verdict)."""
    p = Path(path)
    if not p.exists():
        return {}, [f"{path}: missing (no DRC report)"]
    if p.stat().st_size == 0:
        return {}, [f"{path}: empty file"]
    try:
        root = ET.parse(p).getroot()
    except ET.ParseError as e:
        return {}, [f"{path}: not a complete XML report ({e})"]
    if root.tag != "report-database":
        return {}, [f"{path}: not a KLayout report database (its root is <{root.tag}>)"]
    probs = []
    cats = root.find("categories")
    declared = _declared(cats) if cats is not None else set()
    if cats is None:
        probs.append(f"{path}: no <categories> section")
    elif not declared:
        probs.append(f"{path}: no category in <categories> (the deck's rules are not listed)")
    items = root.find("items")
    if items is None:
        probs.append(f"{path}: no <items> section")
        return {}, probs
    per = {}
    for i, it in enumerate(items.findall("item"), 1):
        raw = (it.findtext("category") or "").strip()
        if not raw:
            probs.append(f"{path}: item {i} has no category")
            continue
        if declared and raw not in declared:
            probs.append(f"{path}: item {i}: category {raw} is not among the report's categories")
        cat = raw.strip("'")
        mult = it.findtext("multiplicity")
        try:
            m = int((mult or "").strip())
        except ValueError:
            m = None
        if m is None or m < 1:
            probs.append(f"{path}: item {i} ({cat}): multiplicity {mult!r} is not a positive count")
            continue
        per[cat] = per.get(cat, 0) + m
    return per, probs


def count(paths):
    """{rule: violations} over the reports; every problem of read() (and no report at all) is one
    more entry, PROBLEM_KEY + the problem, counted 1."""
    per = {}
    if not paths:
        per[PROBLEM_KEY + "no DRC report given"] = 1
    for p in paths:
        rules, probs = read(p)
        for k, v in rules.items():
            per[k] = per.get(k, 0) + v
        for pr in probs:
            per[PROBLEM_KEY + pr] = 1
    return per


def main(argv):
    out = None
    if len(argv) > 1 and argv[0] == "--json":
        out, argv = argv[1], argv[2:]
    if not argv:
        print("usage: drc_count.py [--json out.json] file.lyrdb...", file=sys.stderr)
        return 2
    per = count(argv)
    problems = sorted(k[len(PROBLEM_KEY):] for k in per if k.startswith(PROBLEM_KEY))
    rules = {k: v for k, v in per.items() if not k.startswith(PROBLEM_KEY)}
    total = sum(rules.values())
    for k in sorted(rules):
        print(f"{k}: {rules[k]}")
    for p in problems:
        print(f"problem: {p}")
    print(f"total: {total}" + (f"; {len(problems)} report problem(s): not a clean count" if problems else ""))
    if out:
        with open(out, "w") as f:
            json.dump({"drc_errors": total + len(problems), "rules": rules, "problems": problems, "reports": argv},
                      f, indent=1, sort_keys=True)
    return 1 if total or problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
