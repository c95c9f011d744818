#!/usr/bin/env python3
"""Verilog-A model against the transistor netlist: the same benches on both, then the agreement rows.

    model_compare.py --variant variants/default.toml --spice build/default/nlcm_ota_default.spice \
                     --osdi build/default/nlcm_ota_default.osdi --cell nlcm_ota_default \
                     [--json out.json] [--work DIR] [--planted]

Benches (tools/model_benches.py, mos_tt 27 C for the transistors): open-loop AC into CL (DC gain,
GBW, phase margin), unity-gain follower step of 400 mV into CL (10-90 % slew rate, both edges),
Iout-Vid with the output held at Vcm (peak sourcing and sinking current), quiescent supply current.
Limits: DC gain within 1 dB, GBW within 10 %, phase margin within 5 deg, each slew rate within 20 %,
each peak current within 20 %. Exit 1 if any row fails; a row whose figure is missing, not a number
or not finite on either side fails, naming it (figure()), and so does a model_params.json that
cannot be read (read_params()). An input that cannot be read fails before any bench, naming the file
(read_inputs()): the variant file missing, not TOML, or without a number or the topology the benches
need; the transistor netlist missing or without the cell's .subckt; the .osdi missing or empty. A bench
that stops (ngspice's error, a run of no result) fails naming the side and its file; a planted fault
whose bench stops is not counted as caught.

--planted also runs the model with planted faults (instance parameters of the same .osdi; NL-CM:
gm x0.8, class AB: boost growth rate /10, the node-A pole moved to twice the GBW; two-stage
(tools/veriloga_write_ts.py): Miller capacitor halved, first-stage law x0.8, the output stage's
sourcing and sinking limits halved) and exits 1 unless every one of them fails at least one row:
the comparison must be able to fail.
"""
import argparse
import concurrent.futures as cf
import json
import math
import os
import sys
import tempfile
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_benches as mb  # noqa: E402

# (key, label, unit, kind, limit): kind "db" = absolute difference, "deg" = absolute, "rel" = relative
ROWS = [
    ("dc_gain_db", "DC gain", "dB", "abs", 1.0),
    ("gbw_khz", "GBW", "kHz", "rel", 0.10),
    ("pm_deg", "phase margin", "deg", "abs", 5.0),
    ("sr_pos_v_per_ms", "slew rate, rising", "V/ms", "rel", 0.20),
    ("sr_neg_v_per_ms", "slew rate, falling", "V/ms", "rel", 0.20),
    ("iout_src_max_ua", "peak Iout, sourcing", "uA", "rel", 0.20),
    ("iout_snk_max_ua", "peak Iout, sinking", "uA", "rel", 0.20),
]
INFO = [("iq_ua", "quiescent supply current", "uA"), ("vos_mv", "offset (Iout = 0, Vout = Vcm)", "mV")]


