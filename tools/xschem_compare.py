#!/usr/bin/env python3
"""Netlist a generated xschem schematic in batch and compare it with the generator's SPICE netlist.

    xschem_compare.py <cell.sch> <cell.spice> [--ihp $PDK_ROOT/ihp-sg13g2] [--workdir DIR]

The comparison is canonical: the subcircuit ports as a set, and every element by name (the X of the
X-cards dropped) -> its kind, found from the model, and that kind's fields, sizes compared as numbers
(so "20u" == "2e-05"), parameters left out taken at the kit subcircuit's default:
  MOS (sg13_*)                model, w, l, ng, m, gate, bulk, {drain, source} (drain and source symmetric)
  MIM (cap_cmim)              model, w, l, m, plus, minus (the plates in order: top plate first)
  resistor (rhigh/rppd/rsil)  model, w, l, m, b, {a, b} (symmetric), substrate terminal
and, for every kind, any other parameter by name. An element of another model is an error.
Exit 0 when equal, 1 with a list of differences.
xschem's exit code is 0 even when symbols are missing, so its netlist is checked for
"IS MISSING" and for an empty device list.
A check that cannot run fails (exit 1), naming the input: the schematic or the SPICE netlist missing or
unreadable, xschem writing no netlist, a netlist without its .subckt or cut short before its .ends, an element
card that does not parse, a size that is not a number.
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


# Kinds of element: the fields compared (after "kind"), the terminals a card has and the parameters
# with the value the kit's subcircuit takes when a card leaves them out.
FIELDS = {
    "mos": ("kind", "model", "w_nm", "l_nm", "ng", "m", "gate", "bulk", "{d,s}", "other"),
    "cap": ("kind", "model", "w_nm", "l_nm", "m", "plus", "minus", "other"),
    "res": ("kind", "model", "w_nm", "l_nm", "m", "b", "{a,b}", "sub", "other"),
}
TERMINALS = {"mos": ("d", "g", "s", "b"), "cap": ("plus", "minus"), "res": ("a", "b", "sub")}
DEFAULTS = {"mos": {"ng": "1", "m": "1"}, "cap": {"m": "1"}, "res": {"m": "1", "b": "0"}}
CAP_MODELS = {"cap_cmim"}
RES_MODELS = {"rhigh", "rppd", "rsil"}


def kind_of(model):
    """Kind of element of a kit model name, or None for a model the comparison does not know."""
    model = model.lower()
    if model.startswith("sg13_") and model.endswith(("nmos", "pmos")):
        return "mos"
    if model in CAP_MODELS:
        return "cap"
    if model in RES_MODELS:
        return "res"
    return None


def _value(text):
    """A parameter value as a number when it is one, else as lower-case text."""
    try:
        return number(text)
    except ValueError:
        return text.lower()


def canonical(kind, model, nets, params):
    """(kind, fields...) of one element; `nets` in card order, `params` lower-case name -> text."""
    p = dict(DEFAULTS[kind])
    p.update(params)
    t = dict(zip(TERMINALS[kind], (n.lower() for n in nets)))
    size = (round(number(p.pop("w", "nan")) * 1e9, 3), round(number(p.pop("l", "nan")) * 1e9, 3))
    if kind == "mos":
        fields = (int(number(p.pop("ng"))), int(number(p.pop("m"))), t["g"], t["b"], tuple(sorted((t["d"], t["s"]))))
    elif kind == "cap":
        fields = (int(number(p.pop("m"))), t["plus"], t["minus"])
    else:
        fields = (int(number(p.pop("m"))), int(number(p.pop("b"))), tuple(sorted((t["a"], t["b"]))), t["sub"])
    other = tuple(sorted((k, _value(v)) for k, v in p.items()))
    return (kind, model.lower()) + size + fields + (other,)


def parse_subckt(text):
    """First .subckt of a SPICE netlist -> (name, ports, {element name: canonical tuple})."""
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
                inside = False
                break
            continue
        if not inside or low.startswith("."):
            continue
        if low[0] not in "xm":
            raise ValueError(f"unexpected element in subckt: {line}")
        pos = [t for t in tok[1:] if "=" not in t]
        params = dict(t.lower().split("=", 1) for t in tok[1:] if "=" in t)
        if not pos:
            raise ValueError(f"no terminals or model: {line}")
        model, nets = pos[-1], pos[:-1]
        kind = kind_of(model)
        if kind is None or (low[0] == "m" and kind != "mos"):
            raise ValueError(f"unexpected element in subckt (model {model}): {line}")
        if len(nets) != len(TERMINALS[kind]):
            raise ValueError(f"expected {' '.join(TERMINALS[kind])} model: {line}")
        dev = tok[0].upper()
        dev = dev[1:] if dev[0] == "X" else dev  # XM1 -> M1, XCC -> CC (spiceprefix), M1 stays
        if dev in devices:
            raise ValueError(f"duplicate device {dev}")
        try:
            devices[dev] = canonical(kind, model, nets, params)
        except ValueError as e:
            raise ValueError(f"{e} in: {line}") from None
    if name is None:
        raise ValueError("no .subckt found")
    if inside:
        raise ValueError(f"no .ends of .subckt {name}: the netlist is cut short")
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
            fields = FIELDS[da[dev][0]] if da[dev][0] == db[dev][0] else ("kind",)
            bad = [f"{f} {x}!={y}" for f, x, y in zip(fields, da[dev], db[dev]) if x != y]
            diffs.append(f"{dev}: " + ", ".join(bad))
    return diffs


def netlist_schematic(sch, ihp, outdir):
    """Run xschem in batch on `sch`; return the netlist text. Raises on missing symbols."""
    rc = os.path.join(ihp, "libs.tech", "xschem", "xschemrc")
    os.makedirs(outdir, exist_ok=True)
    # xschem keeps its state in ~/.xschem: with a fresh HOME (CI) some runs exit 1 with no netlist unless the
    # folder exists, and several runs started in one second collide on the undo files unless undo is in memory
    os.makedirs(os.path.join(os.path.expanduser("~"), ".xschem"), exist_ok=True)
    cmd = ["xschem", "--rcfile", rc, "-n", "-s", "-q", "-x", "--tcl", "set top_is_subckt 1; set undo_type memory",
           "-o", outdir, sch]
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=outdir)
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


def fail(msg):
    print(f"xschem_compare: FAIL, {msg}")
    return 1


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("sch")
    ap.add_argument("spice")
    ap.add_argument("--ihp", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2"))
    ap.add_argument("--workdir")
    a = ap.parse_args()
    work = a.workdir or tempfile.mkdtemp(prefix="xschem_cmp_")
    if not os.path.isfile(a.sch):
        return fail(f"the schematic {a.sch} is missing: nothing to netlist")
    try:
        with open(a.spice) as f:
            spice = f.read()
    except (OSError, UnicodeDecodeError) as e:
        return fail(f"the SPICE netlist {a.spice} cannot be read ({e.__class__.__name__}: {e})")
    try:
        parse_subckt(spice)
    except ValueError as e:
        return fail(f"the SPICE netlist {a.spice} is unreadable: {e}")
    try:
        text = netlist_schematic(os.path.abspath(a.sch), a.ihp, os.path.abspath(work))
    except (RuntimeError, OSError) as e:
        return fail(f"the schematic {a.sch} could not be netlisted by xschem: {e}")
    diffs = compare(text, spice)
    devices = parse_subckt(text)[2]
    if diffs:
        print(f"xschem_compare: {a.sch} differs from {a.spice}:")
        for d in diffs:
            print("  " + d)
        return 1
    kinds = [k for k in FIELDS if any(v[0] == k for v in devices.values())]
    counts = ", ".join(f"{sum(v[0] == k for v in devices.values())} {k}" for k in kinds)
    print(f"xschem_compare: {a.sch} == {a.spice} ({len(devices)} devices: {counts}; topology and sizes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
