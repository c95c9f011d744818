#!/usr/bin/env python3.13
"""Judge a KLayout LVS database (.lvsdb from the kit's run_lvs.py): the netlists must match AND
every circuit, net, pin and device pair must have status Match (a device whose W/L differs from
the schematic is a 'Mismatch' device pair even when the topology matches, and MatchWithWarning
is not accepted either), and every pin pair must carry the same name on both sides (the comparer
uses names only as hints: two outputs of identical channels swapped in the layout form an isomorphic
netlist, so only the names tell). Prints the offending pairs; exit 0 if clean, 1 otherwise.
Usage: python3.13 flow/lvs_check.py [--json out.json] run_dir/<cell>.lvsdb"""
import json
import sys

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


def judge(path):
    lvs = kdb.LayoutVsSchematic()
    lvs.read(path)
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
    if ncirc == 0:
        problems.append("no circuit pairs in the cross-reference (comparison did not run)")
    return problems


def main(argv):
    return check_cli.run(argv, 1, __doc__, judge, "LVS (KLayout)")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
