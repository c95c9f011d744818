# Two-stage class-AB OTA vs. the NL-CM at equal power, 10, 47 and 160 pF (issue 11)

Written by `tools/two_stage_compare.py` (`make two-stage-compare`) from six full sign-offs over the same grid (`tools/benchplan.py`: 83 conditions, six 60-run Monte Carlo sets) and benches, schematic and Magic-extracted, at 1.2 V with 62.5 nA into pin `ibias` (the same Iq budget of 2.5 µA): 10 pF: `cl10` and `ts_cl10`, 47 pF: `cl47` and `ts_cl47`, 160 pF: `default` and `ts_cl160`. Each two-stage is sized by `sizing/two_stage_hand.py` for its own load class (its second pole gm_out/CL sets the GBW it may take); each NL-CM is the same circuit with its own GBW limit (160 pF/CL). Each design is held to its own table (spec/spec.toml, spec/two_stage.toml). Do not edit: re-run the script. Run: the six sign-offs and this page were committed in 6380727 (2026-12-17); the command line and the cores of each sign-off were not recorded.

## Headline figures (typical = tt 27 °C, schematic, unless the row says worst)

| figure | unit | NL-CM 10 pF | two-stage 10 pF | NL-CM 47 pF | two-stage 47 pF | NL-CM 160 pF | two-stage 160 pF |
|---|---|---|---|---|---|---|---|
| GBW | kHz | 678 | 155 | 150 | 75.3 | 44.1 | 18 |
| phase margin | ° | 76 | 93.7 | 87 | 80.3 | 89.2 | 75.2 |
| DC gain | dB | 53.7 | 78.5 | 53.7 | 77.6 | 53.7 | 75.3 |
| SR rising | V/µs | 3.07 | 0.259 | 1.31 | 0.273 | 0.471 | 0.264 |
| SR falling | V/µs | 3.29 | 0.181 | 1.48 | 0.349 | 0.705 | 0.252 |
| SR / class-A SR, worse edge (worst over the grid) | × | 22.3 | 8.56 | 36.8 | 10.8 | 36.8 | 13.4 |
| 1 % settling, rising | µs | 0.901 | 2.74 | 1.59 | 10 | 5.62 | 29.9 |
| 1 % settling, falling | µs | 1.27 | 6.51 | 2.56 | 9.39 | 6.16 | 23.6 |
| offset |mean| + 3σ (worst MC set) | mV | 6.6 | 7.23 | 6.6 | 7.57 | 6.6 | 8.26 |
| noise at 1 kHz | nV/√Hz | 305 | 431 | 305 | 482 | 305 | 693 |
| THD 1 kHz | dB | -95.2 | -81.3 | -91.5 | -75.7 | -81.5 | -60.7 |
| PSRR+ at DC | dB | 68 | 75.9 | 68 | 63.2 | 68 | 55.6 |
| PSRR− at DC | dB | 55.2 | 81.8 | 55.2 | 79.6 | 55.2 | 76.4 |
| Iq | µA | 1.95 | 1.87 | 1.95 | 2.14 | 1.95 | 1.91 |
| boost sourcing | × | 333 | 387 | 333 | 523 | 333 | 592 |
| boost sinking | × | 251 | 29 | 251 | 60.5 | 251 | 106 |
| core area (layout) | µm² | 1411 | 1238 | 1411 | 1190 | 1411 | 1383 |
| FOM_S = GBW·CL/P | MHz·pF/µW | 2.89 | 0.694 | 3 | 1.38 | 3.01 | 1.25 |
| FOM_L rising = SR+·CL/P | (V/µs)·pF/µW | 13.1 | 1.16 | 26.2 | 4.98 | 32.1 | 18.4 |
| FOM_L falling = SR−·CL/P | (V/µs)·pF/µW | 14 | 0.807 | 29.7 | 6.38 | 48.1 | 17.6 |
| sign-off status (schematic and post-layout) | | **PASS** | **FAIL**; fails iq, iq_mc, sr_ratio; post-layout fails overshoot_neg, overshoot_pos, settle_neg, settle_pos, sr_neg, sr_pos, sr_ratio, sr_ratio_mixed | **PASS** | **FAIL**; fails boost_snk, boost_snk_q, boost_src, boost_src_q, ce_snk, ce_src, iq, iq_mc; post-layout fails sr_ratio | **PASS** | **PASS** |

