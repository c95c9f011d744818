# Tool outputs for the input tests of the checks (issue 32)

tests/test_check_inputs.py removes and garbles the inputs of the layout checks; beside the files of README.md
in this folder it reads the ones below. Each output is what the tool's own run wrote, unedited (the XML stored as `gzip -9n` of the file); the garbled copies are made by the test in a temporary folder, never
committed. Nothing here depends on build/. The default OTA's own layout cases (GR.1, MC.1 over its six matched
sets, the LEF check) draw the default as the generator draws it at test time (`nlcm generate` with
build/default/sizing.toml, which `make test` writes first) and run the kit's LVS on it (about 5 s): no GDS is
committed, and the cases follow the generator.

Made on 2026-12-17 at commit 3ffa5d7 with this machine's tools (KLayout 0.30.8, Netgen 1.5.321, the IHP
SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` = `$IHP`), pinned with `taskset -c 2-7`.

| file | how it was made | what it holds |
|---|---|---|
| `netgen_hier_layout.spice`, `netgen_hier_ref.spice`, `netgen_hier_ref_wide.spice` | written for the test: a two-level netlist (cell `pair`, one NMOS, used twice under `top`, beside one PMOS), its schematic with the same sizes, and the schematic with pair's NMOS 3 um wide instead of 2 um | the inputs of the two Netgen runs below |
| `netgen_hier_clean.netgen.out`, `.netgen.json` | in a folder holding setup.tcl = `$IHP/libs.tech/netgen/ihp-sg13g2_setup.tcl`: `netgen -batch lvs "netgen_hier_layout.spice top" "netgen_hier_ref.spice top" setup.tcl netgen_hier_clean.netgen.out -json` (exit 0) | a hierarchical comparison: cells pair and top match uniquely, no property error |
| `netgen_hier_prop.netgen.out`, `.netgen.json` | the same against `netgen_hier_ref_wide.spice` (exit 0) | the hierarchical property error: pair "match uniquely with property errors" (w 2e-6 against 3e-6), then "Final result: Circuits match uniquely." and "The following cells had property errors: pair", with no "Property errors were found." line; its JSON lists the property under pair only |

Exit codes measured in the same session on the test block of tests/gate_boundary_k13.py (`draw-block`) and
the netlists above, which flow/check_steps.py and flow/layout_check.py now rely on: the kit's `run_lvs.py`
exits 0 on a match and on a mismatch alike; Magic with flow/magic_lvs.tcl exits 0 even when it cannot open
its GDS (its `MAGIC-LVS-DONE` line tells); Netgen exits 0 on a match, on a property error and on "Netlists do
not match". The kit's `run_drc.py` exits 1 when it finds violations and 0 when it finds none (read in its
source, `check_drc_results`); one run, `python3.13 flow/layout_check.py --dir G --cell nlcm_ota_default --checks
drc` on the GDS above, exited 0 with 0 violations and a report read whole (19.5 s wall, cores 2-7), and
`--checks lvs,netgen,ring,match` on the same folder passed every check (7.7 s wall). The tests make no such run.
