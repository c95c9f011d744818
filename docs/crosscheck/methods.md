# The second measurement over the design space (issue 30)

`tools/crosscheck.py` measures every figure a datasheet reports by a second method on another deck
(`benches/xc_*.cir`). Issue 21 tuned the methods on the default (160 pF, phase margin 89°, GBW 44 kHz). A
K = 3, 47 pF variant (issue 30) then failed 13 of its 297 pairs although every row passed: the small step's time
constant read GBW 6–15 % high, and the 1 % settling of the two methods disagreed by up to 53 %. This page
gives, for each pair that changed, why the old method failed, what replaced it, and the analysis of the new
method's error over the space that `nlcm check` and the family accept: loads 10–160 pF, K 1–4, the family's
lengths and tail currents up to 1 µA, phase margins down to the specification's 60°, and the two-stage
class-AB OTA (75–80 dB, its dominant pole at 2–3 Hz, a nulling zero). The tolerance of every pair sits in
`PAIRS` (tools/crosscheck.py) with its reason; `tests/test_crosscheck.py` holds each at its boundary on both
sides.

Runs: the table of worst agreement below is from `make crosscheck-ci` on this tree, committed with this page in
67388d5 (2026-12-17), cores not recorded. The other measured figures on this page (the old methods' errors, the
integrations against 100000-point runs, the servo and sweep trials) are single bench runs of the issue-30 work,
committed in f3aa3d8, 47042c9, b821480, 9fce790 and 1626030 (2026-12-17); their command lines and cores were not
recorded.

## The designs the CI form runs on

`make test` (`crosscheck-ci`) runs the short form on six designs at tt 27 °C (the default also at ss −40 °C):
the default, k1_cl10, k4_cl10, k4_cl160, ts_cl160 and `tests/cases/variants/xc_k3_cl47.toml` (K = 3, 47 pF,
2Ib = 0.5 µA, bias ratio 8, load/cascode/output 600 nm, input 3 µm, tail 6 µm). They span the corners: the
smallest and largest load, K = 1 and 4, K between the family's grid points with lengths off its ladder, and
the other topology. Each design's results, class-A results and gate report come from its own short-form
bench run. On each, the fixed list of planted faults (tests/faults/crosscheck_damage.py, applied to copies)
must be caught: GBW ×2, the slew edges swapped, the offset's sign flipped, a typical value in a worst column,
the settling edges swapped, DC gain ×2, PSRR+ and PSRR− swapped, CMRR ×2.

Worst agreement measured on those six designs (seven design-conditions; `make crosscheck-ci`, committed in
67388d5, 2026-12-17, cores not recorded):

| pair | tolerance | worst |method 2 / method 1| − 1 or difference | where |
|---|---|---|---|
| iq_dc | ±0.01 % | 0 | all |
| iq_branches | ±0.5 % | 0.027 % | k4_cl160 |
| offset | ±10 µV | 0.025 µV | ts_cl160 |
| dc_gain | ±0.1 dB | 0.002 dB | ts_cl160 |
| gbw_step | ±2 % | 0.23 % | default, ss −40 °C |
| gbw_ac | ±1 % | 0.026 % | xc_k3_cl47 |
| pm | ±0.5° | 0.016° | k4_cl10 |
| sr_pos, sr_neg | ±1 % | 0.07 % | ts_cl160 |
| settle_pos, settle_neg | ±2 % of the band bracket | 0.42 % (inside the bracket) | xc_k3_cl47 |
| overshoot_pos, _neg | ±0.5 % points | 0.027 % points | k4_cl10 |
| sr_ratio, sr_ratio_mixed | ±1 % | 0.07 % | ts_cl160 |
| boosts, current efficiencies | ±1 % | 0.03 % | ts_cl160 |
| psrr_p, psrr_n, cmrr | ±0.2 dB | 0.065 dB | k4_cl10 |
| noise_1k, noise_int | ±1 % | 0.009 % | ts_cl160 |
| thd | ±0.5 dB | 0.014 dB | k1_cl10 |

## The small step (gbw_step)

**Why the old method failed.** Issue 21 read GBW as 1 / (2π τ) of a single exponential fitted to the
follower's 2 mV step. For a loop T = A0 / ((1 + s/p1)(1 + s/p2)) the follower's slow closed-loop pole is
not at the unity-gain frequency wu; solving s² + (p1 + p2) s + p1 p2 (1 + A0) = 0 with p1, p2 fixed by the
measured wu and phase margin (A0 = 450):

