#!/usr/bin/env python3
"""Load our LEF in OpenROAD after the kit's technology LEF (sg13g2_tech.lef), as a P&R flow would:
the run must create the one macro and print no warning and no error.
Usage: python3 flow/openroad_lef.py <cell>.lef [--tech-lef PATH] ; exit 0 if clean."""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path


def check(lef, tech):
    with tempfile.TemporaryDirectory(prefix="orlef_") as t:
        tcl = Path(t, "load.tcl")
        tcl.write_text(f"read_lef {{{tech}}}\nread_lef {{{lef}}}\nputs OR-LEF-DONE\nexit\n")
        p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                           cwd=t)
    log = p.stdout + p.stderr
    probs = [l.strip() for l in log.splitlines() if re.search(r"\[(WARNING|ERROR)\b|^Error", l)]
    if "OR-LEF-DONE" not in log:
        probs.append("OpenROAD did not finish reading the LEFs")
    if not re.search(rf"LEF file: {re.escape(str(lef))}, created 1 library cells", log):
        probs.append("OpenROAD did not create the macro from our LEF")
    return probs, log


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("lef")
    ap.add_argument("--tech-lef", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"))
    a = ap.parse_args()
    probs, log = check(str(Path(a.lef).resolve()), a.tech_lef)
    for x in probs:
        print("OpenROAD:", x)
    print("OpenROAD LEF load:", "OK" if not probs else "FAIL")
    return 1 if probs else 0


if __name__ == "__main__":
    sys.exit(main())
