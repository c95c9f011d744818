#!/usr/bin/env python3
"""The tile's xschem symbol against its SPICE subcircuit: a schematic with one instance of the
symbol and a net label on every pin is netlisted by xschem (the kit's xschemrc); the instance card
must list exactly the subcircuit's ports, in order, each on the net of the same name.

  python3 tools/tile_sym_check.py SYM SPICE CELL --ihp $IHP --workdir DIR [--plant-swap]

--plant-swap checks a copy of the symbol with its first two pin boxes exchanged (planted fault: the
check must then FAIL; exit 0 only if it does).

An input that cannot be read (the symbol or the SPICE netlist missing or unreadable, a symbol without a pin box,
a netlist without the cell's .subckt line) fails in both modes, naming the file, and so does xschem missing or
writing no netlist: a check that cannot run is neither a match nor a caught fault.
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


class CannotRun(Exception):
    """The check could not run (xschem missing, or writing no netlist): a failure in both modes."""


def read_text(path, what):
    """(text, None) of an input, or (None, the failure naming the file) when it is missing or unreadable."""
    try:
        return Path(path).read_text(), None
    except FileNotFoundError:
        return None, f"{what} {path} is missing"
    except (OSError, UnicodeDecodeError) as e:
        return None, f"{what} {path} cannot be read ({e.__class__.__name__}: {e})"


def input_problems(sym, spice, cell):
    """The failures of the inputs themselves, each naming its file: [] when both can be read, the symbol has a pin
    box and the netlist has the cell's .subckt line."""
    probs = []
    text, err = read_text(sym, "symbol")
    if err:
        probs.append(err)
    elif not pins_of_symbol(text):
        probs.append(f"symbol {sym} has no pin box (no line 'B 5 x0 y0 x1 y1 {{name=... dir=...}}'): not a symbol "
                     f"of a subcircuit")
    net, err = read_text(spice, "SPICE netlist")
    if err:
        probs.append(err)
    elif subckt_ports(net, cell) is None:
        probs.append(f"no .subckt {cell} in {spice}")
    return probs


def subckt_ports(text, cell):
    return next((l.split()[2:] for l in text.splitlines() if l.lower().startswith(f".subckt {cell.lower()} ")), None)


def check(sym, spice, cell, ihp, work):
    work.mkdir(parents=True, exist_ok=True)
    probs = input_problems(sym, spice, cell)
    if probs:
        return probs
    text = Path(sym).read_text()
    shutil.copy(sym, work / f"{cell}.sym")
    lines = ["v {xschem version=3.4.4 file_version=1.2\n}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{cell}.sym}} 0 0 0 0 {{name=x1}}"]
    for i, (name, x, y) in enumerate(pins_of_symbol(text)):
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{i} sig_type=std_logic lab={name}}}")
    (work / "t.sch").write_text("\n".join(lines) + "\n")
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)  # a fresh HOME (CI): xschem may exit 1 without it
    try:
        r = subprocess.run(["xschem", "--rcfile", str(Path(ihp) / "libs.tech/xschem/xschemrc"), "-n", "-s", "-q",
                            "-x", "--tcl", "set undo_type memory", "-o", str(work), "-N", "t.spice",
                            str(work / "t.sch")], capture_output=True, text=True, cwd=work)
    except OSError as e:
        raise CannotRun(f"xschem could not be started ({e})") from None
    # xschem's exit code is not its verdict here: it exits 10 on this test schematic's undriven and open nets
    # (every label is a lone pin), netlist written; what is judged is the netlist's instance card
    if not (work / "t.spice").exists():
        raise CannotRun(f"xschem (exit {r.returncode}) wrote no netlist {work / 't.spice'}: "
                        f"{(r.stdout + r.stderr).strip()[-400:]}")
    net = (work / "t.spice").read_text()
    net = re.sub(r"\n\+", " ", net)  # continuation lines
    probs = []
    if "IS MISSING" in r.stdout + r.stderr + net:
        probs.append("xschem could not find a symbol")
    inst = next((l.split() for l in net.splitlines() if l.lower().startswith("x1 ")), None)
    ports = subckt_ports(Path(spice).read_text(), cell)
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
    bad = input_problems(a.sym, a.spice, a.cell)
    if a.plant_swap and not bad and len(pins_of_symbol(Path(a.sym).read_text())) < 2:
        bad.append(f"symbol {a.sym} has fewer than two pin boxes: the planted swap cannot be made")
    if bad:
        for p in bad:
            print("  ", p)
        print(f"{a.cell} symbol: FAIL, the check cannot run (an input missing or unreadable: {a.sym}, {a.spice})")
        return 1
    if a.plant_swap:
        text = Path(a.sym).read_text().splitlines()
        idx = [i for i, l in enumerate(text) if l.startswith("B 5 ")][:2]
        text[idx[0]], text[idx[1]] = text[idx[1]], text[idx[0]]
        work.mkdir(parents=True)
        sym = str(work / "swapped.sym")
        Path(sym).write_text("\n".join(text) + "\n")
    try:
        probs = check(sym, a.spice, a.cell, a.ihp, work / "net")
    except CannotRun as e:
        print("  ", e)
        print(f"{a.cell} symbol: FAIL, the check cannot run")
        return 1
    for p in probs:
        print("  ", p)
    if a.plant_swap:
        print(f"{a.cell} symbol (pin boxes swapped, planted): {'fault caught' if probs else 'FAULT NOT CAUGHT'}")
        return 0 if probs else 1
    print(f"{a.cell} symbol: {'matches its subcircuit' if not probs else 'MISMATCH'}")
    return 0 if not probs else 1


if __name__ == "__main__":
    sys.exit(main())
