#!/usr/bin/env python3
"""Wrap Magic's extracted netlist into the schematic's subckt, after checking its devices.

  pex_wrap.py --raw build/<v>/pex/<cell>_raw.spice --schematic build/<v>/<cell>.spice \
      --cell <cell> --out build/<v>/<cell>_pex.spice --caps build/<v>/pex_caps.json

1. Parse Magic's flat subckt (devices X... sg13_lv_*, capacitors C...).
2. Device check, a small LVS by propagation: the ports are known by name; a schematic device is
   bound to the extracted fingers of the same model, L and finger width whose known nets agree;
   when exactly ng*m fingers fit, they are taken and their other nets are named from the
   schematic. Every schematic device must get exactly ng*m fingers, every finger a device, every
   extracted net (bar substrate nodes) a schematic net, one to one. Anything else exits 1 with
   the list of what is wrong: a broken extraction fails loudly before any simulation.
3. Write `.subckt <cell> inp inn out ibias vdd vss` (the schematic's pin order) with the extracted
   body (one instance per extracted finger, with Magic's AS/AD/PS/PD; --merge folds them per device), nets renamed to the schematic names (internal Magic nets kept as x_<name>). A node that
   only capacitors touch is allowed only if it is the substrate (Magic's `sub!`/`sub`, the global
   SUB of the kit magicrc): it is tied to vss; any other floating node is an error.
4. Write the capacitance on each schematic net (total, to each other net) to --caps (JSON).
"""
import argparse
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

PINS = ["inp", "inn", "out", "ibias", "vdd", "vss"]
# kit passive devices (issue 11's two-stage: the Miller cap_cmim and the rhigh zero resistor)
PASSIVES = {"cap_cmim", "rhigh", "rppd", "rsil"}
SUB_RE = re.compile(r"(^|/)(sub!?|SUB!?|VSUB|vsub)$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


def spice_num(s):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-zA-Z]*", s.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {s!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def logical_lines(text):
    out = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def parse_subckt(text, cell=None):
    """{name, ports, devices: [dict], caps: [(n1, n2, farad)], other: [line]} of one subckt."""
    lines = logical_lines(text)
    sub = None
    for ln in lines:
        tok = ln.split()
        low = tok[0].lower()
        if low == ".subckt":
            if sub is None and (cell is None or tok[1] == cell):
                sub = {"name": tok[1], "ports": tok[2:], "devices": [], "caps": [], "other": [], "passives": []}
            continue
        if low == ".ends":
            if sub is not None:
                break
            continue
        if sub is None:
            continue
        if low[0] == "x":
            params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
            pos = [t for t in tok[1:] if "=" not in t]
            if len(pos) != 5 and not (len(pos) in (3, 4) and pos[-1].lower() in PASSIVES):
                sub["other"].append(ln)
                continue
            if len(pos) in (3, 4) and pos[-1].lower() in PASSIVES:
                # kit passives: cap_cmim (plus minus), poly resistors (a b sub)
                sub["passives"].append({"name": tok[0], "model": pos[-1].lower(), "nets": pos[:-1], "params": params})
                continue
            d, g, s, b, model = pos
            sub["devices"].append({"name": tok[0], "model": model, "d": d, "g": g, "s": s, "b": b,
                                   "params": params})
        elif low[0] == "c":
            sub["caps"].append((tok[1], tok[2], spice_num(tok[3])))
        else:
            sub["other"].append(ln)
    if sub is None:
        raise SystemExit(f"PEX-ERROR: no subckt {cell or ''} found")
    return sub


def schematic_devices(sch):
    out = []
    for d in sch["devices"]:
        p = d["params"]
        ng = int(spice_num(p.get("ng", "1")))
        m = int(spice_num(p.get("m", "1")))
        out.append({"name": d["name"], "model": d["model"], "d": d["d"], "g": d["g"], "s": d["s"],
                    "b": d["b"], "l": spice_num(p["l"]), "wf": spice_num(p["w"]) / ng, "count": ng * m})
    return out


