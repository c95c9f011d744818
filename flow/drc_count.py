#!/usr/bin/env python3
"""Count DRC violations in KLayout report databases (.lyrdb): prints per-rule counts and a JSON
summary line; exit 1 if any violation. Usage: drc_count.py [--json out.json] file.lyrdb..."""
import json
import sys
import xml.etree.ElementTree as ET


def count(paths):
    per = {}
    for p in paths:
        root = ET.parse(p).getroot()
        items = root.find("items")
        if items is None:
            continue
        for it in items.findall("item"):
            cat = (it.findtext("category") or "?").strip().strip("'")
            mult = int(it.findtext("multiplicity") or 1)
            per[cat] = per.get(cat, 0) + mult
    return per


def main(argv):
    out = None
    if len(argv) > 1 and argv[0] == "--json":
        out, argv = argv[1], argv[2:]
    if not argv:
        print("usage: drc_count.py [--json out.json] file.lyrdb...", file=sys.stderr)
        return 2
    per = count(argv)
    total = sum(per.values())
    for k in sorted(per):
        print(f"{k}: {per[k]}")
    print(f"total: {total}")
    if out:
        with open(out, "w") as f:
            json.dump({"drc_errors": total, "rules": per, "reports": argv}, f, indent=1, sort_keys=True)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
