#!/usr/bin/env python3
"""Planted layout fault: the spec check must FAIL in the post-layout column on the expected row.

  pex_expect.py --variant-file tests/cases/variants/pex_cap_node_a.toml --variant pex_cap_node_a \
      --results build/default/results_short.json --class-a build/default/class_a/results_short.json \
      --post-layout build/pex_cap_node_a/results_post_short.json --report build/pex_cap_node_a/report_post_short.json

The row comes from the variant file's "# expect-fail-post-layout: <row>" line. Runs
tools/spec_check.py (its --post-layout option), then reads the report it wrote: exit 0 only if
the schematic column passes (the fault is in the layout only) and the post-layout column fails on
that row on a measured figure past its limit (an entry failing for want of a figure is no catch); prints the
measured figures of the row either way. Each results file and the variant file is read here first: one missing
or garbled stops the verdict naming it.
"""
import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def _finite(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def expected_row(variant_file):
    p = Path(variant_file)
    try:
        text = p.read_text()
    except FileNotFoundError:
        raise SystemExit(f"pex_expect: FAIL: the fault's variant file {p} missing") from None
    except (OSError, UnicodeDecodeError) as e:
        raise SystemExit(f"pex_expect: FAIL: the fault's variant file {p} unreadable ({e})") from None
    m = re.search(r"^#\s*expect-fail-post-layout:\s*(\S+)", text, re.M)
    if not m:
        raise SystemExit(f"pex_expect: FAIL: the fault's variant file {variant_file}: no "
                         f"'# expect-fail-post-layout: <row>' line")
    return m.group(1)


def read_results(path, what):
    """A results file the gate will read, read here first: a missing or garbled one (not JSON, not an object, no
    conditions table) stops the verdict naming it, whatever the gate's report then says."""
    p = Path(path)
    if not p.exists():
        raise SystemExit(f"pex_expect: FAIL: {what} results {p} missing: no fault can be caught without them")
    try:
        data = json.loads(p.read_text())
    except (OSError, ValueError) as e:
        raise SystemExit(f"pex_expect: FAIL: {what} results {p} unreadable ({e})") from None
    if not isinstance(data, dict) or not isinstance(data.get("conditions"), dict) or not data["conditions"]:
        raise SystemExit(f"pex_expect: FAIL: {what} results {p}: no conditions table")
    return data


def past_limit(e):
    """The entry holds a measured figure and its limit, both finite, and, where it states its kind, the figure is
    past the limit (a min row below, a max row above): a figure's failure, not an entry failing for want of a
    figure."""
    m, lim, kind = e.get("measured"), e.get("limit"), e.get("kind")
    if not (_finite(m) and _finite(lim)):
        return False
    return (kind == "min" and m < lim) or (kind == "max" and m > lim) or kind not in ("min", "max")


def verdict(report, row):
    """(ok, message) from a spec_check report with a post-layout column. The fault is caught only when the
    schematic column passes, no cause of the gate concerns the post-layout results (missing, unreadable, of
    another netlist, a condition missing), and the row fails post-layout on at least one measured figure past its
    limit; entries failing with no figure are no catch."""
    pe = [e for e in report.get("post_layout_entries") or [] if isinstance(e, dict) and e.get("row") == row]
    if not pe:
        return False, f"row {row} not in the post-layout column (was --post-layout given?)"

    def rnd(v):
        return round(v, 3) if _finite(v) else v
    figs = ", ".join(f"{e.get('condition')}: {rnd(e.get('measured'))} vs {rnd(e.get('limit'))} {e.get('status')}"
                     for e in pe)
    sch_fail = report.get("failed_rows", [])
    if sch_fail:
        return False, f"schematic column fails too ({sch_fail}): not a layout-only fault; post-layout {row}: {figs}"
    post_causes = [c for c in report.get("causes") or [] if isinstance(c, str) and c.startswith("post-layout")]
    if post_causes:
        return False, (f"LAYOUT FAULT NOT CAUGHT: the gate could not judge the post-layout results: "
                       f"{'; '.join(post_causes)[:600]}; post-layout {row}: {figs}")
    caught = [e for e in pe if e.get("status") == "FAIL" and past_limit(e)]
    if row in report.get("post_layout_failed_rows", []) and caught:
        return True, f"EXPECTED LAYOUT FAULT CAUGHT post-layout on row {row}: {figs}"
    if row in report.get("post_layout_failed_rows", []):
        return False, (f"LAYOUT FAULT NOT CAUGHT: post-layout row {row} fails with no measured figure past its "
                       f"limit ({figs}): the post-layout figures are not there to judge")
    return False, (f"LAYOUT FAULT NOT CAUGHT: post-layout row {row} passes ({figs}); post-layout failed rows: "
                   f"{report.get('post_layout_failed_rows') or 'none'}")


def read_caps(path, what, node):
    """Extracted capacitance (fF) on node from a caps file of flow/pex_wrap.py; missing, garbled, the node absent
    or its figure not a number stops the check naming the file."""
    p = Path(path)
    if not p.exists():
        raise SystemExit(f"pex_expect visible: FAIL: {what} caps file {p} missing")
    try:
        caps = json.loads(p.read_text())
    except (OSError, ValueError) as e:
        raise SystemExit(f"pex_expect visible: FAIL: {what} caps file {p} unreadable ({e})") from None
    nodes = caps.get("nodes") if isinstance(caps, dict) else None
    if not isinstance(nodes, dict):
        raise SystemExit(f"pex_expect visible: FAIL: {what} caps file {p}: no nodes table")
    e = nodes.get(node)
    if not isinstance(e, dict):
        raise SystemExit(f"pex_expect visible: FAIL: {what} caps file {p}: node {node!r} not extracted")
    if not _finite(e.get("total_ff")):
        raise SystemExit(f"pex_expect visible: FAIL: {what} caps file {p}: nodes.{node}.total_ff = "
                         f"{e.get('total_ff')!r} is not a finite number")
    return e["total_ff"]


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
    r = read_caps(a.ref, "the reference's", a.node)
    f = read_caps(a.fault, "the faulty layout's", a.node)
    d = f - r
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
    read_results(a.results, "schematic")
    read_results(a.class_a, "class-A")
    read_results(a.post_layout, "post-layout")
    p = subprocess.run([a.python, str(ROOT / "tools" / "spec_check.py"), "--variant", a.variant,
                        "--results", a.results, "--class-a", a.class_a, "--post-layout", a.post_layout,
                        "--report", a.report], cwd=ROOT, capture_output=True, text=True)
    print(p.stdout)
    if p.returncode == 2 or not Path(a.report).exists():
        print(p.stderr, file=sys.stderr)
        print("spec_check could not run", file=sys.stderr)
        return 1
    try:
        report = json.loads(Path(a.report).read_text())
    except (OSError, ValueError) as e:
        print(f"pex_expect: FAIL: the gate's report {a.report} unreadable ({e})", file=sys.stderr)
        return 1
    if not isinstance(report, dict):
        print(f"pex_expect: FAIL: the gate's report {a.report} is not a JSON object", file=sys.stderr)
        return 1
    ok, msg = verdict(report, row)
    print(msg)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