| phase margin | p2 / wu | slow closed-loop pole / wu |
|---|---|---|
| 89° | 50.8 | 1.023 (real) |
| 87° | 18.3 | 1.066 |
| 85° | 11.1 | 1.118 |
| 84° | 9.3 | 1.150 |
| 80° | 5.6 | 1.337 |
| 75° | 3.7 | complex pair, real part 1.85 |
| 60° | 1.7 | complex pair, real part 0.86 |

The default (89°) read 2 % high; the 84–87° margins of 47 pF variants 7–15 % high, as issue 30 measured;
below about 77° the response rings and a single time constant is not defined.

**The new method.** `benches/xc_step_small.cir` first runs an AC analysis of the same follower at its
operating point (the input's low level), v(out)/v(inp), and then the transient. `closed_loop_model` fits a
rational function to that closed-loop response (AAA, relative error below 1e-4 on every sample, 1e-8 typical),
and `predicted_crossings` computes its step response from the poles and residues, normalised as the
transient is (the final value the mean of the last 2 % of the half period), and the times at which the
remaining error falls through 90, 70, 50, 30, 20, 10 and 5 %. The transient gives the same times on both
edges (each timed from its 1 ns ramp's midpoint). Per level, the geometric mean of the two edges' time
ratios; their geometric mean λ over the levels scales xc_ol_ac's unity-gain frequency: method 2 =
λ · GBW(xc_ol_ac). No pole count or shape is assumed, so the method holds for every phase margin and for the
two-stage's zero.

**Its error.**
- The fit: below 1e-4 relative on the samples; the prediction of a two-pole loop's crossing times at phase
  margins from 60 to 89° is within 0.2 % of the exact step response (`test_closed_loop_prediction_of_a_two_pole_loop`).
- The step's nonlinearity: a 2 mV step moves the rising edge's first 10 % up to 1.6 % early and the falling
  edge's as late on the 10 pF designs (even order: the same at 0.5 mV, so not a grid effect); the geometric
  mean of the edges cancels it. The remaining spread of the levels' ratios is 0.3–0.9 %; over 3 % (`STEP_SHAPE_SPREAD`)
  the step is called another response than the loop's and the pair fails, named.
- The edges' timing: the falling ramp starts 1 ns + HALF after T0; timed from T0 + HALF it read 1 ns late,
  2.5 % of the 90 % level at 10 pF. Both edges are now timed from their ramps' midpoints.
- Both integrations: the transient's error control (gear, reltol 1e-6, trtol 1) and a step at most HALF/5000.

Measured: 0.02–0.23 % on the six designs. Tolerance 2 %: it holds these with margin and fails a factor of 2.

## The converged step and the settling (settle_pos, settle_neg, the slews, the overshoots)

**Why the old pairs failed.** The step bench's half period is set by the class-A reference's slow edge (three
of its slew times), 170 µs for a 47 pF variant, while the class-AB edge settles in 0.5–1.5 µs. A fixed grid of
40000 points (8.6 ns) with ngspice's default truncation control (reltol 1e-4, trtol 7) read xc_k3_cl47's rising
settling 9 % late (0.546 against 0.501 µs); at 160000 points it was 0.492. The cross-check's 32000-point
trapezoidal grid was no better converged. And the "last sample outside the band" of step.cir is not the
interpolated crossing of ngspice's `.meas`.

**The new bench.** `benches/step.cir` integrates with gear under a tighter truncation-error control
(reltol 1e-6, trtol 1), writes its raw time points, at most TSTOP/6000 (short) or /12000 (full) apart, and
`run_benches.settle_time` interpolates the last band crossing — the definition `.meas ... cross=last` uses. Measured
against a trapezoidal reltol 1e-7 run over 100000 points: every slew within 0.05 %, every settling within
0.5 % (xc_k3_cl47 at tt 27 °C; the default at tt 27 and ff 85 °C), 2–4 s a run. `benches/xc_slew.cir` uses
the trapezoidal rule at reltol 1e-7, trtol 1, at most TSTOP/8000 apart.

**The settling's discontinuity.** The last crossing of a ±4 mV band is not a continuous function of the
waveform: where an undershoot's recovery peaks within microvolts of the band edge, the settling time jumps by
half a ring period (issue 30's xc_k3_cl47 at tt −40 °C: 0.875 against 0.571 µs). Near the settling instant the
two converged waveforms differ by at most 7 µV (27–74 µV only on the fast edges, where the band is not
crossed). xc_slew.cir therefore also measures the settling with the band 2 % (80 µV) narrower and wider
(`SETTLE_BAND_TOL`), and the first figure passes inside [settling at 1.02 × band · (1 − 2 %), settling at
0.98 × band · (1 + 2 %)]. On a monotone approach the bracket is about ±0.5 % wide; where a peak grazes the
band it spans the jump. Swapped edges fail wherever the edges differ by more than the bracket and 2 % (the
six designs at tt 27 °C: 9–188 %).

Slews and overshoots need no bracket: 0.07 % and 0.03 % points measured; tolerances 1 % and 0.5 % points.

## Offset and DC gain (offset, dc_gain)

**Why the old method failed.** An open-loop DC sweep of inn over Vcm ± 5 mV drives a 75 dB two-stage to a rail
over nearly all of it; its operating points then needed gmin and source stepping at every point (280 s and
failed).

**The new method.** `benches/xc_ol_dc.cir` solves the open loop from the output: v(out) is forced over
Vcm ± 50 mV in 0.1 mV steps and a behavioural servo sets inn from the current the OTA delivers into the forcing
source (−1e5 and −1e6 V/A in two sweeps, held within ±0.1 V by a tanh: a linear servo of 1e9 V/A had a latched
solution 4 V below Vcm, and the two-stage found no operating point at 1e7). At each forced output the input at
zero load current is the two sweeps' linear extrapolation to zero current (exact while the output current is
linear in the input over the sweeps' few-µV difference). `forced_crossing` fits x = P(y) — a cubic over the
sweep to locate y = x, then a quadratic over ±20 mV of output — and reads the offset at the crossing and the
gain −1/P′ there. A fit, not raw samples: a 75 dB OTA's input moves 18 nV per 0.1 mV of output, about the
solver's resolution; over ±0.4 mV the gain read 1.1 dB high, over ±10/20/40 mV 75.35/75.34/75.34 dB.

**Its error.** The crossing is the follower's own operating point; measured 1–25 nV from op.cir (10 µV
tolerance: a flipped sign, twice an offset of 0.5–2 mV, fails). The gain: 0.002 dB measured (0.1 dB tolerance;
a factor of 2 is 6 dB).

## PSRR and CMRR (psrr_p, psrr_n, cmrr)

**Why the old method failed.** Sines of 10 Hz in a transient: the 75 dB two-stage's dominant pole lies at
2 Hz, so its ratios at 10 Hz are not the 0.01 Hz AC's (PSRR+ 0.8 dB low), and its first stage failed
'timestep too small' at abstol 1e-15. At 0.1 Hz the run took 4.5 minutes and its 20 µV differential drive gave
0.2 V at the output.

**The new method.** `benches/xc_psrr_dc.cir`, at DC: the output held at Vcm as in xc_ol_dc.cir (servo around
v(inp)), and vdd, vss and the common mode (inp) each swept by ±30 mV. At fixed output the input moves by
A_vdd/A_diff per volt of supply (PSRR = 1/|dv(inn)/dvdd|), and follows inp by (A + A_cm/2)/(A − A_cm/2)
(CMRR = 1/|dv(inn)/dv(inp) − 1|); central differences cancel the square law. The servo is centred on v(inp):
centred on Vcm, the common-mode sweep loaded the output with 100 nA and read CMRR 0.8 dB low.

**Its error.** DC against AC at 0.01 Hz, which lies 2.5 decades or more below every design's dominant pole.
At 80 dB the input moves 3 µV over the sweep, solved to tens of nV (the two-stage's operating point did not
converge at reltol 1e-8; ±10 mV read its PSRR− 0.35 dB low, ±30 mV within 0.05 dB). Measured: at most
0.065 dB (0.2 dB tolerance; a factor of 2 is 6 dB).

## Loop gain by the break at inn (gbw_ac, pm)

Broken at inn by L/C, the loop loses the gate's admittance from the output node, and GBW reads C_in/CL high:
0.79 % on k1_cl10 (10 pF), against a 1 % tolerance, and more for a longer input pair (C_in grows with W·L).
`benches/xc_ol_ac.cir` now replicates that load: a second copy of the OTA, a follower of its own at DC, whose
inn is driven from out and whose output is held at v(out) by a VCVS at AC (through 1 F), so the output node
carries exactly the admittance inn presents in the closed loop and the replica's output current does not.
(Held by the VCVS at DC too, the two-stage's replica found no operating point.) Measured: 0.002–0.026 % on GBW,
0.016° on the phase margin.

## What was not done

The cross-check runs at every process × temperature point in the full sign-off of a class-AB variant; the
two-stage's full sign-off does not run it yet (its CI short form does). The CI form judges tt 27 °C only on
the five designs beyond the default, and the committed datasheets of the family were not re-signed off with
the converged step bench (the unmet list carries it).