def measure(dut, c, work):
    t0 = time.time()
    ac = mb.ac(dut, c, os.path.join(work, "ac"))
    io = mb.iout(dut, c, os.path.join(work, "iout"), vmax=0.6, step=0.001)
    st = mb.step(dut, c, os.path.join(work, "step"))
    m = mb.ac_metrics(ac)
    s = mb.step_metrics(st)
    i = mb.iout_metrics(io)
    vid, iout, idd = io["vid"], io["iout"], io["idd"]
    k = [j for j in range(len(iout) - 1) if iout[j] < 0 <= iout[j + 1]]
    vos = float(vid[k[0]] + (vid[k[0] + 1] - vid[k[0]]) * (-iout[k[0]]) / (iout[k[0] + 1] - iout[k[0]])) if k else math.nan
    iq = float(idd[k[0]]) if k else math.nan
    if k and c.topology == "two_stage":
        # the two-stage's Iout crosses zero within far less than the 1 mV step (and its supply current
        # moves with it): the crossing again, +-1 mV around it in 1 uV steps, Iq interpolated there
        fi = mb.iout(dut, c, os.path.join(work, "iout_zero"), vmax=1e-3, step=1e-6, vcenter=vos)
        kk = [j for j in range(len(fi["iout"]) - 1) if fi["iout"][j] < 0 <= fi["iout"][j + 1]]
        if kk:
            j = kk[0]
            a = -fi["iout"][j] / (fi["iout"][j + 1] - fi["iout"][j])
            vos = float(fi["vid"][j] + a * (fi["vid"][j + 1] - fi["vid"][j]))
            iq = float(fi["idd"][j] + a * (fi["idd"][j + 1] - fi["idd"][j]))
    return {"dc_gain_db": m["dc_gain_db"], "gbw_khz": m["gbw_hz"] / 1e3, "pm_deg": m["pm_deg"],
            "sr_pos_v_per_ms": s["sr_pos_v_per_us"] * 1e3, "sr_neg_v_per_ms": s["sr_neg_v_per_us"] * 1e3,
            "iout_src_max_ua": i["iout_src_max_ua"], "iout_snk_max_ua": i["iout_snk_max_ua"],
            "iq_ua": iq * 1e6, "vos_mv": vos * 1e3, "wall_s": round(time.time() - t0, 2)}


def planted_two_stage(osdi, cell, p):
    """Planted faults of the two-stage model (parameters of tools/veriloga_write_ts.py)."""
    return {
        # the Miller capacitor halved: the second pole moves towards the doubled GBW (PM row)
        "plant_cc_half": mb.Dut.model(osdi, cell, cc=0.5 * p["cc"]),
        # the first stage's law x0.8: GBW = gm1/Cc (GBW row)
        "plant_gm1": mb.Dut.model(osdi, cell, gm1_scale=0.8),
        # the output stage's limits halved (peak-current rows; the slew where the limit is reached)
        "plant_src_limit": mb.Dut.model(osdi, cell, isrc_max=0.5 * p["isrc_max"]),
        "plant_snk_limit": mb.Dut.model(osdi, cell, isnk_max=0.5 * p["isnk_max"]),
    }


