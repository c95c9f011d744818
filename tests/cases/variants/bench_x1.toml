# A test case of the planted bench faults (tests/faults/list.toml, [[bench_fault]] x1; run by make bench-faults):
# the specification's "x = 1 on the phase-margin row". x is a parameter of the product (cascode_ratio_x), so this
# is a legal parameter set, generated as any user's, not a damage: the default's file with cascode_ratio_x = 1.0
# in place of vds3_mv. The node-A pole moves toward the right half-plane; the phase-margin row must fail.
# (tests/test_bench_faults.py holds it to variants/default.toml; the row it must fail is its list entry's.)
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
