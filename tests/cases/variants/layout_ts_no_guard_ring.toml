# Planted layout fault "no_guard_ring" of the two-stage (issue 11): the input pair's guard ring left out (GR.1). The generator draws it, the netlists stay
# correct, so the named checks must FAIL and the others pass.
# A copy of variants/ts_cl160.toml with only the name and the fault changed.
# layout-expect-fail: ring
# layout-checks: drc,lvs,netgen,ring
# bench-plan: worst-of ts_cl160
name = "layout_ts_no_guard_ring"
topology = "two_stage"
supply_mv = 1200
tail_current_pa = 1_000_000
bias_ratio = 16
load_class_pf = 160

[faults]
layout = "no_guard_ring"