def close(a, b, rel=1e-3):
    return abs(a - b) <= rel * max(abs(a), abs(b))


def match(sch_devs, ext_devs, ports, sub_nodes):
    """Bind extracted fingers to schematic devices. Returns (netmap ext->sch, binding, errors)."""
    netmap = {p: p for p in ports if p in PINS}
    for n in sub_nodes:
        netmap[n] = "vss"
    rev = defaultdict(set)
    for e, s in netmap.items():
        rev[s].add(e)
    for e in ext_devs:
        e["l_v"] = spice_num(e["params"]["l"])
        e["w_v"] = spice_num(e["params"]["w"])
    free = set(range(len(ext_devs)))
    binding = {}
    errors = []

    def fits(net_e, net_s, tmp):
        m = tmp.get(net_e, netmap.get(net_e))
        if m is not None:
            return m == net_s
        # unknown ext net: the schematic net must not already belong to another ext net
        # (a single schematic net may legitimately be split only if both halves are named)
        return not rev.get(net_s) and not any(v == net_s for v in tmp.values())

    def try_finger(e, sd):
        for order in ((e["d"], e["s"]), (e["s"], e["d"])):
            tmp = {}
            ok = True
            for ne, ns in ((e["g"], sd["g"]), (e["b"], sd["b"]), (order[0], sd["d"]), (order[1], sd["s"])):
                if not fits(ne, ns, tmp):
                    ok = False
                    break
                if ne not in netmap:
                    if tmp.get(ne, ns) != ns:
                        ok = False
                        break
                    tmp[ne] = ns
            if ok:
                yield tmp

    pending = list(sch_devs)
    progress = True
    while pending and progress:
        progress = False
        for sd in list(pending):
            # fingers of the schematic's width, or (a layout that merges parallel units into wider fingers
            # or splits wide fingers, as the two-stage's does) of one other width with the same total width
            by_w = defaultdict(list)
            for i in sorted(free):
                e = ext_devs[i]
                if e["model"] != sd["model"] or not close(e["l_v"], sd["l"]):
                    continue
                opts = list(try_finger(e, sd))
                if opts:
                    by_w[round(e["w_v"] * 1e9)].append((i, opts))
            total = sd["wf"] * sd["count"]
            fit = [cs for w, cs in sorted(by_w.items(), key=lambda kv: not close(kv[0] * 1e-9, sd["wf"]))
                   if close(len(cs) * w * 1e-9, total)]
            if not fit:
                continue
            cands = fit[0]
            # nets this device would name: they must be forced (one option per finger, all agreeing)
            forced = {}
            ambiguous = False
            for i, opts in cands:
                uniq = {tuple(sorted(o.items())) for o in opts}
                if len(uniq) > 1:
                    ambiguous = True
                    break
                for k, v in opts[0].items():
                    if forced.get(k, v) != v:
                        ambiguous = True
                    forced[k] = v
            if ambiguous:
                continue
            for k, v in forced.items():
                netmap[k] = v
                rev[v].add(k)
            binding[sd["name"]] = [ext_devs[i]["name"] for i, _ in cands]
            for i, _ in cands:
                free.discard(i)
            pending.remove(sd)
            progress = True
    for sd in pending:
        n = sum(1 for i in free if ext_devs[i]["model"] == sd["model"] and close(ext_devs[i]["l_v"], sd["l"])
                and close(ext_devs[i]["w_v"], sd["wf"]))
        errors.append(f"schematic device {sd['name']} ({sd['model']} d={sd['d']} g={sd['g']} s={sd['s']} "
                      f"b={sd['b']} L={sd['l']*1e6:g}u Wf={sd['wf']*1e6:g}u x{sd['count']}): not matched "
                      f"({n} unbound fingers of that model/L/Wf)")
    for i in sorted(free):
        e = ext_devs[i]
        errors.append(f"extracted device {e['name']} {e['model']} d={e['d']} g={e['g']} s={e['s']} b={e['b']} "
                      f"w={e['params'].get('w')} l={e['params'].get('l')}: no schematic device")
    for s, es in rev.items():
        if len(es) > 1 and s != "vss":
            errors.append(f"schematic net {s} is split over extracted nets {sorted(es)} (open in the layout?)")
    return netmap, binding, errors


