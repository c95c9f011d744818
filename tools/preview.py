#!/usr/bin/env python3
"""Fail fast: a variant's predicted rows and drawn area in seconds, before any bench (make preview VARIANT=v;
make signoff runs it first).

For a class-AB variant the hand analysis of sizing/family.py (sizing/nlcm_hand.py with the family's measured
calibrations: the worst corner's and the Monte Carlo's Iq, the offset's systematic part, the slew estimate at
the worst grid point, the output-mirror doublet in the phase margin) predicts every row of spec/spec.toml, and
`nlcm generate` draws the cell for its area and aspect. The variant is REFUSED when a prediction misses a row's
limit or the drawn cell misses the area row; a prediction inside its limit but inside the family's guard band is
printed as a thin margin. A refusal comes with a suggestion that is checked here the same way (by the hand analysis
and the drawn area; not simulated): the committed family member of the same K and load class when there is one (each signed off
over the full grid), else the family chooser's answer for this K and load (sizing/family.py choose). The
suggested parameter set is written to build/preview/<name>.suggested.toml.

The two-stage (topology two_stage) is held to spec/two_stage.toml's Iq, GBW, DC gain and phase margin rows by
sizing/two_stage_hand.py's prediction and to the area row by its drawn cell (no suggestion search: its hand
design has no chooser yet). A class-A reference variant is only sized and drawn.

  preview.py --variant FILE [--char build/char.json] [--lchar build/family_char.json]
exit 0: every row and the area predicted to hold; 1: refused (the cause and the suggestion printed last);
2: the variant or the inputs cannot be read (the file named), a characterisation holds a value that is not a number
(file and key named), the hand analysis cannot use the inputs (the three files named), or the generator refuses the
parameters (its message names them).
"""
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import family as fam  # noqa: E402  (sizing/family.py: the hand figures with the family's calibrations)
import nlcm_hand as nh  # noqa: E402

AREA_LIMIT_UM2 = fam.AREA_LIMIT_UM2
ASPECT_MAX = 2.0


# ["--test-faults"] when the variant is a planted-fault test input (the Makefile passes the flag for files
# under tests/cases/ only; nlcm and the hand sizing refuse a [faults] table without it)
FAULT_ARGS = []


def drawn(variant_text, name, char_path):
    """(area um2, aspect, None) of the cell `nlcm generate` draws for this variant text, or (None, None, the
    generator's refusal). The sizing is the hand analysis's (nlcm_hand / two_stage_hand), as in the flow."""
    with tempfile.TemporaryDirectory() as d:
        vf, sf = os.path.join(d, f"{name}.toml"), os.path.join(d, "sizing.toml")
        Path(vf).write_text(variant_text)
        v = tomllib.loads(variant_text)
        try:
            if v.get("topology") == "two_stage":
                r = subprocess.run([sys.executable, str(ROOT / "sizing" / "two_stage_hand.py"), "--variant", vf,
                                    "--char", char_path, "--out-dir", os.path.join(d, "hand"), *FAULT_ARGS],
                                   capture_output=True, text=True)
                if r.returncode != 0:
                    return None, None, (r.stderr or r.stdout).strip().splitlines()[-1]
                sf = os.path.join(d, "hand", f"{name}_sizing.toml")
            else:
                nh.size_to_file(vf, char_path, sf, test_faults=bool(FAULT_ARGS))
        except (nh.Refused, SystemExit) as e:
            return None, None, str(e)
        r = subprocess.run([nh.nlcm_binary(), "generate", vf, "--sizing", sf, "--out", os.path.join(d, "g"), *FAULT_ARGS],
                           capture_output=True, text=True)
        if r.returncode != 0:
            err = (r.stderr or r.stdout).strip().removeprefix("nlcm: error: ")
            err = re.sub(r"^\S+\.toml: ", "", err)
            # a layout refusal states the drawn size: the area and aspect rows are printed with it
            m = re.search(r"is ([0-9.]+) x ([0-9.]+) um", err)
            if m:
                w, h = float(m.group(1)), float(m.group(2))
                return w * h, max(w, h) / min(w, h), err
            return None, None, err
        lef = next(Path(d, "g").glob("*.lef")).read_text()
    m = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef)
    w, h = float(m.group(1)), float(m.group(2))
    return w * h, max(w, h) / min(w, h), None


