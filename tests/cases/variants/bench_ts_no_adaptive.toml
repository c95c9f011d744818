# Planted fault for the bench/spec CI (issue 11): the two-stage's adaptive bias disabled (MC left out, the
# tail MT gated from the bias line ibias as a fixed tail): the input stage slews at its fixed tail current
# over CC like the class-A reference, the slew-ratio row must fail.
# A copy of variants/ts_cl160.toml with only the name and the fault changed (tests/test_bench_faults.py).
# expect-fail: sr_ratio
# bench-plan: no-mc
# bench-plan: worst-of ts_cl160
name = "bench_ts_no_adaptive"
topology = "two_stage"
supply_mv = 1200
tail_current_pa = 1_000_000
bias_ratio = 16
load_class_pf = 160

[faults]
adaptive_bias_off = true
