# Planted layout fault "dummy_moved" (flow/layout.mk, make layout-ci): the generator draws it, the netlists
# stay correct, so the named check must FAIL and the others pass.
# A copy of variants/default.toml with only the name and the fault changed.
# layout-expect-fail: match
# layout-checks: drc,lvs,netgen,ring,match
name = "layout_dummy_moved"
topology = "class_ab"
supply_mv = 1200
tail_current_pa = 1_000_000   # 2Ib
bias_ratio = 16               # tail : bias-diode size ratio; Ibias = 2Ib / bias_ratio (16: docs/milestone2.md §4)
mirror_ratio_k = 1.0
vds3_mv = 55                  # chosen M3/M4 drain-source voltage; sets x (docs/milestone1.md; 55 mV: docs/milestone2.md §5)
load_class_pf = 160

[lengths_nm]
input = 2000        # M1/M2 (long for offset)
load = 1000         # M3/M4
cascode = 1000      # M3C/M4C
output = 1000       # M5/M6
out_mirror = 4000   # M7/M8 (NMOS: long for Early voltage)
tail = 7000        # MT/MB (moderate inversion, long: tail mirror accuracy)

[flavour]
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"

[faults]
layout = "dummy_moved"
