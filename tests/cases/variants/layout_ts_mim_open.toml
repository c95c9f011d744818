# Planted layout fault "mim_open" of the two-stage (issue 11): the MIM's Vmim array left out: the top plate (net nz) is open. The generator draws it, the netlists stay
# correct, so the named checks must FAIL and the others pass (the kit's own MIM.h, a MIM without a
# via over it, catches it too).
# A copy of variants/ts_cl160.toml with only the name and the fault changed.
# layout-expect-fail: drc,lvs,netgen
# layout-checks: drc,lvs,netgen,ring
# bench-plan: worst-of ts_cl160
name = "layout_ts_mim_open"
topology = "two_stage"
supply_mv = 1200
tail_current_pa = 1_000_000
bias_ratio = 16
load_class_pf = 160

[faults]
layout = "mim_open"
