# Two-stage class-AB OTA vs. the NL-CM at equal power, 10, 47 and 160 pF (issue 11)

Written by `tools/two_stage_compare.py` (`make two-stage-compare`) from six full sign-offs over the same grid (`tools/benchplan.py`: 83 conditions, six 60-run Monte Carlo sets) and benches, schematic and Magic-extracted, at 1.2 V with 62.5 nA into pin `ibias` (the same Iq budget of 2.5 µA): 10 pF: `cl10` and `ts_cl10`, 47 pF: `cl47` and `ts_cl47`, 160 pF: `default` and `ts_cl160`. Each two-stage is sized by `sizing/two_stage_hand.py` for its own load class (its second pole gm_out/CL sets the GBW it may take); each NL-CM is the same circuit with its own GBW limit (160 pF/CL). Each design is held to its own table (spec/spec.toml, spec/two_stage.toml). Do not edit: re-run the script.

## Headline figures (typical = tt 27 °C, schematic, unless the row says worst)

| figure | unit | NL-CM 10 pF | two-stage 10 pF | NL-CM 47 pF | two-stage 47 pF | NL-CM 160 pF | two-stage 160 pF |
|---|---|---|---|---|---|---|---|
| GBW | kHz | 678 | 155 | 150 | 75.3 | 44.1 | 18 |
| phase margin | ° | 76 | 93.7 | 87 | 80.3 | 89.2 | 75.2 |
| DC gain | dB | 53.7 | 78.5 | 53.7 | 77.6 | 53.7 | 75.3 |
| SR rising | V/µs | 3.07 | 0.259 | 1.31 | 0.272 | 0.468 | 0.263 |
| SR falling | V/µs | 3.29 | 0.181 | 1.48 | 0.348 | 0.701 | 0.251 |
| SR / class-A SR, worse edge (worst over the grid) | × | 22.3 | 8.56 | 36.8 | 10.8 | 36.7 | 15.9 |
| 1 % settling, rising | µs | 0.901 | 2.74 | 1.59 | 10.1 | 5.6 | 29.9 |
| 1 % settling, falling | µs | 1.27 | 6.52 | 2.56 | 9.4 | 5.83 | 23.6 |
| offset |mean| + 3σ (worst MC set) | mV | 5.44 | 6.5 | 5.44 | 6.79 | 5.44 | 7.34 |
| noise at 1 kHz | nV/√Hz | 305 | 431 | 305 | 482 | 305 | 693 |
| THD 1 kHz | dB | -95.2 | -81.3 | -91.5 | -75.7 | -81.5 | -60.7 |
| PSRR+ at DC | dB | 68 | 75.9 | 68 | 63.2 | 68 | 55.6 |
| PSRR− at DC | dB | 55.2 | 81.8 | 55.2 | 79.6 | 55.2 | 76.4 |
| Iq | µA | 1.95 | 1.87 | 1.95 | 2.14 | 1.95 | 1.91 |
| boost sourcing | × | 233 | 337 | 233 | 431 | 233 | 439 |
| boost sinking | × | 208 | 29 | 208 | 60.5 | 208 | 106 |
| core area (layout) | µm² | 1411 | 1238 | 1411 | 1190 | 1411 | 1383 |
| FOM_S = GBW·CL/P | MHz·pF/µW | 2.89 | 0.694 | 3 | 1.38 | 3.01 | 1.25 |
| FOM_L rising = SR+·CL/P | (V/µs)·pF/µW | 13.1 | 1.15 | 26.2 | 4.98 | 31.9 | 18.4 |
| FOM_L falling = SR−·CL/P | (V/µs)·pF/µW | 14 | 0.806 | 29.7 | 6.36 | 47.8 | 17.5 |
| sign-off status (schematic and post-layout) | | **PASS** | **FAIL**; fails iq, iq_mc, sr_ratio; post-layout fails settle_neg, settle_pos, sr_neg, sr_pos, sr_ratio | **PASS** | **FAIL**; fails iq, iq_mc; post-layout fails iq_mc, sr_ratio | **PASS** | **PASS** |

Paper (for comparison only): NL-CM FOM_S 1.41 MHz·pF/µW, FOM_L 60.16 (V/µs)·pF/µW.

