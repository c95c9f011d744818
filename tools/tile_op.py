#!/usr/bin/env python3
"""Operating point of the whole tile (issue 12, first tile bench): every channel a unity-gain
follower at the input common mode, the shared bias drawn out of the tile's `ibias` pin.

  python3 tools/tile_op.py --netlist <tile .spice | Magic extraction> --cell CELL --variant V.toml
        --channels 8 --spiceinit build/spiceinit --out op.json [--label schematic|post-layout]
        [--corner tt --temp 27] [--expect-fail ROW,...]

Works on the hierarchical schematic netlist and on Magic's flat extraction alike: the netlist is
flattened here, every transistor is given to a channel (its own OTA's nets, the tile pins in<k>p,
in<k>n, out<k>, and its bias line: the bank output MO<k> belongs to channel k) or to the bank, and
each channel's supply current is the sum of the drain currents of its transistors on vdd (PSP's
ids, read from ngspice). Kirchhoff: I(vdd) must equal the channels' and the bank's sum within 1 %,
else the run is an error (an operating point that is not proven is no figure).

Rows (limits from spec/spec.toml where the brief gives one; the others derived and written here):
  iq_tile   total quiescent supply current, bias distribution included  <= channels x row `iq`
  iq_spread max |Iq_k / mean(Iq) - 1| over the channels                   <= 10 %
            (nominal run, no mismatch: the channels are identical by construction, the measured
            spread is < 0.1 %; the bank's and each channel's own mismatch are for the Monte Carlo
            benches; 10 % is far above any systematic effect (rail IR drop: microvolts) and far
            below a channel that lost its bias (it draws ~0)
  vos_k     |v(out_k) - v(in_kp)| for every channel                       <= row `offset_3sigma`
            (a nominal follower offset is systematic only, -1.9 mV for the default; a dead channel
            sits at a rail)
Exit 0 iff every row passes; with --expect-fail, iff exactly the named rows fail (planted faults).
"""
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from collections import defaultdict
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CHAN = re.compile(r"^(?:in(\d+)[pn]|out(\d+)|ib(\d+))$")


def parse(path):
    """subckt name -> (pins, [card tokens]); lines joined at '+'."""
    subs, cur, lines = {}, None, []
    for raw in open(path):
        s = raw.rstrip("\n")
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    for s in lines:
        t = s.split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0].lower()
        if k == ".subckt":
            cur = t[1]
            subs[cur] = ([p for p in t[2:] if "=" not in p], [])
        elif k == ".ends":
            cur = None
        elif cur is not None and k[0] in "xc":
            subs[cur][1].append(t)
    return subs


def flatten(subs, top):
    """Transistors of `top`: (path, model, {d,g,s,b: net}) with nets as top-level names or
    instance-path names."""
    out = []

    def walk(cell, path, netmap):
        pins, cards = subs[cell]
        for t in cards:
            if not t[0][0] in "Xx":
                continue
            args = [a for a in t[1:] if "=" not in a]
            model = args[-1]
            nets = args[:-1]
            loc = lambda n: netmap.get(n, f"{path}{n}" if path else n)
            name = f"{path}{t[0].lower()}"
            if model in MODELS:
                out.append((name, model, dict(zip("dgsb", [loc(n) for n in nets]))))
            elif model in subs:
                sp = subs[model][0]
                walk(model, name + ".", {p: loc(n) for p, n in zip(sp, nets)})

    walk(top, "", {p: p for p in subs[top][0]})
    return out


def instance_channels(devs):
    """Post-layout: OTA instance prefix ('<ota>_<u>/') -> channel, from devices touching channel pins."""
    votes = defaultdict(lambda: defaultdict(int))
    for _, _, n in devs:
        chans = {int(next(g for g in m.groups() if g)) for v in n.values() if (m := CHAN.match(v))}
        for v in n.values():
            if "/" in v:
                for c in chans:
                    votes[v.split("/")[0]][c] += 1
    return {p: max(v, key=v.get) for p, v in votes.items()}


