#!/usr/bin/env python3
# DELIBERATE TEST BUG (planted fault): multiplies the W of one device, M1 (an input transistor of the OTA cell;
# in the tile, of the OTA cell every channel instantiates), by 1.011 (+1.1 %) in a COPY of the block's CDL and
# SPICE netlist (the schematic side); the layout is unchanged.
# Just past Netgen's tolerance (the kit's setup: 1 % on W and L): both LVS flows of flow/lvs_use.py must fail
# (the kit's KLayout LVS compares MOS W and L exactly; Netgen reports a property error).
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist_edit import apply, device_card, scale_param  # noqa: E402

if __name__ == "__main__":
    sys.exit(apply(sys.argv[1:], lambda text, cell, kind: scale_param(text, device_card(kind, "M1"), "W", 1.011)))