## 10 pF: every row (`ts_cl10` against `cl10`)

| row | unit | limit two-stage | limit NL-CM | two-stage typ | two-stage worst | | NL-CM typ | NL-CM worst | | two-stage post-layout worst | NL-CM post-layout worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Quiescent supply current (all branches, bias included) | uA | ≤ 2.5 | ≤ 2.5 | 1.87 | 3.12 (ss_m40_vdd1p32_cm0p4) | FAIL | 1.95 | 2.06 (ff_m40_vdd1p32_cm0p8) | PASS | 2.25 (ss_m40_vdd1p32_cm0p4) PASS | 2.06 (ff_m40_vdd1p32_cm0p8) PASS |
| Quiescent supply current, highest Monte Carlo run (mismatch, each corner) | uA | ≤ 2.5 | ≤ 2.5 | n/m | 2.77 (mc ss_mismatch n=60) | FAIL | n/m | 2.1 (mc ff_mismatch n=60) | PASS | 2.23 (mc ss_mismatch n=60) PASS | 2.18 (mc ff_mismatch n=60) PASS |
| Gain-bandwidth product (unity-gain loop), every load class | kHz | ≥ 10 | ≥ 342 | 155 | 98 (ff_85_vdd1p08_cm0p68) | PASS | 678 | 508 (ss_85_vdd1p08_cm0p4) | PASS | 51.4 (ff_85_vdd1p08_cm0p68) PASS | 498 (ss_85_vdd1p08_cm0p4) PASS |
| DC open-loop gain | dB | ≥ 60 | ≥ 36 | 78.5 | 72.8 (ss_85_vdd1p08_cm0p68) | PASS | 53.7 | 49.7 (ss_85_vdd1p08_cm0p4) | PASS | 72.7 (ff_85_vdd1p08_cm0p68) PASS | 49.7 (ss_85_vdd1p08_cm0p4) PASS |
| Phase margin (unity-gain loop) | deg | ≥ 60 | ≥ 60 | 93.7 | 92.1 (ss_85_vdd1p32_cm0p4) | PASS | 76 | 71.2 (ff_m40_vdd1p32_cm0p4) | PASS | 89.9 (ss_85_vdd1p32_cm0p4) PASS | 67.2 (ff_m40_vdd1p32_cm0p4) PASS |
| Phase margin, worst Monte Carlo run | deg | ≥ 60 | ≥ 60 | n/m | 90.6 (mc ss_mismatch n=60) | PASS | n/m | 72.5 (mc ff_mismatch n=60) | PASS | 88.7 (mc ss_mismatch n=60) PASS | 68.6 (mc ff_mismatch n=60) PASS |
| Slew rate / slew rate of the class-A reference (conventional two-stage Miller OTA, same current), worse edge | x | ≥ 10 | ≥ 10 | 17.6 | 8.56 (ss_m40_vdd1p08) | FAIL | 31 | 22.3 (ff_85_vdd1p08) | PASS | 6.99 (ff_85_vdd1p08) FAIL | 20.5 (ff_85_vdd1p32) PASS |
| Input offset, |mean| + 3 sigma over Monte Carlo | mV | ≤ 10 | ≤ 10 | n/m | 6.5 (mc sf_mismatch n=60) | PASS | n/m | 5.44 (mc fs_mismatch n=60) | PASS | 7.12 (mc ff_mismatch n=60) PASS | 5.56 (mc fs_mismatch n=60) PASS |
| Core area (prBoundary) | um2 | ≤ 1500 | ≤ 1500 | 1238 | 1238 (layout) | PASS | 1411 | 1411 (layout) | PASS | 1238 (layout) PASS | 1411 (layout) PASS |
| Slew rate, rising (10-90 %) | V/us | - | - | 0.259 | 0.176 – 0.316 | REPORT | 3.07 | 2.16 – 3.7 | REPORT | 0.122 – 0.295 FAIL | 1.99 – 3.33 REPORT |
| Slew rate, falling (10-90 %) | V/us | - | - | 0.181 | 0.083 – 0.327 | REPORT | 3.29 | 2.28 – 3.91 | REPORT | 0.0757 – 0.356 FAIL | 1.99 – 3.18 REPORT |
| 1 % settling, rising | us | - | - | 2.74 | 2.12 – 3.92 | REPORT | 0.901 | 0.524 – 1.22 | REPORT | 3.83 – 7.31 FAIL | 0.553 – 1.31 REPORT |
| 1 % settling, falling | us | - | - | 6.52 | 4.3 – 18.5 | REPORT | 1.27 | 0.98 – 1.34 | REPORT | 5.69 – 13.8 FAIL | 1.27 – 1.6 REPORT |
| Current boost factor, sourcing: Iout,src,max / 2Ib | x | - | - | 337 | 266 – 450 | REPORT | 233 | 175 – 327 | REPORT | 276 – 455 REPORT | 175 – 327 REPORT |
| Current boost factor, sinking: Iout,snk,max / 2Ib | x | - | - | 29 | 17.9 – 48.3 | REPORT | 208 | 155 – 295 | REPORT | 18 – 47.3 REPORT | 155 – 295 REPORT |
| Current efficiency at the sourcing peak: Iout / I(VDD) |  | - | - | 0.996 | 0.994 – 0.998 | REPORT | 0.994 | 0.992 – 0.996 | REPORT | 0.995 – 0.998 REPORT | 0.992 – 0.996 REPORT |
| Current efficiency at the sinking peak: Iout / I(VSS) |  | - | - | 0.752 | 0.731 – 0.765 | REPORT | 0.795 | 0.793 – 0.796 | REPORT | 0.73 – 0.765 REPORT | 0.793 – 0.796 REPORT |
| PSRR+ at DC | dB | - | - | 75.9 | 70.8 – 82.9 | REPORT | 68 | 65.2 – 69.8 | REPORT | 67.3 – 84.8 REPORT | 65.2 – 69.8 REPORT |
| PSRR- at DC | dB | - | - | 81.8 | 78 – 85 | REPORT | 55.2 | 53.3 – 57.5 | REPORT | 75.8 – 84.6 REPORT | 53.3 – 57.5 REPORT |
| CMRR at DC | dB | - | - | 78.2 | 72.5 – 91.7 | REPORT | 82 | 79.4 – 87.1 | REPORT | 68.1 – 88.6 REPORT | 79.4 – 87.1 REPORT |
| Input-referred noise density at 1 kHz | nV/rtHz | - | - | 431 | 356 – 487 | REPORT | 305 | 232 – 365 | REPORT | 377 – 553 REPORT | 232 – 365 REPORT |
| Integrated input noise 1 Hz - 100 kHz | uVrms | - | - | 94.9 | 64.2 – 123 | REPORT | 40 | 30.3 – 48.3 | REPORT | 78 – 174 REPORT | 30.3 – 48.3 REPORT |
| THD, 1 kHz, 200 mVpp, unity gain | dB | - | - | -81.3 | -85.6 – -79.3 | REPORT | -95.2 | -100 – -95.2 | REPORT | -80.1 – -72 REPORT | -100 – -95.2 REPORT |

