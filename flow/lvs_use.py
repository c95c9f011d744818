#!/usr/bin/env python3.13
"""LVS of a block as its users place it (issue 33, part 4): a wrapper cell instantiates the block once,
by position, on both sides, and both LVS flows compare the wrapper.

  python3.13 flow/lvs_use.py --dir build/<v or tile> --cell CELL --out build/lvs_use/<name>
        [--ihp $PDK_ROOT/ihp-sg13g2] [--flows flat,deep,netgen] [--magic-from DIR] [--json out.json]

Inputs in --dir: CELL.gds, CELL.cdl (KLayout LVS reference), CELL.spice (Netgen reference), CELL.sym.
Written in --out:
  CELL_use.gds    top cell CELL_use: one instance of CELL at the origin, and every pin of CELL labelled again
                  in CELL_use (the pin's shape copied on its drawing and pin layers, its text on the text layer,
                  at the same place): the wrapper's nets carry the pin names the users connect to;
  CELL_use.cdl    the block's CDL, then `.SUBCKT CELL_use <pins>` with one instance `X0 <pins> CELL`;
  CELL_use.spice  the same around the block's SPICE netlist.
<pins> is the order in which users connect the block: for an OTA cell, the first column of the datasheet's
pin table (PIN_TABLE of tools/datasheet.py, read as data), which must equal the order of the pins of the
generator's xschem symbol CELL.sym; for the tile, whose datasheet table gives name patterns (in<k>p ...)
and no order, the order of the pins of its xschem symbol (the generator's tile_pins). The block's `.subckt`
line is not read for the order: two ports exchanged there connect the wrapper's nets to the wrong pins.
Flows (each judged; exit 0 only when every flow asked for matches):
  flat    the kit's KLayout LVS in its default mode (run_lvs.py, flat), judged by flow/lvs_check.py, on
          flat/CELL_use.gds: the same wrapper with the labels of the cells below the block removed (texts only;
          every shape kept; a hierarchical block, the tile: its OTA and bias bank cells). KLayout's flat
          extraction names a net by every label on it, so a port net of the tile reads 'in0p,inp': the kit's
          port check (strict port mode) reports a port mismatch on each, and with no layout name equal to a
          schematic name the eight channels' nets are matched only from an ambiguous group. The removed
          labels are recorded (flat_labels_removed); a single-level block loses none;
  deep    the kit's KLayout LVS with --run_mode=deep on CELL_use.gds (every label kept; the block and its
          cells stay circuits of their own), judged by flow/lvs_check.py;
  netgen  Magic extraction of CELL_use.gds with the hierarchy kept (flow/magic_lvs.tcl, LVS_HIER=1) and
          Netgen against CELL_use.spice, judged by flow/netgen_check.py. With --magic-from DIR (an earlier
          run's --out on the same layout: the netlists may differ), Magic's extraction of that run is read
          instead of extracting again, only when the sha256 of the wrapper GDS written now equals the one
          that run recorded (the GDS is written without time stamps); otherwise the flow fails, named.
A flow whose run did not finish fails, named. Results in <out>/lvs_use.json: per flow the problems (empty
when it matched) and whether the run finished.
"""
import argparse
import ast
import hashlib
import shutil
import json
import os
import re
import sys
from pathlib import Path

import netgen_check
from check_steps import HERE, UNFINISHED, exit_problem, fresh, klayout_lvs, netgen_lvs, run, unfinished

import klayout.db as kdb

ROOT = HERE.parent
FLOWS = ("flat", "deep", "netgen")


