# Milestone 2: a gate that cannot pass on incomplete data, over the grid a designer signs against

The rows and limits of `spec/spec.toml` stay as fixed in `docs/milestone1.md`. What changed is what a
PASS means (§1, §2), where the rows are held (§3), and two findings of the wider grid with what the
design does about them (§4, §5). Every number below is measured by the project's own benches, in the runs
named here (this note is milestone 2's record; the design has moved on since, docs/milestone3.md):

| run | what ran | committed in (date) | cores |
|---|---|---|---|
| N1 | single bench runs (`tools/run_benches.py`) of the note's experiments: the step bench's point counts, the folded fingers, the mismatch attribution (`mm_ok=0`), the trial sizings, node voltages and the trial common-mode grid (§2, §4, §5); their command lines were not recorded | a129e15 (2026-12-16) | not recorded |
| N2 | the region check on the default at tt 27 °C (§2) | 6c22168 (2026-12-16) | not recorded |
| N3 | `make signoff` of default, default_min, cl47 and cl10 over the full grid, and the levers' 60-run ff sets (§4 "as signed off", §6) | 7d341c2 (2026-12-16) | not recorded |
| N4 | the default's sign-off timed on 2 cores, `taskset -c 0,1 make -j2` (§6, last paragraph) | 7d341c2 (2026-12-16) | 2 |
| N5 | the default_min trial with load/cascode/output at 800 nm (§4) | 3d14c7c (2026-12-16) | not recorded |
| N0 | milestone 1's figures in §6 (the default's datasheet of that sign-off) | f1be18e (2026-12-16) | not recorded |

## 1. The gate holds completeness, not only values

`tools/benchplan.py` is the one description of the grid: which bench runs at which condition, and which
Monte Carlo sets run with how many runs. It is a function of the mode (full / short), the role (the OTA,
or its class-A reference, which only needs op and step) and the variant's nominal supply, never of the
results. The runner records the plan it executed; the gate, `tools/spec_check.py`, recomputes it and
FAILs, naming the cause, on

* a planned condition or Monte Carlo set that is missing, or a set with fewer runs than planned;
* a bench that reported an error (§2): every row that bench measures fails at that condition;
* a missing or non-finite figure of any row, limit rows and report rows alike;
* results of the other form (short vs full), post-layout results of another cell;
* a class-A condition missing; `layout.json` missing (short form too) or not clean (DRC, both LVS, GR.1).

The report is deleted before anything is read and written last, so a crash leaves no verdict; the
datasheet refuses a report of the short form or one older than any file it judges. With
`--expect-fail ROW` (planted faults) the exit is 0 only if ROW fails on a measured, finite number.

Planted inputs, all in `make test`: synthetic ones in `tests/test_spec_check.py` and, on the real
short-form results of the CI run, `tests/gate_faults.py` (missing condition, only tt_27 left, short Monte
Carlo, missing set, +Infinity, a bench error, post-layout error and missing figure, other form, missing and
unclean layout, missing class-A condition: each FAILs with its cause named; the untouched copy PASSes).

## 2. A simulation that did not work is never a figure

Each bench run proves itself (`tools/run_benches.py`):