| | area µm² | width × height µm | kit DRC | KLayout LVS | Netgen LVS | GR.1 | MC.1 |
|---|---|---|---|---|---|---|---|
| two-stage ts_cl10 | 1238 | 33.3 × 37.2 | 0 | True | True | True | True |
| NL-CM cl10 | 1411 | 43.4 × 32.5 | 0 | True | True | True | True |

- two-stage `ts_cl10`: **FAIL**; fails iq, iq_mc, sr_ratio; post-layout fails settle_neg, settle_pos, sr_neg, sr_pos, sr_ratio.
  - cause in its report: post-layout: bench step_ss_m40_vdd1p08 failed: ngspice run failed: gmin stepping failed: Warning: Dynamic gmin stepping failed | gmin stepping failed: Warning: True gmin stepping failed | source stepping failed: Warning: source stepping failed | gmin stepping failed: Warning: Dynamic gmin stepping failed
- NL-CM `cl10`: **PASS**.

## 47 pF: every row (`ts_cl47` against `cl47`)

| row | unit | limit two-stage | limit NL-CM | two-stage typ | two-stage worst | | NL-CM typ | NL-CM worst | | two-stage post-layout worst | NL-CM post-layout worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Quiescent supply current (all branches, bias included) | uA | ≤ 2.5 | ≤ 2.5 | 2.14 | 2.62 (ss_m40_vdd1p32_cm0p4) | FAIL | 1.95 | 2.06 (ff_m40_vdd1p32_cm0p8) | PASS | 2.41 (ss_m40_vdd1p32_cm0p4) PASS | 2.06 (ff_m40_vdd1p32_cm0p8) PASS |
| Quiescent supply current, highest Monte Carlo run (mismatch, each corner) | uA | ≤ 2.5 | ≤ 2.5 | n/m | 2.58 (mc ss_mismatch n=60) | FAIL | n/m | 2.1 (mc ff_mismatch n=60) | PASS | 2.51 (mc ss_mismatch n=60) FAIL | 2.18 (mc ff_mismatch n=60) PASS |
| Gain-bandwidth product (unity-gain loop), every load class | kHz | ≥ 10 | ≥ 72.9 | 75.3 | 57.7 (tt_85_vdd1p08_cm0p68) | PASS | 150 | 112 (ss_85_vdd1p08_cm0p4) | PASS | 46 (ff_85_vdd1p08_cm0p68) PASS | 111 (ss_85_vdd1p08_cm0p4) PASS |
| DC open-loop gain | dB | ≥ 60 | ≥ 36 | 77.6 | 71 (ff_85_vdd1p08_cm0p68) | PASS | 53.7 | 49.7 (ss_85_vdd1p08_cm0p4) | PASS | 70.7 (ff_85_vdd1p32_cm0p4) PASS | 49.7 (ss_85_vdd1p08_cm0p4) PASS |
| Phase margin (unity-gain loop) | deg | ≥ 60 | ≥ 60 | 80.3 | 78.7 (ff_85_vdd1p32_cm0p4) | PASS | 87 | 85.8 (ff_m40_vdd1p32) | PASS | 78.3 (ff_85_vdd1p32_cm0p4) PASS | 84.7 (ff_m40_vdd1p32) PASS |
| Phase margin, worst Monte Carlo run | deg | ≥ 60 | ≥ 60 | n/m | 78.2 (mc ff_mismatch n=60) | PASS | n/m | 86.1 (mc ff_mismatch n=60) | PASS | 77.8 (mc ff_mismatch n=60) PASS | 85 (mc ff_mismatch n=60) PASS |
| Slew rate / slew rate of the class-A reference (conventional two-stage Miller OTA, same current), worse edge | x | ≥ 10 | ≥ 10 | 26.2 | 10.8 (ss_m40_vdd1p08) | PASS | 62.1 | 36.8 (ss_85_vdd1p08) | PASS | 9.63 (ss_m40_vdd1p08) FAIL | 36.5 (ss_85_vdd1p08) PASS |
| Input offset, |mean| + 3 sigma over Monte Carlo | mV | ≤ 10 | ≤ 10 | n/m | 6.79 (mc ff_mismatch n=60) | PASS | n/m | 5.44 (mc fs_mismatch n=60) | PASS | 7.61 (mc ss_mismatch n=60) PASS | 5.56 (mc fs_mismatch n=60) PASS |
| Core area (prBoundary) | um2 | ≤ 1500 | ≤ 1500 | 1190 | 1190 (layout) | PASS | 1411 | 1411 (layout) | PASS | 1190 (layout) PASS | 1411 (layout) PASS |
| Slew rate, rising (10-90 %) | V/us | - | - | 0.272 | 0.171 – 0.341 | REPORT | 1.31 | 0.731 – 1.97 | REPORT | 0.143 – 0.327 REPORT | 0.725 – 1.86 REPORT |
| Slew rate, falling (10-90 %) | V/us | - | - | 0.348 | 0.106 – 0.425 | REPORT | 1.48 | 1.02 – 2.19 | REPORT | 0.094 – 0.421 REPORT | 0.934 – 1.91 REPORT |
| 1 % settling, rising | us | - | - | 10.1 | 6.99 – 12 | REPORT | 1.59 | 0.422 – 3.03 | REPORT | 9.22 – 15.7 REPORT | 0.535 – 3.1 REPORT |
| 1 % settling, falling | us | - | - | 9.4 | 7.11 – 17.9 | REPORT | 2.56 | 1.46 – 3.53 | REPORT | 9.76 – 23.8 REPORT | 1.5 – 3.78 REPORT |
| Current boost factor, sourcing: Iout,src,max / 2Ib | x | - | - | 431 | 332 – 590 | REPORT | 233 | 175 – 327 | REPORT | 353 – 626 REPORT | 175 – 327 REPORT |
| Current boost factor, sinking: Iout,snk,max / 2Ib | x | - | - | 60.5 | 36.7 – 102 | REPORT | 208 | 155 – 295 | REPORT | 39 – 105 REPORT | 155 – 295 REPORT |
| Current efficiency at the sourcing peak: Iout / I(VDD) |  | - | - | 0.997 | 0.995 – 0.997 | REPORT | 0.994 | 0.992 – 0.996 | REPORT | 0.996 – 0.998 REPORT | 0.992 – 0.996 REPORT |
| Current efficiency at the sinking peak: Iout / I(VSS) |  | - | - | 0.867 | 0.854 – 0.875 | REPORT | 0.795 | 0.793 – 0.796 | REPORT | 0.865 – 0.875 REPORT | 0.793 – 0.796 REPORT |
| PSRR+ at DC | dB | - | - | 63.2 | 60.4 – 67 | REPORT | 68 | 65.2 – 69.8 | REPORT | 60.2 – 66.8 REPORT | 65.2 – 69.8 REPORT |
| PSRR- at DC | dB | - | - | 79.6 | 75.2 – 83.3 | REPORT | 55.2 | 53.3 – 57.5 | REPORT | 74.4 – 83.3 REPORT | 53.3 – 57.5 REPORT |
| CMRR at DC | dB | - | - | 63.6 | 60.9 – 67.5 | REPORT | 82 | 79.4 – 87.1 | REPORT | 60.4 – 67.2 REPORT | 79.4 – 87.1 REPORT |
| Input-referred noise density at 1 kHz | nV/rtHz | - | - | 482 | 399 – 554 | REPORT | 305 | 232 – 365 | REPORT | 430 – 583 REPORT | 232 – 365 REPORT |
| Integrated input noise 1 Hz - 100 kHz | uVrms | - | - | 130 | 94.6 – 159 | REPORT | 40.3 | 30.4 – 48.6 | REPORT | 116 – 183 REPORT | 30.4 – 48.6 REPORT |
| THD, 1 kHz, 200 mVpp, unity gain | dB | - | - | -75.7 | -78.4 – -74.9 | REPORT | -91.5 | -94.1 – -91.2 | REPORT | -74.4 – -72.3 REPORT | -94.1 – -91.1 REPORT |

