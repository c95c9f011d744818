## Hand analysis and engineering reasons (written by hand; included verbatim by `tools/family.py`)

### Equal power: the tail current of each member

Every branch that draws from VDD scales with 2Ib: the tail (2Ib), the two output branches (each
Ib·K1eff = K·Ib·r, with r = K1eff/K the measured triode ratio of the load at VDS3, eq. 2 plus the
model's DIBL; r = 1.230 at 55 mV) and the bias diode (2Ib/bias_ratio):

  Iq = 2Ib · (1 + K·r + 1/bias_ratio)

At 2Ib = 1 µA this is 2.30 µA for K = 1 but 3.54 µA for K = 2 and 6.0 µA for K = 4: the table (Iq ≤ 2.5 µA,
bias included) is written for K = 1 at 2Ib = 1 µA, which is why `k2` fails it. The family holds the row
by spending the same power in every member: `sizing/family.py` (`equal_power_tail`) takes the largest 2Ib
on a 10 nA grid, at most the brief's 1 µA, for which

* the worst corner of the grid holds: Iq_tt × 1.050 ≤ 2.5 µA (1.050 = worst grid point / tt of the
  default, 2.421 / 2.305 µA, ff −40 °C, 1.32 V, CM 0.8 V), and
* the Monte Carlo row (iq_mc, highest run of each mismatch set) holds with a guard band: the ff set's mean
  plus three standard deviations, Iq_tt × 1.017 × (1 + 3·σ/Iq) ≤ 2.5 µA. σ/Iq comes from Pelgrom on the
  tail mirror, whose one-finger bias diode MB dominates it (milestone 2 §4): σ ∝ 1/√(W·L) of MB with
  W·L ∝ (2Ib/bias_ratio)·L_tail² at the fixed tail density, scaled from the default's measured 2.37 %
  (the NL-CM and output devices add 0.95 %, measured, in quadrature).

A lower 2Ib narrows MB and raises σ/Iq, so the guard band costs more current the smaller 2Ib gets; the
bias ratio (8, 12 or 16) is chosen with it, for the largest 2Ib. The result: 0.99 µA for K = 1 (the
default's 1 µA sits at mean + 2.6σ of its ff set, milestone 2 §4; the family uses a full 3σ), 0.64 µA
(ratio 12) for K = 2 and 0.37 µA (ratio 12) for K = 4. Every member then predicts 2.22–2.27 µA at tt.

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
  2Ib·K·r, i.e. ×1.3 (K = 2) and ×1.5 (K = 4) the K = 1 member (hand: 25.3, 32.8, 37.9 kHz at 160 pF).
  The fixed limit is therefore easier for them, and the K = 1 members are the ones it constrains.
* What the limit loses for K > 1 is its sensitivity to a planted mis-sizing: halving M5 takes about 20 %
  off the GBW, which no longer crosses the limit for K = 4 (37.9 kHz hand). The planted GBW fault is
  held on the default (K = 1) in `make test`, where it fails the row; for the family the length choice
  itself applies the rule that set the limit (hand GBW × 0.92 ≥ limit), so a member cannot be chosen
  whose own prediction would not clear it.

### The smallest lengths, from the hand analysis

`sizing/family.py` (`choose`) evaluates every combination on the ladders input {1, 1.5, 2, 3} µm,
load = cascode = output {0.5, 0.7, 1} µm, output mirror {2, 3, 4, 6} µm, tail {4, 6, 8} µm, each with its
equal-power 2Ib, and keeps those whose hand figures hold every row with a guard band:

* offset (Pelgrom, kit A_VT): systematic part + 3σ ≤ 9 mV (10 % Monte Carlo guard band). σ is
  `nlcm_hand.predict`'s Pelgrom sum (input pair, load referred by gm3/gm1, output mirror referred by
  gm7/Gm), × 1.11 (the default's worst measured set, 1.70 mV, over its hand 1.53 mV); the systematic part
  is the default's measured |mean| 2.70 mV scaled by VA(4 µm)/VA(L) of the output mirror, whose drain
  voltage difference sets it (milestone 1 §6);
* gain: the hand A0 with the Early voltages measured here per length (`build/family_char.json`: NMOS at
  the output-mirror density 3.22 / 3.44 / 3.64 / 4.00 V at 2 / 3 / 4 / 6 µm; PMOS at the load density
  10.5 / 14.4 / 19.1 V at 0.5 / 0.7 / 1 µm) less the 4 dB allowance of milestone 1 ≥ 36 dB;
* phase margin: the pole at node A (eq. 8/9, C_A from the gate areas of M3, M5, M4C) and the
  output-mirror doublet at node e (pole gm7/C_e, zero at twice it) ≥ 60° + 10°;
* Iq and Iq over mismatch as above, GBW (hand × 0.92 ≥ limit), slew ratio (hand × the default's
  measured worst/hand ratio ≥ 11), area (gate area × the default's layout/gate-area ratio ≤ 1425 µm²).

Among the sets that hold, the largest 2Ib wins (equal power: the budget buys GBW and slew), then the least
area, then the shortest lengths. Each variant file records, per length group, why one step shorter was
rejected (mostly the offset row, as the milestone-1 search also found). The verifying sign-off is the
second step (`make family`); `tools/shrink_lengths.py` remains for the exceptional member whose hand
choice fails.
