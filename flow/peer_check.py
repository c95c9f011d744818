#!/usr/bin/env python3.13
"""Peer check of our MOS drawing against the kit's SG13_dev PCells (make layout-peer).

Inputs in --dir: ours.gds + cases.txt (from `cargo test --test layout_peer -- --ignored`).
Steps: draw the kit devices (flow/peer_kit.py under klayout -zz), compare per case the device
layers Activ, GatPoly, Cont, pSD, NWell (nSD is never drawn: the kit generates it), run the kit
DRC (full deck, density off) on both sets, write peer.md / peer.json.
Asserted: gate area (GatPoly AND Activ) equal; device Activ area equal whenever the finger is at
least one contact wide (0.30 um); both DRC clean. Expected, explained differences are listed.
A step that cannot run fails the check, named: no case in cases.txt, the kit-device run exiting
non-zero, a DRC run that did not finish or a report that cannot be read in full (flow/block_drc.py's
kit_drc_step: the exit code, the kit's verdict line, flow/drc_count.py's reader), and a marker that
cannot be given to one case (in a cell that is neither a case nor the top, or in the top with no
position). So does an input that cannot be read, named before any kit run: cases.txt missing or
unreadable, ours.gds missing, not readable by KLayout (cut short, another format) or without a case's
cell; and kit.gds without a case's KIT_ cell. peer.md and peer.json are deleted first and written last.
"""
import argparse
import json
import os
import re
import shutil
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as kdb

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import drc_count  # noqa: E402
from block_drc import kit_drc_step  # noqa: E402
from check_steps import run  # noqa: E402

L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0)}


def measure(ly, cell):
    c = ly.cell(cell)
    reg = {k: kdb.Region(c.begin_shapes_rec(ly.layer(*v))).merged() for k, v in L.items()}
    dev_act = reg["Activ"].interacting(reg["GatPoly"])
    gate = reg["GatPoly"] & reg["Activ"]
    um2 = ly.dbu * ly.dbu
    return {
        "gate_um2": round(gate.area() * um2, 4),
        "activ_um2": round(dev_act.area() * um2, 4),
        "gatpoly_um2": round(reg["GatPoly"].area() * um2, 4),
        "cont_on_device": (reg["Cont"] & dev_act).count() if False else kdb.Region(c.begin_shapes_rec(ly.layer(*L["Cont"]))).interacting(dev_act).count(),
        "cont_on_gate_poly": kdb.Region(c.begin_shapes_rec(ly.layer(*L["Cont"]))).interacting(reg["GatPoly"] - reg["Activ"]).count(),
        "psd_over_device": not (reg["pSD"] & dev_act).is_empty(),
        "nwell_over_device": not (reg["NWell"] & dev_act).is_empty(),
        "metal1_on_gate": not (reg["Metal1"] & (reg["GatPoly"] - reg["Activ"])).is_empty(),
    }


PITCH_UM = 40.0


def add_tie(ours, kit, oname, kname, pol):
    """Copy our tie column (the Activ not touching GatPoly, with its Cont/Metal1/pSD) from our cell
    into the kit cell, and for PMOS one NWell over device and tie: both sides get the same tie."""
    oc, kc = ours.cell(oname), kit.cell(kname)
    act = kdb.Region(oc.begin_shapes_rec(ours.layer(1, 0)))
    poly = kdb.Region(oc.begin_shapes_rec(ours.layer(5, 0)))
    tie = act.merged().not_interacting(poly)
    box = tie.bbox().enlarged(100, 100)
    for ln in ("Activ", "Cont", "Metal1", "pSD"):
        r = kdb.Region(oc.begin_shapes_rec(ours.layer(*L[ln]))) & kdb.Region(box)
        kc.shapes(kit.layer(*L[ln])).insert(r)
    if pol == "pmos":
        nw = kdb.Region(kc.begin_shapes_rec(kit.layer(*L["NWell"])))
        allact = kdb.Region(kc.begin_shapes_rec(kit.layer(1, 0)))
        kc.shapes(kit.layer(*L["NWell"])).insert(nw + kdb.Region(allact.bbox().enlarged(310, 310)))


