#!/usr/bin/env python3
"""Planted layout fault: the spec check must FAIL in the post-layout column on the expected row.

  pex_expect.py --variant-file tests/cases/variants/pex_cap_node_a.toml --variant pex_cap_node_a \
      --results build/default/results_short.json --class-a build/default/class_a/results_short.json \
      --post-layout build/pex_cap_node_a/results_post_short.json --report build/pex_cap_node_a/report_post_short.json

The row comes from the variant file's "# expect-fail-post-layout: <row>" line. Runs
tools/spec_check.py (its --post-layout option), then reads the report it wrote: exit 0 only if
the schematic column passes (the fault is in the layout only) and the post-layout column fails on
that row; prints the measured figures of the row either way.
"""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def expected_row(variant_file):
    m = re.search(r"^#\s*expect-fail-post-layout:\s*(\S+)", Path(variant_file).read_text(), re.M)
    if not m:
        raise SystemExit(f"{variant_file}: no '# expect-fail-post-layout: <row>' line")
    return m.group(1)


def verdict(report, row):
    """(ok, message) from a spec_check report with a post-layout column."""
    pe = [e for e in report.get("post_layout_entries") or [] if e["row"] == row]
    if not pe:
        return False, f"row {row} not in the post-layout column (was --post-layout given?)"
    figs = ", ".join(f"{e['condition']}: {e['measured'] if e['measured'] is None else round(e['measured'], 3)}"
                     f" vs {e['limit'] if e['limit'] is None else round(e['limit'], 3)} {e['status']}" for e in pe)
    sch_fail = report.get("failed_rows", [])
    if sch_fail:
        return False, f"schematic column fails too ({sch_fail}): not a layout-only fault; post-layout {row}: {figs}"
    if row in report.get("post_layout_failed_rows", []):
        return True, f"EXPECTED LAYOUT FAULT CAUGHT post-layout on row {row}: {figs}"
    return False, (f"LAYOUT FAULT NOT CAUGHT: post-layout row {row} passes ({figs}); post-layout failed rows: "
                   f"{report.get('post_layout_failed_rows') or 'none'}")


def cap_delta(caps_ref, caps_fault, node):
    """Extracted capacitance on node (fF) in the reference and the faulty layout, and its increase."""
    r = caps_ref["nodes"].get(node, {}).get("total_ff", 0.0)
    f = caps_fault["nodes"].get(node, {}).get("total_ff", 0.0)
    return r, f, f - r


def main_visible(argv):
    """pex_expect.py visible --ref build/default/pex_caps.json --fault build/F/pex_caps.json --node a
    --min-ff 10: the planted capacitance must show up on the node in the extracted netlist."""
    ap = argparse.ArgumentParser(prog="pex_expect.py visible")
    ap.add_argument("--ref", required=True)
    ap.add_argument("--fault", required=True)
    ap.add_argument("--node", default="a")
    ap.add_argument("--min-ff", type=float, required=True)
    a = ap.parse_args(argv)
    r, f, d = cap_delta(json.loads(Path(a.ref).read_text()), json.loads(Path(a.fault).read_text()), a.node)
    msg = f"extracted C({a.node}): reference {r:.2f} fF, faulty layout {f:.2f} fF, increase {d:.2f} fF (needs >= {a.min_ff:g})"
    if d >= a.min_ff:
        print("PLANTED CAPACITANCE SEEN BY THE EXTRACTION: " + msg)
        return 0
    print("PLANTED CAPACITANCE NOT SEEN BY THE EXTRACTION: " + msg)
    return 1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "visible":
        return main_visible(argv[1:])
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--variant-file", required=True)
    ap.add_argument("--variant", required=True)
    ap.add_argument("--results", required=True)
    ap.add_argument("--class-a", required=True)
    ap.add_argument("--post-layout", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--python", default=sys.executable)
    a = ap.parse_args(argv)
    row = expected_row(a.variant_file)
    p = subprocess.run([a.python, str(ROOT / "tools" / "spec_check.py"), "--variant", a.variant,
                        "--results", a.results, "--class-a", a.class_a, "--post-layout", a.post_layout,
                        "--report", a.report], cwd=ROOT, capture_output=True, text=True)
    print(p.stdout)
    if p.returncode == 2 or not Path(a.report).exists():
        print(p.stderr, file=sys.stderr)
        print("spec_check could not run", file=sys.stderr)
        return 1
    ok, msg = verdict(json.loads(Path(a.report).read_text()), row)
    print(msg)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
