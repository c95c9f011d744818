# Milestone 2: a gate that cannot pass on incomplete data, over the grid a designer signs against

The rows and limits of `spec/spec.toml` stay as fixed in `docs/milestone1.md`. What changed is what a
PASS means (§1, §2), where the rows are held (§3), and two findings of the wider grid with what the
design does about them (§4, §5). Every number below is measured by the project's own benches; the
commands are given where a figure comes from a one-off experiment.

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
  The check found a real one during this milestone: a trial sizing (VDS3 = 50 mV, bias ratio 16) gave
  "Timestep too small … trouble with node ibias" in the ss −40 °C step; it was reported, not measured.
* **Kirchhoff at every operating point.** Every deck declares its supply source, bias sources and DUT
  instances (`* opcheck:` lines); after each op the runner checks I(supply) = Σ bias sources + Σ drain
  currents of every DUT transistor with drain or source on vdd, within 1 % (measured residual 2e-6). It is
  checked in every bench at every condition and in every Monte Carlo run. A 200 kΩ leak from vdd to vss
  fails it (unit test).
* **Regions at tt 27 °C.** Every transistor must sit where the hand analysis put it: M3/M4 at the edge
  of triode (vds below PSP's vdss and within a factor 2 of the chosen VDS3), the lower halves of the tail
  stacks (MTS/MBS) in triode, the dummy off, everything else saturated (vds ≥ vdss). Extracted fingers are
  bound to their schematic device by gate net and drain/source net pair.

The full-form step runs 10000 fixed points with gear integration (slew within 1 % of 20000 points;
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

## 4. Finding: the quiescent current over mismatch, and the series-stacked tail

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
  density; design.rs, drawn as one diffusion-sharing row per stack). Hand-edited first at 10 + 10 µm:
  σ(Iq) 0.031 µA (20 runs); as built at 8 + 8 µm: σ 0.045 µA (60 runs).

STATUS-IQ

## 5. Finding: the rising slew at the low supply, hot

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

## 6. Sign-off figures

SIGNOFF-TABLE
