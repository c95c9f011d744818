# Milestone 1: the specification table from hand analysis

Default variant (`variants/default.toml`): K = 1, 2Ib = 1 µA, Ibias = 125 nA (bias ratio 8), VDS3 = 60 mV,
CL = 160 pF, VDD = 1.2 V, sg13_lv devices. Every hand prediction below is reproduced by
`make build/char.json sizing` (characterisation bench `sizing/characterise.py`, hand analysis
`sizing/nlcm_hand.py`; the `[predicted]` table of `build/default/sizing.toml`).

This note is milestone 1's record: its figures are of the design at the commits named here, and the design has
moved on since (docs/milestone2.md, docs/milestone3.md). The runs, named in each section:

| run | what ran | committed in (date) | cores |
|---|---|---|---|
| M1 | `make build/char.json sizing`, the smoke operating-point bench, a first op + AC run over the corners (§1–§5) | 78ad032 (2026-12-16) | not recorded |
| M2 | the benches' full corner sweep before and after the output-mirror change (§6) | a2d1b24 (2026-12-16) | not recorded |
| M3 | `make signoff VARIANT=cl47` and `make signoff VARIANT=cl10` (§7) | 8714671, noted in 5e8e6bc (2026-12-16) | not recorded |
| M4 | the search of `tools/shrink_lengths.py`, each step a full sign-off (§8) | 9da7a56 (2026-12-16) | 8 |

## 1. Device constants measured here (ngspice, mos_tt, 27 °C; `build/char.json`; run M1)

| quantity | sg13_lv_nmos | sg13_lv_pmos | how |
|---|---|---|---|
| slope factor n | 1.230 | 1.225 | 1/(Vt·max gm/Id), W/L = 2/1, \|Vds\| = 0.6 V |
| max gm/Id | 31.4 /V | 31.6 /V | same sweep |
| gm/Id at the input-pair density (50 nA/□, L = 2 µm) | 29.9 /V | – | diode-replica bias |
| gm/Id, VA at the load density (62.5 nA/□, L = 1 µm) | – | 25.8 /V, 19.1 V | |
| gm/Id, VA at the output-mirror density (1 µA/□, L = 4 µm) | 17.6 /V, 2.9 V | – | |
| gm/Id, VA at the tail density (2 µA/□, L = 8 µm) | 14.3 /V, 4.3 V | – | |
| VA at the input-pair density | 1.8 V | – | (the flow notes, "Flow notes: IHP SG13G2 analog tool flow" §1: ≈ 1.4 V) |
| A_VT (kit mismatch library, delvto_mm) | 3.9 mV·µm | 2.2 mV·µm | parsed from `sg13g2_moslv_mismatch.lib` |
| gate capacitance | 7.6 fF/µm² | 7.7 fF/µm² | cgg at \|Vgs\| = 0.6 V |

## 2. Topology and polarity: NMOS input pair, PMOS NL-CM, NMOS output mirror

The DC gain is Gm·(ro5 ∥ ro8). Whatever the polarity, one PMOS and one NMOS drain meet at the output.
The lv NMOS has an Early voltage of only 1.4–1.8 V in weak inversion (table above), while the PMOS has
≈ 19 V. The NMOS at the output must therefore be a device that can be moved out of weak inversion:

* **NMOS input pair** → the NL-CM (M3, M4, M3C, M4C, M5, M6) is PMOS and the NMOS at the output is M8 of the
  plain output mirror M7/M8, biased in moderate inversion with L = 4 µm (VA = 2.9 V, twice the
  weak-inversion figure) while keeping enough β for the class-AB current on the falling edge.
* PMOS input pair → the NMOS at the output would be M5, the NL-CM output device. It must stay in weak
  inversion for eq. (1)–(4) to hold (M3 at the triode edge, K1eff), so its 1.4 V Early voltage would set
  ro_out ≈ 2.4 MΩ and A0 ≈ 31 dB: no margin on the 30 dB row.

Hence NMOS input pair; out = drain of M5 (PMOS, VA 19 V) and M8 (NMOS, VA 2.9 V).

## 3. The cascode ratio x in a shared n-well

Eq. (6) of the NL-CM OTA paper (section II.D) assumes V_TH3 = V_TH3C, i.e. M3C in its own well tied to its source. The design's M3C shares the n-well
(bulk at VDD) with M3, to save the well spacing in a tiny cell. With the bulk-referenced weak-inversion law
I = S·e^((V_GB − V_T0)/nVt)·(e^(−V_SB/Vt) − e^(−V_DB/Vt)) and equal gate-bulk voltages of M3 and M3C
(node B drives both M4 and M3C), the ratio becomes

  x = e^(VDS3/Vt) − 1   (independent of n),

