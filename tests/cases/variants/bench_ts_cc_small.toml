# Planted fault for the bench/spec CI (issue 11): the two-stage's Miller capacitor shrunk 4x (both MIM sides
# halved, 15.8 x 15.8 um): gm1/CC rises above the output pole gm_MP/CL, the phase-margin row must fail.
# A copy of variants/ts_cl160.toml with only the name and the fault changed (tests/test_bench_faults.py).
# expect-fail: pm
# bench-plan: no-mc
# bench-plan: worst-of ts_cl160
name = "bench_ts_cc_small"
topology = "two_stage"
supply_mv = 1200
tail_current_pa = 1_000_000
bias_ratio = 16
load_class_pf = 160

[faults]
cc_side_scale = 0.5
