## Hand analysis and engineering reasons (kept in docs/family_notes.md; included verbatim by `tools/family.py`)

The runs of the measured figures in this text (the generated tables above are from the sign-offs committed in
6380727, 2026-12-17, whose command lines and cores were not recorded):

| run | what ran | committed in (date) | cores |
|---|---|---|---|
| F0 | the default's sign-off and `build/family_char.json` (the constants the chooser scales from) | c4a856c (2026-12-16) | not recorded |
| F1 | `tools/slew_nodes.py` at ff 85 °C 1.08 V on k2_cl10, cl10 and k1_cl10 of the first run | 8b60377, efe439f (2026-12-16) | not recorded |
| F2 | the first family run, `make -j8 family` from empty member folders, and the k4_cl160 trial at bias ratio 8 | 3322857, 3fa1f24 (2026-12-16) | 8 jobs on a shared machine; the trial one core |
| F3 | the chooser's changes for the milestone-3 circuit (calibration, node-e doublet, tail rule, speed, the step bench's reltol) | cdbab57 (2026-12-16) | not recorded, except where the text names them |
| F4 | the second family run, `make -j8 family` on a fresh clone, and k4_cl10 at 45 mV | 9e4a7c1 (2026-12-16) | 8 |
| F5 | `make -j2 family-variants` and `make -j2 signoff VARIANT=k2_cl47 BENCH_JOBS=2`, each under `taskset -c 0,1` | bf7ddc3 (2026-12-16) | 2 |

### Equal power: the tail current of each member

