#!/usr/bin/env python3
"""The tile's xschem symbol against its SPICE subcircuit: a schematic with one instance of the
symbol and a net label on every pin is netlisted by xschem (the kit's xschemrc); the instance card
must list exactly the subcircuit's ports, in order, each on the net of the same name.

  python3 tools/tile_sym_check.py SYM SPICE CELL --ihp $IHP --workdir DIR [--plant-swap]

--plant-swap checks a copy of the symbol with its first two pin boxes exchanged (planted fault: the
check must then FAIL; exit 0 only if it does).
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path


def pins_of_symbol(text):
    out = []
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=\S+\}", text, re.M):
        x0, y0, x1, y1 = map(float, m.groups()[:4])
        out.append((m.group(5), (x0 + x1) / 2, (y0 + y1) / 2))
    return out


def check(sym, spice, cell, ihp, work):
    work.mkdir(parents=True, exist_ok=True)
    text = Path(sym).read_text()
    shutil.copy(sym, work / f"{cell}.sym")
    lines = ["v {xschem version=3.4.4 file_version=1.2\n}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{cell}.sym}} 0 0 0 0 {{name=x1}}"]
    for i, (name, x, y) in enumerate(pins_of_symbol(text)):
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{i} sig_type=std_logic lab={name}}}")
    (work / "t.sch").write_text("\n".join(lines) + "\n")
    (Path.home() / ".xschem").mkdir(exist_ok=True)  # a fresh HOME (CI): xschem may exit 1 without it
    r = subprocess.run(["xschem", "--rcfile", str(Path(ihp) / "libs.tech/xschem/xschemrc"), "-n", "-s", "-q",
                        "-x", "--tcl", "set undo_type memory", "-o", str(work), "-N", "t.spice", str(work / "t.sch")],
                       capture_output=True, text=True, cwd=work)
    net = (work / "t.spice").read_text() if (work / "t.spice").exists() else ""
    net = re.sub(r"\n\+", " ", net)  # continuation lines
    probs = []
    if "IS MISSING" in r.stdout + r.stderr + net:
        probs.append("xschem could not find a symbol")
    inst = next((l.split() for l in net.splitlines() if l.lower().startswith("x1 ")), None)
    ports = next((l.split()[2:] for l in Path(spice).read_text().splitlines()
                  if l.lower().startswith(f".subckt {cell.lower()} ")), None)
    if ports is None:
        probs.append(f"no .subckt {cell} in {spice}")
    if inst is None:
        probs.append("no instance card x1 in xschem's netlist")
    if not probs:
        nets, model = inst[1:-1], inst[-1]
        if model != cell:
            probs.append(f"instance model {model} is not {cell}")
        if nets != ports:
            diff = [f"{p}->{n}" for p, n in zip(ports, nets) if p != n][:6]
            probs.append(f"pin order/nets differ from the subcircuit ({len(nets)} vs {len(ports)} pins; {diff})")
    return probs


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("sym")
    ap.add_argument("spice")
    ap.add_argument("cell")
    ap.add_argument("--ihp", required=True)
    ap.add_argument("--workdir", required=True)
    ap.add_argument("--plant-swap", action="store_true")
    a = ap.parse_args()
    work = Path(a.workdir).resolve()
    shutil.rmtree(work, ignore_errors=True)
    sym = a.sym
    if a.plant_swap:
        text = Path(a.sym).read_text().splitlines()
        idx = [i for i, l in enumerate(text) if l.startswith("B 5 ")][:2]
        text[idx[0]], text[idx[1]] = text[idx[1]], text[idx[0]]
        work.mkdir(parents=True)
        sym = str(work / "swapped.sym")
        Path(sym).write_text("\n".join(text) + "\n")
    probs = check(sym, a.spice, a.cell, a.ihp, work / "net")
    for p in probs:
        print("  ", p)
    if a.plant_swap:
        print(f"{a.cell} symbol (pin boxes swapped, planted): {'fault caught' if probs else 'FAULT NOT CAUGHT'}")
        return 0 if probs else 1
    print(f"{a.cell} symbol: {'matches its subcircuit' if not probs else 'MISMATCH'}")
    return 0 if not probs else 1


if __name__ == "__main__":
    sys.exit(main())