Paper (for comparison only): NL-CM FOM_S 1.41 MHz·pF/µW, FOM_L 60.16 (V/µs)·pF/µW.

## 10 pF: every row (`ts_cl10` against `cl10`)

| row | unit | limit two-stage | limit NL-CM | two-stage typ | two-stage worst | | NL-CM typ | NL-CM worst | | two-stage post-layout worst | NL-CM post-layout worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Quiescent supply current (all branches, bias included) | uA | ≤ 2.5 | ≤ 2.5 | 1.87 | 3.12 (ss_m40_vdd1p32_cm0p4) | FAIL | 1.95 | 2.06 (ff_m40_vdd1p32_cm0p8) | PASS | 2.25 (ss_m40_vdd1p32_cm0p4) PASS | 2.06 (ff_m40_vdd1p32_cm0p8) PASS |
| Quiescent supply current, highest Monte Carlo run (mismatch, each corner) | uA | ≤ 2.5 | ≤ 2.5 | n/m | 2.88 (mc ss_mismatch n=60) | FAIL | n/m | 2.1 (mc ff_mismatch n=60) | PASS | 2.17 (mc ss_mismatch n=60) PASS | 2.13 (mc tt_mismatch n=60) PASS |
| Gain-bandwidth product (unity-gain loop), every load class | kHz | ≥ 10 | ≥ 342 | 155 | 98 (ff_85_vdd1p08_cm0p68) | PASS | 678 | 508 (ss_85_vdd1p08_cm0p4) | PASS | 51.4 (ff_85_vdd1p08_cm0p68) PASS | 498 (ss_85_vdd1p08_cm0p4) PASS |
| DC open-loop gain | dB | ≥ 60 | ≥ 36 | 78.5 | 72.8 (ss_85_vdd1p08_cm0p68) | PASS | 53.7 | 49.7 (ss_85_vdd1p08_cm0p4) | PASS | 72.7 (ff_85_vdd1p08_cm0p68) PASS | 49.7 (ss_85_vdd1p08_cm0p4) PASS |
| Phase margin (unity-gain loop) | deg | ≥ 60 | ≥ 60 | 93.7 | 92.1 (ss_85_vdd1p32_cm0p4) | PASS | 76 | 71.2 (ff_m40_vdd1p32_cm0p4) | PASS | 89.9 (ss_85_vdd1p32_cm0p4) PASS | 67.2 (ff_m40_vdd1p32_cm0p4) PASS |
| Phase margin, worst Monte Carlo run | deg | ≥ 60 | ≥ 60 | n/m | 91 (mc ss_mismatch n=60) | PASS | n/m | 73.2 (mc ff_mismatch n=60) | PASS | 88.8 (mc ss_mismatch n=60) PASS | 69.1 (mc ff_mismatch n=60) PASS |
| Slew rate / slew rate of the class-A reference (conventional two-stage Miller OTA, same current), edge by edge (smaller of rising/rising, falling/falling) | x | ≥ 10 | ≥ 10 | 17.6 | 8.56 (ss_m40_vdd1p08) | FAIL | 31 | 22.3 (ff_85_vdd1p08) | PASS | 6.99 (ff_85_vdd1p08) FAIL | 19.5 (ff_85_vdd1p32) PASS |
| Input offset, |mean| + 3 sigma over Monte Carlo | mV | ≤ 10 | ≤ 10 | n/m | 7.23 (mc ff_mismatch n=60) | PASS | n/m | 6.6 (mc ss_mismatch n=60) | PASS | 7.89 (mc sf_mismatch n=60) PASS | 5.44 (mc tt_mismatch n=60) PASS |
| Core area (prBoundary) | um2 | ≤ 1500 | ≤ 1500 | 1238 | 1238 (layout) | PASS | 1411 | 1411 (layout) | PASS | 1238 (layout) PASS | 1411 (layout) PASS |
| Slew ratio, mixed edges: worse class-AB edge / worse class-A edge | x | - | - | 17.6 | 8.56 – 29.3 | REPORT | 31 | 22.3 – 37 | REPORT | 6.99 – 20.8 FAIL | 20.5 – 32.1 REPORT |
| Slew rate, rising (10-90 %) | V/us | - | - | 0.259 | 0.176 – 0.316 | REPORT | 3.07 | 2.16 – 3.7 | REPORT | 0.122 – 0.295 FAIL | 1.99 – 3.33 REPORT |
| Slew rate, falling (10-90 %) | V/us | - | - | 0.181 | 0.083 – 0.326 | REPORT | 3.29 | 2.28 – 3.91 | REPORT | 0.0757 – 0.357 FAIL | 1.99 – 3.18 REPORT |
| 1 % settling, rising | us | - | - | 2.74 | 2.11 – 3.91 | REPORT | 0.901 | 0.524 – 1.22 | REPORT | 3.83 – 7.3 FAIL | 0.553 – 1.31 REPORT |
| 1 % settling, falling | us | - | - | 6.51 | 4.29 – 18.5 | REPORT | 1.27 | 0.98 – 1.34 | REPORT | 5.69 – 13.8 FAIL | 1.27 – 1.6 REPORT |
| Overshoot, rising 0.4 V step | % | - | - | 0.79 | 1.04e-07 – 0.945 | REPORT | 30.1 | 8.06 – 50.7 | REPORT | 0.695 – 2.21 FAIL | 11.8 – 52.1 REPORT |
| Undershoot, falling 0.4 V step | % | - | - | 3.58e-07 | 0 – 8.51e-05 | REPORT | 56.5 | 49.4 – 62.2 | REPORT | 0 – 1.54e-06 FAIL | 49.2 – 58.9 REPORT |
| Current boost factor, sourcing: Iout,src,max / 2Ib | x | - | - | 387 | 185 – 680 | REPORT | 333 | 121 – 567 | REPORT | 192 – 719 REPORT | 121 – 567 REPORT |
| Current boost factor, sinking: Iout,snk,max / 2Ib | x | - | - | 29 | 6.45 – 65.1 | REPORT | 251 | 116 – 424 | REPORT | 6.54 – 65.1 REPORT | 116 – 424 REPORT |
| Boost, sourcing: Iout,src,max / the output stage's quiescent current | x | - | - | 317 | 143 – 664 | REPORT | 471 | 175 – 793 | REPORT | 193 – 1196 REPORT | 175 – 793 REPORT |
| Boost, sinking: Iout,snk,max / the output stage's quiescent current | x | - | - | 23.8 | 4.98 – 63.5 | REPORT | 356 | 166 – 564 | REPORT | 6.59 – 108 REPORT | 166 – 564 REPORT |
| Current efficiency at the sourcing peak: Iout / I(VDD) |  | - | - | 0.996 | 0.991 – 0.998 | REPORT | 1 | 0.989 – 1 | REPORT | 0.993 – 0.999 REPORT | 0.989 – 1 REPORT |
| Current efficiency at the sinking peak: Iout / I(VSS) |  | - | - | 0.752 | 0.712 – 0.775 | REPORT | 0.798 | 0.766 – 0.799 | REPORT | 0.712 – 0.776 REPORT | 0.766 – 0.799 REPORT |
| PSRR+ at DC | dB | - | - | 75.9 | 64.9 – 122 | REPORT | 68 | 59.7 – 84.4 | REPORT | 62.1 – 118 REPORT | 59.7 – 84.4 REPORT |
| PSRR- at DC | dB | - | - | 81.8 | 75.8 – 92.4 | REPORT | 55.2 | 50.3 – 59.8 | REPORT | 73.9 – 87.6 REPORT | 50.3 – 59.8 REPORT |
| CMRR at DC | dB | - | - | 78.2 | 66 – 97.4 | REPORT | 82 | 72.2 – 124 | REPORT | 62.4 – 110 REPORT | 72.2 – 124 REPORT |
| Input-referred noise density at 1 kHz | nV/rtHz | - | - | 431 | 353 – 497 | REPORT | 305 | 229 – 373 | REPORT | 373 – 565 REPORT | 229 – 373 REPORT |
| Integrated input noise 1 Hz - 100 kHz | uVrms | - | - | 90.2 | 58.6 – 124 | REPORT | 38.7 | 29 – 47.5 | REPORT | 70.1 – 175 REPORT | 29 – 47.5 REPORT |
| THD, 1 kHz, 200 mVpp, unity gain | dB | - | - | -81.3 | -87.3 – -77.7 | REPORT | -95.2 | -105 – -89 | REPORT | -81.4 – -70 REPORT | -105 – -89 REPORT |

