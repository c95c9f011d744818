# expect: above 90 mV
# expect-field: vds3_mv
# The default variant with one fault: VDS3 = 91 mV gives x = 32.8 > 32 (M3 saturated)
name = "default"
topology = "class_ab"
supply_mv = 1200
tail_current_pa = 1_000_000   # 2Ib
bias_ratio = 8                # tail : bias-diode size ratio; Ibias = 2Ib / bias_ratio
mirror_ratio_k = 1.0
vds3_mv = 91
load_class_pf = 160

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