| | area µm² | width × height µm | kit DRC | KLayout LVS | Netgen LVS | GR.1 | MC.1 |
|---|---|---|---|---|---|---|---|
| two-stage ts_cl47 | 1190 | 33.1 × 35.9 | 0 | True | True | True | True |
| NL-CM cl47 | 1411 | 43.4 × 32.5 | 0 | True | True | True | True |

- two-stage `ts_cl47`: **FAIL**; fails iq, iq_mc; post-layout fails iq_mc, sr_ratio.
- NL-CM `cl47`: **PASS**.

## 160 pF: every row (`ts_cl160` against `default`)

| row | unit | limit two-stage | limit NL-CM | two-stage typ | two-stage worst | | NL-CM typ | NL-CM worst | | two-stage post-layout worst | NL-CM post-layout worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Quiescent supply current (all branches, bias included) | uA | ≤ 2.5 | ≤ 2.5 | 1.91 | 2.23 (ff_85_vdd1p32_cm0p8) | PASS | 1.95 | 2.06 (ff_m40_vdd1p32_cm0p8) | PASS | 2.19 (ff_85_vdd1p32_cm0p8) PASS | 2.06 (ff_m40_vdd1p32_cm0p8) PASS |
| Quiescent supply current, highest Monte Carlo run (mismatch, each corner) | uA | ≤ 2.5 | ≤ 2.5 | n/m | 2.28 (mc ff_mismatch n=60) | PASS | n/m | 2.1 (mc ff_mismatch n=60) | PASS | 2.17 (mc ff_mismatch n=60) PASS | 2.18 (mc ff_mismatch n=60) PASS |
| Gain-bandwidth product (unity-gain loop), every load class | kHz | ≥ 10 | ≥ 21.4 | 18 | 13.2 (ss_85_vdd1p08_cm0p68) | PASS | 44.1 | 32.9 (ss_85_vdd1p08_cm0p4) | PASS | 10.3 (ss_85_vdd1p08_cm0p68) PASS | 32.9 (ss_85_vdd1p08_cm0p4) PASS |
| DC open-loop gain | dB | ≥ 60 | ≥ 36 | 75.3 | 64.2 (ff_85_vdd1p32_cm0p4) | PASS | 53.7 | 49.7 (ss_85_vdd1p08_cm0p4) | PASS | 64.7 (ff_85_vdd1p32_cm0p4) PASS | 49.7 (ss_85_vdd1p08_cm0p4) PASS |
| Phase margin (unity-gain loop) | deg | ≥ 60 | ≥ 60 | 75.2 | 72.4 (ff_85_vdd1p32_cm0p4) | PASS | 89.2 | 88.8 (ff_m40_vdd1p32) | PASS | 70.7 (ff_85_vdd1p32_cm0p4) PASS | 88.5 (ff_m40_vdd1p32) PASS |
| Phase margin, worst Monte Carlo run | deg | ≥ 60 | ≥ 60 | n/m | 72.6 (mc ff_mismatch n=60) | PASS | n/m | 88.9 (mc ff_mismatch n=60) | PASS | 70.8 (mc ff_mismatch n=60) PASS | 88.6 (mc ff_mismatch n=60) PASS |
| Slew rate / slew rate of the class-A reference (conventional two-stage Miller OTA, same current), worse edge | x | ≥ 10 | ≥ 10 | 26.2 | 15.9 (ss_85_vdd1p08) | PASS | 75.9 | 36.7 (ss_85_vdd1p08) | PASS | 14.3 (ss_85_vdd1p08) PASS | 37.3 (ss_85_vdd1p08) PASS |
| Input offset, |mean| + 3 sigma over Monte Carlo | mV | ≤ 10 | ≤ 10 | n/m | 7.34 (mc ss_mismatch n=60) | PASS | n/m | 5.44 (mc fs_mismatch n=60) | PASS | 7.25 (mc ss_mismatch n=60) PASS | 5.56 (mc fs_mismatch n=60) PASS |
| Core area (prBoundary) | um2 | ≤ 1500 | ≤ 1500 | 1383 | 1383 (layout) | PASS | 1411 | 1411 (layout) | PASS | 1383 (layout) PASS | 1411 (layout) PASS |
| Slew rate, rising (10-90 %) | V/us | - | - | 0.263 | 0.146 – 0.342 | REPORT | 0.468 | 0.215 – 0.804 | REPORT | 0.132 – 0.281 REPORT | 0.218 – 0.789 REPORT |
| Slew rate, falling (10-90 %) | V/us | - | - | 0.251 | 0.179 – 0.322 | REPORT | 0.701 | 0.523 – 1.02 | REPORT | 0.171 – 0.317 REPORT | 0.494 – 0.955 REPORT |
| 1 % settling, rising | us | - | - | 29.9 | 21.8 – 38.8 | REPORT | 5.6 | 0.706 – 10.7 | REPORT | 23 – 53.8 REPORT | 0.858 – 10.6 REPORT |
| 1 % settling, falling | us | - | - | 23.6 | 14.6 – 32.7 | REPORT | 5.83 | 1.39 – 10.7 | REPORT | 11.5 – 34 REPORT | 1.89 – 10.5 REPORT |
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