| | area µm² | width × height µm | kit DRC | KLayout LVS | Netgen LVS | GR.1 | MC.1 |
|---|---|---|---|---|---|---|---|
| two-stage ts_cl10 | 1238 | 33.3 × 37.2 | 0 | True | True | True | True |
| NL-CM cl10 | 1411 | 43.4 × 32.5 | 0 | True | True | True | True |

- two-stage `ts_cl10`: **FAIL**; fails iq, iq_mc, sr_ratio; post-layout fails overshoot_neg, overshoot_pos, settle_neg, settle_pos, sr_neg, sr_pos, sr_ratio, sr_ratio_mixed.
  - cause in its report: post-layout: bench step_ss_m40_vdd1p08 failed: ngspice run failed: gmin stepping failed: Warning: Dynamic gmin stepping failed | gmin stepping failed: Warning: True gmin stepping failed | source stepping failed: Warning: source stepping failed | gmin stepping failed: Warning: Dynamic gmin stepping failed
- NL-CM `cl10`: **PASS**.

## 47 pF: every row (`ts_cl47` against `cl47`)

| row | unit | limit two-stage | limit NL-CM | two-stage typ | two-stage worst | | NL-CM typ | NL-CM worst | | two-stage post-layout worst | NL-CM post-layout worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Quiescent supply current (all branches, bias included) | uA | ≤ 2.5 | ≤ 2.5 | 2.14 | 2.62 (ss_m40_vdd1p32_cm0p4) | FAIL | 1.95 | 2.06 (ff_m40_vdd1p32_cm0p8) | PASS | 2.41 (ss_m40_vdd1p32_cm0p4) PASS | 2.06 (ff_m40_vdd1p32_cm0p8) PASS |
| Quiescent supply current, highest Monte Carlo run (mismatch, each corner) | uA | ≤ 2.5 | ≤ 2.5 | n/m | 2.74 (mc ss_mismatch n=60) | FAIL | n/m | 2.1 (mc ff_mismatch n=60) | PASS | 2.42 (mc ss_mismatch n=60) PASS | 2.13 (mc tt_mismatch n=60) PASS |
| Gain-bandwidth product (unity-gain loop), every load class | kHz | ≥ 10 | ≥ 72.9 | 75.3 | 57.7 (tt_85_vdd1p08_cm0p68) | PASS | 150 | 112 (ss_85_vdd1p08_cm0p4) | PASS | 46 (ff_85_vdd1p08_cm0p68) PASS | 111 (ss_85_vdd1p08_cm0p4) PASS |
| DC open-loop gain | dB | ≥ 60 | ≥ 36 | 77.6 | 71 (ff_85_vdd1p08_cm0p68) | PASS | 53.7 | 49.7 (ss_85_vdd1p08_cm0p4) | PASS | 70.7 (ff_85_vdd1p32_cm0p4) PASS | 49.7 (ss_85_vdd1p08_cm0p4) PASS |
| Phase margin (unity-gain loop) | deg | ≥ 60 | ≥ 60 | 80.3 | 78.7 (ff_85_vdd1p32_cm0p4) | PASS | 87 | 85.8 (ff_m40_vdd1p32) | PASS | 78.3 (ff_85_vdd1p32_cm0p4) PASS | 84.7 (ff_m40_vdd1p32) PASS |
| Phase margin, worst Monte Carlo run | deg | ≥ 60 | ≥ 60 | n/m | 77.1 (mc fs_mismatch n=60) | PASS | n/m | 86.3 (mc ff_mismatch n=60) | PASS | 75.7 (mc ff_mismatch n=60) PASS | 85.1 (mc ff_mismatch n=60) PASS |
| Slew rate / slew rate of the class-A reference (conventional two-stage Miller OTA, same current), edge by edge (smaller of rising/rising, falling/falling) | x | ≥ 10 | ≥ 10 | 24.4 | 10.8 (ss_m40_vdd1p08) | PASS | 62.1 | 36.8 (ss_85_vdd1p08) | PASS | 9.62 (ss_m40_vdd1p08) FAIL | 36.5 (ss_85_vdd1p08) PASS |
| Input offset, |mean| + 3 sigma over Monte Carlo | mV | ≤ 10 | ≤ 10 | n/m | 7.57 (mc ss_mismatch n=60) | PASS | n/m | 6.6 (mc ss_mismatch n=60) | PASS | 7.96 (mc ff_mismatch n=60) PASS | 5.44 (mc tt_mismatch n=60) PASS |
| Core area (prBoundary) | um2 | ≤ 1500 | ≤ 1500 | 1190 | 1190 (layout) | PASS | 1411 | 1411 (layout) | PASS | 1190 (layout) PASS | 1411 (layout) PASS |
| Slew ratio, mixed edges: worse class-AB edge / worse class-A edge | x | - | - | 26.2 | 10.8 – 31.9 | REPORT | 62.1 | 36.8 – 92 | REPORT | 9.62 – 28.7 REPORT | 36.5 – 86.6 REPORT |
| Slew rate, rising (10-90 %) | V/us | - | - | 0.273 | 0.171 – 0.342 | REPORT | 1.31 | 0.731 – 1.97 | REPORT | 0.143 – 0.328 REPORT | 0.725 – 1.86 REPORT |
| Slew rate, falling (10-90 %) | V/us | - | - | 0.349 | 0.106 – 0.426 | REPORT | 1.48 | 1.02 – 2.19 | REPORT | 0.094 – 0.422 REPORT | 0.934 – 1.91 REPORT |
| 1 % settling, rising | us | - | - | 10 | 6.98 – 12 | REPORT | 1.59 | 0.422 – 3.03 | REPORT | 9.21 – 15.7 REPORT | 0.535 – 3.1 REPORT |
| 1 % settling, falling | us | - | - | 9.39 | 7.11 – 17.9 | REPORT | 2.56 | 1.46 – 3.53 | REPORT | 9.76 – 23.8 REPORT | 1.5 – 3.78 REPORT |
| Overshoot, rising 0.4 V step | % | - | - | 9.13 | 6.06 – 10.3 | REPORT | 2.81 | 0 – 23.5 | REPORT | 6.75 – 12.7 REPORT | 0 – 26.3 REPORT |
| Undershoot, falling 0.4 V step | % | - | - | 2.50e-07 | 4.09e-08 – 0.768 | REPORT | 36.3 | 32.2 – 43.2 | REPORT | 2.50e-07 – 4.24 REPORT | 33.5 – 42.7 REPORT |
| Current boost factor, sourcing: Iout,src,max / 2Ib | x | - | - | 523 | 230 – 914 | FAIL | 333 | 121 – 567 | REPORT | 244 – 986 REPORT | 121 – 567 REPORT |
| Current boost factor, sinking: Iout,snk,max / 2Ib | x | - | - | 60.5 | 12.9 – 139 | FAIL | 251 | 116 – 424 | REPORT | 14.2 – 143 REPORT | 116 – 424 REPORT |
| Boost, sourcing: Iout,src,max / the output stage's quiescent current | x | - | - | 305 | 140 – 541 | FAIL | 471 | 175 – 793 | REPORT | 153 – 712 REPORT | 175 – 793 REPORT |
| Boost, sinking: Iout,snk,max / the output stage's quiescent current | x | - | - | 35.3 | 7.83 – 82.5 | FAIL | 356 | 166 – 564 | REPORT | 8.88 – 103 REPORT | 166 – 564 REPORT |
| Current efficiency at the sourcing peak: Iout / I(VDD) |  | - | - | 0.996 | 0.993 – 0.998 | FAIL | 1 | 0.989 – 1 | REPORT | 0.994 – 0.998 REPORT | 0.989 – 1 REPORT |
| Current efficiency at the sinking peak: Iout / I(VSS) |  | - | - | 0.867 | 0.841 – 0.881 | FAIL | 0.798 | 0.766 – 0.799 | REPORT | 0.852 – 0.881 REPORT | 0.766 – 0.799 REPORT |
| PSRR+ at DC | dB | - | - | 63.2 | 56.1 – 75 | REPORT | 68 | 59.7 – 84.4 | REPORT | 55.9 – 73.7 REPORT | 59.7 – 84.4 REPORT |
| PSRR- at DC | dB | - | - | 79.6 | 72.1 – 86.2 | REPORT | 55.2 | 50.3 – 59.8 | REPORT | 71.8 – 85.8 REPORT | 50.3 – 59.8 REPORT |
| CMRR at DC | dB | - | - | 63.6 | 56.4 – 75.8 | REPORT | 82 | 72.2 – 124 | REPORT | 56 – 75.1 REPORT | 72.2 – 124 REPORT |
| Input-referred noise density at 1 kHz | nV/rtHz | - | - | 482 | 395 – 567 | REPORT | 305 | 229 – 373 | REPORT | 425 – 597 REPORT | 229 – 373 REPORT |
| Integrated input noise 1 Hz - 100 kHz | uVrms | - | - | 123 | 86.1 – 159 | REPORT | 38.7 | 29 – 47.5 | REPORT | 106 – 183 REPORT | 29 – 47.5 REPORT |
| THD, 1 kHz, 200 mVpp, unity gain | dB | - | - | -75.7 | -80.1 – -72.4 | REPORT | -91.5 | -95.3 – -87.7 | REPORT | -75.9 – -70 REPORT | -95.3 – -87.8 REPORT |