def top_of(ly, names, top, out):
    t = ly.create_cell(top)
    for i, n in enumerate(names):
        t.insert(kdb.CellInstArray(ly.cell(n).cell_index(), kdb.Trans(int(i * PITCH_UM * 1000), 0)))
    ly.write(out)


def per_case(dbs, names, top):
    """(violations per case, problems) from the reports dbs of one hierarchical run of the kit deck, by the
    cell each marker is in; markers in the top cell are given to a case by their x position (cases are
    PITCH_UM apart). Each report must first read in full by flow/drc_count.py's reader (its problems are
    returned and nothing of that report is counted); a marker in any other cell, or in the top cell
    without a position, is a problem; so is a per-case sum that differs from the reader's count."""
    out = {n: {} for n in names}
    probs = []
    for p in dbs:
        rules, pr = drc_count.read(p)
        if pr:
            probs += pr
            continue
        got, lost = {}, len(probs)
        for i, it in enumerate(ET.parse(p).getroot().find("items").findall("item"), 1):
            cat = it.findtext("category").strip().strip("'")
            raw = (it.findtext("cell") or "").strip()
            cell = raw.split(":")[0]  # a cell variant is written name:variant
            if cell == top:
                vals = " ".join(v.text or "" for v in it.iter("value"))
                m = re.search(r"\(\s*(-?[0-9.]+)\s*,", vals)
                if not m:
                    probs.append(f"{p}: item {i} ({cat}) in the top cell {top} has no position: no case to give it to")
                    continue
                cell = names[min(max(int(round(float(m.group(1)) / PITCH_UM)), 0), len(names) - 1)]
            elif cell not in out:
                probs.append(f"{p}: item {i} ({cat}) is in cell {raw!r}, neither a case nor the top {top}")
                continue
            n = int(it.findtext("multiplicity").strip())
            out[cell][cat] = out[cell].get(cat, 0) + n
            got[cat] = got.get(cat, 0) + n
        if len(probs) == lost and got != rules:
            probs.append(f"{p}: the markers given to cases {got} differ from the report's count {rules}")
    return [out[n] for n in names], probs


def drc(ihp, gds, top, rd):
    """The kit's DRC (full deck, density off) of gds in the folder rd: (violations per rule, problems, reports)."""
    shutil.rmtree(rd, ignore_errors=True)
    rd.mkdir(parents=True)
    rc, _ = run(["python3.13", str(ihp / "libs.tech/klayout/tech/drc/run_drc.py"), f"--path={gds}",
                 f"--topcell={top}", f"--run_dir={rd}", "--no_density"], rd / "run.log")
    per, probs = kit_drc_step(rc, rd)
    return per, probs, sorted(str(p) for p in rd.glob("*.lyrdb"))


