# expect: unless --test-faults is given
# expect-field: faults
# the faults as an inline table
name = "golden_ab"
topology = "class_ab"
supply_mv = 1200
tail_current_pa = 1_000_000   # 2Ib
bias_ratio = 8                # tail : bias-diode size ratio; Ibias = 2Ib / bias_ratio
mirror_ratio_k = 1.0
vds3_mv = 60                  # chosen M3/M4 drain-source voltage; sets the cascode ratio x (docs/milestone1.md)
load_class_pf = 160
faults = { layout = "cap_node_a" }

[lengths_nm]
input = 2000        # M1/M2 (long for offset)
load = 1000         # M3/M4
cascode = 1000      # M3C/M4C
output = 1000       # M5/M6
out_mirror = 4000   # M7/M8 (NMOS: long for Early voltage)
tail = 8000        # MT/MB (moderate inversion, long: tail mirror accuracy)

[flavour]
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