larger than eq. (6) because M3C's body effect lowers its current. Eq. (6) itself is implemented and tested
(x(50 mV) = 3.11 with n = 1.5, Vt = 26 mV, the paper's ≈ 3). For VDS3 = 60 mV: x = 9.18, and the smoke bench
measures VDS3 = 62 mV (target ± 20 mV; run M1) — the shared-well law holds. With this law gm3·ro3 = x/n at the
triode edge, so the stability condition of eq. (8), gm3·ro3 > 1, is x > n: **x = 1 puts the pole at node A
in the right half-plane** (gm3·ro3 = 0.81), which is the first planted fault the brief names.

Why 60 mV and not the paper's 50 mV: the NL-CM raises the output branches' quiescent current by K1eff.
Measured on the model (run M1; the PMOS at the load density, Id(0.6 V)/Id(VDS3), which adds DIBL to eq. 2's
1/(1 − e^(−VDS3/Vt))), K1eff = 1.33 at 50 mV and 1.19 at 60 mV. At 50 mV the supply current is 2.44 µA
(2.4 % under the 2.5 µA row before any corner); at 60 mV it is 2.32 µA predicted, 2.36 µA simulated,
and the GBW is still 2.3× the 10 kHz that the brief asks.

## 4. The table

Iq counts every branch that draws from VDD in the block: the tail (2Ib), the two output branches
(M5/M8 and M6/M7, each K·Ib·K1eff) and the bias diode MB (2Ib/8). The bias current is counted because a
user's chip must generate it; with a shared bias in the later eight-channel tile this row only gets easier.
It is held over the common-mode input of the benches (Vcm = 0.6 V, unity-gain follower).

| row | brief | hand prediction (tt, 27 °C) | limit in force | reason |
|---|---|---|---|---|
| quiescent supply current | ≤ 2.5 µA | 2.32 µA (1 + 2·0.597 + 0.125) | ≤ 2.5 µA | unchanged |
| GBW into 160 pF | ≥ 10 kHz | 23.2 kHz (gm1 15.0 µS · K1eff 1.19 · eq. 7 factor 1.31 = Gm 23.4 µS) | **≥ 21.4 kHz at 27 °C, scaled by 300.15 K/T** | see below |
| DC gain | ≥ 30 dB | 39.8 dB (Gm / (I5/VA,p + I8/VA,n)) | **≥ 36 dB** | see below |
| phase margin | ≥ 60° | 89.5° (pole at A 2.7 MHz from eq. 8 with C_A = 0.71 pF) | ≥ 60° | unchanged |
| slew rate ratio to class A | ≥ 10 | 38 (Iout,max = β5/2·(VDD − V_tail − \|Vtp\|)² = 38 µA vs K·2Ib = 1 µA) | ≥ 10 | unchanged |
| offset, 3σ | ≤ 10 mV | 4.6 mV (Pelgrom: pair 0.87 mV, load 0.39 mV·gm3/gm1, output mirror) | ≤ 10 mV | unchanged |
| core area | ≤ 1500 µm² | gate area 333 µm²; layout ≈ 3× | ≤ 1500 µm² | unchanged |

**GBW.** The hand prediction is 2.3× the 10 kHz the brief asks, so a 10 kHz limit would let a mis-sized device
through: halving M5 removes only the left half's share of Gm (the right half still reaches the output via
M6→M7→M8), so the GBW falls by about 20 %, to ≈ 18–20 kHz, far above 10 kHz. The limit in force is the
prediction less an allowance for what legitimately moves the figure at fixed temperature:
process corners (a first op+AC run over ss/ff/sf/fs at 27 °C, run M1, gave −3.7 %/+5.2 % around tt), mismatch of K1eff (VDS3 mismatch from
M3/M3C/M4/M4C, ≈ 3 % at 3σ) and drawing-grid rounding (1 %): 8 %, so 0.92 × 23.25 = **21.4 kHz**.
Temperature is not an allowance but physics: in weak inversion gm = Id/(n·kT/q) with a bias current that
does not depend on temperature, so the GBW goes as 1/T; the limit is held as 21.4 kHz × 300.15 K / T
(18.0 kHz at 85 °C, 27.6 kHz at −40 °C). The hand model is conservative: the first simulation (run M1) gave
25.2 kHz at tt (the model's M5 current gain exceeds the measured triode ratio slightly).

**DC gain.** Predicted 39.8 dB. What legitimately moves it: the NMOS Early voltage at the output-mirror
density, measured by `sizing/characterise.py`'s density point over the five corners and −40/27/85 °C (run M1), spans
2.53–3.23 V (±12 %, ±1.1 dB, since M8 carries ≈ 87 % of the output conductance); Gm falls as 1/T, −1.5 dB at
85 °C (only partly offset by VA rising with T); and the hand model takes ro5 and ro8 from density points
rather than at the actual drain voltages (allow 1.5 dB). Sum ≈ 4 dB: the limit in force is
39.8 − 4 = **36 dB**. It catches an output mirror drawn short or back in weak inversion (A0 ≈ 31 dB), which
a 30 dB limit, as the brief asks, would pass.

**Phase margin, slew, offset, Iq, area** stay as the brief gives them: the planted faults that aim at them
(x → 1 for the phase margin) move them by far more than any allowance, and the predictions are within a
factor 2 of the limits, not far above them.

## 5. Planted faults designed into the table

* x = 1: gm3·ro3 = x/n = 0.81 < 1, eq. (8) gives a right-half-plane pole at node A (hand: −2.6 MHz), the
  phase-margin row fails.
* M5 halved: Gm falls to ≈ 0.8×, below 21.4 kHz at 27 °C (and at every temperature, since both scale as 1/T).

## 6. Design change after the first full corner run (limits unchanged; run M2)

The first full sweep (benches issue) measured a systematic offset of −3.8 mV at tt (|mean| + 3σ = 8.55 mV,
margin 1.45 mV on the 10 mV row). Its cause is the drain-voltage difference of the output mirror: the M7
diode sat at 0.27 V and M8 at the 0.6 V output, with an NMOS Early voltage of 2.9 V (≈ 11 % current error),
plus the matching VSD difference of M5/M6. Raising the output-mirror density from 1 to 2 µA/□ (L = 4 µm,
M7/M8 W = 1.2 µm) lifts node e towards the output voltage and the Early voltage to 3.6 V (`build/char.json`
density point: gm/Id 14.1 /V). Measured over the full sweep before and after: offset |mean| + 3σ
8.55 → 7.53 mV, DC gain at tt 39.8 → 41.7 dB, GBW at tt 25.1 → 24.6 kHz, worst sinking current at ss/85 °C
44 → 24 µA (the rising edge remains the worse slew edge, so the slew-ratio row does not move). The hand
prediction of the DC gain becomes 41.6 dB; the table's limits stay as fixed above.

## 7. Other load classes (10 and 47 pF)

The table is written for the 160 pF class. For a variant of another load class the GBW row's limit is held
as 21.4 kHz × 160 pF / CL (and × 300.15 K / T): in a single-stage OTA the GBW is Gm/CL with Gm set by the
bias and the devices, not by the load. No other limit moves with the load. Measured (run M3, `make signoff
VARIANT=cl47`, `VARIANT=cl10`): cl47 passes every row schematic and post-layout; cl10 passes every row on
the schematic, but post-layout the slew-rate ratio falls to 9.44 at ff, 85 °C (limit 10): with 10 pF the
edge lasts about a microsecond, and the boost needs node A (≈ 0.75 pF, slewed by the 1 µA tail) to swing
first, so the internal capacitances the extraction adds cost a visible share of the boost. The row is shown
FAIL in docs/datasheets/cl10.md and the limit is not moved.

## 8. Smallest lengths that hold the table (`tools/shrink_lengths.py`, variant `default_min`; run M4)

A greedy descent over the length groups (tail/bias, output mirror, input pair, NL-CM), each step judged by
the full sign-off, schematic and post-layout, with a 10 % guard band on the Monte Carlo rows (a 3σ estimate
from 60 runs has a relative standard error of about 9 %). Measured search (10 min on 8 cores): tail 8 → 3 µm
(2 µm: MB's finger would be 125 nm, below the 150 nm model minimum), output mirror 4 → 3 µm (2 µm: offset
9.96 mV post-layout, inside the guard band), input pair stays 2 µm (1.5 µm: offset 9.39 mV post-layout),
NL-CM 1 → 0.7 µm (0.5 µm: offset fails). The offset row binds, as the Pelgrom and Early-voltage analysis
above expects. Result: 922 µm² instead of 1173 µm², every row passing schematic and post-layout, the tightest
margins Iq 0.042 µA (ff, 85 °C; the 3 µm tail mirror is less accurate) and offset 1.16 mV post-layout.
A first search without the post-layout check and the guard band had accepted a variant whose post-layout
Monte Carlo offset failed (11.35 vs 9.74 mV): that is why both are in the criterion.
