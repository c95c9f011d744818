# Planted fault for the bench/spec CI (benches/benches.mk): cascode ratio x shrunk to 1 (cascode_ratio_x = 1.0 instead of vds3_mv): the node-A pole moves toward the right half-plane, the phase-margin row must fail.
# A copy of variants/default.toml with only the fault changed (tests/test_bench_faults.py checks it).
# expect-fail: pm
# bench-plan: no-mc
name = "bench_x1"
topology = "class_ab"
supply_mv = 1200
tail_current_pa = 1_000_000   # 2Ib
bias_ratio = 16               # tail : bias-diode size ratio; Ibias = 2Ib / bias_ratio (16: docs/milestone2.md §4)
mirror_ratio_k = 1.0
cascode_ratio_x = 1.0          # FAULT: x = 1 instead of vds3_mv
load_class_pf = 160

[lengths_nm]
input = 2000        # M1/M2 (long for offset)
load = 1000         # M3/M4
cascode = 1000      # M3C/M4C
output = 1000       # M5/M6
out_mirror = 2000   # M7/M8, lower devices of the sink self-cascodes (M7C/M8C at half; docs/milestone3.md)
tail = 7000        # MT/MB (moderate inversion, long: tail mirror accuracy)

[flavour]
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
