#!/usr/bin/env python3
# DELIBERATE TEST BUG (planted fault): multiplies the W of one device, M1 (an input transistor of the OTA cell;
# in the tile, of the OTA cell every channel instantiates), by 1.005 (+0.5 %) in a COPY of the block's CDL and
# SPICE netlist (the schematic side); the layout is unchanged.
# Within Netgen's tolerance (the kit's setup: 1 % on W and L): the kit's KLayout LVS, which compares MOS W and L
# exactly, must fail (run in its default flat mode); Netgen matches (a difference under its tolerance is no
# property error).
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist_edit import apply, device_card, scale_param  # noqa: E402

if __name__ == "__main__":
    sys.exit(apply(sys.argv[1:], lambda text, cell, kind: scale_param(text, device_card(kind, "M1"), "W", 1.005)))