| | area µm² | width × height µm | kit DRC | KLayout LVS | Netgen LVS | GR.1 | MC.1 |
|---|---|---|---|---|---|---|---|
| two-stage ts_cl160 | 1383 | 33.1 × 41.8 | 0 | True | True | True | True |
| NL-CM default | 1411 | 43.4 × 32.5 | 0 | True | True | True | True |

- two-stage `ts_cl160`: **PASS**.
- NL-CM `default`: **PASS**.

## Verdict (engineering judgement on the figures above; written by hand, included by the script)

At the same supply current (Iq 1.9–2.1 µA typical for all six, 62.5 nA into `ibias`) the two designs trade
speed against DC accuracy, and the load decides which trade a user wants.

- **Pick the NL-CM for every load class when the buffer must move.** It has 2–4.4 × the GBW of the two-stage
  at each load (678 / 150 / 44 kHz against 155 / 75 / 18 kHz), 1.9–17 × the slew on the worse edge, and settles
  to 1 % 3–6 × sooner (5.6 / 5.8 µs against 30 / 24 µs at 160 pF). Its FOM_S is 2.2–4.2 × and its FOM_L
  1.7–17 × the two-stage's, and it has the lower noise and THD at every load. The reason is structural: a
  single stage has only the load pole, so its GBW grows as 1/CL and its class-AB boost reaches the load
  directly in both directions (sinking boost 208 against 29–106). The two-stage's GBW is gm1/CC, and its
  second pole gm_out/CL caps what gm1 may be: re-sizing the first stage for 47 and 10 pF (I1 18 and 37 nA
  instead of 6 nA) buys 4 × and 9 × GBW, still well below the NL-CM's.