def class_ab_rows(p, cl):
    """(row, predicted, limit, kind, verdict). A firm row is the hand analysis's own figure at tt 27 C (Iq,
    GBW, DC gain, phase margin): missing its limit there is missing the row, and the variant is refused
    (MISS). The estimates of the worst corner and of Monte Carlo (Iq, offset, the slew ratio's worst grid
    point) carry the family's calibrations, which err high (k4_cl10: offset 11.3 mV in the hand analysis, 9.5 mV measured
    post-layout): missing their limit is RISK, printed, not refused. THIN: inside the limit, inside the
    family's guard band."""
    lim_gbw = fam.GBW_LIMIT_KHZ_160 * 160 / cl

    def row(name, val, lim, kind, guarded, firm):
        miss = val > lim if kind == "max" else val < lim
        thin = guarded > lim if kind == "max" else guarded < lim
        return (name, val, lim, kind, ("MISS" if firm else "RISK") if miss else ("THIN" if thin else "OK"))
    iq_tt = p["iq_ua"] * fam.IQ_HAND_CAL
    return [
        row("Iq at tt 27 C (uA)", iq_tt, fam.IQ_LIMIT_UA, "max", iq_tt * fam.IQ_CORNER_FACTOR, True),
        row("Iq, worst corner, estimate (uA)", p["iq_corner_ua"], fam.IQ_LIMIT_UA, "max", p["iq_corner_ua"], False),
        row("Iq, highest MC run, estimate (uA)", p["iq_mc_ua"], fam.IQ_LIMIT_UA, "max", p["iq_mc_ua"], False),
        row(f"GBW into {cl:g} pF at 27 C (kHz)", p["gbw_khz"], lim_gbw, "min", p["gbw_khz"] * fam.GBW_ALLOW, True),
        row("DC gain (dB)", p["dc_gain_db"], fam.GAIN_LIMIT_DB, "min", p["dc_gain_db"] - fam.GAIN_ALLOW_DB, True),
        row("phase margin (deg)", p["pm_hand_deg"], fam.PM_LIMIT_DEG, "min", p["pm_hand_deg"] - fam.PM_GUARD_DEG, True),
        row("slew ratio, worst point, estimate", p["sr_ratio_worst_est"], fam.SR_LIMIT, "min", p["sr_ratio_worst_est"] / 1.1,
            False),
        row("offset |mean| + 3 sigma, est. (mV)", p["offset_hand_mv"], fam.OFFSET_LIMIT_MV, "max",
            p["offset_hand_mv"] / (1 - fam.MC_GUARD), False),
    ]


def two_stage_rows(v, char):
    import two_stage_hand as th
    D, A, passives, cur, cur_a, x = th.design(v, char)
    p = th.predict(v, char, D, passives, cur, cur_a, x)
    spec = {r["id"]: r for r in tomllib.loads((ROOT / "spec" / "two_stage.toml").read_text())["row"]}
    out = []
    for rid, key, name in (("iq", "iq_ua", "Iq at tt 27 C (uA)"), ("gbw", "gbw_khz", "GBW at 27 C (kHz)"),
                           ("dc_gain", "dc_gain_db", "DC gain (dB)"), ("pm", "pm_deg", "phase margin (deg)")):
        r = spec[rid]
        lim = r["limit"] * (r["load_ref_pf"] / v["load_class_pf"] if r.get("load_scale") else 1)
        val = p[key]
        miss = val > lim if r["kind"] == "max" else val < lim
        out.append((name, val, lim, r["kind"], "MISS" if miss else "OK"))
    return out


def print_rows(rows, area, aspect):
    print(f"{'row':<36} {'predicted':>10} {'limit':>10}  verdict")
    for name, val, lim, kind, verdict in rows:
        print(f"{name:<36} {val:>10.4g} {('>= ' if kind == 'min' else '<= ') + f'{lim:.4g}':>10}  {verdict}")
    if area is not None:
        print(f"{'core area, drawn (um2)':<36} {area:>10.1f} {'<= ' + f'{AREA_LIMIT_UM2:g}':>10}  "
              f"{'MISS' if area > AREA_LIMIT_UM2 else 'OK'}")
        print(f"{'aspect ratio, drawn':<36} {aspect:>10.3f} {'<= 2':>10}  {'MISS' if aspect > ASPECT_MAX else 'OK'}")


