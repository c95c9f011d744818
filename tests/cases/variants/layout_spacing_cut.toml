# Planted layout fault "spacing_cut" of the generator's old route: nlcm --test-faults draws it, the netlists stay
# correct, so the named check must FAIL and the others pass (make layout-expect-fail VARIANT=layout_spacing_cut).
# make layout-ci no longer runs this file: CI plants the fault as a damage on a copy of the default's GDS
# (tests/faults/list.toml, id spacing_cut). The file stays while tools/unmet.py reads the fault's failing checks
# from its layout-expect-fail line.
# A copy of variants/default.toml with only the name and the fault changed.
# layout-expect-fail: drc
# layout-checks: drc,lvs,ring
name = "layout_spacing_cut"
topology = "class_ab"
supply_mv = 1200
tail_current_pa = 1_000_000   # 2Ib
bias_ratio = 16               # tail : bias-diode size ratio; Ibias = 2Ib / bias_ratio (16: docs/milestone2.md §4)
mirror_ratio_k = 1.0
vds3_mv = 40                  # chosen M3/M4 drain-source voltage; sets x (docs/milestone1.md; 40 mV: docs/milestone3.md)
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

[faults]
layout = "spacing_cut"
