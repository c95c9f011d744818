#!/usr/bin/env python3
"""Coupling capacitances between the channels of an extracted tile (issue 12, item 3).

  python3 flow/tile_coupling.py --pex build/<tile>/pex/<cell>_pex.spice --channels 8 [--json out.json]

Reads Magic's flat extraction with every capacitance kept (ext2spice cthresh 0; flow/magic_lvs.tcl, LVS_HIER=1
with PEX=1) and sums the capacitors between nets of different channels: a channel's nets are its
tile pins in<k>p, in<k>n, out<k>, its bias line, and every internal net of its OTA instance
(`<ota>_<u>/<net>`; the instance u of channel k is found from the devices that touch out<k>, in<k>p
or in<k>n). Prints the largest couplings and, per channel, the total capacitance from its
output to every other channel's nets; exit 1 if the netlist holds no capacitor at all (an
extraction that kept nothing cannot be judged).
"""
import argparse
import json
import re
import sys
from collections import defaultdict

NET = re.compile(r"^(?:in(\d+)[pn]|out(\d+)|ib(\d+))$")
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6}


def value(tok):
    m = re.match(r"^([-+0-9.eE]+)([fpnau]?)F?$", tok)
    if not m:
        return None
    return float(m.group(1)) * UNIT.get(m.group(2), 1.0)


def top_channel(net):
    m = NET.match(net) if "/" not in net else None
    return int(next(g for g in m.groups() if g is not None)) if m else None


def instance_map(lines):
    """OTA instance prefix -> channel, from the device cards (X... d g s b model ...)."""
    votes = defaultdict(lambda: defaultdict(int))
    for t in lines:
        if not t or t[0][:1] not in "Xx" or len(t) < 6:
            continue
        nets = t[1:5]
        chans = {top_channel(n) for n in nets} - {None}
        prefixes = {n.split("/")[0] for n in nets if "/" in n}
        for c in chans:
            for p in prefixes:
                votes[p][c] += 1
    return {p: max(v, key=v.get) for p, v in votes.items() if v}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--pex", required=True)
    ap.add_argument("--channels", type=int, required=True)
    ap.add_argument("--json")
    a = ap.parse_args()
    pair = defaultdict(float)
    ncap = 0
    lines = [line.split() for line in open(a.pex)]
    inst = instance_map(lines)

    def channel(net):
        c = top_channel(net)
        if c is None and "/" in net:
            c = inst.get(net.split("/")[0])
        return c

    for t in lines:
        if not t or not t[0][:1] in "Cc" or len(t) < 4:
            continue
        v = value(t[3])
        if v is None:
            continue
        ncap += 1
        x, y = sorted((t[1], t[2]))
        pair[(x, y)] += v
    if ncap == 0:
        print(f"tile_coupling: no capacitor in {a.pex}")
        return 1
    def show(net):
        # an OTA instance's internal net by its channel: ch<k>/<net>
        if "/" in net and net.split("/")[0] in inst:
            return f"ch{inst[net.split('/')[0]]}/{net.split('/', 1)[1]}"
        return net

    inter = {}
    for (x, y), v in pair.items():
        if channel(x) is not None and channel(y) is not None and channel(x) != channel(y):
            key = tuple(sorted((show(x), show(y))))
            inter[key] = inter.get(key, 0.0) + v
    per_out = {}
    for k in range(a.channels):
        per_out[f"out{k}"] = sum(v for (x, y), v in inter.items() if f"out{k}" in (x, y))
    top = sorted(inter.items(), key=lambda kv: -kv[1])[:12]
    print(f"{ncap} capacitors; OTA instances -> channels {dict(sorted(inst.items(), key=lambda kv: kv[1]))}; "
          f"{len(inter)} net pairs couple two channels")
    for (x, y), v in top:
        print(f"  {x:>14} - {y:<14} {v * 1e15:9.4f} fF")
    print("  out<k> to other channels (aF): " + ", ".join(f"{k} {v * 1e18:.2f}" for k, v in per_out.items()))
    if a.json:
        with open(a.json, "w") as f:
            json.dump({"capacitors": ncap,
                       "inter_channel_fF": {f"{x} - {y}": round(v * 1e15, 6) for (x, y), v in sorted(inter.items())},
                       "out_to_other_channels_fF": {k: round(v * 1e15, 6) for k, v in per_out.items()}}, f, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