def evaluate(v, vtext, char, lchar, char_path):
    """(rows, area, aspect, refusal causes, thin margins, the generator's refusal or None)."""
    area, aspect, gen_err = drawn(vtext, v["name"], char_path)
    if v.get("topology") == "two_stage":
        rows = two_stage_rows(v, char)
    elif v.get("topology") == "class_ab":
        res, err = fam.hand_variant(v, char, lchar)
        if res is None:
            return [], area, aspect, [f"the hand analysis refuses it: {err}"], [], gen_err
        rows = class_ab_rows(res[2], v["load_class_pf"])
    else:
        rows = []
    causes = [f"{n}: predicted {val:.4g}, limit {('>= ' if k == 'min' else '<= ')}{lim:.4g}"
              for n, val, lim, k, verdict in rows if verdict == "MISS"]
    thin = [n + (" (estimate misses its limit)" if verdict == "RISK" else "") for n, *_, verdict in rows
            if verdict in ("THIN", "RISK")]
    if area is not None and area > AREA_LIMIT_UM2:
        causes.append(f"core area drawn {area:.1f} um2, limit {AREA_LIMIT_UM2:g} um2")
    if aspect is not None and aspect > ASPECT_MAX:
        causes.append(f"aspect ratio drawn {aspect:.2f}, limit {ASPECT_MAX:g}:1")
    if gen_err:
        causes.append(f"the generator refuses it: {gen_err}")
    return rows, area, aspect, causes, thin, gen_err


def suggestion(v, char, lchar, char_path):
    """A parameter set for the same K and load class that the hand analysis and the drawn area accept, with the
    fields it changes: the committed family member's (signed off) when there is one, else the chooser's."""
    k, cl = float(v["mirror_ratio_k"]), v["load_class_pf"]
    member = ROOT / "variants" / "family" / f"{fam.member_name(k, cl)}.toml"
    if member.exists():
        cand = tomllib.loads(member.read_text())
        source = f"the family member {member.stem} (variants/family/, signed off over the full grid)"
    else:
        ch = fam.choose(k, cl, char, lchar)
        cand = ch["variant"]
        source = f"the family chooser's answer for K = {k:g}, {cl} pF (sizing/family.py)"
    keep = {kk: vv for kk, vv in cand.items() if not kk.startswith("_")}
    keep["name"] = v["name"]
    if "cascode_ratio_x" in v and "vds3_mv" in keep:
        pass  # the suggestion states VDS3 (it replaces the user's x)
    changes = []
    for key in ("tail_current_pa", "bias_ratio", "vds3_mv", "cascode_ratio_x", "supply_mv"):
        if v.get(key) != keep.get(key):
            changes.append(f"{key} {v.get(key, '(none)')} -> {keep.get(key, '(none)')}")
    for key in sorted(set(v.get("lengths_nm", {})) | set(keep.get("lengths_nm", {}))):
        a, b = v.get("lengths_nm", {}).get(key), keep.get("lengths_nm", {}).get(key)
        if a != b:
            changes.append(f"lengths_nm.{key} {a} -> {b}")
    text = fam.render({"variant": keep, "pred": None, "log": {}, "k": k, "cl": cl}, header=False)
    return keep, text, changes, source


# Text a characterisation may hold (the model section it was measured in); every other value is a number.
CHAR_TEXT_KEYS = ("corner",)


def char_problems(data, path=""):
    """Where a characterisation (build/char.json, build/family_char.json) holds something other than a finite
    number: a value written as text, true/false, null or NaN (the hand analysis would crash or read it wrong)."""
    if isinstance(data, dict):
        if not data and not path:
            return ["it is empty"]
        out = []
        for k, v in data.items():
            if k in CHAR_TEXT_KEYS and isinstance(v, str):
                continue
            out += char_problems(v, f"{path}.{k}" if path else str(k))
        return out
    if isinstance(data, list):
        return [p for i, v in enumerate(data) for p in char_problems(v, f"{path}[{i}]")]
    if isinstance(data, bool) or not isinstance(data, (int, float)) or data != data or data in (float("inf"), float("-inf")):
        return [f"{path or 'the file'} = {data!r} is not a finite number"]
    return []


