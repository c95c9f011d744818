# Milestone 3: class-AB drive in both directions (issue 14)

Milestone 2 left the default variant with a one-sided class-AB action (its datasheet of the sign-off committed in
7d341c2, 2026-12-16, cores not recorded). At tt 27 °C it sourced 140 µA but sank
only 35 µA. The worse edge was therefore the falling one, with a slew ratio of 13.9 at ss 85 °C, 1.08 V. FOM_L
was 13.3 (V/µs)·pF/µW and 1 % settling took 13 µs. This note gives the hand analysis that places the loss, the
alternatives that were measured and rejected, and the design the generator now draws for every class-AB
variant. All figures below are ngspice on the schematic at tt 27 °C, unless a corner is named. The sign-off
figures are in §5, the per-condition comparison in §6. The runs (this note is milestone 3's record):

| run | what ran | committed in (date) | cores |
|---|---|---|---|
| K1 | single bench runs (`tools/run_benches.py`) on the schematic netlists of the alternatives and of the chosen design: node e, the peak currents, the Early voltages, the VDS3 sweep, the planted M5 fault (§1–§4); their command lines were not recorded | a9774a2 (2026-12-16) | not recorded |
| K2 | the hand analysis of both peaks against their measured figures (§1) | 1b05888 (2026-12-16) | not recorded |
| K3 | `make signoff` of the default (two bench jobs on a shared machine), cl47, cl10, default_min and k2 (§5) | a5bf1ca (2026-12-16) | not recorded |

## 1. Where the sink drive is lost: node e

The NL-CM boosts both sides alike. With inn far below inp, M4 goes into deep triode and node b falls towards
the tail. The boosted current then flows in M6, exactly as it flows in M5 on the rising edge. That current has
to reach the output through the mirror M7 → M8. In milestone 2, M7 was a 1.135/4 µm diode (W/L = 0.28), sized
for moderate inversion at the quiescent 0.61 µA because the NMOS Early voltage needs it (§3). A diode of that
size carries a large current only with a large gate voltage. In strong inversion,

    I7 = kp_n (W/L)_7 / 2 · (V_e − V_Tn)²,   kp_n = 232 µA/V², V_Tn = 0.24 V (build/char.json)

With node e at 1.12 V (measured at the sinking peak, K1), this gives 26 µA; 35 µA was measured. Node e cannot go
higher: M6 is then left with VSD = 80 mV and drops out of saturation, and the sink current saturates. **Node e
costs the sink boost.** Its diode is too weak for the boosted current, and making it stronger costs the
output resistance (§3).

The sourcing side has the same limit one level up. With a full differential input M1 closes like a switch,
and node a falls with the tail node to where the tail stack still carries 2Ib. That point is 0.17 V measured
at the peak; sizing/characterise.py measures the stack's compliance as 0.14 V (`tail_stack_vmin_v`). So
VSG5 ≤ 1.03 V, and the peak is β5/2 · (VDD − V_a,min − |V_Tp|)² with β5 = kp_p (W/L)_5. This is why the
sourcing boost (140) was also below 150. The hand analysis now predicts both peaks this way: 210 µA
sourcing and 210 µA sinking, against the measured 225 and 209 µA (K2; sizing.toml `iout_src_ua`,
`iout_snk_ua`). The sinking peak is the same drive on M6 = M5/4, times the mirror's 4, as long as node e
stays below VDD − VSD6,sat; at the sinking peak e is at 0.79 V, well below.

## 2. Alternatives (measured, tt 27 °C, schematic; K1)

The table gives the peak currents (Iout at full differential input, output held at 0.6 V), the follower's
offset, the open-loop DC gain A0 and the unity-gain frequency into 160 pF.

| sink path | src µA | snk µA | offset mV | A0 dB | GBW kHz |
|---|---|---|---|---|---|
| milestone 2: M6 = M5, M7 = M8 = 1.135/4 | 140.4 | 35.0 | −2.39 | 42.3 | 26.9 |
| M7/M8 four times wider (issue 14's experiment) | – | 98 | −5.1 | 38.5 | – |
| 1:4 mirror (M6 = M5/4, M8 = 4 × M7), M7 = 4/4 µm | 140.4 | 137.8 | −6.54 | 37.9 | 29.9 |
| 1:4 mirror, M7 = 2/2 µm | 140.4 | 136.0 | −7.33 | 36.4 | 30.4 |
| 1:1 mirror of self-cascodes (M7 4/2 under M7C 16/1) | 140.4 | 117.0 | −1.78 | 48.2 | 27.1 |
| 1:4 mirror of self-cascodes (M7 2/2 under M7C 8/1) | 140.4 | 134.7 | −1.65 | 49.3 | 27.1 |
| the same, M3–M6 1.25 × wider (load 50 nA/sq) | 172.7 | 161.1 | −1.65 | 49.4 | 26.7 |
| **chosen**: the same, load 40 nA/sq, VDS3 = 40 mV | **224.6** | **208.7** | **−1.87** | **52.7** | **43.2** |

Rejected, and why:
- **A wider or ratioed plain mirror** (rows 2–4). It does reach the sink current. It loses the gain and the
  offset because the sg13_lv NMOS has a poor Early voltage in weak inversion at any length. Measured with
  VDS = 0.6 V at 0.64 µA:

  | L (µm) | VA at W/L = 0.28 | VA at W/L = 1 | VA at W/L = 2.5 |
  |---|---|---|---|
  | 2 | 3.3 V | 2.0 V | 1.8 V |
  | 4 | 3.7 V | 2.5 V | 2.2 V |
  | 8 | 4.4 V | 3.1 V | 2.8 V |
  | 12 | 4.9 V | 3.5 V | 3.2 V |

  M8 set 83 % of the output conductance before this milestone: 174 nS against 34 nS for M5. A wider M8
  therefore costs gain directly. Its drain sits at 0.6 V while M7's drain sits at V_GS ≈ 0.2–0.3 V, so its
  larger DIBL share also sets the systematic offset (−2.4 → −7.3 mV). A longer L does not rescue this (the
  VA table).
- **A symmetric NL-CM on the sink side.** This means a second cross-coupled cascode pair in NMOS, fed by a copy
  of M5. It needs a further branch of quiescent current and two more large cascodes. The wide M8 it drives
  still has the weak-inversion VA of the table.
- **A cascode on M8 with a fixed bias.** The gate of a fixed-bias cascode caps its own current. It would limit
  the very sink current it is meant to pass, and it needs a bias voltage that the block does not have.

## 3. The design: a 1:4 sink mirror of self-cascodes

The netlist (crates/nlcm/src/design.rs, class AB):

    M6  e  b  vdd vdd  (P)   M5 / 4
    M7  sc7 e vss vss  (N)   lower device, W7 / L7 = I7 / 0.14 µA/sq, L7 = lengths_nm.out_mirror
    M7C e  e  sc7 vss  (N)   upper device, 4 W7 at L7 / 2
    M8  sc8 e vss vss  (N)   4 × M7
    M8C out e sc8 vss  (N)   4 × M7C

- **M6 = M5/4, M8 = 4 × M7.** The boosted current that node e must absorb is four times smaller, so e stays
  low enough for M6 to keep its drive. The mirror's gain of 4 gives the current back at the output. The
  quiescent current of the M6/M7 branch falls by the same factor: Iq goes from 2.30 to 1.97 µA at tt.
- **Self-cascodes.** Each side is a lower device under a wider, shorter upper device on the same gate. The
  upper device's larger W/L pins the lower device's VDS at the difference of the two gate-source voltages,
  about 60 mV measured, with the lower device in triode. It then acts as a degeneration that multiplies the
  upper device's output resistance. This is the NMOS output resistance that a wide M8 could not otherwise
  have. Its VA at the design density, measured by sizing/characterise.py (`va_sink_selfcascode`), is 15.1 V,
  against 3.6 V for the plain device. The upper width ratio of 4 was chosen over 2 and 3: A0 is 52.7 dB
  against 48.2 and 50.8 dB, and the offset −1.9 mV against −2.7 and −2.2 mV. M7 and M8 now see the same VDS,
  so the mirror's systematic error falls too.
- **Load density 62.5 → 40 nA/sq** (M3–M6 1.56 × wider at the same L). The sourcing peak is β5/2 · Vov² at
  the gate drive that node a reaches. The wider M5 raises it to 225 µA, and it keeps the rising edge at 1.08 V
  and 85 °C (milestone 2 §5), where node a runs out of headroom first, above 30 × class A. The cascodes are x
  times M3, but x falls from 7.4 to 3.7 at VDS3 = 40 mV, so M3C/M4C end up smaller than before.
- **VDS3 55 → 40 mV** (default variant). With the sink path fixed, settling is a small-signal matter: the
  last decade of a 1 % settle is linear with τ = 1/(2π GBW). GBW is gm1 · K1eff · (eq. 7 factor) / CL, and
  both factors rise as VDS3 falls. Measured on the generated netlists:

  | VDS3 | GBW kHz | SR+ / SR− V/µs | 1 % settling + / − µs | Iq µA |
  |---|---|---|---|---|
  | 55 mV | 26.5 | 0.312 / 0.409 | 13.1 / 15.1 | 1.85 |
  | 50 mV | 29.9 | 0.332 / 0.483 | 11.2 / 12.6 | 1.88 |
  | 45 mV | 35.0 | 0.354 / 0.570 | 9.1 / 8.5 | 1.91 |
  | 40 mV | 43.0 | 0.371 / 0.638 | 6.9 / 3.0 | 1.95 |

  (These rows use the 50 nA/sq load; the chosen 40 nA/sq load gives 43.2 kHz and 5.8 / 4.5 µs at 40 mV.)
  A lower VDS3 brings eq. (9)'s pole at node A towards the origin, and it crosses into the right half-plane
  at gm3·ro3 = 1, i.e. VDS3 = Vt ln(1 + n) = 20.7 mV, which `nlcm check` refuses. At 40 mV nominal the
  lowest VDS3 on the grid is 32 mV (ff −40 °C), 11 mV above that bound. At 160 pF the pole at A is
  2.5 MHz against a GBW of 43–65 kHz, so the phase margin is 89° everywhere. The 10 and 47 pF classes
  choose their own VDS3, since there GBW is 16 and 3.4 times higher (docs/family.md).

## 4. What else changed with it

- **Current efficiency at the sinking peak** is now |Iout| / I(VSS), over the current in the rail the sunk
  current flows through. With the 1:4 mirror, I(VDD) at the sinking peak is about a quarter of |Iout|, so the
  old ratio |Iout| / I(VDD) read 3.9. Both edges are now the paper's CE = |Iout| / (|Iout| + quiescent) ≤ 1.
- **Planted fault M5 halved.** GBW now has twice its limit, and halving M5 leaves it at 35.7 kHz, above
  21.4 kHz. What the fault breaks is the balance of the source branch (K = 0.5) against the sink branch. The
  loop restores that balance by unbalancing the input pair, a systematic offset of −11.3 mV. The fault is now
  caught by the offset row (|mean| + 3σ = 16.5 mV > 10 mV), in `make test`. x = 1 is still caught by the phase
  margin and the un-crossed cascodes by the slew ratio.
- **Hand analysis** (sizing/nlcm_hand.py): Iq = 2Ib + Iout,q (1 + 1/4) + Ibias; the gain uses the measured
  self-cascode VA; the M7/M8 offset term uses the sink density's gm/Id and the 1:4 area ratio.
- **Class-A reference**: unchanged. It is the paper's Fig. 1, with M6 = M5 and a plain M7/M8 mirror at the
  same 2Ib and K.

## 5. Sign-off (full grid, schematic and post-layout; K3)

The default variant at this commit, after the common-centroid layout of issue 13 and the re-packing, is
1410.7 µm² and passes every row (377 schematic entries, post-layout likewise). `make signoff` took about
10 min with two bench jobs on a shared machine (its cores not recorded). Worst margins, before (milestone 2) → after, with
post-layout after the slash:

| row | limit | before | after |
|---|---|---|---|
| Iq | ≤ 2.5 µA | 0.079 | 0.442 / 0.442 µA |
| Iq, highest Monte Carlo run | ≤ 2.5 µA | 0.0036 | 0.402 / 0.324 µA |
| GBW | ≥ 21.4 kHz × 300 K/T (× 160 pF/CL) | 2.38 | 14.9 / 14.9 kHz |
| DC gain | ≥ 36 dB | 3.86 | 13.7 / 13.7 dB |
| phase margin | ≥ 60° | 29.9 | 28.8 / 28.5° |
| slew ratio, worse edge | ≥ 10 | 3.86 | 26.7 / 27.3 |
| offset, \|mean\| + 3σ | ≤ 10 mV | 2.43 | 4.56 / 4.44 mV |
| area | ≤ 1500 µm² | 139 | 89 µm² |

The margins that issue 14 asked to keep (Iq, GBW, DC gain, offset) all grew. The phase margin lost 1.1°: VDS3
40 mV brings the pole at node A closer. The area margin shrank: the wider NL-CM load, the sink
self-cascodes and the common-centroid dummies of issue 13 together cost about 50 µm² against milestone 2.

Drive targets (datasheet table, tt 27 °C, schematic / post-layout): sourcing boost 233 / 233, sinking boost
208 / 208 (≥ 150); worse-edge slew ratio 36.7 / 37.3 at its worst condition, ss 85 °C 1.08 V (≥ 30);
FOM_L 39.9 / 38.2 (V/µs)·pF/µW (≥ 30); 1 % settling 5.5 / 4.75 µs rising and 5.78 / 7.04 µs falling (< 8).
All are met. The falling settle post-layout keeps less than 1 µs. FOM_S went from 1.56 to 3.0 MHz·pF/µW.

cl47, cl10, default_min and k2 were re-signed-off on the same circuit, and all pass. k2 is now drawn at
2Ib = 0.7 µA: at 1 µA, K = 2 draws 2200 µm², and equal power puts it near the default's Iq.

## 6. Before and after, per condition

docs/milestone3-compare.md (tools/compare_results.py) lists every condition of the grid before → after:
both boosts, both slew edges, the slew ratio, both settling times, Iq, GBW, DC gain and phase margin, plus
the Monte Carlo offset, Iq and phase margin per set.