def channel_of(nets, inst):
    for v in nets.values():
        m = CHAN.match(v)
        if m:
            return int(next(g for g in m.groups() if g))
        m = re.match(r"^xch(\d+)\.", v)
        if m:
            return int(m.group(1))
        if "/" in v and v.split("/")[0] in inst:
            return inst[v.split("/")[0]]
    return None


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--variant", required=True)
    ap.add_argument("--channels", type=int, required=True)
    ap.add_argument("--spiceinit", required=True)
    ap.add_argument("--spec", default="spec/spec.toml")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--vcm", type=float, default=0.6)
    ap.add_argument("--label", default="schematic")
    ap.add_argument("--out", required=True)
    ap.add_argument("--expect-fail", default="")
    ap.add_argument("--short-out", help="K:vdd or K:vss: channel K's output shorted to a rail (fault bench)")
    ap.add_argument("--reference", help="op JSON of the same netlist without the fault (fault bench)")
    a = ap.parse_args()
    short = None
    if a.short_out:
        m = re.match(r"^(\d+):(vdd|vss)$", a.short_out)
        if not m or not a.reference:
            sys.exit("tile_op: --short-out needs K:vdd|K:vss and --reference")
        short = (int(m.group(1)), m.group(2))
    v = tomllib.load(open(a.variant, "rb"))
    spec = {r["id"]: r for r in tomllib.load(open(a.spec, "rb"))["row"]}
    vdd = v["supply_mv"] / 1000
    ibias = v["tail_current_pa"] * 1e-12 / v["bias_ratio"]
    subs = parse(a.netlist)
    if a.cell not in subs:
        sys.exit(f"tile_op: no subcircuit {a.cell} in {a.netlist}")
    pins = subs[a.cell][0]
    n = a.channels
    want = {f"in{k}p" for k in range(n)} | {f"in{k}n" for k in range(n)} | {f"out{k}" for k in range(n)} | {"ibias", "vdd", "vss"}
    if set(pins) != want:
        sys.exit(f"tile_op: {a.cell} pins {sorted(set(pins) ^ want)} differ from the tile's")
    devs = flatten(subs, a.cell)
    inst = instance_channels(devs)
    node = {"vdd": "vdd", "vss": "vss", "ibias": "ibias"}
    for k in range(n):
        node.update({f"in{k}p": "vcm", f"in{k}n": f"o{k}", f"out{k}": f"o{k}"})
    # a rail-resistance netlist (<tile>_rails) taps vdd as vdd_<i>
    is_vdd = lambda x: re.match(r"^vdd(_\d+)?$", x) is not None
    on_vdd = [(p, m, nets) for p, m, nets in devs if is_vdd(nets["d"]) or is_vdd(nets["s"])]
    vec = lambda p, m: f"@n.xtile.{p}.n{m}[ids]"
    deck = [f"* tile op: {a.cell} ({a.label})", f'.include "{Path(a.netlist).resolve()}"',
            f".lib cornerMOSlv.lib mos_{a.corner}", f".temp {a.temp}",
            f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Ib ibias 0 {ibias:.6e}", f"Vcm vcm 0 {a.vcm}",
            "Xtile " + " ".join(node[p] for p in pins) + f" {a.cell}"]
    if short:
        deck += [f"Vshort o{short[0]} {short[1]} 0"]
    deck += [".control", "op",
            "echo RESULT ivdd $&i(vdd)"]
    if short:
        deck += ["echo RESULT ishort $&i(vshort)"]
    deck += [f"echo RESULT vo{k} $&v(o{k})" for k in range(n)]
    deck += [f"echo RESULT ids{i} $&{vec(p, m)}" for i, (p, m, _) in enumerate(on_vdd)]
    deck += ["echo RESULT done 1", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as td:
        Path(td, ".spiceinit").write_text(Path(a.spiceinit).read_text())
        Path(td, "op.cir").write_text("\n".join(deck) + "\n")
        r = subprocess.run(["ngspice", "-b", "op.cir"], cwd=td, capture_output=True, text=True,
                           env=dict(os.environ, PDK="ihp-sg13g2"))
    log = r.stdout + r.stderr
    res = dict(re.findall(r"^RESULT (\S+) (\S+)", log, re.M))
    errors = []
    bad = [l for l in log.splitlines() if re.search(r"(?i)singular matrix|timestep too small|no convergence|error:|aborted", l)]
    if "done" not in res or bad:
        errors.append("ngspice did not finish the operating point: " + "; ".join(bad[:3]))
    rows, per = {}, defaultdict(float)
    if not errors:
        ivdd = -float(res["ivdd"])
        bank = 0.0
        for i, (p, m, nets) in enumerate(on_vdd):
            c = channel_of(nets, inst)
            cur = abs(float(res[f"ids{i}"]))
            if c is None:
                bank += cur
            else:
                per[c] += cur
        total = sum(per.values()) + bank
        if short and short[1] == "vdd":
            total += abs(float(res["ishort"]))  # vdd feeds the shorted output directly
        if abs(total - ivdd) > 0.01 * ivdd:
            errors.append(f"Kirchhoff: I(vdd) {ivdd:.4e} A but the devices on vdd sum to {total:.4e} A")
        if sorted(per) != list(range(n)):
            errors.append(f"channels found {sorted(per)}, expected 0..{n - 1}")
    if errors:
        rows = {}
    elif short:
        # Fault bench: every other channel against the same netlist without the fault. Limits
        # (derived): its offset may move by at most 10 % of the offset row (1 mV), its supply current
        # by at most 5 %, a fifth of the margin the Iq row leaves the nominal channel (2.5 vs 1.98 uA).
        ref = json.loads(Path(a.reference).read_text())
        for k in range(n):
            if k == short[0]:
                continue
            vos = (float(res[f"vo{k}"]) - a.vcm) * 1e3
            vos_ref = ref["vos_signed_mv"][str(k)]
            rows[f"dvos_{k}"] = {"value": abs(vos - vos_ref), "unit": "mV", "limit": 0.1 * spec["offset_3sigma"]["limit"], "kind": "max"}
            rows[f"diq_{k}"] = {"value": abs(per[k] * 1e6 / ref["iq_channel_ua"][str(k)] - 1) * 100, "unit": "%", "limit": 5.0, "kind": "max"}
        for r_ in rows.values():
            r_["pass"] = r_["value"] <= r_["limit"]
    else:
        iq_lim = n * spec["iq"]["limit"]
        rows["iq_tile"] = {"value": ivdd * 1e6, "unit": "uA", "limit": iq_lim, "kind": "max"}
        mean = sum(per.values()) / n
        spread = max(abs(per[k] / mean - 1) for k in range(n)) * 100
        rows["iq_spread"] = {"value": spread, "unit": "%", "limit": 10.0, "kind": "max"}
        for k in range(n):
            rows[f"vos_{k}"] = {"value": abs(float(res[f"vo{k}"]) - a.vcm) * 1e3, "unit": "mV",
                                "limit": spec["offset_3sigma"]["limit"], "kind": "max"}
        for r_ in rows.values():
            r_["pass"] = r_["value"] <= r_["limit"]
    expect = [x for x in a.expect_fail.split(",") if x]
    failed = [k for k, r_ in rows.items() if not r_["pass"]]
    if expect:
        ok = not errors and sorted(failed) == sorted(expect)
        verdict = "fault caught" if ok else "FAULT NOT CAUGHT AS EXPECTED"
    else:
        ok = not errors and not failed
        verdict = "PASS" if ok else "FAIL"
    out = {"cell": a.cell, "label": a.label, "corner": a.corner, "temp": a.temp, "errors": errors, "rows": rows,
           "iq_channel_ua": {str(k): per[k] * 1e6 for k in sorted(per)},
           "vos_signed_mv": {str(k): (float(res[f"vo{k}"]) - a.vcm) * 1e3 for k in range(n)} if not errors else {},
           "short_out": a.short_out, "ivdd_ua": -float(res["ivdd"]) * 1e6 if not errors else None,
           "expect_fail": expect, "verdict": verdict}
    Path(a.out).write_text(json.dumps(out, indent=1) + "\n")
    print(f"{a.cell} ({a.label}, {a.corner} {a.temp:g} C): {verdict}")
    for e in errors:
        print("  error:", e)
    for k, r_ in rows.items():
        print(f"  {k:10s} {r_['value']:10.4f} {r_['unit']:3s} (limit {r_['limit']:g}) {'pass' if r_['pass'] else 'FAIL'}")
    if per:
        print("  Iq per channel (uA): " + ", ".join(f"{per[k] * 1e6:.4f}" for k in sorted(per)))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
