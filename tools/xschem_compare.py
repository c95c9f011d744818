#!/usr/bin/env python3
"""Netlist a generated xschem schematic in batch and compare it with the generator's SPICE netlist.

    xschem_compare.py <cell.sch> <cell.spice> [--ihp $PDK_ROOT/ihp-sg13g2] [--workdir DIR]

The comparison is canonical: the subcircuit ports as a set, and every device by name ->
(model, w, l, ng, m, gate, bulk, {drain, source}) with drain and source symmetric and sizes
compared as numbers (so "20u" == "2e-05"). Exit 0 when equal, 1 with a list of differences.
xschem's exit code is 0 even when symbols are missing, so its netlist is checked for
"IS MISSING" and for an empty device list.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def number(text):
    """SPICE number with an optional scale suffix (and trailing unit letters) -> float."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def parse_subckt(text):
    """First .subckt of a SPICE netlist -> (name, ports, {device name: canonical tuple})."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    name, ports, devices, inside = None, None, {}, False
    for line in lines:
        tok = line.split()
        low = tok[0].lower()
        if low == ".subckt" and not inside:
            name, ports, inside = tok[1], tok[2:], True
            continue
        if low.startswith(".ends"):
            if inside:
                break
            continue
        if not inside or low.startswith("."):
            continue
        if low[0] not in "xm":
            raise ValueError(f"unexpected element in subckt: {line}")
        pos = [t for t in tok[1:] if "=" not in t]
        params = dict(t.lower().split("=", 1) for t in tok[1:] if "=" in t)
        if len(pos) != 5:
            raise ValueError(f"expected d g s b model: {line}")
        d, g, s, b, model = pos
        dev = tok[0].upper()
        dev = dev[1:] if dev[0] == "X" else dev  # XM1 -> M1 (spiceprefix), M1 stays
        key = (
            model.lower(),
            round(number(params.get("w", "nan")) * 1e9, 3),
            round(number(params.get("l", "nan")) * 1e9, 3),
            int(number(params.get("ng", "1"))),
            int(number(params.get("m", "1"))),
            g.lower(),
            b.lower(),
            tuple(sorted((d.lower(), s.lower()))),
        )
        if dev in devices:
            raise ValueError(f"duplicate device {dev}")
        devices[dev] = key
    if name is None:
        raise ValueError("no .subckt found")
    return name, [p.lower() for p in ports], devices


def compare(a_text, b_text):
    """List of human-readable differences between two subckt netlists (empty = equal)."""
    na, pa, da = parse_subckt(a_text)
    nb, pb, db = parse_subckt(b_text)
    diffs = []
    if na.lower() != nb.lower():
        diffs.append(f"subckt name {na} != {nb}")
    if sorted(pa) != sorted(pb):
        diffs.append(f"ports {pa} != {pb}")
    if not da:
        diffs.append("first netlist has no devices")
    for dev in sorted(set(da) | set(db)):
        if dev not in da:
            diffs.append(f"{dev}: only in second {db[dev]}")
        elif dev not in db:
            diffs.append(f"{dev}: only in first {da[dev]}")
        elif da[dev] != db[dev]:
            fields = ("model", "w_nm", "l_nm", "ng", "m", "gate", "bulk", "{d,s}")
            bad = [f"{f} {x}!={y}" for f, x, y in zip(fields, da[dev], db[dev]) if x != y]
            diffs.append(f"{dev}: " + ", ".join(bad))
    return diffs


def netlist_schematic(sch, ihp, outdir):
    """Run xschem in batch on `sch`; return the netlist text. Raises on missing symbols."""
    rc = os.path.join(ihp, "libs.tech", "xschem", "xschemrc")
    os.makedirs(outdir, exist_ok=True)
    cmd = ["xschem", "--rcfile", rc, "-n", "-s", "-q", "-x", "--tcl", "set top_is_subckt 1", "-o", outdir, sch]
    r = subprocess.run(cmd, capture_output=True, text=True, timeout=120, cwd=outdir)
    out = os.path.join(outdir, os.path.splitext(os.path.basename(sch))[0] + ".spice")
    if not os.path.exists(out):
        raise RuntimeError(f"xschem wrote no netlist (rc={r.returncode}):\n{r.stdout}\n{r.stderr}")
    with open(out) as f:
        text = f.read()
    if "IS MISSING" in text or "IS MISSING" in r.stderr:
        raise RuntimeError(f"xschem: symbols missing in {sch}:\n" + "\n".join(
            l for l in (text + r.stderr).splitlines() if "MISSING" in l))
    try:
        devices = parse_subckt(text)[2]
    except ValueError as e:
        raise RuntimeError(f"xschem netlist of {sch} unreadable: {e}\n{text}") from e
    if not devices:
        raise RuntimeError(f"xschem netlist of {sch} has no devices:\n{text}")
    return text


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("sch")
    ap.add_argument("spice")
    ap.add_argument("--ihp", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2"))
    ap.add_argument("--workdir")
    a = ap.parse_args()
    work = a.workdir or tempfile.mkdtemp(prefix="xschem_cmp_")
    text = netlist_schematic(os.path.abspath(a.sch), a.ihp, os.path.abspath(work))
    with open(a.spice) as f:
        diffs = compare(text, f.read())
    n = len(parse_subckt(text)[2])
    if diffs:
        print(f"xschem_compare: {a.sch} differs from {a.spice}:")
        for d in diffs:
            print("  " + d)
        return 1
    print(f"xschem_compare: {a.sch} == {a.spice} ({n} devices, topology and sizes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
