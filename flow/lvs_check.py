#!/usr/bin/env python3.13
"""Judge a KLayout LVS database (.lvsdb from the kit's run_lvs.py): the netlists must match AND
every circuit, net, pin and device pair must have status Match (a device whose W/L differs from
the schematic is a 'Mismatch' device pair even when the topology matches, and MatchWithWarning
is not accepted either), and every pin pair must carry the same name on both sides (the comparer
uses names only as hints: two outputs of identical channels swapped in the layout form an isomorphic
netlist, so only the names tell). Prints the offending pairs; exit 0 if clean, 1 otherwise.
A database that cannot be judged fails, named: missing, empty, unreadable (truncated, a number
replaced by text), without its netlists or cross-reference, or with an object of either netlist in
no pair of the cross-reference (read(), unpaired()).
Usage: python3.13 flow/lvs_check.py [--json out.json] run_dir/<cell>.lvsdb"""
import json
import sys
from pathlib import Path

import check_cli  # noqa: E402  (same folder)

import klayout.db as kdb


def name(o):
    if o is None:
        return "-"
    for attr in ("expanded_name", "name"):
        f = getattr(o, attr, None)
        if f:
            v = f() if callable(f) else f
            if v:
                return str(v)
    return "?"


def pin_names(p):
    """Names of a pin (upper case; an extracted net joined from several labels reads 'a|b')."""
    return {n.upper() for n in name(p).split("|") if n not in ("-", "?", "")}


def read(path):
    """(LayoutVsSchematic, problems) of an .lvsdb: a missing or empty file, one KLayout cannot read
    (a truncated database, a number replaced by text), and one without both netlists and the
    cross-reference (not an LVS database, or the comparison did not run) are problems naming it."""
    p = Path(path)
    if not p.exists():
        return None, [f"{path}: missing (no LVS database)"]
    if p.stat().st_size == 0:
        return None, [f"{path}: empty file"]
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(p))
    except RuntimeError as e:
        return None, [f"{path}: not a readable LVS database ({str(e).splitlines()[0][:300]})"]
    missing = [w for w, o in (("layout netlist", lvs.netlist()), ("reference netlist", lvs.reference),
                              ("cross-reference", lvs.xref())) if o is None]
    if missing:
        return None, [f"{path}: no {', no '.join(missing)} (not an LVS database, or the comparison did not run)"]
    return lvs, []


# the objects of a circuit the cross-reference pairs, and the key telling them apart in one circuit
KINDS = (("net", "each_net_pair", "each_net", lambda o: o.expanded_name()),
         ("device", "each_device_pair", "each_device", lambda o: o.id()),
         ("pin", "each_pin_pair", "each_pin", lambda o: o.id()),
         ("subcircuit", "each_subcircuit_pair", "each_subcircuit", lambda o: o.id()))


def unpaired(lvs, x, c):
    """Problems of a circuit pair whose cross-reference leaves out an object of either circuit (a
    database with a pair deleted reads as a match of what is left). The circuits are taken from the
    two netlists by name (KLayout 0.30.8 corrupts its heap at exit after each_net() on the circuit
    object a cross-reference pair hands out)."""
    out = []
    circs = [nl.circuit_by_name(o.name) if o is not None else None
             for nl, o in ((lvs.netlist(), c.first()), (lvs.reference, c.second()))]
    for kind, pairs, each, key in KINDS:
        seen = (set(), set())
        for p in getattr(x, pairs)(c):  # the keys read while the pair is current
            for i, o in enumerate((p.first(), p.second())):
                if o is not None:
                    seen[i].add(key(o))
        for i, (side, circ) in enumerate(zip(("layout", "schematic"), circs)):
            if circ is None:
                continue
            left = [name(o) for o in getattr(circ, each)() if key(o) not in seen[i]]
            if left:
                out.append(f"circuit {name(circ)}: {len(left)} {side} {kind}(s) in no pair of the cross-reference "
                           f"({', '.join(left[:5])})")
    return out


def judge(path):
    lvs, problems = read(path)
    if lvs is None:
        return problems
    x = lvs.xref()
    ok_status = {kdb.NetlistCrossReference.Match}
    problems = []
    ncirc = 0
    for c in x.each_circuit_pair():
        ncirc += 1
        cn = name(c.first()) if c.first() else name(c.second())
        if c.status() not in ok_status:
            problems.append(f"circuit {cn}: {c.status()}")
        for kind, it in (("net", x.each_net_pair), ("device", x.each_device_pair),
                         ("pin", x.each_pin_pair), ("subcircuit", x.each_subcircuit_pair)):
            for p in it(c):
                if p.status() not in ok_status:
                    a, b = p.first(), p.second()
                    extra = ""
                    if kind == "device":
                        def params(d):
                            if d is None:
                                return {}
                            cls = d.device_class()
                            return {pd.name: round(d.parameter(pd.name), 6) for pd in cls.parameter_definitions()
                                    if pd.name in ("W", "L", "AS", "AD")[:2]}
                        extra = f" layout {params(a)} schematic {params(b)}"
                    problems.append(f"{kind} {name(a)} <-> {name(b)}: {p.status()}{extra}")
        for p in x.each_pin_pair(c):
            a, b = p.first(), p.second()
            if a is not None and b is not None:
                na, nb = pin_names(a), pin_names(b)
                if na and nb and not (na & nb):
                    problems.append(f"pin {name(a)} <-> {name(b)}: different names on the two sides")
        problems += unpaired(lvs, x, c)
    if ncirc == 0:
        problems.append("no circuit pairs in the cross-reference (comparison did not run)")
    return problems


def main(argv):
    return check_cli.run(argv, 1, __doc__, judge, "LVS (KLayout)")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