* **Failure signatures in the ngspice log.** ngspice prints the deck's `RESULT done` even after
  `tran simulation(s) aborted`. Aborted analyses, "timestep too small", gmin/source stepping failures,
  non-convergence, singular matrices and `Error:` lines make the bench an error. A singular-matrix
  warning that the op solver then gets past by dynamic gmin stepping (the "completed" note follows) is
  a recovered start, not a failure (seen on the stacked tail's internal node at ss −40 °C); the op is then
  proven by the next check like every other. A real aborting deck is `tests/cases/ngspice/aborted_tran.cir`.
  The check found a real one during this milestone (N1): a trial sizing (VDS3 = 50 mV, bias ratio 16) gave
  "Timestep too small … trouble with node ibias" in the ss −40 °C step; it was reported, not measured.
* **Kirchhoff at every operating point.** Every deck declares its supply source, bias sources and DUT
  instances (`* opcheck:` lines); after each op the runner checks I(supply) = Σ bias sources + Σ drain
  currents of every DUT transistor with drain or source on vdd, within 1 % (measured residual 2e-6, N1). It is
  checked in every bench at every condition and in every Monte Carlo run. A 200 kΩ leak from vdd to vss
  fails it (unit test).
* **Regions at tt 27 °C.** Every transistor must sit where the hand analysis put it: M3/M4 at the edge
  of triode (vds below PSP's vdss and within ±35 % of the chosen VDS3; measured 58/64 mV for 55 mV, N2), the lower halves of the tail
  stacks (MTS/MBS) in triode, the dummy off, everything else saturated (vds ≥ vdss). Extracted fingers are
  bound to their schematic device by gate net and drain/source net pair.

The full-form step runs 10000 fixed points with gear integration (N1: slew within 1 % of 20000 points;
trapezoidal steps once failed "timestep too small" on the stacked bias node at one step count, caught
by the failure signatures above). Post-layout corner benches fold identical parallel fingers into one instance with m = count (exact: the
same figures to 5 digits on the extracted default at ss 85 °C 1.08 V; 1.4–1.9× faster per bench); the
Monte Carlo keeps one instance per finger, because each finger draws its own mismatch.

## 3. The condition grid

| part | conditions | benches | rows held |
|---|---|---|---|
| process × temperature | tt ss ff sf fs at 27 °C, tt ss ff at −40 / 85 °C | all (THD at tt 27, ss −40, ff 85) | every row |
| supply ±10 % | 1.08 and 1.32 V at tt ss ff × −40 27 85 °C, Vcm = VDD/2 | op, loop, step | Iq, gain, GBW, PM, slew ratio |
| input common mode | VDD/2 ± 0.2 V at tt ss ff × −40 27 85 °C, at 1.08, 1.2 and 1.32 V | op, loop | Iq, gain, GBW, PM |
| Monte Carlo | 60 runs (seeds 101–103 × 20) in each of mos_tt/ss/ff/sf/fs_mismatch, 27 °C | op + loop per run | offset \|mean\|+3σ, worst PM, highest Iq |
| global process | 60 runs of mos_tt_stat | same | reported beside |

83 conditions, 231 bench runs, 360 Monte Carlo runs per netlist, for the schematic and the extracted
netlist; the class-A reference runs op and step at the 29 step conditions. The slew bench is not repeated
at the common-mode ends: its 0.4 V follower step around VDD/2 already sweeps the input over the whole
VDD/2 ± 0.2 V range. The offset's 3σ is given with the chi-square 95 % confidence interval of σ from the
run count (n = 60: 0.85σ … 1.22σ). The CI short form: tt 27, ss −40, ff 85 with every bench, one supply
end at each extreme, three common-mode ends, 20-run Monte Carlo at tt, ss, ff mismatch and tt_stat.

Both directions of class-AB drive are rows now (report, paper 390 beside): boost_src/boost_snk =
peak sourcing/sinking current / 2Ib and the current efficiency at each peak (`iout` bench).

## 4. Finding: the quiescent current over mismatch, and the series-stacked tail (N1, N3, N5)

The milestone-1 default passed Iq at every corner (worst 2.425 µA at ff 85 °C), but in the new Monte
Carlo per corner the highest run of the short form's 20 already reached 2.511 µA (ff mismatch).
Attribution, by switching the kit's per-instance mismatch (`mm_ok=0`) off for all but one group
(tt, 20 runs): σ(Iq) = 0.071 µA from MT/MB, 0.015 from M3/M4/M3C/M4C, 0.016 from M5/M6, 0.001 from
M7/M8, 0.0003 from M1/M2 (all together 0.081). The bias diode MB (one 0.5 × 8 µm finger) sets it.

* A wider MB at the same length helps little and shifts the mean: MB 0.5 / 2 / 8 µm wide gave σ 0.073 /
  0.057 / 0.039 µA and mean 2.35 / 2.48 / 2.64 µA (the lower current density moves the mirror deeper into
  weak inversion, where drain-induced barrier lowering makes MT, at 0.41 V, carry more than MB at its
  0.30 V gate-drain voltage).
* A longer channel is the lever, and the PSP card is qualified to L = 10 µm, so the tail mirror became
  two devices in series (MT over MTS, MB over MBS, each L = lengths_nm.tail, W doubled at the same current
  density; design.rs, drawn as one diffusion-sharing row per stack). A trial netlist at 10 + 10 µm, before the
  generator drew the stacks: σ(Iq) 0.031 µA (20 runs); as built at 8 + 8 µm: σ 0.045 µA (60 runs).

As signed off (N3; bias ratio 16 and VDS3 55 mV, §5; 8 + 8 µm stacks): σ(Iq) = 0.059 µA per mismatch set
(the narrower MB of bias ratio 16 costs some of the stack's gain, the lower bias current pays for it in
the mean), highest of 60 runs 2.4964 µA at ff (margin 3.6 nA); post-layout 2.4219 µA (the kit's
mismatch subcircuit draws differently once AS/AD are given, so the runs do not pair up one by one).
**This is the thinnest margin of the sign-off, and it is statistical**: mean + 3σ of the ff set is
2.520 µA schematic and 2.484 µA post-layout, so of the order of one part in two hundred at the ff
corner would draw more than 2.5 µA. Levers measured (ff mismatch set, 60 runs, highest run / area):

| tail mirror | σ(Iq) | highest run | area |
|---|---|---|---|
| bias 16, 8 + 8 µm (signed off) | 0.059 µA | 2.496 µA | 1361 µm² |
| bias 16, 10 + 10 µm | 0.050 µA | 2.474 µA | 1602 µm² |
| bias 12, 10 + 10 µm | 0.045 µA | 2.486 µA | 1521 µm² |
| bias 8, 10 + 10 µm | 0.040 µA | 2.517 µA | 1448 µm² |
| bias 16, 8 + 8 µm, fingers 0.75 / 1.0 µm wide | 0.056 / 0.054 µA | 2.512 / 2.523 µA | 1425 / 1493 µm² |

What is left is area beyond the table's 1500 µm² or a smaller 2Ib than the 1 µA of the brief's starting point;
neither was taken in this milestone. `default_min` (the shorter load, cascode, output and mirror lengths of milestone 1, tail
back at 8 µm) fails this row post-layout, 2.5033 µA at ff: its lengths no longer hold the table on the
new grid and need a new search with `tools/shrink_lengths.py` (not done in this milestone). A trial (N5) with
load/cascode/output at 800 nm gave 2.511 µA post-layout with the default's mean and σ (2.343 / 0.059 µA):
the row sits at 2.5–2.7σ for every member of this circuit, and which member passes depends on the draw.

## 5. Finding: the rising slew at the low supply, hot (N1)

At 1.08 V, 85 °C, ss, a 0.4 → 0.8 V step rises at only 0.0535 V/µs, 9.1 times the class-A reference
(0.00587 V/µs); the milestone-1 design does the same (0.0539 V/µs), so this is the topology, not the
stacked tail. Node voltages during the edge (ss 85 °C, 1.08 V):

| t after the edge | out | V(A) | V(tail) | I(M5) |
|---|---|---|---|---|
| 1 µs | 0.541 V | 0.399 V | 0.396 V | 28.7 µA |
| 2 µs | 0.656 V | 0.519 V | 0.508 V | 12.1 µA |
| 3 µs | 0.709 V | 0.590 V | 0.551 V | 6.0 µA |

Node A can only be pulled down to the tail, and the tail follows the inverting input, i.e. the output,
one V_GS2 (≈ 0.15 V at its small current) below. The sourcing current is then set by M5's gate drive,
≈ β5/2·(VDD − Vout + V_GS2 − |Vtp|)², which vanishes near the top of the swing when VDD is low and
|Vtp| high. A wider input pair lowers V_GS2 and makes it worse (2× W: 0.0492 V/µs); a smaller VDS3
improves it (VDS3 = 50 / 55 / 60 / 70 / 80 mV: 0.0726 / 0.0624 / 0.0535 / 0.0403 / 0.0319 V/µs) but
raises K1eff and with it the quiescent output current, which §4 cannot afford.

What the design and the grid do about it:

* **VDS3 = 55 mV** (x = 7.4 instead of 9.2) in default, default_min, cl47 and cl10: +17 % on the rising
  slew at ss 85 °C 1.08 V (0.0624 vs 0.0535 V/µs for the 0.4 → 0.8 V step), GBW and gain up a little;
  it raises K1eff and with it the quiescent output current, which is paid back by
  **bias_ratio = 16** (the bias branch draws 62.5 nA instead of 125 nA). The compact tail block
  (crates/nlcm/src/layout/block.rs: rows of MT/MTS stack pairs with alternating orientation sharing
  Metal2 tracks and one ibias poly bar, MB/MBS alone in the middle row at the centroid) fits the 16 + 16
  fingers in 1361 µm² (the first stacked layout took 2243 µm² for them).
* **The input common-mode range is stated per supply**: 0.4 V (NMOS pair over the stacked tail, referred
  to vss) up to min(0.8 V, VDD − 0.4 V) (PMOS load headroom, referred to vdd): 0.4–0.8 V at 1.2 and
  1.32 V, 0.4–0.68 V at 1.08 V. With a common-mode range of VDD/2 ± 0.2 V the trial grid failed GBW at
  ss −40 °C, 1.08 V, 0.34 V by 1 % (27.26 vs 27.55 kHz), so the bottom stays at 0.4 V. Each supply point
  holds op and loop rows at both ends of its range, and its 0.4 V step, a large-signal test, is centred
  on its own VDD/2 (the benches' convention, Vcm = VDD/2). At ss 85 °C, 1.08 V the step 0.34 → 0.74 V now
  rises at 0.0807 V/µs, 13.8 × class A (0.00583 V/µs). A 0.4 → 0.8 V step at 1.08 V and 85 °C remains
  the topology's weak point (§5 table): the datasheet says so.

## 6. Sign-off figures (N3; milestone 1's column N0)

Worst margin per limited row over the whole grid, schematic / post-layout (condition of the schematic
worst). `make signoff` on each variant; kit DRC 0, KLayout and Netgen LVS clean, GR.1 pass for all four.

| row | default | default_min | cl47 | cl10 |
|---|---|---|---|---|
| Iq ≤ 2.5 µA | 0.079 / 0.079 µA (ff −40 °C, 1.32 V, CM 0.8 V) | 0.044 / 0.044 µA (same) | 0.079 / 0.079 µA | 0.079 / 0.079 µA |
| Iq, highest MC run | 0.0036 / 0.078 µA (ff mismatch) | 0.0043 / **−0.0033 FAIL** µA (ff mismatch) | 0.0036 / 0.078 µA | 0.0036 / 0.078 µA |
| GBW | 2.38 / 2.38 kHz (ss 85 °C, 1.08 V, CM 0.4 V) | 2.61 / 2.60 kHz (same) | 8.01 / 7.94 kHz | 34.8 / 33.0 kHz |
| DC gain | 3.86 / 3.86 dB (ss 85 °C, 1.08 V, CM 0.4 V) | 3.11 / 3.11 dB | 3.86 / 3.86 dB | 3.86 / 3.86 dB |
| PM | 29.9 / 29.8° (ff −40 °C, 1.32 V, CM 0.8 V) | 30.1 / 30.0° | 29.0 / 28.6° | 24.2 / 22.5° |
| PM, worst MC run | 30.1 / 30.0° (ff mismatch) | 30.2 / 30.1° | 29.2 / 28.9° | 24.9 / 23.4° |
| slew ratio ≥ 10 | 3.86 / 4.20 (ss 85 °C, 1.08 V) | 3.30 / 3.58 (same) | 6.50 / 7.82 (same) | 2.73 / 1.25 (ff 85 °C, 1.08 V) |
| offset \|mean\| + 3σ ≤ 10 mV | 2.43 / 2.59 mV (ff mismatch) | 1.75 / 0.66 mV (ff mismatch) | 2.43 / 2.59 mV | 2.43 / 2.59 mV |
| area ≤ 1500 µm² | 139 µm² (1361) | 267 µm² (1233) | 139 µm² | 139 µm² |

Where the default's margins moved from milestone 1 (old grid: 11 process/temperature conditions, one
60-run set at tt; old design):

| row | milestone 1 (at) | now (at) | why |
|---|---|---|---|
| Iq | 0.075 µA (ff 85 °C) | 0.079 µA (ff −40 °C, 1.32 V, CM 0.8 V) | bias ratio 16 saves 62.5 nA; the high supply and common mode add the tail's Early current |
| Iq, MC | – (not held) | 0.0036 µA (ff mismatch) | new row, §4 |
| GBW | 1.63 kHz (ss 85 °C) | 2.38 kHz (ss 85 °C, 1.08 V, CM 0.4 V) | VDS3 55 mV raises K1eff and Gm (+10 % at tt); the low-supply, low-CM corner takes part of it back |
| DC gain | 4.83 dB (ss 85 °C) | 3.86 dB (ss 85 °C, 1.08 V, CM 0.4 V) | the new corner |
| PM | 30.0° (ff −40 °C) | 29.9° (ff −40 °C, 1.32 V, CM 0.8 V) | unchanged |
| slew ratio | 4.7 (ss 85 °C) | 3.86 (ss 85 °C, 1.08 V) | the low supply, §5 |
| offset | 2.47 mV (tt set) | 2.43 mV (ff set) | four more mismatch sets; the ff set is the worst |
| area | 327 µm² (1173) | 139 µm² (1361) | the stacked tail |

Typical (tt 27 °C, schematic) of the default: Iq 2.30 µA, GBW 26.9 kHz, A0 42.3 dB, PM 90.1°, SR+/SR−
0.255/0.203 V/µs, 1 % settling 13.1/12.2 µs, peak output current 140 µA sourcing / 35.0 µA sinking
(boost 140 / 35 against the paper's 390; current efficiency 0.99 / 0.89), offset −2.39 mV, THD −71.6 dB,
noise 363 nV/√Hz at 1 kHz, PSRR+/− 63.2/43.1 dB, CMRR 95.8 dB. The sinking boost of 35 is issue 14's subject.

Run time of the full sign-off of the default on 2 cores (N4: `taskset -c 0,1 make -j2` from an empty
build/default, with build/char.json and the generator binary present): 8 min 41 s, of which the bench
runners took 203 s (schematic), 80 s (class-A reference) and 309 s (post-layout), two at a time.