def figure(d, key, side):
    """(value, problem) of one measured figure: a figure that is missing, not a number (text, None)
    or not finite (NaN, inf) is a problem naming the side and the key, never a value."""
    if not isinstance(d, dict) or key not in d:
        return None, f"{side} figure {key} missing"
    v = d[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        return None, f"{side} figure {key} is {v!r}, not a number"
    if not math.isfinite(v):
        return None, f"{side} figure {key} is {v}, not a finite number"
    return float(v), None


def compare(tr, mo):
    rows, ok = [], True
    for key, label, unit, kind, lim in ROWS:
        (a, pa), (b, pb) = figure(tr, key, "transistor"), figure(mo, key, "model")
        if pa or pb:
            ok = False
            rows.append({"key": key, "label": label, "unit": unit, "transistor": a, "model": b, "error": None,
                         "limit": lim, "kind": kind, "pass": False, "text": "; ".join(p for p in (pa, pb) if p)})
            continue
        if kind == "rel":
            err = (b - a) / abs(a) if a else math.inf
            good = bool(math.isfinite(err) and abs(err) <= lim)
            txt = f"{100 * err:+.1f} % (limit {100 * lim:.0f} %)"
        else:
            err = b - a
            good = bool(math.isfinite(err) and abs(err) <= lim)
            txt = f"{err:+.2f} {unit} (limit {lim:g} {unit})"
        ok &= good
        rows.append({"key": key, "label": label, "unit": unit, "transistor": a, "model": b, "error": err,
                     "limit": lim, "kind": kind, "pass": bool(good), "text": txt})
    return ok, rows


def _g(v):
    """A figure for the table: a number as %12.4g, anything else (missing, text) as it is."""
    return f"{v:12.4g}" if isinstance(v, (int, float)) and not isinstance(v, bool) else f"{str(v):>12s}"


def table(rows, tr, mo):
    out = [f"{'row':28s} {'transistor':>12s} {'model':>12s}  error", "-" * 78]
    for r in rows:
        out.append(f"{r['label'] + ' [' + r['unit'] + ']':28s} {_g(r['transistor'])} {_g(r['model'])}  "
                   f"{r['text']}  {'ok' if r['pass'] else 'FAIL'}")
    for key, label, unit in INFO:
        out.append(f"{label + ' [' + unit + ']':28s} {_g(tr.get(key))} {_g(mo.get(key))}  (not a row)")
    out.append(f"{'bench wall time [s]':28s} {_g(tr.get('wall_s'))} {_g(mo.get('wall_s'))}")
    return "\n".join(out)


def read_params(osdi, planted):
    """(model_params.json beside the .osdi, problem): missing, not JSON, no topology, or (planted) a
    parameter the planted faults scale that is missing or not a finite number, is a problem naming it."""
    path = os.path.join(os.path.dirname(os.path.abspath(osdi)), "model_params.json")
    try:
        with open(path) as f:
            p = json.load(f)
    except FileNotFoundError:
        return None, f"{path}: missing"
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        return None, f"{path}: not JSON ({e})"
    if not isinstance(p, dict) or p.get("topology") not in ("class_ab", "class_a", "two_stage"):
        return None, f"{path}: no topology (class_ab, class_a or two_stage) in it"
    if planted:
        need = ("cc", "isrc_max", "isnk_max") if p["topology"] == "two_stage" else ("gm", "gbw_hz")
        for k in need:
            _, bad = figure(p, k, "model_params.json")
            if bad:
                return None, f"{path}: {bad}"
    return p, None


VARIANT_NUMBERS = ("supply_mv", "tail_current_pa", "bias_ratio", "load_class_pf")  # what Conditions reads
TOPOLOGIES = ("class_ab", "class_a", "two_stage")


def read_inputs(variant, spice, osdi, cell):
    """(Conditions, problems) of the command's inputs: each input that cannot be read is a problem naming its
    file, and Conditions is None when the variant file is one of them."""
    import re
    import tomllib
    probs, c = [], None
    try:
        with open(variant, "rb") as f:
            v = tomllib.load(f)
    except FileNotFoundError:
        probs.append(f"variant file {variant} is missing")
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        probs.append(f"variant file {variant} is unreadable ({e.__class__.__name__}: {e})")
    else:
        for k in VARIANT_NUMBERS:
            x = v.get(k)
            if k not in v:
                probs.append(f"variant file {variant}: {k} missing")
            elif isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
                probs.append(f"variant file {variant}: {k} = {x!r} is not a positive number")
        if v.get("topology") not in TOPOLOGIES:
            probs.append(f"variant file {variant}: topology = {v.get('topology')!r} is not one of "
                         f"{', '.join(TOPOLOGIES)}")
        if not probs:
            c = mb.Conditions.from_variant(variant)
    try:
        with open(spice) as f:
            text = f.read()
    except FileNotFoundError:
        probs.append(f"transistor netlist {spice} is missing")
    except (OSError, UnicodeDecodeError) as e:
        probs.append(f"transistor netlist {spice} is unreadable ({e.__class__.__name__}: {e})")
    else:
        if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I):
            probs.append(f"transistor netlist {spice}: no .subckt {cell} in it")
        if not re.search(rf"^\.ends\b", text, re.M | re.I):
            probs.append(f"transistor netlist {spice}: no .ends (the file is cut short)")
    if not os.path.isfile(osdi):
        probs.append(f"compiled model {osdi} is missing")
    elif os.path.getsize(osdi) == 0:
        probs.append(f"compiled model {osdi} is empty")
    return c, probs