def read_gds(path, names, what):
    """The layout of the GDS `path` holding every cell of `names`; the check stops, naming the file (`what`), when
    the GDS is missing, cannot be read by KLayout, or lacks one of the cells."""
    if not path.is_file():
        sys.exit(f"peer check: FAIL, {what} {path} is missing")
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except Exception as e:  # noqa: BLE001 - KLayout's reader raises RuntimeError (and others) on a bad stream
        first = (str(e).strip().splitlines() or [e.__class__.__name__])[0]
        sys.exit(f"peer check: FAIL, {what} {path} cannot be read by KLayout (cut short or not GDS): {first}")
    missing = [n for n in names if not ly.has_cell(n)]
    if missing:
        tops = ", ".join(t.name for t in ly.top_cells()) or "none"
        sys.exit(f"peer check: FAIL, {what} {path} has no cell {', '.join(missing)} of the cases in cases.txt "
                 f"(its top cells: {tops})")
    return ly


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--ihp", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2"))
    a = ap.parse_args()
    d = Path(a.dir).resolve()
    ihp = Path(a.ihp)
    for f in ("peer.md", "peer.json"):
        (d / f).unlink(missing_ok=True)
    try:
        text = (d / "cases.txt").read_text()
    except FileNotFoundError:
        sys.exit(f"peer check: FAIL, {d / 'cases.txt'} is missing: no case to draw")
    except (OSError, UnicodeDecodeError) as e:
        sys.exit(f"peer check: FAIL, {d / 'cases.txt'} cannot be read ({e.__class__.__name__}: {e})")
    cases = [ln.split() for ln in text.splitlines() if ln.strip()]
    bad = [" ".join(c) for c in cases if len(c) != 5 or not all(x.isdigit() for x in c[2:])
           or not c[0].startswith("OURS_") or c[1] not in ("nmos", "pmos")]
    if not cases or bad:
        sys.exit(f"peer check: FAIL, {d / 'cases.txt'}: " + (f"unparsed line(s) {bad}" if bad else "no case"))
    ours = read_gds(d / "ours.gds", [c[0] for c in cases], "ours.gds")
    env = dict(os.environ, KLAYOUT_PATH=str(ihp / "libs.tech/klayout"))
    (d / "kit.gds").unlink(missing_ok=True)
    rc, _ = run(["klayout", "-zz", "-rd", f"cases={d / 'cases.txt'}", "-rd", f"out={d / 'kit.gds'}",
                 "-r", str(HERE / "peer_kit.py")], d / "peer_kit.log", env=env)
    if rc != 0 or not (d / "kit.gds").exists():
        sys.exit(f"peer check: the kit devices (flow/peer_kit.py) exited {rc}, kit.gds "
                 f"{'written' if (d / 'kit.gds').exists() else 'missing'} (see {d / 'peer_kit.log'})")
    kit = read_gds(d / "kit.gds", [c[0].replace("OURS_", "KIT_") for c in cases], "kit.gds (flow/peer_kit.py's)")
    for name, pol, *_ in cases:
        add_tie(ours, kit, name, name.replace("OURS_", "KIT_"), pol)
    rows, fails = [], []
    for name, pol, w, l, ng in cases:
        kn = name.replace("OURS_", "KIT_")
        mo, mk = measure(ours, name), measure(kit, kn)
        wf = int(w) // int(ng)
        diffs = []
        if mo["gate_um2"] != mk["gate_um2"]:
            fails.append(f"{name}: gate area {mo['gate_um2']} vs kit {mk['gate_um2']}")
        if mo["activ_um2"] != mk["activ_um2"]:
            if wf >= 300:
                fails.append(f"{name}: Activ area {mo['activ_um2']} vs kit {mk['activ_um2']}")
            else:
                diffs.append("Activ: ours has dog-bone contact patches (finger narrower than a contact), "
                             f"{mo['activ_um2']} vs {mk['activ_um2']} um2")
        if mo["gatpoly_um2"] != mk["gatpoly_um2"]:
            diffs.append(f"GatPoly {mo['gatpoly_um2']} vs {mk['gatpoly_um2']} um2: ours adds the contacted poly bar "
                         "joining the gates (kit PCell: no gate contact, 0.18 um end caps only)")
        if mo["cont_on_gate_poly"] != mk["cont_on_gate_poly"]:
            diffs.append(f"gate contacts {mo['cont_on_gate_poly']} vs {mk['cont_on_gate_poly']}")
        if mo["cont_on_device"] != mk["cont_on_device"]:
            diffs.append(f"S/D contacts {mo['cont_on_device']} vs {mk['cont_on_device']}: ours at 0.36 um pitch "
                         "(Cnt.b1 margin), kit at 0.35 um")
        for k in ("psd_over_device", "nwell_over_device"):
            if mo[k] != mk[k]:
                fails.append(f"{name}: {k} ours={mo[k]} kit={mk[k]}")
        rows.append({"case": name, "pol": pol, "w_nm": int(w), "l_nm": int(l), "ng": int(ng), "ours": mo, "kit": mk,
                     "differences": diffs})
    top_of(ours, [c[0] for c in cases], "PEER_OURS", str(d / "ours_top.gds"))
    top_of(kit, [c[0].replace("OURS_", "KIT_") for c in cases], "PEER_KIT", str(d / "kit_top.gds"))
    drc_ours, probs_ours, dbs_ours = drc(ihp, d / "ours_top.gds", "PEER_OURS", d / "drc_ours")
    drc_kit, probs_kit, dbs_kit = drc(ihp, d / "kit_top.gds", "PEER_KIT", d / "drc_kit")
    po, pp = per_case(dbs_ours, [c[0] for c in cases], "PEER_OURS")
    pk, pq = per_case(dbs_kit, [c[0].replace("OURS_", "KIT_") for c in cases], "PEER_KIT")
    # a DRC run that did not finish, or whose markers cannot be given to the cases, fails the check
    fails += [f"DRC of ours: {p}" for p in dict.fromkeys(probs_ours + pp)]
    fails += [f"DRC of the kit PCells: {p}" for p in dict.fromkeys(probs_kit + pq)]
    for r, vo, vk in zip(rows, po, pk):
        r["drc_ours"], r["drc_kit"] = vo, vk
        if vo:
            fails.append(f"{r['case']}: ours not DRC clean {vo}")
        # Known kit PCell limits for narrow fingers: below 0.5625 um its S/D Metal1 (0.16 um wide,
        # finger long) is under M1.d (0.09 um2), and at w 0.15 / l 0.13 its poly is under Gat.e
        # (0.09 um2); ours has 0.26 um strips of at least 0.4 um and the contacted poly bar.
        # Anything else on the kit side fails the check.
        wf = r["w_nm"] // r["ng"]
        known = ({"M1.d"} if wf < 563 else set()) | ({"Gat.e"} if wf * r["l_nm"] < 90000 else set())
        if set(vk) - known:
            fails.append(f"{r['case']}: kit PCell not DRC clean {vk}")
        elif vk:
            r["differences"].append(f"kit PCell alone violates {vk} for this narrow finger (ours is clean)")
    md = ["| case | gate um2 ours / kit | Activ um2 ours / kit | GatPoly um2 ours / kit | S/D Cont ours / kit | gate Cont ours / kit | DRC ours / kit |",
          "|---|---|---|---|---|---|---|"]
    for r in rows:
        o, k = r["ours"], r["kit"]
        md.append(f"| {r['case'][5:]} | {o['gate_um2']} / {k['gate_um2']} | {o['activ_um2']} / {k['activ_um2']} | "
                  f"{o['gatpoly_um2']} / {k['gatpoly_um2']} | {o['cont_on_device']} / {k['cont_on_device']} | "
                  f"{o['cont_on_gate_poly']} / {k['cont_on_gate_poly']} | "
                  f"{sum(r['drc_ours'].values())} / {sum(r['drc_kit'].values())} |")
    md.append("")
    md.append(f"DRC (kit deck, density off; both sides get the same tie column for LU.a/b): ours "
              f"{sum(drc_ours.values())} {drc_ours or ''}, kit {sum(drc_kit.values())} {drc_kit or ''}")
    md.append("")
    md.append("Differences (expected): ")
    for r in rows:
        for x in r["differences"]:
            md.append(f"- {r['case'][5:]}: {x}")
    md.append("- both: nSD is not drawn (generated by the kit from Activ outside pSD); pSD around PMOS: "
              "ours one rectangle over the array (pSD.c 0.18 um, pSD.i 0.30 um beyond the gates), as the kit.")
    (d / "peer.md").write_text("\n".join(md) + "\n")
    (d / "peer.json").write_text(json.dumps({"rows": rows, "drc_ours": drc_ours, "drc_kit": drc_kit, "fails": fails},
                                            indent=1) + "\n")
    print("\n".join(md))
    for f in fails:
        print("PEER FAIL:", f)
    print("peer check:", "PASS" if not fails else "FAIL")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
