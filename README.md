# uplift-mirror

A generator of the single-stage class-AB OTA whose active load is a non-linear current mirror (NL-CM),
for IHP SG13G2 (sg13_lv devices, 1.2 V). A typed parameter set goes in; out come a SPICE netlist, an LVS
netlist, GDS, LEF, xschem symbol and schematic, a Verilog-A model compiled with OpenVAF, and a datasheet
whose every figure is measured by our ngspice benches over corners and Monte Carlo.

## Two commands

```sh
make -j$(nproc)          # generate the default variant and sign it off (sizing, netlists, benches, layout, checks)
make -j$(nproc) test     # every test (CI runs exactly this, through .ci/run)
```

Set-up is part of both: the Makefile creates `.venv` from the pinned `requirements.txt` and cargo fetches
the crates of `Cargo.lock`. The EDA tools (ngspice 45, KLayout 0.30, Magic, Netgen, xschem, OpenVAF) and
`$PDK_ROOT/ihp-sg13g2` come with the machine; `make tools-check` says which one is missing. The Makefile sets
`PDK=ihp-sg13g2` itself (the machine's default kit is sky130A).

Other targets: `make signoff VARIANT=<name>` (a file in `variants/` or `tests/cases/variants/`),
`make sizing`, `make generate`, `make layout`, `make pex-check`, `make datasheet` (rewrites the committed
`docs/datasheets/<variant>.md` after a sign-off). Everything built goes to the git-ignored `build/<variant>/`.

What `make` (= `make signoff VARIANT=default`) does, and what it leaves in `build/default/`:
1. `sizing/characterise.py` measures the kit's devices (`build/char.json`); `sizing/nlcm_hand.py` sizes the
   variant and predicts every row (`sizing.toml`).
2. `nlcm generate` writes `<cell>.spice`, `.cdl`, `.gds`, `.lef`, `.sym`, `.sch`.
3. Benches at 5 corners × 27 °C and tt/ss/ff × −40/85 °C, 60-run mismatch Monte Carlo, on the variant and
   on its derived class-A reference (`results.json`, `class_a/`).
4. Layout: kit DRC (full deck, density/fill off), kit KLayout LVS, Magic + Netgen LVS, the own guard-ring
   rule, area (`layout.json`, `layout.png`).
5. Magic extraction, the same benches on the extracted netlist (`<cell>_pex.spice`, `results_post.json`,
   `pex_compare.md`).
6. The spec check, schematic and post-layout columns (`report.json`; exit ≠ 0 on any FAIL).
7. Verilog-A model from measured parameters, compiled with OpenVAF (`<cell>.va`, `.osdi`).
8. The datasheet (`datasheet/<variant>.md` and the same on one A4 page, `<variant>.pdf`), written even
   when a row fails; `make datasheet VARIANT=<v>` refreshes the committed copy in `docs/datasheets/`.

Variants in `variants/`: `default` (K = 1, 2Ib = 1 µA, 160 pF), `default_min` (the same with the smallest
channel lengths that still hold the table, chosen by `tools/shrink_lengths.py`: 922 µm² instead of 1173 µm²), `cl47` and `cl10` (same circuit, 47 and
10 pF classes; the GBW limit scales as 160 pF/CL), `k2` (K = 2, the layout check's second variant; the
specification table is written for K = 1: measured, k2 fails only the Iq row, 3.57 µA at tt, since both
output branches carry K·Ib·K1eff; GBW 49 kHz). Status on this machine:
default, default_min and cl47 pass every row schematic and post-layout; cl10 fails the slew-ratio row post-layout at
ff 85 °C (9.44 vs 10), shown FAIL in its datasheet.

`make test` (about 4.5 min on 2 cores from a clean clone): cargo tests (bad input, golden netlists,
layout determinism/golden statistics/LEF parse-back), Python unit tests, the smoke operating-point bench,
short benches at tt 27 °C, ss −40 °C, ff 85 °C with a 20-run Monte Carlo, the planted circuit faults
(x = 1 → phase margin, M5 halved → GBW, cascodes un-crossed → slew ratio), DRC/LVS of the default and K = 2
variants with the planted layout faults (short a–out, open net, spacing cut, guard ring deleted, M1
mis-sized), the peer check against the kit's PCells, post-layout short form, xschem netlist equality,
and the Verilog-A model against the transistors.

## A variant

```toml
name = "default"
topology = "class_ab"      # or "class_a": the paper's Fig. 1 reference, same 2Ib and K
supply_mv = 1200
tail_current_pa = 1_000_000   # 2Ib
bias_ratio = 8                # Ibias = 2Ib / 8 into pin ibias
mirror_ratio_k = 1.0
vds3_mv = 60                  # or cascode_ratio_x = ...
load_class_pf = 160           # 10, 47 or 160
[lengths_nm]                  # input, load, cascode, output, out_mirror, tail
```
Widths are never typed: `sizing/nlcm_hand.py` computes them from the device constants that
`sizing/characterise.py` measures on the kit's models. Bad input stops with the parameter, the value and
the limit named, and nothing written (outputs are written to a temporary name and renamed).

The subcircuit is `nlcm_ota_<name> inp inn out ibias vdd vss` (inp non-inverting; ibias sinks 2Ib/bias_ratio).

## Layout of the repository

```
Cargo.toml             workspace
crates/nlcm/           the generator: params (serde TOML, validated) -> netlists, GDS, LEF, xschem, Verilog-A
  src/params.rs          typed parameter set, units as integers in nm / pA / mV
  src/sizing.rs          the sizing TOML written by the hand analysis
  src/design.rs          the circuit: one device list every view is drawn from
  src/netlist.rs         SPICE (X-cards) and LVS CDL (M-cards)
  src/tech.rs            SG13G2 layers and design rules (one table)
  src/layout/            finger MOS, arrays (common centroid, interdigitation, dummies), guard ring, routing, the OTA cell
  src/lef.rs, src/xschem.rs, src/veriloga.rs
  tests/                 CLI, bad input, golden netlists
sizing/                characterise.py (gm/Id bench) and nlcm_hand.py (eq. 6, K1eff, Gm, GBW, ...)
spec/spec.toml         the specification table (brief figure, limit in force); reasons in docs/milestone1.md
benches/               ngspice benches, corners and Monte Carlo
flow/                  layout.mk (DRC, LVS, guard-ring rule, peer check), pex.mk (Magic extraction, wrapper)
variants/              parameter sets users run
tools/                 run_benches.py, spec_check.py, datasheet.py, shrink_lengths.py, model_*/veriloga_write.py, xschem_compare.py, pex_compare.py
docs/                  milestone notes and committed datasheets
tests/cases/           inputs the project writes itself (bad inputs, golden files, fault variants)
tests/fixtures/        files taken from elsewhere
```

Package notes: gds21 and lef21 are used at 3.0.0-pre.2 (the version crates.io serves); the LEF writer's
stray `;` after the MACRO name is worked around (see `src/lef.rs`).