def datasheet_pins(src=ROOT / "tools" / "datasheet.py"):
    """The pin names of the OTA datasheet's pin table, in its order: the first entry of each row of
    PIN_TABLE in tools/datasheet.py (read with ast; that module imports plotting packages)."""
    tree = ast.parse(Path(src).read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(isinstance(t, ast.Name) and t.id == "PIN_TABLE" for t in node.targets):
            return [row[0] for row in ast.literal_eval(node.value)]
    raise SystemExit(f"lvs_use: no PIN_TABLE in {src}")


def symbol_pins(sym):
    """The pin names of an xschem symbol in file order (xschem netlists an instance's pins in this order)."""
    return re.findall(r"^B 5 [^{]*\{[^}]*\bname=(\S+?)[\s}]", Path(sym).read_text(), re.M)


def pin_order(d, cell):
    """(pins, source): the order in which users connect CELL (see the module's text)."""
    sym = Path(d) / f"{cell}.sym"
    if not sym.exists():
        raise SystemExit(f"lvs_use: missing {sym} (the generator's symbol gives the pin order)")
    sp = symbol_pins(sym)
    if not sp:
        raise SystemExit(f"lvs_use: no pin in {sym}")
    if cell.startswith("nlcm_tile_"):
        return sp, f"{sym.name} (the tile's symbol)"
    ds = datasheet_pins()
    if ds != sp:
        raise SystemExit(f"lvs_use: the datasheet's pin table {ds} and the symbol {sym.name} {sp} disagree")
    return ds, "the datasheet's pin table (tools/datasheet.py PIN_TABLE)"


def wrap_gds(gds, cell, out_gds, strip_sub_labels=False):
    """Write out_gds: the block's layout and a top cell <cell>_use with one instance of it and its top
    cell's labels repeated, each with the pin shape under it (on the label's drawing and pin layers).
    Returns the names labelled."""
    ly = kdb.Layout()
    ly.read(str(gds))
    blk = ly.cell(cell)
    if blk is None:
        raise SystemExit(f"lvs_use: no cell {cell} in {gds}")
    top = ly.create_cell(f"{cell}_use")
    top.insert(kdb.CellInstArray(blk.cell_index(), kdb.Trans()))
    texts = [li for li in ly.layer_indexes() if ly.get_info(li).datatype == 25]
    stripped = {}
    for ci in blk.called_cells() if strip_sub_labels else []:  # the cells below the block's top
        sub = ly.cell(ci)
        for li in texts:
            n = sum(1 for s in sub.shapes(li).each() if s.is_text())
            if n:
                sub.shapes(li).clear()
                stripped[sub.name] = stripped.get(sub.name, 0) + n
    names = []
    for li in list(ly.layer_indexes()):
        info = ly.get_info(li)
        if info.datatype != 25:  # the kit's text datatype
            continue
        draw = ly.layer(info.layer, 0)
        pin = ly.layer(info.layer, 2)
        for s in blk.shapes(li).each():
            if not s.is_text():
                continue
            t = s.text
            p = kdb.Point(t.x, t.y)
            under = [b.box for b in blk.shapes(pin).each() if b.is_box() and b.box.contains(p)]
            if not under:
                raise SystemExit(f"lvs_use: label {t.string} of {cell} at {p} is on no pin shape of layer {info.layer}/2")
            box = min(under, key=lambda b: b.area())
            top.shapes(draw).insert(box)
            top.shapes(pin).insert(box)
            top.shapes(li).insert(kdb.Text(t.string, kdb.Trans(p)))
            names.append(t.string)
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False  # the same layout gives the same bytes (--magic-from compares them)
    ly.write(str(out_gds), opt)
    return names, stripped


def wrap_netlist(src, cell, pins, out, upper):
    """Write out: the block's netlist, then the wrapper subcircuit <cell>_use instantiating it once by
    position (a closing .end stays last)."""
    lines = Path(src).read_text().splitlines()
    end = [i for i, ln in enumerate(lines) if ln.strip().lower() == ".end"]
    body = lines[:end[0]] if end else lines
    sub, ends = (".SUBCKT", ".ENDS") if upper else (".subckt", ".ends")
    w = [f"* wrapper: {cell} placed once by position, pins in the order users connect them (flow/lvs_use.py)",
         f"{sub} {cell}_use {' '.join(pins)}", f"X0 {' '.join(pins)} {cell}", f"{ends} {cell}_use"]
    Path(out).write_text("\n".join(body + w + ([".end"] if end else [])) + "\n")


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def netgen_reuse(ihp, gds, spice, cell, rd, earlier):
    """Netgen against spice on the Magic extraction an earlier run of flow/lvs_use.py made of the same
    wrapper GDS (folder earlier): (problems, seconds). A different GDS, or an earlier run without its
    record or extraction, is a problem naming it (a run that did not finish)."""
    fresh(rd)
    rec, ext = Path(earlier) / "lvs_use.json", Path(earlier) / "netgen" / f"{cell}_magic.spice"
    try:
        old = json.loads(rec.read_text()).get("gds_sha256")
    except (OSError, ValueError) as e:
        return [f"--magic-from: no readable record {rec} ({e.__class__.__name__}; {UNFINISHED})"], 0.0
    if old != sha256(gds):
        return [f"--magic-from: {rec} records another wrapper GDS (sha256 {str(old)[:12]}, this one "
                f"{sha256(gds)[:12]}): its extraction is not of this layout ({UNFINISHED})"], 0.0
    if not ext.exists() or not ext.stat().st_size:
        return [f"--magic-from: no extraction {ext} ({UNFINISHED})"], 0.0
    shutil.copy(ext, rd / ext.name)
    shutil.copy(ihp / "libs.tech/netgen/ihp-sg13g2_setup.tcl", rd / "setup.tcl")
    rc, t = run(["netgen", "-batch", "lvs", f"{rd / ext.name} {cell}", f"{spice} {cell}", "setup.tcl",
                 "netgen.out", "-json"], rd / "netgen.log", cwd=rd)
    probs = [p for p in [exit_problem("Netgen", rc, rd / "netgen.log")] if p]
    return probs + netgen_check.judge(str(rd / "netgen.out"), str(rd / "netgen.json")), t


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--ihp", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2"))
    ap.add_argument("--flows", default=",".join(FLOWS))
    ap.add_argument("--magic-from")
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    d, out, cell, ihp = Path(a.dir).resolve(), Path(a.out).resolve(), a.cell, Path(a.ihp)
    flows = [f for f in a.flows.split(",") if f]
    bad = [f for f in flows if f not in FLOWS]
    if bad or not flows:
        raise SystemExit(f"lvs_use: unknown flow(s) {bad} (known: {', '.join(FLOWS)})" if bad else "lvs_use: no flow")
    for ext in ("gds", "cdl", "spice"):
        if not (d / f"{cell}.{ext}").exists():
            raise SystemExit(f"lvs_use: missing {d / f'{cell}.{ext}'}")
    out.mkdir(parents=True, exist_ok=True)
    top = f"{cell}_use"
    pins, src = pin_order(d, cell)
    gds, cdl, spice = out / f"{top}.gds", out / f"{top}.cdl", out / f"{top}.spice"
    labelled, _ = wrap_gds(d / f"{cell}.gds", cell, gds)
    (out / "flat").mkdir(exist_ok=True)
    gds_flat = out / "flat" / f"{top}.gds"
    _, stripped = wrap_gds(d / f"{cell}.gds", cell, gds_flat, strip_sub_labels=True)
    missing = sorted(set(pins) - set(labelled))
    if missing:
        raise SystemExit(f"lvs_use: pins {missing} have no label in {cell}'s layout")
    wrap_netlist(d / f"{cell}.cdl", cell, pins, cdl, True)
    wrap_netlist(d / f"{cell}.spice", cell, pins, spice, False)
    res = {"cell": cell, "top": top, "pins": pins, "pin_order_from": src, "flows": {}, "gds_sha256": sha256(gds),
           "flat_labels_removed": stripped}
    if "flat" in flows:
        probs, t = klayout_lvs(ihp, gds_flat, cdl, top, out / "klayout_flat")
        res["flows"]["flat"] = {"problems": probs[:50], "finished": not unfinished(probs), "seconds": t}
    if "deep" in flows:
        probs, t = klayout_lvs(ihp, gds, cdl, top, out / "klayout_deep", extra=("--run_mode=deep",), any_db=True)
        res["flows"]["deep"] = {"problems": probs[:50], "finished": not unfinished(probs), "seconds": t}
    if "netgen" in flows:
        if a.magic_from:
            probs, t = netgen_reuse(ihp, gds, spice, top, out / "netgen", a.magic_from)
            res["magic_from"] = str(Path(a.magic_from).resolve())
        else:
            probs, t1, t2 = netgen_lvs(ihp, gds, spice, top, out / "netgen", {"LVS_HIER": "1", "PEX": "0"})
            t = t1 + t2
        res["flows"]["netgen"] = {"problems": probs[:50], "finished": not unfinished(probs), "seconds": t}
    for r in res["flows"].values():
        r["match"] = not r["problems"]
    res["match"] = all(r["match"] for r in res["flows"].values())
    (Path(a.json) if a.json else out / "lvs_use.json").write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    print(f"{top} ({len(pins)} pins from {src}): " + ", ".join(
        f"{k}={'match' if r['match'] else 'FAIL'}" for k, r in res["flows"].items()))
    for k, r in res["flows"].items():
        for p in r["problems"][:6]:
            print(f"  {k}: {p}")
    return 0 if res["match"] else 1


if __name__ == "__main__":
    sys.exit(main())