def judge(a, v, vtext, char, lchar):
    """The preview's verdict (exit code) on inputs that were read: calibration, rows, drawn cell, suggestion."""
    fam.calibrate(char, lchar)
    rows, area, aspect, causes, thin, gen_err = evaluate(v, vtext, char, lchar, a.char)
    print(f"preview of variant {v['name']} ({v.get('topology')}, {a.variant}): hand analysis and drawn cell")
    print_rows(rows, area, aspect)
    if thin:
        print(f"at risk in the hand analysis (inside the guard band, or an estimate over its limit; the sign-off decides): "
              f"{', '.join(thin)}")
    if not causes:
        print(f"preview of {v['name']}: every row and the area predicted to hold")
        return 0
    msg = f"preview of {v['name']}: REFUSED: " + "; ".join(causes)
    if v.get("topology") == "class_ab":
        keep, text, changes, source = suggestion(v, char, lchar, a.char)
        s_rows, s_area, s_aspect, s_causes, _, _ = evaluate(keep, text, char, lchar, a.char)
        if s_causes:
            print(msg + f". No suggestion that holds: {source} is refused too ({'; '.join(s_causes)})")
            return 1
        out = Path(a.out)
        out.mkdir(parents=True, exist_ok=True)
        sf = out / f"{v['name']}.suggested.toml"
        tmp = sf.with_suffix(".tmp")
        tmp.write_text(text)
        os.replace(tmp, sf)
        print(f"suggestion (from {source}; predicted to hold every row, drawn {s_area:.1f} um2, aspect "
              f"{s_aspect:.2f}): {sf}")
        print(msg + ". Change: " + "; ".join(changes))
    else:
        print(msg)
    return 1


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--variant", required=True)
    ap.add_argument("--char", default=str(ROOT / "build" / "char.json"))
    ap.add_argument("--lchar", default=str(ROOT / "build" / "family_char.json"))
    ap.add_argument("--out", default=str(ROOT / "build" / "preview"), help="folder for the suggested variant file")
    ap.add_argument("--test-faults", action="store_true",
                    help="the variant may plant faults ([faults]; test inputs of tests/cases/ only, as nlcm's flag)")
    a = ap.parse_args(argv)
    FAULT_ARGS[:] = ["--test-faults"] if a.test_faults else []
    try:
        vtext = Path(a.variant).read_text()
        v = tomllib.loads(vtext)
    except (OSError, ValueError) as e:
        print(f"preview: cannot read the variant file {a.variant}: {e}")
        return 2
    chars = {}
    for what, path in (("characterisation", a.char), ("family characterisation", a.lchar)):
        try:
            chars[path] = json.loads(Path(path).read_text())
        except (OSError, ValueError) as e:
            print(f"preview: cannot read the {what} {path}: {e}")
            return 2
        bad = char_problems(chars[path])
        if bad:
            print(f"preview: the {what} {path} is not usable: " + "; ".join(bad[:5])
                  + (f" (and {len(bad) - 5} more)" if len(bad) > 5 else ""))
            return 2
    char, lchar = chars[a.char], chars[a.lchar]
    chk = subprocess.run([nh.nlcm_binary(), "check", a.variant, *FAULT_ARGS], capture_output=True, text=True)
    if chk.returncode != 0:
        print(f"preview of {a.variant}: REFUSED by nlcm check: {(chk.stderr or chk.stdout).strip()}")
        return 2
    try:
        return judge(a, v, vtext, char, lchar)
    except (KeyError, TypeError, ValueError, ZeroDivisionError, IndexError, AttributeError, SystemExit) as e:
        # an input the hand analysis cannot use: named with the three files, never a bare traceback
        import traceback
        where = traceback.extract_tb(e.__traceback__)[-1] if e.__traceback__ else None
        at = f" at {Path(where.filename).name}:{where.lineno}" if where else ""
        print(f"preview: the hand analysis cannot use the inputs (variant file {a.variant}, characterisation "
              f"{a.char}, family characterisation {a.lchar}): {e!r}{at}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