def match_passives(sch_p, ext_p, netmap):
    """Each schematic passive must have one extracted passive of its model and w/l whose nets are its nets
    (after the MOS binding named them; a resistor's two ends either way round). Returns the errors."""
    errors = []
    free = list(ext_p)
    used = set(netmap.values())

    def agree(en, want):
        # known nets must be equal; an unnamed extracted net takes a schematic net no one has yet
        return all(n == w if n is not None else w not in used for n, w in zip(en, want))

    pending = list(sch_p)
    # the passives whose nets are best known first (a resistor end on a MOS net names its other end)
    pending.sort(key=lambda sp: -sum(n in used for n in sp["nets"]))
    for sp in pending:
        hit = None
        for e in free:
            if e["model"] != sp["model"] or len(e["nets"]) != len(sp["nets"]):
                continue
            if not all(close(spice_num(e["params"].get(k, "0")), spice_num(sp["params"].get(k, "0"))) for k in ("w", "l")):
                continue
            en = [netmap.get(n) for n in e["nets"]]
            orders = [sp["nets"]]
            if sp["model"] != "cap_cmim":
                orders.append([sp["nets"][1], sp["nets"][0]] + sp["nets"][2:])
            o = next((o for o in orders if agree(en, o)), None)
            if o is not None:
                hit = e
                for n, w in zip(e["nets"], o):
                    netmap[n] = w
                    used.add(w)
                break
        if hit is None:
            errors.append(f"schematic passive {sp['name']} ({sp['model']} {' '.join(sp['nets'])} "
                          f"w={sp['params'].get('w')} l={sp['params'].get('l')}): no extracted device with its size and nets")
        else:
            free.remove(hit)
    for e in free:
        errors.append(f"extracted passive {e['name']} {e['model']} {' '.join(e['nets'])}: no schematic device")
    return errors