| | area µm² | width × height µm | kit DRC | KLayout LVS | Netgen LVS | GR.1 | MC.1 |
|---|---|---|---|---|---|---|---|
| two-stage ts_cl47 | 1190 | 33.1 × 35.9 | 0 | True | True | True | True |
| NL-CM cl47 | 1411 | 43.4 × 32.5 | 0 | True | True | True | True |

- two-stage `ts_cl47`: **FAIL**; fails boost_snk, boost_snk_q, boost_src, boost_src_q, ce_snk, ce_src, iq, iq_mc; post-layout fails sr_ratio.
  - cause in its report: schematic: bench iout_ss_85_vdd1p08 failed: ngspice run failed: gmin stepping failed: Warning: Dynamic gmin stepping failed | gmin stepping failed: Warning: True gmin stepping failed | source stepping failed: Warning: source stepping failed
  - cause in its report: schematic: bench iout_ss_m40_cm0p4 failed: ngspice run failed: gmin stepping failed: Warning: Dynamic gmin stepping failed | gmin stepping failed: Warning: True gmin stepping failed | source stepping failed: Warning: source stepping failed
- NL-CM `cl47`: **PASS**.

## 160 pF: every row (`ts_cl160` against `default`)

| row | unit | limit two-stage | limit NL-CM | two-stage typ | two-stage worst | | NL-CM typ | NL-CM worst | | two-stage post-layout worst | NL-CM post-layout worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Quiescent supply current (all branches, bias included) | uA | ≤ 2.5 | ≤ 2.5 | 1.91 | 2.23 (ff_85_vdd1p32_cm0p8) | PASS | 1.95 | 2.06 (ff_m40_vdd1p32_cm0p8) | PASS | 2.19 (ff_85_vdd1p32_cm0p8) PASS | 2.06 (ff_m40_vdd1p32_cm0p8) PASS |
| Quiescent supply current, highest Monte Carlo run (mismatch, each corner) | uA | ≤ 2.5 | ≤ 2.5 | n/m | 2.31 (mc ss_mismatch n=60) | PASS | n/m | 2.1 (mc ff_mismatch n=60) | PASS | 2.16 (mc ff_mismatch n=60) PASS | 2.13 (mc tt_mismatch n=60) PASS |
| Gain-bandwidth product (unity-gain loop), every load class | kHz | ≥ 10 | ≥ 21.4 | 18 | 13.2 (ss_85_vdd1p08_cm0p68) | PASS | 44.1 | 32.9 (ss_85_vdd1p08_cm0p4) | PASS | 10.3 (ss_85_vdd1p08_cm0p68) PASS | 32.9 (ss_85_vdd1p08_cm0p4) PASS |
| DC open-loop gain | dB | ≥ 60 | ≥ 36 | 75.3 | 64.2 (ff_85_vdd1p32_cm0p4) | PASS | 53.7 | 49.7 (ss_85_vdd1p08_cm0p4) | PASS | 64.7 (ff_85_vdd1p32_cm0p4) PASS | 49.7 (ss_85_vdd1p08_cm0p4) PASS |
| Phase margin (unity-gain loop) | deg | ≥ 60 | ≥ 60 | 75.2 | 72.4 (ff_85_vdd1p32_cm0p4) | PASS | 89.2 | 88.8 (ff_m40_vdd1p32) | PASS | 70.7 (ff_85_vdd1p32_cm0p4) PASS | 88.5 (ff_m40_vdd1p32) PASS |
| Phase margin, worst Monte Carlo run | deg | ≥ 60 | ≥ 60 | n/m | 72 (mc ff_mismatch n=60) | PASS | n/m | 89 (mc ff_mismatch n=60) | PASS | 70.6 (mc ff_mismatch n=60) PASS | 88.6 (mc ff_mismatch n=60) PASS |
| Slew rate / slew rate of the class-A reference (conventional two-stage Miller OTA, same current), edge by edge (smaller of rising/rising, falling/falling) | x | ≥ 10 | ≥ 10 | 23.6 | 13.4 (ss_85_vdd1p08) | PASS | 76.4 | 36.8 (ss_85_vdd1p08) | PASS | 12.1 (ss_85_vdd1p08) PASS | 37.3 (ss_85_vdd1p08) PASS |
| Input offset, |mean| + 3 sigma over Monte Carlo | mV | ≤ 10 | ≤ 10 | n/m | 8.26 (mc ss_mismatch n=60) | PASS | n/m | 6.6 (mc ss_mismatch n=60) | PASS | 7.98 (mc fs_mismatch n=60) PASS | 5.44 (mc tt_mismatch n=60) PASS |
| Core area (prBoundary) | um2 | ≤ 1500 | ≤ 1500 | 1383 | 1383 (layout) | PASS | 1411 | 1411 (layout) | PASS | 1383 (layout) PASS | 1411 (layout) PASS |
| Slew ratio, mixed edges: worse class-AB edge / worse class-A edge | x | - | - | 26.4 | 15.9 – 33.2 | REPORT | 76.4 | 36.8 – 129 | REPORT | 14.3 – 28.7 REPORT | 37.3 – 127 REPORT |
| Slew rate, rising (10-90 %) | V/us | - | - | 0.264 | 0.147 – 0.346 | REPORT | 0.471 | 0.215 – 0.813 | REPORT | 0.132 – 0.284 REPORT | 0.218 – 0.797 REPORT |
| Slew rate, falling (10-90 %) | V/us | - | - | 0.252 | 0.179 – 0.328 | REPORT | 0.705 | 0.526 – 1.03 | REPORT | 0.171 – 0.327 REPORT | 0.497 – 0.964 REPORT |
| 1 % settling, rising | us | - | - | 29.9 | 21.8 – 38.7 | REPORT | 5.62 | 0.694 – 10.7 | REPORT | 22.9 – 53.7 REPORT | 0.858 – 10.5 REPORT |
| 1 % settling, falling | us | - | - | 23.6 | 14.6 – 32.7 | REPORT | 6.16 | 1.36 – 10.7 | REPORT | 11.8 – 33.9 REPORT | 1.84 – 10.5 REPORT |
| Overshoot, rising 0.4 V step | % | - | - | 22.2 | 15.5 – 23.6 | REPORT | 0 | 0 – 5.84 | REPORT | 18.2 – 27.8 REPORT | 0 – 7.02 REPORT |
| Undershoot, falling 0.4 V step | % | - | - | 12.7 | 8.34 – 14.4 | REPORT | 28.5 | 12.8 – 34.2 | REPORT | 4.1 – 17.9 REPORT | 15.3 – 34.2 REPORT |
| Current boost factor, sourcing: Iout,src,max / 2Ib | x | - | - | 592 | 222 – 1031 | REPORT | 333 | 121 – 567 | REPORT | 230 – 1083 REPORT | 121 – 567 REPORT |
| Current boost factor, sinking: Iout,snk,max / 2Ib | x | - | - | 106 | 20.3 – 260 | REPORT | 251 | 116 – 424 | REPORT | 23 – 271 REPORT | 116 – 424 REPORT |
| Boost, sourcing: Iout,src,max / the output stage's quiescent current | x | - | - | 352 | 137 – 606 | REPORT | 471 | 175 – 793 | REPORT | 147 – 679 REPORT | 175 – 793 REPORT |
| Boost, sinking: Iout,snk,max / the output stage's quiescent current | x | - | - | 63 | 12.6 – 153 | REPORT | 356 | 166 – 564 | REPORT | 15.2 – 169 REPORT | 166 – 564 REPORT |
| Current efficiency at the sourcing peak: Iout / I(VDD) |  | - | - | 0.997 | 0.993 – 0.998 | REPORT | 1 | 0.989 – 1 | REPORT | 0.994 – 0.998 REPORT | 0.989 – 1 REPORT |
| Current efficiency at the sinking peak: Iout / I(VSS) |  | - | - | 0.925 | 0.908 – 0.933 | REPORT | 0.798 | 0.766 – 0.799 | REPORT | 0.915 – 0.934 REPORT | 0.766 – 0.799 REPORT |
| PSRR+ at DC | dB | - | - | 55.6 | 48.8 – 66.6 | REPORT | 68 | 59.7 – 84.4 | REPORT | 48.9 – 67 REPORT | 59.7 – 84.4 REPORT |
| PSRR- at DC | dB | - | - | 76.4 | 66.4 – 86 | REPORT | 55.2 | 50.3 – 59.8 | REPORT | 67.3 – 86.4 REPORT | 50.3 – 59.8 REPORT |
| CMRR at DC | dB | - | - | 55.7 | 48.7 – 67.6 | REPORT | 82 | 72.2 – 124 | REPORT | 48.8 – 68.9 REPORT | 72.2 – 124 REPORT |
| Input-referred noise density at 1 kHz | nV/rtHz | - | - | 693 | 540 – 852 | REPORT | 305 | 229 – 373 | REPORT | 535 – 941 REPORT | 229 – 373 REPORT |
| Integrated input noise 1 Hz - 100 kHz | uVrms | - | - | 271 | 184 – 369 | REPORT | 38.7 | 29 – 47.5 | REPORT | 186 – 447 REPORT | 29 – 47.5 REPORT |
| THD, 1 kHz, 200 mVpp, unity gain | dB | - | - | -60.7 | -64.2 – -57.5 | REPORT | -81.5 | -84 – -79.2 | REPORT | -65.8 – -53.8 REPORT | -84 – -79.2 REPORT |

