#!/usr/bin/env python3
"""Where each limited row has its thinnest margin, from the committed datasheets (full sign-offs): the short
form that CI runs holds every limited row there (tools/benchplan.py reads the file this writes).

For every committed datasheet of a variant (docs/datasheets/<v>.md) and every row of its table with a limit
(spec/spec.toml or spec/two_stage.toml, kind min or max), the 'worst margin (at)' cell names the condition
(tt_27, ss_85_vdd1p08_cm0p4, ...) or the Monte Carlo set (mc fs_mismatch n=60 -> mc:fs_mismatch); the layout
row has none. The file is spec/worst_conditions.toml, one table per variant.

  worst_conditions.py write     rewrite spec/worst_conditions.toml from the committed datasheets
  worst_conditions.py check     exit 1 when the committed file differs from what the datasheets say (stale)
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spec_check  # noqa: E402  (row labels as the datasheet prints them)
import variant_files  # noqa: E402

OUT = ROOT / "spec" / "worst_conditions.toml"
AT = re.compile(r"\(([^)]*)\)\s*$")


def table_rows(text):
    """Cells of the datasheet's main table (the one headed row | unit | brief | limit), \\| unescaped."""
    rows, inside = [], False
    for line in text.splitlines():
        if line.startswith("| row | unit | brief | limit"):
            inside = True
            continue
        if inside:
            if not line.startswith("|"):
                break
            cells = [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
            if not all(re.fullmatch(r":?-+:?", c) for c in cells):
                rows.append(cells)
    return rows


def worst_of(ds, vfile):
    """{row id: condition or 'mc:<set>'} of one datasheet."""
    v = tomllib.loads(vfile.read_text())
    spec = tomllib.loads((ROOT / "spec" / ("two_stage.toml" if v.get("topology") == "two_stage" else "spec.toml"))
                         .read_text())["row"]
    cells = {r[0]: r for r in table_rows(ds.read_text())}
    out = {}
    for row in spec:
        if row["kind"] not in ("min", "max") or row["where"] == "layout":
            continue
        r = cells.get(spec_check.row_label(row, v.get("load_class_pf")))
        if r is None:
            raise SystemExit(f"worst_conditions: {ds.name} has no row {row['id']}")
        m = AT.search(r[7])
        if not m:
            raise SystemExit(f"worst_conditions: {ds.name} row {row['id']}: no condition in {r[7]!r}")
        at = m.group(1)
        out[row["id"]] = f"mc:{at.split()[1]}" if at.startswith("mc ") else at
    return out


def derive():
    table = {}
    for ds in sorted((ROOT / "docs" / "datasheets").glob("*.md")):
        vf = variant_files.find(ds.stem)
        if vf is None or "tests/cases" in str(vf):
            continue  # the tile's page, and nothing but committed variants
        table[ds.stem] = worst_of(ds, vf)
    return table


def render(table):
    lines = ["# Where each limited row of each committed variant has its thinnest margin in the full sign-off",
             "# (its committed datasheet's 'worst margin (at)'). Written by `python3 tools/worst_conditions.py write`;",
             "# do not edit: a test fails when it is stale against docs/datasheets/. tools/benchplan.py adds these",
             "# conditions (and Monte Carlo sets) to the short form that CI runs; a variant without a table takes",
             "# the default's.", ""]
    for v, rows in table.items():
        lines.append(f"[{v}]")
        lines += [f'{k} = "{c}"' for k, c in rows.items()]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cmd", choices=("write", "check"))
    a = ap.parse_args(argv)
    text = render(derive())
    if a.cmd == "write":
        tmp = OUT.with_suffix(".tmp")
        tmp.write_text(text)
        tmp.replace(OUT)
        print(f"worst_conditions: {OUT}")
        return 0
    if not OUT.exists() or OUT.read_text() != text:
        print(f"worst_conditions: {OUT} is stale against docs/datasheets/ (run tools/worst_conditions.py write)")
        return 1
    print(f"worst_conditions: {OUT} is current")
    return 0


if __name__ == "__main__":
    sys.exit(main())
