# Two-stage milestone (issue 11, phases 1 and 2): the two-stage class-AB OTA at 1.2 V, its hand analysis, its table, its generator, layout and sign-off

The second later release the brief asks for: a two-stage OTA with an adaptive-biased input, a push-pull output and
Miller compensation, compared with the NL-CM at equal power. Its seed, called "the seed" below, is the two-stage class-AB OTA
paper ("High gain two-stage class-AB operational transconductance amplifier", section "Two-stage class-AB OTA"):
0.18 µm, 1.8 V, 1 pF, an adaptive-biased input with flipped-voltage-follower (FVF) level shifters, triple
cascodes, a push-pull output and RC Miller compensation. This phase delivers the topology adapted to sg13_lv at
1.2 V, the hand analysis at the NL-CM's power, the specification table (`spec/two_stage.toml`, fixed here), the
hand sizing (`sizing/two_stage_hand.py`), the transistor netlists of the OTA and of its class-A reference that
the hand sizing writes (`designs/two_stage/`), and their schematic results over the project's benches. The generator, the
layout and the post-layout sign-off are later phases (section 8).

Reproduce (from the worktree, `build/char.json` made by `make build/char.json`):

```sh
.venv/bin/python sizing/two_stage_hand.py --variant designs/two_stage/variants/ts_cl160.toml --json
.venv/bin/python tools/run_benches.py run --netlist designs/two_stage/ts_ota_cl160.spice --cell ts_ota_cl160 \
    --variant designs/two_stage/variants/ts_cl160.toml --out build/two_stage/cl160/results_short.json --mode short
.venv/bin/python tools/run_benches.py run --netlist designs/two_stage/ts_ota_cl160_class_a.spice \
    --cell ts_ota_cl160_class_a --variant designs/two_stage/variants/ts_cl160_class_a.toml --role class_a \
    --out build/two_stage/cl160/class_a/results_short.json --mode short
.venv/bin/python tools/spec_check.py --variant cl160 --variant-file designs/two_stage/variants/ts_cl160.toml \
    --spec spec/two_stage.toml --suffix _short --results build/two_stage/cl160/results_short.json \
    --class-a build/two_stage/cl160/class_a/results_short.json --report build/two_stage/cl160/report_short.json
```
(`--mode full` and no `--suffix` for the full grid.)

The runs of the figures below (each section names its own):

| run | what ran | committed in (date) | cores |
|---|---|---|---|
| P1 | the commands above, short form and full grid at 160, 47 and 10 pF, and the phase-1 trials named in §2 and §4 (§2, §3, §5, §7) | 5aa527c, 6eac751 (2026-12-16) | 2 jobs for the runs of §7; not recorded for the trials |
| P2 | the short form at 160 pF on the netlists regenerated after the merge with milestone 3 (the note below) | 57d049d (2026-12-16) | not recorded |
| P3 | `make signoff VARIANT=ts_cl160` and its layout checks (§9) | 7efb282 (2026-12-16) | not recorded |
| P4 | the planted faults' short forms and layout checks, and the comparison's sign-offs (§9) | 842ff15 (2026-12-16) | not recorded |
| P5 | `make VARIANT=ts_cl160 test-model` and the fits of §10; the node-y runs of §10 | 6829a44, 944ce42, 480bfa6 (2026-12-16) | one core |

The committed datasheet docs/datasheets/ts_cl160.md is from a later sign-off (6380727, 2026-12-17).

Note (after merging with milestone 3): the NL-CM's characterisation points moved (load density 40 nA/sq, the
sink self-cascode), so build/char.json's load-point gm/Id and Early voltages changed and the hand sizing now
gives slightly different devices (input-stack 3 µm instead of 3.5 µm, MN m = 28 instead of 29, RZ 11.5 µm
instead of 12.4 µm long). The output PMOS keeps its own density constant. The regenerated netlists pass
the short form at 160 pF in every row but the area (no layout yet; P2); the figures of §1–§7 are from the
netlists before that merge (P1). The variant files carry `topology = "two_stage"` /
`"two_stage_class_a"`: the benches read only supply, bias and load from them; `crates/nlcm` does not know these
topologies yet, and the variants live in `designs/two_stage/variants/`, not in `variants/`, so that nothing of the
generator's flow picks them up. `tools/run_benches.py` got the hand-analysis regions of both netlists
(`EXPECTED_REGION["two_stage"]`, `["two_stage_class_a"]`), so the region check at tt 27 °C holds them like the NL-CM.

## 1. Budget and conditions

Equal power with the NL-CM default: 1.2 V, Iq ≤ 2.5 µA with every branch counted, the bias current included;
the same 62.5 nA into pin `ibias` (the bench's `tail_current_pa / bias_ratio` = 1 µA / 16), the same pins
(`inp inn out ibias vdd vss`), the same benches and condition grid (`tools/benchplan.py`: common mode
0.4–0.8 V at 1.2 and 1.32 V, 0.4–0.68 V at 1.08 V; 0.4 V follower steps around VDD/2). The nominal design
point is 1.75 µA, 30 % under the row: corners add up to 8 % (ff 85 °C), the Monte Carlo spread of the class-AB
ratio chain is σ ≈ 6 % (3σ = 18 %), and the hand model read 6 % low against the first short-form run.

## 2. Topology at 1.2 V, and why

### 2.1 No triple cascode
The seed (section "Two-stage class-AB OTA") stacks three cascoded devices per side in the output branch and in the load of the first stage. At
1.2 V each sg13_lv device in weak or moderate inversion needs ≈ 0.1–0.15 V to stay saturated (4 V_t plus the
margin over corners): a triple cascode on each side of the output takes 2 × 3 × 0.15 = 0.9 V of the 1.2 V, and
of 1.08 V at the low supply end, leaving 0.3 V (0.18 V) of output swing, while the follower benches step the
output by 0.4 V around VDD/2 (0.34–0.74 V at 1.08 V). In the first stage, the pair's V_GS (0.15–0.3 V with
body effect) plus the tail plus three cascodes would push the input common mode above 0.8 V, above the range the
grid holds. The gain the cascodes buy in the seed (107.5 dB at 1.8 V) is not needed: two simple stages give
75–80 dB here (section 5). What is kept of the cascode idea is the **self-cascode**: the pair halves, the bias
mirrors and the sink mirror are two series devices with a common gate (the lower one in triode); it costs no
headroom, raises the Early voltage of the lv NMOS (1.8–3.6 V in weak inversion, `build/char.json`) and makes
the mirror ratios independent of the drain voltage of their outputs.