- **Pick the two-stage where DC accuracy matters more than speed, at 160 pF.** It has 75–79 dB of gain against
  54 dB (0.02 % static error in unity gain against 0.2 %), 21–27 dB more PSRR−, and more peak sourcing current
  (boost 439 against 233). `ts_cl160` passes its whole table schematic and post-layout; the application is a
  slowly settling reference or bias buffer on a long line.
- **Do not use the two-stage below 160 pF.** Re-sized for 47 and 10 pF it fails the table: its Iq rises above
  2.5 µA at ss −40 °C (2.63 µA at 47 pF, 3.12 µA at 10 pF, and the Monte Carlo Iq row at both), while the
  typical Iq stays at the budget (the larger first-stage and folding currents the hand sizing spends on GBW
  come out of the output stage's share: 1.43 and 1.07 µA instead of 1.60 µA). Which branch grows at the cold
  corner was not measured branch by branch; the hand analysis does not predict it; and its slew ratio against its own class-A reference
  falls to 8.6 (10 pF, schematic) and below 10 post-layout at 47 pF. The slew limit is the one the milestone
  derives (docs/two-stage-milestone.md §7.2): where the Miller node, not the load, sets the class-A slew, the
  linear tail of each edge is bounded near ΔV/(2·n·V_T), whatever the boost, and only a load-limited class-A
  reference (160 pF) leaves room for a ratio of 10. At 10 pF the post-layout step at ss −40 °C,
  1.08 V did not converge (gmin and source stepping failed), which the report names as an incomplete figure.
  These two variants exist only for this comparison (`variants/compare/`), not as members users should run.
- **Area is not the deciding figure**: 1190–1383 µm² for the two-stage (the MIM capacitor over the rows)
  against 1411 µm² for the NL-CM; both are within the 1500 µm² row.

Not done: a two-stage re-sized for 47 and 10 pF that also holds the Iq row over the cold corner. The
verdict above would not change, since the NL-CM already holds every row at those loads with 2–4 × the GBW.
Where the extra current goes was measured from the op benches' per-device currents (schematic, ss −40 °C,
1.32 V, input common mode 0.4 V, against tt 27 °C). The adaptive bias's fold mirror MCD/MCM carries 3.5–4 × its
typical current in all three designs: 93 → 281 nA at 47 pF, 151 → 531 nA at 10 pF, 37 → 142 nA at 160 pF.
The fold sets its current as the tail's over (K − 1), with K = 2 the MT : MTD ratio. With the tail's drain s
low (low common mode, slow cold devices) MT's share falls and the fold takes up the difference. At 160 pF the
output stage's current falls there too (1.68 → 1.50 µA) and the total stays at 1.95 µA. At 47 and 10 pF the
fold's larger typical current (the larger first stage's tail) is not offset. The fix to try is a larger K,
or a fold current set by its own mirror; either changes the 160 pF design too and needs its sign-off again.