def merged_devices(sch_devs, ext_devs, binding, nm):
    """One instance per schematic device: its extracted fingers in parallel as the kit's multi-finger
    form (w = sum of finger widths, ng = number of fingers, AS/AD/PS/PD = sums over the fingers,
    each finger's drain/source oriented to the schematic's d/s). The kit subckt passes given AS/AD
    straight to PSP with nf = ng ("if as is given externally, no adjustment for ng is done -> must be
    done in the extractor"). A one-device check gives the same cgg/cgd/cjd/ids/gm for 13 fingers and
    their merged form; in the OTA's loop gain the two differ only above ~1 MHz (second pole +7.5 %, cause
    not found), so the default stays one instance per finger."""
    by_name = {e["name"]: e for e in ext_devs}
    out = []
    for sd in sch_devs:
        fs = [by_name[n] for n in binding[sd["name"]]]
        tot = {"w": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
        for e in fs:
            p = {k: spice_num(e["params"].get(k, "0")) for k in ("w", "as", "ad", "ps", "pd")}
            if nm(e["d"]) != sd["d"]:  # finger drawn the other way round
                p["as"], p["ad"], p["ps"], p["pd"] = p["ad"], p["as"], p["pd"], p["ps"]
            for k in tot:
                tot[k] += p[k]
        l = spice_num(fs[0]["params"]["l"])
        out.append(f"{sd['name']} {sd['d']} {sd['g']} {sd['s']} {sd['b']} {sd['model']} w={tot['w']*1e6:.6g}u "
                   f"l={l*1e6:.6g}u ng={len(fs)} m=1 as={tot['as']*1e12:.6g}p ad={tot['ad']*1e12:.6g}p "
                   f"ps={tot['ps']*1e6:.6g}u pd={tot['pd']*1e6:.6g}u")
    return out


def node_caps(caps, netmap):
    tot = defaultdict(float)
    pair = defaultdict(lambda: defaultdict(float))
    for a, b, c in caps:
        na, nb = netmap.get(a, "x_" + a), netmap.get(b, "x_" + b)
        if na == nb:
            continue
        tot[na] += c
        tot[nb] += c
        pair[na][nb] += c
        pair[nb][na] += c
    return {n: {"total_ff": tot[n] * 1e15,
                "to": {k: v * 1e15 for k, v in sorted(pair[n].items(), key=lambda kv: -kv[1])}}
            for n in sorted(tot)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--raw", required=True)
    ap.add_argument("--schematic", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--caps")
    ap.add_argument("--merge", action="store_true",
                    help="merge the parallel fingers of each schematic device into one multi-finger instance "
                         "(~5x faster transients; measured: limited rows within 0.03 %%, the -135 deg second "
                         "pole +7.5 %%, so sign-off keeps Magic's one instance per finger, the default)")
    a = ap.parse_args(argv)

    ext = parse_subckt(Path(a.raw).read_text())
    sch = parse_subckt(Path(a.schematic).read_text(), a.cell)
    if sch["ports"] != PINS:
        raise SystemExit(f"PEX-ERROR: schematic pins {sch['ports']} != {PINS}")
    errors = []
    for o in ext["other"]:
        errors.append(f"unexpected extracted element: {o}")
    # nodes touched by a device terminal
    dev_nodes = {n for d in ext["devices"] for n in (d["d"], d["g"], d["s"], d["b"])}
    dev_nodes |= {n for pz in ext["passives"] for n in pz["nets"]}
    cap_nodes = {n for c in ext["caps"] for n in c[:2]} - {"0"}
    sub_nodes = {n for n in cap_nodes | dev_nodes | set(ext["ports"]) if SUB_RE.search(n)}
    # a poly resistor's body: Magic keeps it as a node that only capacitors touch, coupled to both ends;
    # it is lumped onto the resistor's first terminal (one per resistor)
    body_of = {}
    for pz in ext["passives"]:
        if pz["model"] == "cap_cmim":
            continue
        ends = set(pz["nets"][:2])
        for n in sorted(cap_nodes - dev_nodes - sub_nodes - set(body_of)):
            touch = {a if b == n else b for a, b, _ in ext["caps"] if n in (a, b)}
            if ends <= touch:
                body_of[n] = pz["nets"][0]
                break
    for n in sorted((cap_nodes | set(ext["ports"])) - dev_nodes - sub_nodes - set(body_of)):
        if True:
            errors.append(f"floating node {n}: only capacitors touch it")
    missing = [p for p in PINS if p not in ext["ports"]]
    if missing:
        errors.append(f"pins missing in the extracted subckt (no label?): {missing}")
    extra = [p for p in ext["ports"] if p not in PINS and p not in sub_nodes]
    for p in extra:
        if SUB_RE.search(p):
            sub_nodes.add(p)
        else:
            errors.append(f"extracted port {p} is not a schematic pin")
    netmap, binding, merr = match(schematic_devices(sch), ext["devices"], ext["ports"], sub_nodes)
    errors += merr
    errors += match_passives(sch["passives"], ext["passives"], netmap)
    for n, t in body_of.items():
        if t in netmap:
            netmap[n] = netmap[t]
    # every device-touched node must be named
    for n in sorted(dev_nodes):
        if n not in netmap:
            errors.append(f"extracted net {n} has no schematic net")
    if errors:
        print(f"PEX-ERROR: extracted netlist {a.raw} does not match the schematic {a.cell}:", file=sys.stderr)
        for e in errors:
            print("  " + e, file=sys.stderr)
        return 1

    def nm(n):
        return "0" if n == "0" else netmap.get(n, "x_" + re.sub(r"[^A-Za-z0-9_]", "_", n))

    body = []
    if not a.merge:
        for d in ext["devices"]:
            ps = " ".join(f"{k}={v}" for k, v in d["params"].items())
            body.append(f"{d['name']} {nm(d['d'])} {nm(d['g'])} {nm(d['s'])} {nm(d['b'])} {d['model']} {ps}")
    else:
        body += merged_devices(schematic_devices(sch), ext["devices"], binding, nm)
    for pz in ext["passives"]:
        ps = " ".join(f"{k}={v}" for k, v in pz["params"].items())
        body.append(f"{pz['name']} {' '.join(nm(n) for n in pz['nets'])} {pz['model']} {ps}")
    ncap = 0
    ctot = 0.0
    for i, (n1, n2, c) in enumerate(ext["caps"]):
        if nm(n1) == nm(n2) or c == 0.0:
            continue
        body.append(f"C{i} {nm(n1)} {nm(n2)} {c:.6g}")
        ncap += 1
        ctot += c
    nfing = len(ext["devices"])
    hdr = [f"* post-layout netlist of {a.cell}: Magic extraction ({Path(a.raw).name}) wrapped by flow/pex_wrap.py",
           f"* {nfing} device fingers bound to {len(binding)} schematic devices; {ncap} capacitors, "
           f"{ctot*1e15:.2f} fF in all; substrate nodes tied to vss: {sorted(sub_nodes) or 'none'}",
"* devices: " + ("one instance per extracted finger" if not a.merge else
                             "extracted fingers merged per schematic device (w, AS/AD/PS/PD summed, ng = fingers)"),
           f"* binding: " + "; ".join(f"{k}={len(v)}" for k, v in binding.items()),
           f".subckt {a.cell} {' '.join(PINS)}"]
    # the model sections the schematic loads for its kit passives (cap_cmim, rhigh), kept as they are
    libs = [ln.strip() for ln in Path(a.schematic).read_text().splitlines() if ln.strip().lower().startswith(".lib")]
    Path(a.out).write_text("\n".join(hdr[:-1] + libs + hdr[-1:] + body + [f".ends {a.cell}", ""]))
    caps = node_caps(ext["caps"], netmap)
    # drain/source junction area and perimeter per net (the schematic netlist has none: as=ad=0)
    for d in ext["devices"]:
        for term, ka, kp in (("d", "ad", "pd"), ("s", "as", "ps")):
            n = nm(d[term])
            e = caps.setdefault(n, {"total_ff": 0.0, "to": {}})
            e["junction_area_um2"] = e.get("junction_area_um2", 0.0) + spice_num(d["params"].get(ka, "0")) * 1e12
            e["junction_perim_um"] = e.get("junction_perim_um", 0.0) + spice_num(d["params"].get(kp, "0")) * 1e6
    if a.caps:
        Path(a.caps).write_text(json.dumps({"cell": a.cell, "nodes": caps, "fingers": nfing,
                                            "binding": binding, "capacitors": ncap,
                                            "c_total_ff": ctot * 1e15}, indent=1))
    print(f"{a.out}: {nfing} fingers = {len(binding)} schematic devices (all sizes match), {ncap} caps "
          f"({ctot*1e15:.1f} fF)")
    for n in ["a", "b", "c", "d", "e", "tail", "out"]:
        if n in caps:
            top = ", ".join(f"{k} {v:.2f}" for k, v in list(caps[n]["to"].items())[:3])
            print(f"  C({n}) = {caps[n]['total_ff']:.2f} fF  ({top}); junction "
                  f"{caps[n].get('junction_area_um2', 0):.2f} um2 / {caps[n].get('junction_perim_um', 0):.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