Every branch that draws from VDD scales with 2Ib: the tail (2Ib), the two output branches (each
Ib·K1eff = K·Ib·r, with r = K1eff/K the measured triode ratio of the load at VDS3, eq. 2 plus the
model's DIBL) and the bias diode (2Ib/bias_ratio):

  Iq = 2Ib · (1 + K·r + 1/bias_ratio)

At the 2Ib = 1 µA of the brief's starting point the K = 2 and K = 4 members would draw well over the 2.5 µA row (K·r more per
output branch): the table (Iq ≤ 2.5 µA, bias included) is written for K = 1 at 2Ib = 1 µA. The family holds
the row by spending the same power in every member: `sizing/family.py` (`equal_power_tail`) takes the
largest 2Ib on a 10 nA grid, at most 1 µA (the brief's starting point), for which

* the worst corner of the grid holds: Iq_tt × `IQ_CORNER_FACTOR` ≤ 2.5 µA (worst grid point / tt of the
  default's sign-off, F0), and
* the Monte Carlo row (iq_mc, highest run of each mismatch set) holds with a guard band: the ff set's mean
  plus three standard deviations, Iq_tt × `IQ_FF_FACTOR` × (1 + 3·σ/Iq) ≤ 2.5 µA. σ/Iq comes from Pelgrom
  on the tail mirror, whose one-finger bias diode MB dominates it (milestone 2 §4): σ ∝ 1/√(W·L) of MB with
  W·L ∝ (2Ib/bias_ratio)·L_tail² at the fixed tail density, scaled from the default's measured sets (the
  NL-CM and output devices add their share in quadrature; constants and their sources in sizing/family.py).

A lower 2Ib narrows MB and raises σ/Iq, so the guard band costs more current the smaller 2Ib gets; the
bias ratio (8, 12 or 16) is chosen with it, for the largest 2Ib (the NL-CM share of σ grows with K and with
a shorter NL-CM, see `iq_sigma_rel`; the first run held it fixed and k2_cl10 failed iq_mc at 2.569 µA, F2). The
2Ib, bias ratio and measured Iq of every member are in the generated tables above (this text states no
member's figure, so it cannot fall behind them).

The class-A reference of every member is derived by `tools/run_benches.py derive-class-a` from the
member's own file (same 2Ib, K, bias ratio, lengths, load; `tests/test_family.py` holds it), so the slew
row compares like with like at the member's current.

### The GBW limit across the family

The row is held as written in docs/milestone1.md §7: 21.4 kHz × 160 pF / CL × 300.15 K / T, for every K.
The limit is a requirement of the user (a bandwidth into a load class), fixed at milestone 1 for K = 1 at
2Ib = 1 µA; it is not re-derived per member:

* Scaling it with the tail current (the family lowers 2Ib for K > 1) would loosen it exactly where the
  members spend less current per branch: that is moving a limit to pass, and is not done.
* At equal power the members with K > 1 have more Gm, not less: GBW ∝ gm1·K1eff·(eq. 7 factor) ∝
  2Ib·K·r (the GBW column of the table above). The fixed limit is therefore easier for them, and the K = 1
  members are the ones it constrains.
* What the limit loses for K > 1 is its sensitivity to a planted mis-sizing. Since the two-way drive
  (docs/milestone3.md) halving M5 no longer crosses the GBW limit even for K = 1: it unbalances the two
  output branches, and the planted fault is caught by the offset row instead. The fault the brief names,
  "halving M5 must drop GBW below its limit", is on the unmet list (spec/unmet.toml, `fault_m5_half_gbw`). For the family the
  length choice itself applies the rule that set the limit (hand GBW × 0.92 ≥ limit), so a member cannot be
  chosen whose own prediction would not clear it.

### The smallest lengths, from the hand analysis

`sizing/family.py` (`choose`) evaluates every combination on the ladders input {1, 1.5, 2, 3} µm,
load = cascode = output {0.5, 0.7, 1} µm, output mirror {2, 3, 4, 6} µm, tail {4, 6, 8} µm, each with its
equal-power 2Ib, and keeps those whose hand figures hold every row with a guard band:

* offset (Pelgrom, kit A_VT): systematic part + 3σ ≤ 9 mV (10 % Monte Carlo guard band). σ is
  `nlcm_hand.predict`'s Pelgrom sum (input pair, load referred by gm3/gm1, output mirror referred by
  gm7/Gm), × 1.11 (the default's worst measured set, 1.70 mV, over its hand 1.53 mV, F0); the systematic part
  is the default's measured |mean| 2.70 mV scaled by VA(4 µm)/VA(L) of the output mirror, whose drain
  voltage difference sets it (milestone 1 §6);
* gain: the hand A0 with the Early voltages measured per length (`build/family_char.json`, F0: NMOS at
  the output-mirror density 3.22 / 3.44 / 3.64 / 4.00 V at 2 / 3 / 4 / 6 µm; PMOS at the load density
  10.5 / 14.4 / 19.1 V at 0.5 / 0.7 / 1 µm) less the 4 dB allowance of milestone 1 ≥ 36 dB;
* phase margin: the pole at node A (eq. 8/9, C_A from the gate areas of M3, M5, M4C) and the
  output-mirror doublet at node e (pole gm7/C_e, zero at twice it) ≥ 60° + 10°;
* Iq and Iq over mismatch as above, GBW (hand × 0.92 ≥ limit), slew ratio (hand × the default's
  measured worst/hand ratio ≥ 11), internal slewing of node B (ρ_B ≤ 0.20, below), and the area the
  generator itself draws for the candidate (LEF SIZE = prBoundary, one `nlcm generate` per candidate) ≤ 1500 µm².

Among the sets that hold, the largest 2Ib wins (equal power: the budget buys GBW and slew), then the least
drawn area, then the shortest lengths. If no set holds every rule in the hand analysis, the set that misses by the
least (summed relative excess) is written, flagged in the file's header, and the sign-off decides. Each variant file records, per length group, why one step shorter was
rejected (mostly the offset row, as the milestone-1 search also found). The verifying sign-off is the
second step (`make family`); `tools/shrink_lengths.py` remains for the exceptional member whose hand
choice fails.

### Which internal node costs the boost at 10 pF (issue 10 item 3), and what the design does

Measured with `tools/slew_nodes.py` (F1; the step bench of the sign-off at one condition, internal nodes
recorded, capacitance planted on one node at a time for attribution) at the slew row's worst point,
ff 85 °C, 1.08 V. The first family run put K = 2 at 10 pF (`k2_cl10`: 2Ib 0.64 µA, NL-CM 1 µm) at
11.04 schematic and **9.52 post-layout (FAIL)**, the worse edge falling, i.e. sinking through M6 → M7/M8.

| change on the k2_cl10 of the first run (NL-CM 1 µm) | SR fall (V/µs) | ratio to class A |
|---|---|---|
| schematic | 1.376 | 11.04 |
| + 50 fF on node a / b / c / d / e / tail | 1.340 / 1.333 / 1.455 / 1.374 / 1.381 / 1.308 | 10.74 / 10.69 / 11.67 / 11.02 / 11.08 / 10.49 |
| extracted (Magic) | 1.187 | 9.52 |
| extracted, input pair 1 µm instead of 1.5 µm | 1.207 | 9.68 |
| extracted, output mirror 4 µm instead of 6 µm | 1.174 | 9.41 |
| **extracted, NL-CM (load = cascode = output) 0.7 µm instead of 1 µm** | **1.504** | **12.06** (schematic 14.11) |

The node is **B** (and A for the rising edge): the gates of M4, M6 and the cross-coupled cascode M3C,
0.43 pF in the hand analysis of k2_cl10, of which M3C (x = 7.4 times M3) is two thirds. To sink, M6 must carry the
current the row asks for, 11·K·2Ib, from its quiescent K·Ib·r: node B must fall by n·Vt·ln(22/r) ≈ 0.11 V
(85 °C), and only the tail current 2Ib moves it. The output meanwhile has 0.32 V·CL/(11·K·2Ib) for its
10–90 % edge. Their ratio ρ_B = C_B·ΔV_B·11·K/(0.32 V·CL) does not depend on 2Ib: it grows with K and with
C_B/CL, so the small loads and the large K are where node B eats the edge, and post-layout the
extracted wiring and junctions on B, A and the tail add to it. The planted capacitances show the nodes
that pay (a, b, tail: −2.6, −3.1, −4.9 % per 50 fF) and those that do not (d, e); c, the source of M3C,
even helps. Of the design's levers, only the NL-CM length moves the figure: C_B ∝ W·L ∝ L² at the fixed
load density, so 1 → 0.7 µm halves C_B (430 → 221 fF) and the post-layout ratio goes 9.52 → 12.06.

What the design does: `sizing/family.py` holds ρ_B ≤ 0.20 as a rule of the length choice (measured
post-layout ratio at ff 85 °C 1.08 V against ρ_B: 14.4 at 0.11, 12.1 at 0.17, 11.25 at 0.23 — the
milestone-2 cl10 —, 9.5 at 0.32, and schematic 9.38 at 0.45 for the first k4_cl10). The chooser then
takes the NL-CM at 0.7 µm for every 10 pF member and pays the offset back with a longer input pair where
needed (k2_cl10: input 3 µm). The limit is not touched. For the issue's own member, measured the same way at ff 85 °C, 1.08 V:
the old `cl10` (NL-CM 1 µm, 2Ib 1 µA, ρ_B 0.23) falls at 1.233 V/µs schematic and 1.089 V/µs extracted,
ratio 12.67 / **11.19** (its milestone-2 sign-off: 11.25); `k1_cl10` (NL-CM 0.7 µm, 2Ib 0.99 µA, ρ_B 0.11)
falls at 1.549 / 1.389 V/µs, ratio 16.07 / **14.41**, from its full sign-off.

For K = 4 at 10 pF the rule and the offset row pull against each other: the load mismatch term
∝ 1/√(W3·L) and C_B ∝ W3·L (M6 and M3C scale with M3), at the small equal-power 2Ib (0.34–0.37 µA) of
K = 4; no set on the ladders holds both in the hand analysis (nearest: offset 11.0 mV predicted against 9 with
the guard band, ρ_B 0.22). `k4_cl10` is written with that nearest miss, flagged in its file, and the sign-off
decides. A further lever the family has not used is a smaller VDS3 (x, hence M3C, smaller: ρ_B 0.24 →
0.17 at 45 mV with the NL-CM at 0.7 µm, in the hand analysis), which raises K1eff and needs its own grid run
(milestone 2 §5 saw a bias-node convergence failure at 50 mV with bias ratio 16).

### The second family run: the milestone-3 circuit (issues 13 and 14 in)

The first run below measured the members of the milestone-2 circuit. With the two-way drive (1:4
self-cascode sink mirror, load density 40 nA/sq, VDS3 40 mV) and the matched layout of issue 13, every
member was chosen again and signed off over the full grid. Four things had to change in the chooser,
each for a measured reason (F3):

* **The hand Iq is calibrated** (`IQ_HAND_CAL` = 1.042). Eq. 2 with the measured r at VDS3 missed the
  simulated tt Iq of the signed-off members by 2.4–4.2 % (k1 1.98 / 1.921, k2_cl47 2.22 / 2.169,
  k2_cl10 2.26 / 2.169 µA): the output branches' DIBL at the family's shorter NL-CM (0.5–0.7 µm against
  the default's 1 µm). Without it K = 2 failed iq_mc post-layout by 16 nA (2.516 µA, ff mismatch). The
  Monte Carlo σ reference is now the default's *post-layout* ff set (0.0568 / 1.997 µA), since
  post-layout is the gate (k2_cl47 measured σ 0.092 µA extracted against 0.069 schematic). K = 2 moved
  from 2Ib 0.78 to 0.74–0.75 µA, K = 4 from 0.44–0.48 to 0.44–0.45 µA.
* **The node-e doublet at K = 4, 10 pF.** The output mirror's gate node e has its pole at gm7/C_e, which
  does not scale with K, while GBW does: at K = 4 into 10 pF GBW reached 0.8 fe with the mirror at 2 µm
  and the doublet (pole fe, zero 2fe) took 17° in the hand analysis. The first k4_cl10 of this circuit measured PM
  59.9° at ff −40 °C 1.32 V (0.1° under the limit). No set on the ladders holds every row in the hand analysis at
  K = 4, 10 pF, so the chooser now also tries the output mirror at 1.5 and 1 µm (`SHORT_MIRROR_LADDER`)
  — only when nothing on the ladders holds, because a shorter M7/M8 costs offset (Pelgrom and 1/VA).
  At 1 µm, C_e ∝ L² falls by four and fe moves from 1.36 to 5.1 MHz: hand PM 51.3° → 61.2°.
* **A drawable tail mirror.** The generator draws the series-stacked tail mirror as its common-centroid
  block only when a finger is at least a tap wide (300 nm); at bias ratio 12 and 2Ib 0.44 µA, MB was
  0.22 µm, the layout fell back to a split row, and the matching rule MC.1 failed (MT+MTS 2.1 µm off
  MB+MBS). Such candidates are now refused by the chooser (`TAIL_BLOCK_MIN_WF_NM`); k4_cl10 takes
  ratio 8.
* **Speed.** The choice took 18 min, all of it in the sequential `nlcm generate` calls that give each
  candidate its drawn area (about 2 s each under load). They now run one per core, and the equal-power 2Ib
  is found by bisection on the 10 nA grid (the same answer as the scan from 1 µA down): 2.6 min for one
  member on 4 cores.

**Result** (F4: `make -j8 family` on a fresh clone, 8 cores, 2213 s = 36.9 min wall, the variant choice included):
**9 of 9 members pass every row, schematic and post-layout**, with kit DRC 0, both LVS, GR.1 and MC.1
clean. The thinnest post-layout margins: k4_cl10 offset 9.49 mV (0.51 mV, fs mismatch, 60 runs) and PM
65.5° (5.5°, ff −40 °C 1.32 V); k2_cl10 Iq over mismatch 2.442 µA (58 nA) and PM 68.7° (8.7°). The tail
rule also moved the K = 1 members: at ratio 16 a 4 µm tail has MB below a tap and is refused, at ratio 12
it is drawn as the block, so K = 1 now takes ratio 12 with a 4 µm tail and draws 999 µm² instead of
1269 µm² (the earlier "4 µm holds by hand but draws 1381 µm²" was that split row).

**On 2 cores** (F5, measured in parts on 2026-12-16, `taskset -c 0,1`): the variant choice
(`make -j2 family-variants`, which reproduced the nine committed member files exactly) took 654 s, and one member's
full sign-off (`make -j2 signoff VARIANT=k2_cl47 BENCH_JOBS=2` from a fresh clone) 823 s, about 130 s of it the
one-time set-up (venv, cargo build, device characterisation). The nine members are CPU-bound and alike
(1253–1362 s each in the 8-core run F4, k4_cl160 718 s), so `make -j2 family` takes about 654 + 9 × 690 s ≈ 115 min
on 2 cores (an estimate from these two measurements, not a run of the whole family on 2 cores).

k4_cl10 is the one member whose sign-off overruled the hand choice (F4): at VDS3 40 mV it measured PM 65.4°
schematic but 58.7° post-layout (the extraction costs 6.7° at node A, the gates of the K = 4 output
devices). `VDS3_EXCEPTIONS` gives it 45 mV, written beside the measurement: K1eff, hence GBW, falls
(hand analysis: 1147 → 973 kHz, limit 342 kHz) at the same pole A, and with the lengths chosen again at 45 mV
it measures PM 73.0° schematic, 65.5° post-layout.

The step bench now runs gear at reltol 1e-4 (F3): at the default 1e-3, k1_cl47's step at ss 27 °C 1.32 V
aborted on the ibias node at the falling edge ("timestep too small"); at 1e-4 it converges in the same
run time, and the settled levels agree with trap and with a 10 ns maximum step to 1 µV.

### The first measured family run (the milestone-2 circuit, before issues 13 and 14 landed)

F2, `make -j8 family` from empty member folders: **1727 s (28.8 min) wall on 8 jobs** (the machine was shared:
load average 9–15 during the run), each member 1038–1182 s; the 3-job runs took 2282 s for the first two
thirds of a family (38 min) and about 14 min per three members. On 2 cores the whole family is about
9 × 14 min × 3/2 / 3 ≈ 63 min (estimated from the 3-job run, not measured).

* **7 of 9 pass** every row schematic and post-layout, with DRC 0, both LVS and GR.1 clean.
* **k4_cl10 FAILS** post-layout offset (11.01 mV, fs mismatch) and slew ratio (9.82, ff 85 °C 1.08 V), as
  its hand analysis said it would (written with the nearest miss: offset 11.2 mV predicted, ρ_B 0.22). At
  K = 4 and 10 pF the load mismatch and node B's capacitance pull against each other at the small
  equal-power 2Ib; the next levers are a smaller VDS3 (smaller M3C) and a lower load density, both
  circuit changes to be signed off on the whole grid.
* **k4_cl160 is INCOMPLETE**: its schematic step bench at ss 27 °C aborted ("timestep too small … trouble
  with node ibias", the 29 nA bias node of bias ratio 12 at 2Ib = 0.35 µA); the gate FAILs the slew rows
  there and stops the post-layout column. k4_cl47, the same circuit, passes every row; k4_cl10 (bias ratio 8,
  41 nA) converged. Trial (not committed as a member): k4_cl160 with bias ratio 8 at the same 2Ib
  (Ibias 44 nA; `equal_power_tail` gives 0.35 µA for it too, and the drawn area falls to 1363 µm², fewer MT
  fingers) **passes every row** of the full sign-off, schematic and post-layout (worst margins: Iq 0.249,
  Iq MC 0.108 / 0.117 µA, GBW 10.8 kHz, A0 4.60 dB, PM 29.0°, slew ratio 5.79 / 7.01, offset 1.80 / 1.94 mV,
  area 137 µm²; 932 s on one core). Proposed for the final sign-off: break 2Ib ties in `equal_power_tail`
  towards the smaller bias ratio (more bias current, smaller area). It also moves the K = 2 members from
  ratio 16 to 8 at the same 2Ib, which is why it is not taken here without their re-run.
* Thin margins to watch after the merges: k4_cl47/k4_cl160 area 1499.8 µm² (0.2 µm² margin: the
  drawn area is a rule of the choice, so it is re-checked when the layout changes); k2_cl10 slew ratio
  1.7 post-layout; k2_cl10 iq_mc 9 nA schematic.
