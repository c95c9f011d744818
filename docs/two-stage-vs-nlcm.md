# Two-stage class-AB OTA vs. the NL-CM at equal power (issue 11)

Written by `tools/two_stage_compare.py` from `ts_cl160/report.json` (status **PASS**) and `default/report.json` (status **PASS**), both full sign-offs over the same grid (`tools/benchplan.py`) and benches, at 1.2 V with 62.5 nA into pin `ibias`, 160 pF. Each design is held to its own table (spec/two_stage.toml, spec/spec.toml); typ = tt 27 °C, worst = over the grid (min for a `min` row, max for a `max` row, the range for a reported row), the condition in brackets. Do not edit: re-run the script.

| row | unit | limit two-stage | limit NL-CM | two-stage typ | two-stage worst | | NL-CM typ | NL-CM worst | | two-stage post-layout worst | NL-CM post-layout worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Quiescent supply current (all branches, bias included) | uA | ≤ 2.5 | ≤ 2.5 | 1.91 | 2.23 (ff_85_vdd1p32_cm0p8) | PASS | 1.95 | 2.06 (ff_m40_vdd1p32_cm0p8) | PASS | 2.19 (ff_85_vdd1p32_cm0p8) PASS | 2.06 (ff_m40_vdd1p32_cm0p8) PASS |
| Quiescent supply current, highest Monte Carlo run (mismatch, each corner) | uA | ≤ 2.5 | ≤ 2.5 | n/m | 2.28 (mc ff_mismatch n=60) | PASS | n/m | 2.1 (mc ff_mismatch n=60) | PASS | 2.17 (mc ff_mismatch n=60) PASS | 2.18 (mc ff_mismatch n=60) PASS |
| Gain-bandwidth product (unity-gain loop), every load class | kHz | ≥ 10 | ≥ 21.4 | 18 | 13.2 (ss_85_vdd1p08_cm0p68) | PASS | 44.1 | 32.9 (ss_85_vdd1p08_cm0p4) | PASS | 10.3 (ss_85_vdd1p08_cm0p68) PASS | 32.9 (ss_85_vdd1p08_cm0p4) PASS |
| DC open-loop gain | dB | ≥ 60 | ≥ 36 | 75.3 | 64.2 (ff_85_vdd1p32_cm0p4) | PASS | 53.7 | 49.7 (ss_85_vdd1p08_cm0p4) | PASS | 64.7 (ff_85_vdd1p32_cm0p4) PASS | 49.7 (ss_85_vdd1p08_cm0p4) PASS |
| Phase margin (unity-gain loop) | deg | ≥ 60 | ≥ 60 | 75.2 | 72.4 (ff_85_vdd1p32_cm0p4) | PASS | 89.2 | 88.8 (ff_m40_vdd1p32) | PASS | 70.7 (ff_85_vdd1p32_cm0p4) PASS | 88.5 (ff_m40_vdd1p32) PASS |
| Phase margin, worst Monte Carlo run | deg | ≥ 60 | ≥ 60 | n/m | 72.6 (mc ff_mismatch n=60) | PASS | n/m | 88.9 (mc ff_mismatch n=60) | PASS | 70.8 (mc ff_mismatch n=60) PASS | 88.6 (mc ff_mismatch n=60) PASS |
| Slew rate / slew rate of the class-A reference (conventional two-stage Miller OTA, same current), worse edge | x | ≥ 10 | ≥ 10 | 26.3 | 15.9 (ss_85_vdd1p08) | PASS | 75.6 | 36.7 (ss_85_vdd1p08) | PASS | 14.3 (ss_85_vdd1p08) PASS | 37.3 (ss_85_vdd1p08) PASS |
| Input offset, |mean| + 3 sigma over Monte Carlo | mV | ≤ 10 | ≤ 10 | n/m | 7.34 (mc ss_mismatch n=60) | PASS | n/m | 5.44 (mc fs_mismatch n=60) | PASS | 7.25 (mc ss_mismatch n=60) PASS | 5.56 (mc fs_mismatch n=60) PASS |
| Core area (prBoundary) | um2 | ≤ 1500 | ≤ 1500 | 1383 | 1383 (layout) | PASS | 1411 | 1411 (layout) | PASS | 1383 (layout) PASS | 1411 (layout) PASS |
| Slew rate, rising (10-90 %) | V/us | - | - | 0.263 | 0.146 – 0.343 | REPORT | 0.466 | 0.214 – 0.791 | REPORT | 0.132 – 0.281 REPORT | 0.218 – 0.777 REPORT |
| Slew rate, falling (10-90 %) | V/us | - | - | 0.251 | 0.179 – 0.322 | REPORT | 0.702 | 0.524 – 1.01 | REPORT | 0.171 – 0.316 REPORT | 0.495 – 0.942 REPORT |
| 1 % settling, rising | us | - | - | 30 | 21.8 – 38.8 | REPORT | 5.5 | 0.706 – 10.7 | REPORT | 23 – 53.8 REPORT | 0.908 – 10.6 REPORT |
| 1 % settling, falling | us | - | - | 23.6 | 14.6 – 32.7 | REPORT | 5.78 | 1.39 – 10.7 | REPORT | 11.5 – 34 REPORT | 1.84 – 10.4 REPORT |
| Current boost factor, sourcing: Iout,src,max / 2Ib | x | - | - | 439 | 327 – 621 | REPORT | 233 | 175 – 327 | REPORT | 338 – 654 REPORT | 175 – 327 REPORT |
| Current boost factor, sinking: Iout,snk,max / 2Ib | x | - | - | 106 | 62.3 – 183 | REPORT | 208 | 155 – 295 | REPORT | 67.6 – 193 REPORT | 155 – 295 REPORT |
| Current efficiency at the sourcing peak: Iout / I(VDD) |  | - | - | 0.996 | 0.995 – 0.997 | REPORT | 0.994 | 0.992 – 0.996 | REPORT | 0.996 – 0.998 REPORT | 0.992 – 0.996 REPORT |
| Current efficiency at the sinking peak: Iout / I(VSS) |  | - | - | 0.925 | 0.917 – 0.929 | REPORT | 0.795 | 0.793 – 0.796 | REPORT | 0.925 – 0.93 REPORT | 0.793 – 0.796 REPORT |
| PSRR+ at DC | dB | - | - | 55.6 | 52.5 – 59.5 | REPORT | 68 | 65.2 – 69.8 | REPORT | 52.5 – 60.9 REPORT | 65.2 – 69.8 REPORT |
| PSRR- at DC | dB | - | - | 76.4 | 69.6 – 82.3 | REPORT | 55.2 | 53.3 – 57.5 | REPORT | 70.1 – 83.3 REPORT | 53.3 – 57.5 REPORT |
| CMRR at DC | dB | - | - | 55.7 | 52.5 – 59.9 | REPORT | 82 | 79.4 – 87.1 | REPORT | 52.6 – 61.4 REPORT | 79.4 – 87.1 REPORT |
| Input-referred noise density at 1 kHz | nV/rtHz | - | - | 693 | 553 – 818 | REPORT | 305 | 232 – 365 | REPORT | 547 – 903 REPORT | 232 – 365 REPORT |
| Integrated input noise 1 Hz - 100 kHz | uVrms | - | - | 291 | 211 – 366 | REPORT | 40.4 | 30.6 – 48.8 | REPORT | 211 – 446 REPORT | 30.6 – 48.8 REPORT |
| THD, 1 kHz, 200 mVpp, unity gain | dB | - | - | -60.7 | -62.1 – -59.7 | REPORT | -81.5 | -81.5 – -80.4 | REPORT | -63.9 – -54.8 REPORT | -81.4 – -80.4 REPORT |