### 2.2 The adaptive-biased input: a folded FVF around a minimum-selector stack
The seed's level shifters are FVFs: a follower Ma (gate at the input, source X) and a sink Mb (gate at the
follower's drain Y, drain X). Ma is saturated only if Y − X ≥ 4 V_t, with Y = V_GS,b and X = V_in − V_GS,a; Mb
only if X ≥ 4 V_t. The input range is therefore V_GS,a + 0.1 V ≤ V_in ≤ V_GS,a + V_GS,b − 0.1 V, a window of
V_GS,b − 0.2 V. In weak inversion at tens of nA V_GS,b ≈ 0.25–0.3 V: the window is 0.05–0.1 V wide, against the
0.4 V the grid holds (0.4–0.8 V). Moving Mb into strong inversion to widen it needs V_GS,b ≥ 0.6 V at ≈ 20 nA,
a W/L near 10⁻³ (beyond the model's L ≤ 10 µm), and such an Mb can sink only ≈ (V_DD − V_th)²/(V_GS,b − V_th)²
≈ 6 times its quiescent current, which defeats the purpose. Shifting Y down with source followers (tried in
this phase, P1: two NMOS followers between Y and Mb) fails over temperature: three V_GS move together against one,
and at ff 85 °C the node Y fell to 5 mV above X; the FVF collapsed and the pair current rose from 6 to 74 nA.

The equivalent used here keeps the FVF's two properties, a low-impedance source node that can sink a large
current and a quiescent current held by local feedback, and folds the feedback so that it tracks the common mode:

* The pair M1/M2 (NMOS, each a self-cascode M1 over M1S, 2 µm + 2 µm) shares its source s with a
  **minimum-selector stack**: MR2 (gate inn) over MR1 (gate inp), from s up to node y. In weak inversion a series
  stack carries I ∝ 1/(e^(−V_inp/nV_t) + e^(−V_inn/nV_t)), symmetric in its two gates and set by the lower
  input: for a small differential signal its current does not move (s is an AC ground, the pair behaves as an
  ordinary pair); for a large one the stack follows the lower input, so the transistor of the higher input sees
  V_GS growing by |v_id| and its current grows as e^(|v_id|/nV_t) — a class-AB input with no tail limit.
* The FVF loop holds the stack current at I_Y (MPY, 9.1 nA): if the stack carries less, y rises; y drives **MC
  with its source on s**, so y stays one V_GS,C above s whatever the common mode (the fold: MC → PMOS mirror
  MCD/MCM → NMOS MTD → tail MT, K = 2); MT pulls s down until the stack carries I_Y again. The pair's quiescent
  current is I1 = I_Y · W1/WR (same lengths, same stack structure on both: the pair halves are stacks too, so the
  ratio holds over corners; 5.2 nA hand, 4.5 nA measured at tt 27 °C).
* **XCY**, a 2 × 2 µm NMOS capacitor from y to s, is the FVF loop's dominant pole. Two findings set its place
  and size: without it the fold (three more nodes in the loop) oscillates at rest (y swinging 0.35–0.95 V); to
  ground instead of s, a fast input edge lifts s above y (s follows the input through M1's C_GS), MC turns off
  and the boost waits ≈ 7 µs for I_Y to recharge y (ff 85 °C rising slew 0.06 V/µs). Bootstrapped to s, y
  moves with s and the boost starts at once; 2 × 2 µm is the smallest that is stable at rest (1 × 1 µm is not).
* MT and MTD are long (2 and 4 µm): at ff 85 °C a 0.5/1 µm × 6 tail leaked 27 nA at V_GS = 5 mV, more than the
  whole quiescent tail, and the loop lost control (MC nearly off). MC is narrow and long (0.15/4 µm) so that
  V_GS,C (y − s ≈ 0.2 V) keeps the stack's upper device saturated at 85 °C.

### 2.3 Push-pull output
MP (PMOS, 30/1 µm, 3 fingers) sources, its gate is the first stage's high-impedance node d1 (the M4 side of the
mirror M3/M4). MN (NMOS, self-cascode MN over MNS, 29 units of 0.8 × 4 µm) sinks; its gate nd is the diode
MND/MNDS fed by a standing current Ibn = 36.5 nA (MPN, from the PMOS bias line) plus MQ = 3 × M3, a copy of the
inn-side pair current. At rest MN carries 29 × (Ibn + 3 I1) × 1.05 = 1.58 µA, equal to MP's current, which the Miller
loop sets through d1. On a rising step I1 grows, d1 falls, MP turns on hard and MN stays at its standing
current; on a falling step I2 grows, d2 falls, MQ turns on and MN sinks 87 × I2; d1 rises and MP turns off: the
output is push-pull and class-AB on both edges. The sink path is also a small feed-forward (i_MN = 43.5 gm1 v_id,
G_ff ≈ 6.8 µS against gm_MP ≈ 41 µS) whose left-half-plane zero (≈ 100 kHz, hand) adds phase margin.

### 2.4 RC Miller compensation with kit devices
* **CC = `cap_cmim`**, 31.6 × 31.6 µm = 1.5 pF (1.5 fF/µm², cornerCAP.lib cap_typ). A MOS capacitor would be
  5 times denser (7.6 fF/µm²) but needs its gate above V_th (d1 sits at VDD − 0.3 V, so an NMOS gate on d1 would
  work, a PMOS not) and its capacitance and leakage move with the bias; the MIM is linear, has no bias
  condition, and lies between Metal5 and TopMetal1, above every device and all routing up to Metal4: drawn over
  the transistors it costs no area (section 5, area row). Its TopMetal1 (top, PLUS) plate goes to the resistor,
  its Metal5 bottom plate, which carries the larger parasitic to the substrate, to the low-impedance output.
  Kit rules to hold: MIM.a width ≥ 1.14 µm, MIM.g area ≤ 5625 µm² per device, TopVia1 only over the MIM.
* **RZ = `rhigh`**, w = 0.5 µm, l = 11.1 µm: 37 kΩ ≈ 1.5/gm_MP, which moves the right-half-plane zero
  gm_MP/CC to the left half plane. rhigh (1360 Ω/□) needs 24 squares; rppd (260 Ω/□) 125 squares
  (≈ 63 µm long at the minimum 0.5 µm width), rsil (7 Ω/□) thousands. rhigh's larger temperature coefficient
  (−2300 ppm/K) runs against 1/gm_MP (∝ T): at 85 °C R falls by 13 % while 1/gm rises by 19 %, so 1.5/gm at
  27 °C is still 1.1/gm at 85 °C: the zero stays in the left half plane. With CC ≪ CL the zero sits far above
  the GBW (gm_MP/CC ≈ 4 MHz) either way; the resistor matters for the margin only at the fast corners, and is
  kept because the brief names RC compensation. LVS (kit deck): rhigh = GatPoly under PolyRes ∧ pSD ∧ nSD ∧
  SalBlock, a three-terminal device (`$SUB`), its substrate terminal here on vss.

## 3. The class-A reference (slew row)
The conventional two-stage Miller OTA at the same current, written by the same script
(`ts_ota_cl160_class_a`): the same self-cascode pair M1/M2, mirror M3/M4, MP, CC and RZ; the tail MT/MTS is one
NMOS bias unit (I_T = 18.3 nA, I1 = 9 nA, so its GBW is a little higher than the OTA's), and the output current
source MN/MNS takes the rest of the same budget (103 units, 1.59 µA; Iq 1.77 µA hand, measured 1.90 µA against
the OTA's 1.85 µA at tt: the reference draws 3 % more, which favours it in the ratio). Its slew is I_T/CC = 12.2 mV/µs rising (Miller slewing) and I_out/CL = 10.5 mV/µs
falling at 160 pF.

## 4. Load classes
The OTA is designed for the **160 pF class**: the second pole gm_MP/CL (40.6 kHz, hand) is what limits the GBW
there, and CC = 1.5 pF is the largest MIM that fits over the devices inside 1500 µm². In a Miller OTA the GBW is
gm1/CC, independent of CL; at 47 and 10 pF the same circuit keeps its 15–18 kHz and gains phase margin (p2 moves
up), while the single-stage NL-CM's GBW grows as 1/CL (91 and 425 kHz typical in the datasheets of cl47 and cl10 of the milestone-2 sign-offs, committed in 7d341c2;
150 and 678 kHz in today's, committed in 6380727). The same circuit is measured at 47 and
10 pF (bench variants `ts_cl47`, `ts_cl10`) for the comparison. A 10 pF member could be re-sized for a GBW
near 0.4 gm_MP/CL (≈ 250 kHz, I1 ≈ 80 nA; a trial with I1 ≈ 18 nA gave 100 kHz at 10 pF but 3.7 µA of Iq before
re-budgeting the output), which would need a re-check of the FVF loop and the d2 mirror pole at that speed; it
would not rescue the slew row at small loads (section 7.2). Not done in this phase.

## 5. Hand analysis (tt, 27 °C; `designs/two_stage/cl160_sizing.toml`)

Device constants from `build/char.json`: gm/Id 29.9 /V at the input density, 25.8 /V at the PMOS load density,
V_A 1.78 V (NMOS, input density), 3.64 V (NMOS, output-mirror density), 19.1 V (PMOS, L = 1 µm), 4.28 V (NMOS
bias density), A_VT 3.9 / 2.2 mV·µm, C_ox 7.7 fF/µm².

| quantity | hand | how |
|---|---|---|
| I_B into ibias | 62.5 nA | bench: 1 µA / 16 |
| PMOS bias line I_PB | 18.3 nA | MB 4 : MNP 1 units, × (1 + 0.72 V / 4.28 V) Early (MNP's drain at VDD − V_SG) |
| I_Y (FVF) | 9.1 nA | MPB 2 : MPY 1 |
| I1 per side | 5.2 nA | I_Y · W1/WR = 9.1 · 2/3.5 |
| fold current I_C (×2 branches) | 19.6 nA | MT = K · I_C, K = 2: I_C = (I_Y + 2 I1)/(K − 1) |
| sink diode MND | 52 nA | Ibn 36.5 nA (MPN 4 units) + 3 I1 |
| output I_out | 1.58 µA | 29 × MND × 1.05 (Early of MN's drain) |
| **Iq** | **1.77 µA** | every branch on vdd: I_B + I_PB + I_Y + 2 I1 + 2 I_C + 3 I1 + Ibn + I_out |
| gm1 | 0.156 µS | I1 · 29.9 /V |
| gm_MP | 40.8 µS | I_out · 25.8 /V |
| gm1 / (2π CC) | 16.6 kHz | CC 1.50 pF |
| p2 = gm_MP / (2π CL) | 40.6 kHz | 160 pF |
| **GBW** (unity-gain crossing) | **15.5 kHz** | \|T\| = (gm1/CC)/f / √(1 + (f/p2)²) = 1 |
| feed-forward zero | 100 kHz | (gm1/CC) · gm_MP / G_ff, G_ff = 29 · 3 · gm1/2 |
| mirror pole at d2 | 104 kHz | gm3 / (C_GS of M3, M4, 3 MQ); a doublet: half its lag counted |
| **PM** | **72.7°** | 90 − atan(GBW/p2) + atan(GBW/z_ff) − ½ atan(GBW/p_d2) |
| A1, A2 | 39.1, 42.7 dB | gm/Id over (1/V_A,n + 1/V_A,p); the self-cascodes counted as twice the length |
| **DC gain** | **81.8 dB** | A1 + A2 |
| class-A slew, worse edge | 10.5 mV/µs | min(I_T/CC = 12.2, I_out,A/CL = 10.5) |
| OTA slew ceilings | 6.1 / 4.9 V/µs | rising: MT's square-law current at 0.8 V gate / CC; falling: 87 × that / CL |
| boost delay of the FVF loop | 0.42 µs | (C_Y + C_GS,MC) · nV_t ln 30 / I_Y |
| **slew ratio** | **≥ 10** | the ceilings are 500× the class-A edge; the loop delay (0.4 µs) against a 1.6 µs class-AB edge at 160 pF keeps the ratio above ≈ 15 (order of magnitude; the measured figure is the check) |
| **offset, 3σ** | **6.5 mV** | pair 2 × 4 µm (σ 1.95 mV), load 2 × 4 µm referred by gm3/gm1 (σ 0.94 mV) |
| gate area | 395 µm² | Σ W·L·m; MIM 999 µm² above it |

## 6. The specification table (`spec/two_stage.toml`, fixed)

Each limit is the figure the brief gives, or revised once from the hand analysis above, with the reason. No row scales
with the load (a Miller OTA's GBW does not), none with temperature (the allowances include it).

| row | brief | hand (160 pF) | limit in force | reason |
|---|---|---|---|---|
| Iq, corners and highest MC run | ≤ 2.5 µA | 1.77 µA | ≤ 2.5 µA | kept: the equal-power condition of the comparison |
| GBW | ≥ 10 kHz | 15.5 kHz | ≥ 10 kHz | kept: hand × 0.64 (1/T at 85 °C −17 %, pair/stack ratio over corners −10 %, stack near the triode edge at the 0.8 V common-mode end −10 %, corners −5 %) = 9.9 kHz is below the brief, so the 10 kHz of the brief holds; the same limit at every load class |
| DC gain | ≥ 30 dB | 81.8 dB | **≥ 60 dB** | revised: hand − 2 × (6 dB for the NMOS Early voltage in weak inversion, known to a factor 2 between density points, + 1.6 dB for gm ∝ 1/T at 85 °C) − 6 dB for the self-cascode factor; a two-stage that falls to single-stage gain (a stage shorted or a self-cascode missing) fails it |
| PM, corners and worst MC run | ≥ 60° | 72.7° | ≥ 60° | kept; CC removed or shrunk 4× puts gm1/CC above p2 and must fail it (planted fault, later phase) |
| slew ratio vs class A | ≥ 10 | ≥ 15 (order) | ≥ 10 | kept; the adaptive bias disabled (MT a fixed mirror) leaves the Miller slew at I_T/CC, ratio ≈ 1, and must fail it |
| offset, \|mean\| + 3σ | ≤ 10 mV | 6.5 mV | ≤ 10 mV | kept |
| core area | ≤ 1500 µm² | MIM 999 µm² over 395 µm² of gates (≈ 1200 µm² drawn) | ≤ 1500 µm² | kept; the MIM is drawn above the devices |

The report rows are those of `spec/spec.toml`, with the two-stage seed's figures beside them (0.18 µm, 1.8 V,
1 pF: 107.5 dB, 8.8 MHz, 77°, 2.4 V/µs, 160 µW), for comparison only.

## 7. Measured at schematic level

Run P1: schematic netlists of `designs/two_stage/` over the project's benches (`tools/run_benches.py`, 2 jobs), held by
`tools/spec_check.py --spec spec/two_stage.toml`. Worst = the condition of the grid where the row is closest to
(or beyond) its limit; units as in the spec (µA, kHz, dB, °, ×, mV, V/µs, µs, nV/√Hz, µVrms). Every bench run
proved itself (no ngspice failure signature, Kirchhoff at vdd within 1 % in every bench and Monte Carlo run,
every device in its hand-analysis region at tt 27 °C): 0 bench errors in every set below.

### 7.1 The 160 pF class (the design point)

Short form 38 s, full grid (83 conditions, 231 bench runs, 360 Monte Carlo runs) 627 s, class-A reference 5 s /
40 s, on 2 cores. **Every row passes in both forms; the gate reports FAIL only for the area row, because no
layout exists yet** (`layout.json missing`, as the gate must).

| row | hand | tt 27 °C (short) | short form, worst | full grid, worst |
|---|---|---|---|---|
| Iq (max) | 1.773 | 1.846 | 2.153 (ff_85_vdd1p32) | 2.157 (ff_85_vdd1p32_cm0p8) |
| Iq, highest MC run | – | 2.112 | 2.203 (ff_mismatch/20) | 2.203 (ff_mismatch/60) |
| GBW (min) | 15.5 | 14.47 | 13.22 (ss_m40_cm0p8) | 10.56 (ss_85_vdd1p08_cm0p68) |
| DC gain (min) | 81.75 | 74.72 | 63.69 (ff_85_cm0p4) | 62.71 (ff_85_vdd1p32_cm0p4) |
| PM (min) | 72.69 | 77.51 | 74.88 (ff_85_cm0p4) | 74.67 (ff_85_vdd1p32_cm0p4) |
| PM, worst MC run | 72.69 | 75.98 | 74.96 (ff_mismatch/20) | 74.96 (ff_mismatch/60) |
| slew ratio (min) | ≥ 15 (order) | 26.2 | 22.8 (ss_m40_vdd1p08) | 15.37 (ss_85_vdd1p08) |
| offset, mean + 3σ (max) | 6.505 | 8.372 | 8.388 (ff_mismatch/20) | 7.426 (ss_mismatch/60) |
| SR rising (min) | – | 0.2536 | 0.217 (ss_m40_vdd1p08) | 0.1408 (ss_85_vdd1p08) |
| SR falling (min) | – | 0.248 | 0.2083 (ss_m40_vdd1p08) | 0.1766 (ss_85_vdd1p08) |
| 1 % settling rising (max) | – | 36.49 | 36.49 (tt_27) | 47.02 (ss_85_vdd1p08) |
| 1 % settling falling (max) | – | 27.8 | 30.33 (ss_m40_vdd1p08) | 37.6 (ss_85_vdd1p08) |
| boost sourcing (min) | – | 431.3 | 365.6 (ff_85) | 319.6 (ss_85) |
| boost sinking (min) | – | 108.5 | 107.6 (ss_m40) | 63.53 (ss_85) |
| PSRR+ (min) | – | 54.76 | 52.03 (ff_85) | 51.67 (ss_85) |
| PSRR− (min) | – | 75.54 | 68.33 (ff_85) | 68.33 (ff_85) |
| CMRR (min) | – | 54.84 | 52.53 (ff_85) | 51.66 (ss_85) |
| noise at 1 kHz (max) | – | 750.8 | 787.4 (ff_85) | 888.3 (ss_85) |
| noise 1 Hz–100 kHz (max) | – | 367.6 | 389.1 (ff_85) | 431.5 (ss_85) |
| THD (max) | – | -58.03 | -56.21 (ss_m40) | -56.21 (ss_m40) |
| gate | – | – | FAIL: failed rows area | FAIL: failed rows area |

Against the hand analysis: Iq 4 % above (the fold carries 33 nA instead of 19.6 nA: MT (L = 2 µm) against MTD (L = 4 µm) mirrors with K = 1.5, not 2, the short device's threshold being higher; inside the FVF loop this moves nothing but Iq), GBW 7 % below
(the pair current 4.5 nA against 5.2 nA hand, partly made up by the deeper weak inversion), PM 5° above (the
feed-forward zero of the sink path helps more than counted), DC gain 7 dB below at tt (the self-cascode factor of
two in the hand model is optimistic) and 19 dB below hand at ff 85 °C (the hot NMOS Early voltage), still 2.7 dB
above the 60 dB limit. The offset is 8.4 mV (|mean| 1.0 mV + 3 × 2.42 mV) against 6.5 mV hand: the systematic
part and the stack's contribution are missing from the hand sum. The Monte Carlo spread of Iq is σ = 0.12–0.13 µA
(6–7 %), as assumed for the design point; highest run 2.20 µA of 60 at ff.

The GBW's worst case, 10.56 kHz (ss, 85 °C, 1.08 V, common mode 0.68 V, the top of the 1.08 V range), has 5.6 %
margin: the hand allowance (× 0.64 → 9.9 kHz) foresaw this corner. The slew ratio's worst, 15.4 (ss, 85 °C,
1.08 V), is set by the adaptive loop: y has to rise against C_Y with I_Y = 9 nA (section 2.2).

Compared with the NL-CM default at the same power (typical, from its datasheet of the milestone-2 sign-off, committed
in 7d341c2; today's `docs/datasheets/default.md` is of the milestone-3 circuit):
GBW 14.5 against 26.9 kHz, DC gain 74.7 against 42.3 dB, PM 77.5° against 90°, slew 0.254/0.248 against
0.255/0.203 V/µs, 1 % settling 36/28 against 13/12 µs, noise at 1 kHz 751 against 363 nV/√Hz, THD −58 against
−71.6 dB, offset (|mean| + 3σ) 7.4–8.4 against 3.1–7.6 mV over the Monte Carlo sets. At 160 pF the two-stage buys 32 dB of gain and
pays with half the GBW (its p2 = gm_MP/CL caps it), twice the noise (gm1 is 0.16 µS) and slower settling.

### 7.2 The same circuit at 47 and 10 pF

The cl160 netlist unchanged, benched into 47 and 10 pF (`ts_cl47`, `ts_cl10`; the class-A reference likewise).
Full grids: 693 s and 760 s. Iq, gain, offset and noise do not depend on the load; GBW stays at 15.5 kHz typical
(gm1/CC) and the PM rises to 91° and 97° (p2 moves up). **Both fail the slew-ratio row**: 47 pF at one
condition of 29 (ss, −40 °C, 1.08 V: 4.2; the other 28 are 15–24), 10 pF at every condition (2.2–4.5).

| row | 47 pF, tt 27 °C | 47 pF short, worst | 47 pF full, worst | 10 pF, tt 27 °C | 10 pF short, worst | 10 pF full, worst |
|---|---|---|---|---|---|---|
| Iq (max) | 1.846 | 2.153 (ff_85_vdd1p32) | 2.157 (ff_85_vdd1p32_cm0p8) | 1.846 | 2.153 (ff_85_vdd1p32) | 2.157 (ff_85_vdd1p32_cm0p8) |
| Iq, highest MC run | 2.112 | 2.203 (ff_mismatch/20) | 2.203 (ff_mismatch/60) | 2.112 | 2.203 (ff_mismatch/20) | 2.203 (ff_mismatch/60) |
| GBW (min) | 15.43 | 13.79 (ss_m40_cm0p8) | 11.13 (ss_85_vdd1p08_cm0p68) | 15.55 | 13.86 (ss_m40_cm0p8) | 11.21 (ss_85_vdd1p08_cm0p68) |
| DC gain (min) | 74.72 | 63.69 (ff_85_cm0p4) | 62.71 (ff_85_vdd1p32_cm0p4) | 74.72 | 63.69 (ff_85_cm0p4) | 62.71 (ff_85_vdd1p32_cm0p4) |
| PM (min) | 91.49 | 90.78 (ff_85_cm0p4) | 90.68 (ff_85_vdd1p08_cm0p4) | 96.68 | 95.82 (ss_m40_cm0p8) | 95.7 (ss_m40_vdd1p08_cm0p68) |
| PM, worst MC run | 90.57 | 90.4 (ff_mismatch/20) | 90.4 (ff_mismatch/60) | 95.22 | 94.98 (ss_mismatch/20) | 94.98 (ss_mismatch/60) |
| slew ratio (min) | – | 4.216 (ss_m40_vdd1p08) **FAIL** | 4.214 (ss_m40_vdd1p08) **FAIL** | – | 2.385 (ff_85) **FAIL** | 2.16 (ss_85_vdd1p08) **FAIL** |
| offset, mean + 3σ (max) | 8.372 | 8.388 (ff_mismatch/20) | 7.426 (ss_mismatch/60) | 8.372 | 8.388 (ff_mismatch/20) | 7.426 (ss_mismatch/60) |
| SR rising (min) | 0.2243 | 0.2043 (ss_m40_vdd1p08) | 0.1222 (ss_85_vdd1p08) | 0.06736 | 0.05789 (ff_85) | 0.03575 (ss_85_vdd1p08) |
| SR falling (min) | 0.3983 | 0.04112 (ss_m40_vdd1p08) | 0.04111 (ss_m40_vdd1p08) | 0.02979 | 0.02613 (ff_85) | 0.02124 (ss_85_vdd1p08) |
| 1 % settling rising (max) | 22.15 | 22.15 (tt_27) | 22.2 (fs_27) | 32.94 | 33.06 (ss_m40_vdd1p08) | 43.05 (ss_85_vdd1p08) |
| 1 % settling falling (max) | 36.46 | 36.46 (tt_27) | 47.05 (ss_85_vdd1p08) | 37.88 | 38.32 (ff_85) | 46.68 (ss_85_vdd1p08) |
| boost sourcing (min) | 431.3 | 365.6 (ff_85) | 319.6 (ss_85) | 431.3 | 365.6 (ff_85) | 319.6 (ss_85) |
| boost sinking (min) | 108.5 | 107.6 (ss_m40) | 63.53 (ss_85) | 108.5 | 107.6 (ss_m40) | 63.53 (ss_85) |
| PSRR+ (min) | 54.76 | 52.03 (ff_85) | 51.67 (ss_85) | 54.76 | 52.03 (ff_85) | 51.67 (ss_85) |
| PSRR− (min) | 75.54 | 68.33 (ff_85) | 68.33 (ff_85) | 75.54 | 68.33 (ff_85) | 68.33 (ff_85) |
| CMRR (min) | 54.84 | 52.53 (ff_85) | 51.66 (ss_85) | 54.84 | 52.53 (ff_85) | 51.66 (ss_85) |
| noise at 1 kHz (max) | 750.8 | 787.4 (ff_85) | 888.3 (ss_85) | 750.8 | 787.4 (ff_85) | 888.3 (ss_85) |
| noise 1 Hz–100 kHz (max) | 349 | 369.2 (ff_85) | 420.3 (ss_85) | 342.5 | 362 (ff_85) | 415.3 (ss_85) |
| THD (max) | -58.23 | -56.3 (ss_m40) | -56.3 (ss_m40) | -58.23 | -56.29 (ss_m40) | -56.29 (ss_m40) |
| gate | – | FAIL: failed rows area, sr_ratio | FAIL: failed rows area, sr_ratio | – | FAIL: failed rows area, sr_ratio | FAIL: failed rows area, sr_ratio |

Why, measured on the node voltages (tt 27 °C, 10 pF; ss −40 °C 1.08 V, 47 pF): the class-AB part of each edge is
fast (10 pF: 0.4 → 0.75 V in 3 µs rising, 0.8 → 0.52 V in 2 µs falling; 47 pF: 0.74 → 0.41 V in 1 µs), but the
boost ends when |v_id| falls below a few nV_t, and the rest of the edge settles linearly with the loop's
load-independent bandwidth (15 kHz, τ ≈ 11 µs). With 10 pF that tail is 15–25 % of the step and lies inside the
10–90 % window, so the measured "slew" is mostly linear settling; the class-A reference, Miller-slewing at I_T/CC,
takes 30 µs for the same window, hence ratios of 2–4. At 47 pF the tail only enters the window at ss −40 °C,
1.08 V, where the step's low end (0.34 V) is below the 0.4 V common-mode bottom and s sits at 0.11 V. At 160 pF
the boosted edge itself is long (MP and MN have to deliver CL·SR), and the ratio is 15–28.

Hand analysis of the limit this shows. When CL is small enough that the output stage never limits, both
circuits slew internally (Miller): the class-A reference moves the output by ΔV = 0.32 V (the 10–90 % window)
in ΔV·CC/I_T, and the two-stage, however large its boost, ends each edge in its linear tail, whose time constant
is τ = CC/gm1 = CC·nV_t/I1 and which covers the last ≈ ln(0.1 V / 0.04 V)·τ ≈ τ of the window. With I_T = 2 I1
(the same first-stage current) the ratio is bounded by ΔV·CC/(2 I1) / (CC·nV_t/I1) = ΔV/(2 nV_t) ≈ 5, and
measured 2–4 once the fast part is added. Raising I1 (and the GBW, which p2 = gm_MP/CL allows at 10 pF) does not
help: the reference's tail current rises with it. At 160 pF the boosted edge is long enough that the output
overshoots through the 90 % point (overshoot 15–50 %) before the linear tail matters, and the class-A reference
is also limited by its output current (I_out/CL); there the ratio is 15–28. So a Miller two-stage meets the slew
row only where the load, not the Miller node, sets the class-A slew: this circuit is meant for the 160 pF
class, and for 47 pF within the stated common-mode range. For 10 pF, and at the low-supply cold corner of 47 pF,
the row fails by construction of the comparison, which is itself the answer the comparison asks for (the NL-CM
is the topology for small loads: its GBW grows as 1/CL, 425 kHz at 10 pF in the milestone-2 datasheet of cl10, and its slew ratio holds). The limits
stay as fixed in section 6.

## 8. What the generator, the layout and the sign-off still need (the plan of phase 1)

Written in phase 1; section 9 says what phase 2 built of it and how it differs. The plan, so that the generator work (crates/nlcm, being changed in parallel on
design.rs and the layout) can take it up without copying the single-stage's code.

**One description per topology.** `params.rs` gets `topology = "two_stage"` (and `"two_stage_class_a"` for the
derived reference) with the same typed fields where they mean the same thing (supply, bias current and ratio,
load class, lengths) and its own where they do not (no `vds3_mv`/`mirror_ratio_k`; the hand script's choices
become typed inputs or stay in the sizing: pair length, MIM side, MN ratio). `design.rs` describes a topology as
one device list with nets, from which every view is drawn; this topology is where that list must hold device
kinds beside MOS:

| kind | fields | SPICE (X-card) | LVS CDL (kit KLayout deck) | Magic/netgen | layout |
|---|---|---|---|---|---|
| Mos (as now) | model, w, l, ng, m, role | `X.. d g s b sg13_lv_nmos w= l= ng= m=` | `M.. d g s b sg13_lv_nmos W= L= ng= m=` | as now | finger arrays |
| MimCap | w, l (µm, ≥ 1.14, area ≤ 5625 µm²), plus/minus nets | `X.. plus minus cap_cmim w= l=` | `C.. plus minus cap_cmim w= l=` (the deck's MIMCAPExtractor; check the exact CDL form against its reader) | Magic extracts the MIM as a capacitor device; compare w/l | MIM (36/0) over Metal5 (bottom plate, minus), Vmim (129/0) array to TopMetal1 (plus); placed over the device area, routing kept ≤ Metal4 under it |
| PolyResistor | model (rhigh / rppd / rsil), w, l, b (bends), sub net | `X.. a b sub rhigh w= l=` | `R.. a b <R> $SUB=<sub> $[rhigh] w= l= b=` (the deck's reader, custom_reader.lvs) | Magic: resistor device with w/l | GatPoly body under PolyRes ∧ pSD ∧ nSD ∧ SalBlock (Rhi.a–f: width ≥ 0.5 µm, pSD/nSD/EXTBlock enclosure ≥ 0.18 µm, SalBlock to Cont 0.20 µm), contacts at both heads |
| MosCap (XCY) | as Mos with d = s | Mos | Mos | Mos | one finger, drain and source strapped |

Every emitter (netlist, CDL, xschem symbol and schematic, LEF obstructions incl. TopMetal1 over the MIM, the
Verilog-A model's parameter extraction) then matches on the kind, not on the topology, and the topology only
contributes its device list, its placement plan (rows: bias units; pair and stack as common-centroid stacks
with dummies; the fold; MP fingers; MN/MND self-cascode units interdigitated 29:1 with dummies; the rhigh; the
MIM over all of it) and its expected regions (now `EXPECTED_REGION` in tools/run_benches.py, better emitted by
the generator beside the netlist). The netlists in `designs/two_stage/` are the golden references for the
generator's output of this topology (same devices, nets and sizes; the generator may rename nothing the
benches' region table and the planted faults name).

**Passive corners.** The benches sweep the MOS sections only; the netlists pin cap_typ and res_typ. The
sign-off should add the capacitor and resistor corners (cap_bcs/wcs, res_bcs/wcs; rhigh ±, MIM ±) on the rows
they move: PM (CC, RZ) and GBW (CC). Hand: CC ±10 % moves GBW ∓10 % and PM by 2–3°.

**Planted faults (make test, later phase).** CC shrunk 4× (w = l = 15.8 µm): gm1/CC ≈ 66 kHz above p2 =
41 kHz, PM must fail; CC removed: PM fails (or the loop oscillates, which the bench reports as an error); the
adaptive bias disabled (MC removed, MT gated from the bias diode as a fixed 2 I1 + I_Y tail): the Miller slew
falls to I_T/CC, ratio ≈ 1, the slew row must fail; layout: the MIM's Vmim array removed (top plate open) or the
rhigh body shorted by Metal1: both LVS must fail.

**Remaining for sign-off.** Generator topology and views; layout with the MIM over the devices, kit DRC full
deck 0, KLayout and Netgen LVS with sizes (incl. the MIM and rhigh), the own guard-ring rule; Magic extraction
and every row post-layout; the datasheet (tools/datasheet.py with `--spec spec/two_stage.toml`); the Verilog-A
model (a two-pole model with slew limits per edge); the comparison document `docs/two-stage-vs-nlcm.md` from the
two reports.

## 9. Phase 2: the generator, the layout and the sign-off (built; runs P3, P4)

Reproduce: `make signoff VARIANT=ts_cl160` (variants/ts_cl160.toml, cell `ts_ota_ts_cl160`); the comparison:
`.venv/bin/python tools/two_stage_compare.py` after the NL-CM default's sign-off.

**Parameters and device list.** `crates/nlcm/src/two_stage.rs`: `TsParams` with the NL-CM's fields where they
mean the same (name, supply, 2Ib and bias ratio, load class, flavour), checked by the same functions of
params.rs, and none of K, VDS3/x or lengths (the hand sizing chooses them); no planted fault of its own (its
[faults] table may only be empty): its layout faults, the MIM left open, RZ shorted and the guard ring removed, are
damages on copies of the generated GDS, and its bench faults, the Miller capacitor shrunk and the adaptive bias
removed, damages on copies of the generated netlist, entries of `tests/faults/list.toml` (issue 33).
The parameter set lives in its own struct
rather than in `Params` so that the NL-CM's params.rs/design.rs, re-packed in parallel, are not touched:
main.rs dispatches on `topology` (one `if`), two_stage_cli.rs does `check`/`generate`. One device list
`Vec<Element>` with kinds `Mos(Device)` (the NL-CM's device type), `Mim(MimCap)`, `Res(PolyRes)`; the nets are
written once in `TsDesign::build`, the sizes come from the sizing TOML that sizing/two_stage_hand.py now writes
(`[devices.<name>]` wf_nm/l_nm/ng/m, `[passives.RZ|CC]` w_nm/l_nm, the parameter hash from `nlcm check
--hash`; the class-A reference's in `<name>_class_a_sizing.toml`). Both emitters match on the kind: SPICE
X-cards (`XRZ d1 nz vss rhigh w= l=`, `XCC nz out cap_cmim w= l=`, the kit's cap/res typical sections loaded)
and the LVS CDL in the forms the kit deck's reader takes (rule_decks/custom_reader.lvs): `CCC nz out cap_cmim
w=31.6u l=31.6u m=1`, `RRZ d1 nz vss rhigh w=0.5u l=11.5u m=1`. The cargo test
`netlists_equal_the_hand_written_ones` holds the generated SPICE of the OTA and of its class-A reference equal,
card for card, to designs/two_stage/ (a changed net in the golden fails it: checked).

**Layout** (`layout/two_stage.rs`, `layout/passives.rs`, 33.11 × 41.78 µm = 1383 µm²):
* MOS through the NL-CM's `mos::draw` finger arrays, tap columns and router (`route_row`, `draw_tracks`), in
  rows of its own packing (the NL-CM's cell.rs is not used). Each self-cascode stack is one diffusion island
  (U L L U ...); parallel units are drawn as wider fingers (MN's 28 units of 0.8 µm as 7 fingers of 3.2 µm)
  and MP's 9 µm fingers as 3 µm ones: both LVS tools add parallel widths, and flow/pex_wrap.py now binds
  extracted fingers to a schematic device by its total width (fingers of one width). The Metal3 trunks run over
  the rows (which use Metal1/Metal2 only), not in a channel.
* Every gate on inp/inn (M1/M1S, M2/M2S and the minimum-selector stack MR2/MR1) inside one closed substrate
  ring tied to vss (GR.1 passes); the pair is drawn as two mirrored islands d1 M1 a1 M1S s M2S a2 M2 d2 |
  d2 M2 … M1 d1 between the halves of the MR stack, so that M1+M1S and M2+M2S share a centroid with equal
  neighbours: `match.json` lists the pair (members = stacks), MC.1 passes. The load mirror M3/M4 is not yet a
  matched set (left).
* RZ = rhigh drawn from the kit layers (layer stack read off the kit's rhigh PCell run as a peer): body PolyRes
  + HeatRes w × l, pSD + nSD + EXTBlock 0.18 µm around, SalBlock/EXTBlock 0.2 µm beyond the body's sides,
  0.43 µm GatPoly heads with a contact 0.2 µm from the SalBlock; placed at the end of an NMOS row.
* CC = cap_cmim: MIM 31.6 × 31.6 µm, Metal5 bottom plate 0.6 µm around it (net out, joined to the out trunk by
  four Via3/Metal4/Via4 stacks), TopMetal1 top plate 0.345 µm inside with a Vmim array (0.42 µm at 1.26 µm),
  left by a 1.7 µm TopMetal1 strap onto a TopVia1 on a Metal5 island below the plate, down a Metal3 riser to the
  resistor's nz track. The MIM lies over the PMOS rows and the ring (the plate sets the cell's width).
* Kit DRC full deck (density off): 0. KLayout LVS: match, with `C cap_cmim w=31.6u l=31.6u A=998.56p` and
  `R rhigh w=0.5u l=11.5u` extracted and compared: a schematic RZ of l = 14 µm or a CC of l = 30 µm fails it
  (device MatchWithWarning) and fails Netgen (property error on l, resp. area). Netgen on the Magic extraction:
  match, no property error (rhigh/cap_cmim are placeholder cells to it, their w/l/area are still compared, as
  shown). LEF: pins on the edge, loads in OpenROAD; obstructions now also on Metal4/Metal5/TopMetal1.
* Not yet: the class-A reference's layout is drawn by the same code (1969 µm², not held to the area row: it is a
  bench reference).

**Flow.** The Makefile reads `topology` from the variant: `CELL_PREFIX` (ts_ota_), `SPEC`
(spec/two_stage.toml, passed to the gate with `--spec` in bench-check and pex-check, and read
by the datasheet and the layout's area limit), the sizing rule (two_stage_hand.py writes the OTA's and the
reference's sizing and the reference's variant), no Verilog-A model (left). pex_wrap.py takes the kit passives
(bound by model, w/l and nets; a poly resistor's body node, which Magic leaves touched only by capacitors, is
lumped onto its first terminal) and keeps the schematic's `.lib` lines for their models. Two findings on the
extracted netlist's Monte Carlo, with every finger an instance: ngspice's op needed source stepping after gmin
stepping failed (then also failed outright in some runs). So: (1) `tools/run_benches.py` no longer counts a gmin
failure that source stepping recovers within the next lines as a failed run (a source-stepping failure still
is; the operating point is proven by the Kirchhoff check, per Monte Carlo run too; tests/test_bench_helpers.py
holds both); (2) the two-stage's post-layout Monte Carlo runs on the folded netlist (`--mc-netlist merged`,
one instance per device with m = its fingers: the kit's mismatch σ scales with 1/√(m·W·L), so the statistics
are those of the fingers, and the form of the schematic's own Monte Carlo).

**Sign-off** (`make signoff VARIANT=ts_cl160`, full grid of tools/benchplan.py, 83 conditions, six 60-run Monte
Carlo sets, schematic and Magic-extracted): **PASS, every row in both columns** (build/ts_cl160/report.json;
docs/datasheets/ts_cl160.md). Limited rows (schematic typ / worst; post-layout typ / worst):

| row | limit | schematic typ | schematic worst (at) | post-layout typ | post-layout worst |
|---|---|---|---|---|---|
| Iq | ≤ 2.5 µA | 1.91 | 2.23 (ff 85 °C 1.32 V cm 0.8) | 1.76 | 2.19 |
| Iq, highest MC run | ≤ 2.5 µA | – | 2.28 (ff_mismatch) | – | 2.17 |
| GBW | ≥ 10 kHz | 18.0 | 13.2 (ss 85 °C 1.08 V cm 0.68) | 15.6 | 10.3 (same) |
| DC gain | ≥ 60 dB | 75.3 | 64.2 (ff 85 °C 1.32 V cm 0.4) | 75.0 | 64.7 |
| PM | ≥ 60° | 75.2 | 72.4 (ff 85 °C 1.32 V cm 0.4) | 77.0 | 70.7 |
| PM, worst MC run | ≥ 60° | – | 72.6 (ff_mismatch) | – | 70.8 |
| slew ratio to the class-A reference | ≥ 10 | 26.3 | 15.9 (ss 85 °C 1.08 V) | 21.4 | 14.3 |
| offset, \|mean\| + 3σ | ≤ 10 mV | – | 7.34 (ss_mismatch) | – | 7.25 |
| area | ≤ 1500 µm² | 1383 | | | |

The post-layout GBW at ss 85 °C, 1.08 V, 0.68 V common mode keeps 2.8 % of margin (10.28 kHz): the extracted
load on d1 and the MIM's bottom-plate parasitic on out; the thinnest margin of the table.

**Planted faults** (in `make test`: `bench-faults` runs the two-stage's bench faults of the one fault list
`tests/faults/list.toml`, each a damage script of `tests/faults/bench/` applied by `tests/faults/run_faults.py
--bench` to a copy of the CI-built netlist (build/ts_cl160), the benches its entry lists run on the copy and its
row judged; `layout-ci` runs the two-stage's layout faults of the same list, each a damage script of
`tests/faults/layout/` applied by `tests/faults/run_faults.py` to a copy of the CI-built GDS and judged on exactly
the checks its entry names; `bench-ci-ts` runs the two-stage's short form against its table).
The bench rows' ranges are those of the short form over its conditions (the generator's route of the time), with
the figure of the harness's run; the layout rows' figures are those of `tests/faults/run_faults.py --design
ts_cl160` on the CI-built GDS (2026-12-17):

| fault (file or list id) | what is planted | must fail | measured (short form / layout check) |
|---|---|---|---|
| ts_cc_small | CC sides halved (15.8 µm, CC/4) | PM row | PM 37.7–42.1° at every condition (limit 60°); the harness runs tt 27 °C: 39.26° |
| ts_no_adaptive | MC left out, MT gated from ibias (fixed tail) | slew-ratio row | 0.84–2.05 (limit 10); the harness runs tt 27 °C: 1.483 |
| ts_mim_open | the MIM's Vmim cuts deleted (its top plate, net nz, open) | DRC, KLayout LVS, Netgen | both LVS: netlists do not match; DRC: the kit's MIM.h, 1 violation; GR.1 passes |
| ts_rz_short | a Metal1 strap from one head of RZ to the other | KLayout LVS, Netgen | both LVS: netlists do not match (net NZ without its layout counterpart); DRC and GR.1 pass |
| ts_no_guard_ring | the pair's guard ring removed | GR.1 | "input-pair gates are not all inside one closed substrate-tie ring"; DRC and both LVS pass |

A GatPoly strap over the rhigh body (the first try of the resistor fault) is *not* a short for the kit's
deck: the resistor's region is the PolyRes/SalBlock marker, and the ports stay the two heads; the Metal1 strap is.
The class-A reference of a fault variant is the healthy one (two_stage_hand.py drops the `[faults]` table).

**Comparison with the NL-CM.** `docs/two-stage-vs-nlcm.md` is written by `tools/two_stage_compare.py` from the
two full reports (P4). On the branch of that run (made from main after the issue-13 merge) the NL-CM default did not sign off:
its layout was 1915 µm² (the re-pack to 1500 µm² was then in progress on another branch; its sign-off there was run
with `LAYOUT_AREA_MAX=100000` so that `generate` draws it, and the gate then fails the area row against the
table's 1500; its post-layout column was run on its own, since the sign-off stops at the schematic gate) and its tt 27 °C operating-point bench stops on the region check of the issue-13 dummies XMDL/XMDK
(no hand-analysis region yet; tests/test_bench_helpers.py's `test_clean_leak_and_narrow_load` fails on main for
the same reason), so its Iq row has no tt figure. Every other NL-CM figure is measured. At equal power (the same
62.5 nA bias and the same Iq row: two-stage 1.91 µA at tt, worst 2.23 µA; NL-CM worst 2.06 µA) and 160 pF: the two-stage trades GBW (18 vs 44 kHz) and speed (slew 0.25–0.26 vs 0.47–0.70
V/µs, 1 % settling 24–30 vs 5.5–5.8 µs) for DC gain (75 vs 54 dB), PSRR− (76 vs 55 dB) and a smaller cell
(1383 vs 1915 µm², the MIM over the devices); its noise is 2.3× (693 vs 305 nV/√Hz at 1 kHz: its input pair runs
at 5 nA per side against the NL-CM's 500 nA), its THD −61 vs −82 dB, its offset 7.3 vs 5.1 mV (3σ, worst set).
The NL-CM keeps the larger slew-rate ratio over its own class-A reference (76 vs 26 typical).

**Left after phase 2.** xschem symbol/schematic and the Verilog-A model of the two-stage (views.mk skips them for
`topology = two_stage`); the passive corners (cap_cmim / rhigh sections: the benches still pin cap_typ and
res_typ); the load mirror M3/M4 and the output stage as matched sets (only the pair is in match.json); the 47 and
10 pF members as variants of the generator; the class-A reference's layout is not held to the area row.

## 10. The Verilog-A model (every comparison row met; the rising slew only just; run P5)

`make VARIANT=ts_cl160 model` measures a two-stage macro-model on the transistor netlist (tools/model_extract_ts.py)
and writes it (tools/veriloga_write_ts.py). Two internal nodes are probed by name through a copy of the subcircuit
with them as extra ports: the first stage's output d1 and the sink path's mirror node nd. The model has:

- two lagging copies of vd, u1 (the first stage, pole 309 kHz at rest) and u2 (the mirror MQ into nd, 251 kHz),
  each rate-limited with limits fitted to held-output current steps;
- the first stage's law into d1 as a 2-D table over (Vid, V(d1)), with c1 = 123 fF;
- the Miller branch measured as a two-port (RZ 37.0 kΩ, CC 1.514 pF);
- **nd as a node** (new this session): the mirror's current Fn(Vid, V(d1)) in, the diode MND's law of V(nd) out,
  its measured capacitance cnd = 884 fF (the 28-finger output NMOS's gates), conductance 1.21 µS (AC 1.21 µS), so
  its own pole is 218 kHz; the output NMOS's law of V(nd) sinks;
- the output PMOS's law, the shapes of both halves over the output range, go = 0.419 µS, cout, supply current, bias pin.

The DC gain from the parts is 75.34 dB against 75.33 dB measured.

**Why nd is a node.** The earlier model put the sink path into one rate-limited copy of vd and predicted the falling
slew 28 % low. A transistor follower run with nd probed shows what sets that edge: nd climbs from 0.24 to 0.56 V in
1.5 µs, charged by MQ's current less the diode's, and the output falls 0.8 → 0.4 V in the same 2 µs. Holding nd at
levels 0.1–0.6 V with d1 at 0.2 V, Vq and 1.1 V shows the current into nd is a sum: a part set by the input and
d1 (MQ, MPN) plus the diode's law of V(nd). After shifting, the curves agree to 0.01 µA. So the two are tabulated
apart and nd is integrated on its own capacitance.

**The rate limits' fit.** Held-output current steps of ±0.4 V, each from rest, the input stepped differentially and
on inp alone (the common mode moves by half the step, as at a follower's edge). Only the step and the return to
rest are fitted: after a sourcing step the transistors' output PMOS still drives 180 µA 10 µs later, so an opposite
step that follows would start from a state no bench of the model starts from. HeldSim (the model's equations
with the output held, starting from its DC state) runs at 4 ns; 2 ns gives the same limits to 4 digits, while
10 ns puts su1_p 6 % higher. A coordinate descent on a log grid is then refined to 1/10 of the grid step.
Fitted: su1_p = 1.06e5 V/s, su2_n = 9.44e4 V/s, the other two unlimited.

`make VARIANT=ts_cl160 test-model` (mos_tt, 27 °C, 160 pF): 3 min 1 s on one core (extraction 131 s, OpenVAF 41 s).
It is now in `make test` (`test-model-ts`).

| row | transistor | model | error (limit) |
|---|---|---|---|
| DC gain | 75.33 dB | 75.34 dB | +0.01 dB (1 dB) |
| GBW | 17.95 kHz | 17.95 kHz | +0.0 % (10 %) |
| phase margin | 75.47° | 74.68° | −0.79° (5°) |
| slew, rising | 264.0 V/ms | 316.2 V/ms | **+19.8 % (20 %)** |
| slew, falling | 253.5 V/ms | 228.1 V/ms | −10.0 % (20 %) (was −28.4 %) |
| peak Iout, sourcing | 438.7 µA | 438.7 µA | −0.0 % (20 %) |
| peak Iout, sinking | 105.9 µA | 105.9 µA | +0.0 % (20 %) |

Four planted faults are each caught:

- CC halved: GBW, PM and rising slew;
- first-stage law × 0.8: GBW;
- sourcing limit halved: peak sourcing;
- sinking limit halved: peak sinking.

**What is not robust: the rising edge.** It follows the first stage's rising rate limit su1_p:

| su1_p (V/s) | rising slew (V/ms) |
|---|---|
| 1.0e5 | 307 |
| 1.06e5 | 316 |
| 1.12e5 | 326 |
| 2e5 | 415 |

su1_p stands in for the adaptive tail's build-up (nodes y, s, dc, td), which is a different process from a rate
limit on Vid. The held steps fix su1_p only to about 1.0–1.12e5, where the fit cost is flat within 0.1 %. That
range puts the rising row between +16 % and +23 %. The committed model meets it at the fitted optimum with 0.2 %
to spare, and that is not a margin.

Fit data and fitting choices were tried in this order. The falling edge stayed within 20 % in all but one of them
(−0.8 … −23 %):

| fit data and choice | rising | falling |
|---|---|---|
| differential steps only, the whole four-level runs, 19-point grid | +18.6 % | −0.8 % |
| the same, 46-point grid | +34.4 % | −19.2 % |
| plus inp-alone steps, the whole runs, 19-point grid | +16.3 % | −4.5 % |
| the same, 46-point grid | +16.3 % | −23.2 % |
| plus inp-alone steps, from rest only, 19- or 46-point grid | +16.3 % | −4.5 % |
| the same, refined (committed) | +19.8 % | −10.0 % |
| the same at 10 ns (not converged) | +23.5 % | −10.0 % |
| committed data plus common-mode rows at 8 levels of d1 | +24.7 % | −10.0 % |
| committed data plus held steps from the follower's start levels (output held at 0.4 / 0.8 V) | +28.7 % | −14.9 % |

Notes on the last two rows:

- **Common-mode rows at 8 levels of d1.** They are measured physics: with d1 low and the common mode at 0.8 V,
  10–12 µA more flows into nd. They halve the held-step fit's rms (0.108 → 0.056) and still predict the rising
  edge worse.
- **With 5 levels**, the follower settled in a false state: output 0.71 V at input 0.8 V with 200 µA crowbar
  current. The transistors have no such state: from the same initial node voltages they settle at 0.7986 V and
  1.9 µA.

The more faithfully the model fits the held steps, the worse it predicts the follower's rising edge. So the limit is
the rate-limited state, not the fit data. The next step for this edge is what the falling edge got: the adaptive
tail current as a node of its own, with its law and capacitance measured.

The candidate is the FVF node y. In the follower's rising edge it climbs while the output gets going: 0.54 V before the step, 0.80 V
0.1 µs after, 0.93 V at 0.5 µs, 1.08 V at 2 µs; the output starts to move 1 µs after the step and slews until 3 µs. Held at
rest (d1 and nd held), y is a low-impedance node: 0.44 µS, through the FVF loop, with a negative apparent
capacitance, so no single capacitor describes it. Its climb is the loop out of its linear range, y charging on
I_Y ≈ 9 nA. A model of y needs its law over (Vid, Vc, V(y)) and a large-signal charge, not a small-signal two-port.
