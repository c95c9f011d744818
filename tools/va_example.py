#!/usr/bin/env python3
"""Run the README's "Using the Verilog-A model" deck as a user would (make test-model runs it on the default).

Takes the ```spice block of that README section, points its pre_osdi line at the compiled model, runs ngspice
(bounded by counts, tools/run_benches.run_ngspice) and holds what it prints: the follower reaches both step
levels within 10 mV, and its rising slew (10-90 %) is within 20 % of the transistors' figure measured by
tools/model_compare.py (build/<v>/model_compare.json), the model's own row limit. A README example that no
longer runs, or runs to a wrong answer, fails here.

  va_example.py --readme README.md --osdi build/default/nlcm_ota_default.osdi --compare build/default/model_compare.json
"""
import argparse
import json
import re
import sys
import tempfile
from pathlib import Path

import run_benches as rb

ROOT = Path(__file__).resolve().parent.parent


def deck_of(readme):
    text = Path(readme).read_text()
    sec = text.split("## Using the Verilog-A model", 1)
    if len(sec) < 2:
        raise SystemExit(f"va_example: {readme} has no section 'Using the Verilog-A model'")
    m = re.search(r"```spice\n(.*?)```", sec[1], re.S)
    if not m:
        raise SystemExit("va_example: the section has no ```spice block")
    return m.group(1)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--readme", default=str(ROOT / "README.md"))
    ap.add_argument("--osdi", required=True)
    ap.add_argument("--compare", required=True, help="model_compare.json: the transistors' rising slew")
    ap.add_argument("--spiceinit", default=str(ROOT / "build" / "spiceinit"))
    a = ap.parse_args(argv)
    deck = deck_of(a.readme)
    n = deck.count("pre_osdi build/default/nlcm_ota_default.osdi")
    if n != 1:
        print(f"va_example: the deck must load build/default/nlcm_ota_default.osdi once (found {n})")
        return 1
    deck = deck.replace("pre_osdi build/default/nlcm_ota_default.osdi", f"pre_osdi {Path(a.osdi).resolve()}")
    with tempfile.TemporaryDirectory() as d:
        text, _ = rb.run_ngspice(deck, Path(d) / "run", a.spiceinit)
    fails = rb.ngspice_failures(text)
    m = re.search(r"RESULT vhigh=(\S+) vlow=(\S+) sr_rise_v_per_us=(\S+)", text)
    if fails or not m:
        print(f"va_example: the README deck did not run: {fails or 'no RESULT line'}\n{text[-1500:]}")
        return 1
    vhigh, vlow, sr = (float(x) for x in m.groups())
    ref = next(r for r in json.loads(Path(a.compare).read_text())["rows"] if r["key"] == "sr_pos_v_per_ms")
    sr_t = ref["transistor"] / 1e3  # V/us
    ok = abs(vhigh - 0.8) < 0.01 and abs(vlow - 0.4) < 0.01 and abs(sr / sr_t - 1) <= 0.2
    print(f"va_example: README follower deck: v(out) {vhigh:.4f} V high, {vlow:.4f} V low (steps 0.8 / 0.4 V), "
          f"rising slew {sr:.3f} V/us (transistors {sr_t:.3f}): {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