Layout (layout.json of each sign-off):

| | area µm² | width × height µm | kit DRC | KLayout LVS | Netgen LVS | GR.1 | MC.1 |
|---|---|---|---|---|---|---|---|
| two-stage | 1383 | 33.1 × 41.8 | 0 | True | True | True | True |
| NL-CM | 1411 | 43.4 × 32.5 | 0 | True | True | True | True |

Failed rows: two-stage none (post-layout none); NL-CM none (post-layout none).



## Verdict (engineering judgement on the figures above; 160 pF, equal power, Iq 1.9 µA against 1.95 µA)

- **For a buffer that drives 47–160 pF, pick the NL-CM.** At the same current it has 2.4 × the GBW
  (44 against 18 kHz typical), 1.8–2.8 × the slew on both edges, and settles 4–5 × faster (5.5 / 5.8 µs
  against 30 / 24 µs). It also has half the noise density, 20 dB lower THD, a smaller offset and the same
  area. Its single stage has only the load pole, so it keeps 89° of phase margin at any load of the
  classes; the two-stage's second pole gm_out/CL caps its GBW (milestone §4).
- **Pick the two-stage where DC accuracy matters more than speed.** It has 75 dB of gain against 54 dB,
  which is 0.02 % static error in unity gain against 0.2 %. It also sources more peak current (boost 439
  against 233) and has the better PSRR−. An example is a slowly settling reference or bias buffer on a
  160 pF line.
- **At 10 pF the two-stage is the wrong choice.** Its Miller node, not the load, sets the slew of both
  edges, so its slew ratio against its own class-A reference fails by construction
  (docs/two-stage-milestone.md). The NL-CM cl10 variant passes every row.
- Only the 160 pF two-stage is signed off. The 47 and 10 pF columns of the issue's comparison come from
  the schematic grid of the milestone, not from sign-offs.