def measured(futures, what):
    """{name: figures} of the benches' futures, and the problems of those that stopped, each naming what ran
    (`what`: name -> the side and its file)."""
    out, probs = {}, []
    for k, f in futures.items():
        try:
            out[k] = f.result()
        except Exception as e:  # noqa: BLE001 - a bench that stops is a failure named here, never a pass
            msg = str(e).strip().splitlines()
            probs.append(f"the benches of {what[k]} failed: {e.__class__.__name__}: "
                         + " / ".join(msg[:1] + msg[-6:] if len(msg) > 7 else msg))
    return out, probs


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--variant", required=True)
    ap.add_argument("--spice", required=True)
    ap.add_argument("--osdi", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--json")
    ap.add_argument("--work")
    ap.add_argument("--planted", action="store_true")
    a = ap.parse_args()
    work = a.work or tempfile.mkdtemp(prefix="model_compare_")
    c, bad_inputs = read_inputs(a.variant, a.spice, a.osdi, a.cell)
    if bad_inputs:
        for b in bad_inputs:
            print(f"model_compare: FAIL: {b}")
        return 1
    tr_dut = mb.Dut.transistor(a.spice, a.cell)
    p, bad = read_params(a.osdi, a.planted)
    if bad:
        print(f"model_compare: FAIL: {bad}")
        return 1
    duts = {"model": mb.Dut.model(a.osdi, a.cell)}
    if a.planted and p["topology"] == "two_stage":
        duts.update(planted_two_stage(a.osdi, a.cell, p))
    elif a.planted:
        duts["plant_gm"] = mb.Dut.model(a.osdi, a.cell, gm=0.8 * p["gm"])
        if p["topology"] == "class_ab":  # a class-A OTA has no boost to slow down
            # 10x slower boost growth: the default's boost grows in ~0.2 us against a ~1.3 us 10-90 % slew,
            # so a 3x slower growth moved the slew by less than the 20 % row tolerance (not caught since
            # VDS3 = 55 mV, milestone 2); 10x makes the growth as slow as the slew itself.
            duts["plant_slow_boost"] = mb.Dut.model(a.osdi, a.cell, slew_scale=1 / 10)
        # the non-dominant pole moved down to twice the measured GBW
        duts["plant_pole"] = mb.Dut.model(a.osdi, a.cell, fpa=2 * p["gbw_hz"])
    what = {"transistor": f"the transistor netlist {a.spice}", "model": f"the model {a.osdi}"}
    what.update({k: f"the planted fault {k} (of {a.osdi})" for k in duts if k != "model"})
    with cf.ThreadPoolExecutor(max_workers=len(duts) + 1) as ex:
        futures = {"transistor": ex.submit(measure, tr_dut, c, os.path.join(work, "transistor"))}
        futures.update({k: ex.submit(measure, d, c, os.path.join(work, k)) for k, d in duts.items()})
        res, stopped = measured(futures, what)
    if stopped:
        for b in stopped:
            print(f"model_compare: FAIL: {b}")
        return 1
    tr = res["transistor"]
    ok, rows = compare(tr, res["model"])
    print(f"model_compare: {a.cell} (mos_tt, 27 C; CL {c.cl * 1e12:g} pF, Ibias {c.ibias * 1e9:g} nA)")
    print(table(rows, tr, res["model"]))
    report = {"cell": a.cell, "pass": ok, "rows": rows, "transistor": tr, "model": res["model"]}
    planted_ok = True
    if a.planted:
        report["planted"] = {}
        for k in duts:
            if k == "model":
                continue
            pok, prow = compare(tr, res[k])
            failed = [r["label"] for r in prow if not r["pass"]]
            caught = not pok
            planted_ok &= caught
            report["planted"][k] = {"caught": caught, "failed_rows": failed}
            print(f"planted {k}: {'caught by ' + ', '.join(failed) if caught else 'NOT CAUGHT (all rows pass)'}")
    if a.json:
        with open(a.json + ".tmp", "w") as f:
            json.dump(report, f, indent=1)
        os.replace(a.json + ".tmp", a.json)
    if not ok:
        print("model_compare: FAIL: the model does not reproduce the transistor netlist")
        return 1
    if not planted_ok:
        print("model_compare: FAIL: a planted model fault was not caught")
        return 1
    print("model_compare: pass" + (" (and every planted fault caught)" if a.planted else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
