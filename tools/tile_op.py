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
ids, read from ngspice). Kirchhoff on both rails (tools/tile_bench.py kirchhoff): I(Vdd) must equal the
drain currents of the channels' and the bank's devices on vdd, and I(Vss) those of the devices on vss, each
within 1 % (a shorted output's current counted on the rail it is shorted to), else the run is an error
naming the rail (an operating point that is not proven is no figure).

Rows (limits from spec/spec.toml where the specification gives one; the others derived and written here):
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
A result the run did not write in full is an error, never a row (read_results: a key missing or
written twice, a value that is not a finite number, no 'RESULT done'), and so is a fault bench's
reference that cannot be read (read_reference).
"""
import json
import math
import re
import sys
from pathlib import Path

from tile_bench import (arg_parser, channel_of, deck_head, failures, follower_nodes, kirchhoff, load_tile, rail_devices,
                        rail_echo, rail_keys, run_deck, spec_rows, split_currents, tile_instance, variant_bias)

# The rows this tool derives (the docstring gives the reasons); the others are spec/spec.toml's.
IQ_SPREAD_MAX_PCT = 10.0   # iq_spread: max |Iq_k / mean(Iq) - 1|
FAULT_DVOS_SHARE = 0.1     # fault bench: another channel's offset may move by this share of row offset_3sigma
FAULT_DIQ_MAX_PCT = 5.0    # fault bench: ... and its supply current by this many %


def read_results(log, keys, need_done=True):
    """(values, problems) of the deck's 'RESULT key value' lines: every key in keys, and 'done', exactly
    once, each value a finite number. A key missing or written twice, a value that is not a number
    (text, ngspice's unexpanded $&...) or not finite (nan, inf), a RESULT line that does not parse, and
    (need_done) no 'RESULT done' (the run did not finish) are problems naming the key."""
    vals, probs, seen = {}, [], {}
    for line in log.splitlines():
        if not line.startswith("RESULT"):
            continue
        t = line.split()
        if t[0] != "RESULT" or len(t) != 3:
            probs.append(f"unparsed line {line.strip()[:80]!r}")
            continue
        seen[t[1]] = seen.get(t[1], 0) + 1
        try:
            v = float(t[2])
        except ValueError:
            probs.append(f"{t[1]} = {t[2][:40]!r}, not a number")
            continue
        if not math.isfinite(v):
            probs.append(f"{t[1]} = {t[2]}, not a finite number")
            continue
        vals[t[1]] = v
    if need_done and "done" not in seen:
        probs.append("no 'RESULT done' (the run did not finish)")
    missing = [k for k in keys if k not in seen]
    if missing:
        probs.append("missing: " + ", ".join(missing[:8]) + (f" (+{len(missing) - 8})" if len(missing) > 8 else ""))
    twice = sorted(k for k, c in seen.items() if c > 1)
    if twice:
        probs.append("written more than once: " + ", ".join(twice[:8]))
    return vals, probs


def read_runs(log, keys):
    """([values of each run], problems) of a deck that repeats its operating point, each run opened by
    'RESULT run 1' (tools/tile_mc.py, tools/tile_rows.py): read_results on every run (a problem names
    its run), results before the first run are a problem, and 'RESULT done 1' must end the log."""
    parts = re.split(r"^RESULT run 1[ \t]*$", log, flags=re.M)
    runs, probs = [], []
    stray = [ln for ln in parts[0].splitlines() if ln.startswith("RESULT")]
    if stray:
        probs.append(f"results before the first run: {stray[0][:80]!r}")
    for i, part in enumerate(parts[1:]):
        vals, pr = read_results(part, keys, need_done=False)
        runs.append(vals)
        probs += [f"run {i}: {x}" for x in pr]
    if not re.search(r"^RESULT done 1[ \t]*$", log, re.M):
        probs.append("no 'RESULT done 1' (the run did not finish)")
    return runs, probs


def op_keys(n, m, short, m_vss):
    """The RESULT keys of the op deck: I(Vdd) and I(Vss), every channel's output, every drain current on vdd (m
    of them) and on vss (m_vss), and with a short the current through it."""
    return rail_keys(m, m_vss) + (["ishort"] if short else []) + [f"vo{k}" for k in range(n)]


def read_reference(path, n, short_k):
    """(reference op JSON of the fault bench, problem): missing, not JSON, or without a finite
    vos_signed_mv and a finite non-zero iq_channel_ua for every channel but the shorted one."""
    try:
        ref = json.loads(Path(path).read_text())
    except FileNotFoundError:
        return None, f"reference {path}: missing"
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        return None, f"reference {path}: not JSON ({e})"
    bad = []
    for k in range(n):
        if k == short_k:
            continue
        for key in ("vos_signed_mv", "iq_channel_ua"):
            v = ref.get(key, {}).get(str(k)) if isinstance(ref, dict) and isinstance(ref.get(key), dict) else None
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or (key == "iq_channel_ua" and v == 0):
                bad.append(f"{key}[{k}] = {v!r}")
    return (None, f"reference {path}: " + ", ".join(bad[:6])) if bad else (ref, None)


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
    # a rail-resistance netlist (<tile>_rails) taps the rails as vdd_<i>, vss_<i> (tile_bench.RAIL_NET)
    on_vdd, on_vss = rail_devices(devs, "vdd"), rail_devices(devs, "vss")
    deck = deck_head(f"tile op: {a.cell} ({a.label})", a.netlist, f"mos_{a.corner}", a.temp, vdd, ibias, a.vcm)
    deck += [tile_instance(pins, a.cell, node)]
    if short:
        deck += [f"Vshort o{short[0]} {short[1]} 0"]
    deck += [".control", "op"] + rail_echo(on_vdd, on_vss)
    if short:
        deck += ["echo RESULT ishort $&i(vshort)"]
    deck += [f"echo RESULT vo{k} $&v(o{k})" for k in range(n)]
    deck += ["echo RESULT done 1", ".endc", ".end"]
    log, _ = run_deck(deck, a.spiceinit, "op.cir")
    res, probs = read_results(log, op_keys(n, len(on_vdd), short, len(on_vss)))
    errors = []
    bad = failures(log)
    if bad:
        errors.append("ngspice did not finish the operating point: " + "; ".join(bad[:3]))
    errors += [f"the operating point's results: {p}" for p in probs]
    ref = None
    if short:
        ref, bad_ref = read_reference(a.reference, n, short[0])
        if bad_ref:
            errors.append(bad_ref)
    rows, per, kcl = {}, {}, []
    if not errors:
        ivdd = -res["ivdd"]
        per, _ = split_currents([res[f"ids{i}"] for i in range(len(on_vdd))],
                                [channel_of(nets, inst) for _, _, nets in on_vdd])
        # the short's current flows between the output and its rail outside the tile: Vdd feeds it (vdd), or
        # Vss takes it (vss)
        kcl, err = kirchhoff(res, len(on_vdd), len(on_vss), {short[1]: abs(res["ishort"])} if short else None)
        if err:
            errors.append(err)
        if sorted(per) != list(range(n)):
            errors.append(f"channels found {sorted(per)}, expected 0..{n - 1}")
    if errors:
        rows = {}
    elif short:
        # Fault bench: every other channel against the same netlist without the fault. Limits
        # (derived): its offset may move by at most 10 % of the offset row (1 mV), its supply current
        # by at most 5 %, a fifth of the margin the Iq row leaves the nominal channel (2.5 vs 1.98 uA).
        vo = {k: res[f"vo{k}"] for k in range(n)}
        rows = fault_rows(spec, n, short[0], per, vo, a.vcm, ref)
    else:
        rows = nominal_rows(spec, n, ivdd, per, {k: res[f"vo{k}"] for k in range(n)}, a.vcm)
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
           "vos_signed_mv": {str(k): (res[f"vo{k}"] - a.vcm) * 1e3 for k in range(n)} if not errors else {},
           "short_out": a.short_out, "ivdd_ua": -res["ivdd"] * 1e6 if not errors else None,
           "kirchhoff": kcl, "expect_fail": expect, "verdict": verdict}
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
