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
import json
import re
import sys
from pathlib import Path

from tile_bench import (KCL_TOL, arg_parser, channel_of, deck_head, failures, follower_nodes, ids_vector, load_tile,
                        run_deck, spec_rows, split_currents, tile_instance, variant_bias)

# The rows this tool derives (the docstring gives the reasons); the others are spec/spec.toml's.
IQ_SPREAD_MAX_PCT = 10.0   # iq_spread: max |Iq_k / mean(Iq) - 1|
FAULT_DVOS_SHARE = 0.1     # fault bench: another channel's offset may move by this share of row offset_3sigma
FAULT_DIQ_MAX_PCT = 5.0    # fault bench: ... and its supply current by this many %


def kirchhoff_error(ivdd, total):
    """The error of an operating point whose I(vdd) the devices on vdd do not explain within KCL_TOL, or None."""
    if abs(total - ivdd) > KCL_TOL * ivdd:
        return f"Kirchhoff: I(vdd) {ivdd:.4e} A but the devices on vdd sum to {total:.4e} A"
    return None


def nominal_rows(spec, n, ivdd, per, vo, vcm):
    """Rows of the nominal operating point: ivdd (A), per {channel: A}, vo {channel: V} at input vcm (V)."""
    rows = {"iq_tile": {"value": ivdd * 1e6, "unit": "uA", "limit": n * spec["iq"]["limit"], "kind": "max"}}
    mean = sum(per.values()) / n
    spread = max(abs(per[k] / mean - 1) for k in range(n)) * 100
    rows["iq_spread"] = {"value": spread, "unit": "%", "limit": IQ_SPREAD_MAX_PCT, "kind": "max"}
    for k in range(n):
        rows[f"vos_{k}"] = {"value": abs(vo[k] - vcm) * 1e3, "unit": "mV", "limit": spec["offset_3sigma"]["limit"],
                            "kind": "max"}
    for r_ in rows.values():
        r_["pass"] = r_["value"] <= r_["limit"]
    return rows


def fault_rows(spec, n, short_k, per, vo, vcm, ref):
    """Rows of the fault bench (channel short_k's output shorted): every other channel against the reference op
    JSON `ref` of the same netlist without the fault."""
    rows = {}
    for k in range(n):
        if k == short_k:
            continue
        vos = (vo[k] - vcm) * 1e3
        rows[f"dvos_{k}"] = {"value": abs(vos - ref["vos_signed_mv"][str(k)]), "unit": "mV",
                             "limit": FAULT_DVOS_SHARE * spec["offset_3sigma"]["limit"], "kind": "max"}
        rows[f"diq_{k}"] = {"value": abs(per[k] * 1e6 / ref["iq_channel_ua"][str(k)] - 1) * 100, "unit": "%",
                            "limit": FAULT_DIQ_MAX_PCT, "kind": "max"}
    for r_ in rows.values():
        r_["pass"] = r_["value"] <= r_["limit"]
    return rows


def main():
    ap = arg_parser(__doc__)
    ap.add_argument("--temp", type=float, default=27.0)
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
    spec = spec_rows(a.spec)
    vdd, ibias, _ = variant_bias(a.variant)
    n = a.channels
    pins, devs, inst = load_tile(a.netlist, a.cell, n, "tile_op")
    node = follower_nodes(n, lambda k: "vcm", lambda k: f"o{k}")
    # a rail-resistance netlist (<tile>_rails) taps vdd as vdd_<i>
    is_vdd = lambda x: re.match(r"^vdd(_\d+)?$", x) is not None
    on_vdd = [(p, m, nets) for p, m, nets in devs if is_vdd(nets["d"]) or is_vdd(nets["s"])]
    deck = deck_head(f"tile op: {a.cell} ({a.label})", a.netlist, f"mos_{a.corner}", a.temp, vdd, ibias, a.vcm)
    deck += [tile_instance(pins, a.cell, node)]
    if short:
        deck += [f"Vshort o{short[0]} {short[1]} 0"]
    deck += [".control", "op",
            "echo RESULT ivdd $&i(vdd)"]
    if short:
        deck += ["echo RESULT ishort $&i(vshort)"]
    deck += [f"echo RESULT vo{k} $&v(o{k})" for k in range(n)]
    deck += [f"echo RESULT ids{i} $&{ids_vector(p, m)}" for i, (p, m, _) in enumerate(on_vdd)]
    deck += ["echo RESULT done 1", ".endc", ".end"]
    log, _ = run_deck(deck, a.spiceinit, "op.cir")
    res = dict(re.findall(r"^RESULT (\S+) (\S+)", log, re.M))
    errors = []
    bad = failures(log)
    if "done" not in res or bad:
        errors.append("ngspice did not finish the operating point: " + "; ".join(bad[:3]))
    rows, per = {}, {}
    if not errors:
        ivdd = -float(res["ivdd"])
        per, bank = split_currents([float(res[f"ids{i}"]) for i in range(len(on_vdd))],
                                   [channel_of(nets, inst) for _, _, nets in on_vdd])
        total = sum(per.values()) + bank
        if short and short[1] == "vdd":
            total += abs(float(res["ishort"]))  # vdd feeds the shorted output directly
        if (err := kirchhoff_error(ivdd, total)):
            errors.append(err)
        if sorted(per) != list(range(n)):
            errors.append(f"channels found {sorted(per)}, expected 0..{n - 1}")
    if errors:
        rows = {}
    elif short:
        # Fault bench: every other channel against the same netlist without the fault. Limits
        # (derived): its offset may move by at most 10 % of the offset row (1 mV), its supply current
        # by at most 5 %, a fifth of the margin the Iq row leaves the nominal channel (2.5 vs 1.98 uA).
        vo = {k: float(res[f"vo{k}"]) for k in range(n)}
        rows = fault_rows(spec, n, short[0], per, vo, a.vcm, json.loads(Path(a.reference).read_text()))
    else:
        rows = nominal_rows(spec, n, ivdd, per, {k: float(res[f"vo{k}"]) for k in range(n)}, a.vcm)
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
