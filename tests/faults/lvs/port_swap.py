#!/usr/bin/env python3
# DELIBERATE TEST BUG (planted fault): exchanges the block's first two ports in the `.subckt <cell>` line of a
# COPY of its CDL and its SPICE netlist (inp and inn of an OTA, in0p and in0n of the tile); the body is unchanged.
# Every user connects the block by position, so the wrapper's nets reach the wrong pins: both LVS flows of
# flow/lvs_use.py that the damages run (the kit's KLayout LVS in its default flat mode, Magic + Netgen) must fail.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist_edit import apply, swap_ports  # noqa: E402

if __name__ == "__main__":
    sys.exit(apply(sys.argv[1:], lambda text, cell, kind: swap_ports(text, cell)))
