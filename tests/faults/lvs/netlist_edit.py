# Helper of the deliberate test bugs in this folder (tests/faults/lvs/*.py): the edits they make to COPIES of a
# block's schematic netlists (<cell>.cdl, the KLayout LVS reference, and <cell>.spice, the Netgen reference).
# It damages nothing itself. An edit that finds nothing to change, or more than one place, stops with an error:
# a damage that did not apply is never a planted fault.
"""Edits of a block's netlists for the planted LVS faults: two ports of the block's .subckt line exchanged
(body unchanged); one device's W or L scaled on the schematic side."""
import re
import sys
from pathlib import Path


def swap_ports(text, cell, i=0, j=1):
    """text with ports i and j of the `.subckt <cell>` line exchanged (the body untouched)."""
    pat = re.compile(rf"^(\.subckt\s+{re.escape(cell)}\s+)(.*)$", re.I | re.M)
    hits = pat.findall(text)
    if len(hits) != 1:
        raise SystemExit(f"netlist_edit: {len(hits)} '.subckt {cell}' lines (need exactly one)")
    head, ports = hits[0]
    p = ports.split()
    p[i], p[j] = p[j], p[i]
    return pat.sub(lambda m: head + " ".join(p), text, count=1)


def scale_param(text, device, param, factor):
    """text with parameter param (w or l, any case) of the one card named device scaled by factor."""
    lines = text.splitlines(keepends=True)
    idx = [k for k, ln in enumerate(lines) if ln.split() and ln.split()[0].lower() == device.lower()]
    if len(idx) != 1:
        raise SystemExit(f"netlist_edit: {len(idx)} cards named {device} (need exactly one)")
    ln = lines[idx[0]]
    pat = re.compile(rf"(\s{param}=)([0-9.eE+-]+)([a-zA-Z]*)", re.I)
    m = pat.findall(ln)
    if len(m) != 1:
        raise SystemExit(f"netlist_edit: card {device} has {len(m)} '{param}=' values (need exactly one)")
    lines[idx[0]] = pat.sub(lambda g: f"{g.group(1)}{float(g.group(2)) * factor:.6g}{g.group(3)}", ln, count=1)
    return "".join(lines)


def apply(argv, edit):
    """Command line of a damage script: <folder> <cell>; edit(text, cell, kind) for kind 'cdl' and 'spice',
    each file rewritten in place (the folder is a copy)."""
    if len(argv) != 2:
        raise SystemExit("usage: <damage>.py <folder holding copies of CELL.cdl and CELL.spice> <CELL>")
    d, cell = Path(argv[0]), argv[1]
    out = {}
    for kind in ("cdl", "spice"):  # both edits made before either file is written: none or both change
        f = d / f"{cell}.{kind}"
        old = f.read_text()
        out[f] = edit(old, cell, kind)
        if out[f] == old:
            raise SystemExit(f"netlist_edit: {f} unchanged")
    for f, text in out.items():
        f.write_text(text)
    return 0


def device_card(kind, name):
    """The card name of MOS device name in a netlist of kind: 'MM1' in the CDL, 'XM1' in the SPICE netlist."""
    return ("M" if kind == "cdl" else "X") + name


if __name__ == "__main__":
    sys.exit("netlist_edit.py is imported by the damage scripts of this folder")