| | area µm² | width × height µm | kit DRC | KLayout LVS | Netgen LVS | GR.1 | MC.1 |
|---|---|---|---|---|---|---|---|
| two-stage ts_cl160 | 1383 | 33.1 × 41.8 | 0 | True | True | True | True |
| NL-CM default | 1411 | 43.4 × 32.5 | 0 | True | True | True | True |

- two-stage `ts_cl160`: **PASS**.
- NL-CM `default`: **PASS**.

## Verdict (engineering judgement on the figures above, kept in docs/two-stage-verdict.md; included verbatim by the script)

Runs: the figures quoted in this verdict are those of the comparison committed in f8c8a51 (six full sign-offs,
2026-12-16), and the per-device currents of the last paragraph come from those sign-offs' op benches (committed in
5e99f0a, 2026-12-16); their command lines and cores were not recorded. The tables above come from later
sign-offs (committed in 6380727, 2026-12-17) and differ in places: the NL-CM's falling 1 % settling at 160 pF is
6.16 µs there (5.8 µs below), and the boosts over 2Ib are 333 / 251 for the NL-CM and 592 / 106 for ts_cl160
there (233 / 208 and 439 / 106 below).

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
  come out of the output stage's share: 1.43 and 1.07 µA instead of 1.60 µA). The hand analysis does not predict which
  branch grows at the cold corner (measured below: the adaptive bias's fold mirror); and its slew ratio against its own class-A reference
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

