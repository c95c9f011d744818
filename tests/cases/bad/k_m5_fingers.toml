# expect: more than the 64 fingers
# expect-field: mirror_ratio_k
# The default variant with one fault: K = 16 with 2Ib = 2 uA: M5 would need 112 fingers
name = "default"
topology = "class_ab"
supply_mv = 1200
tail_current_pa = 2_000_000
bias_ratio = 8                # tail : bias-diode size ratio; Ibias = 2Ib / bias_ratio
mirror_ratio_k = 16.0
vds3_mv = 60                  # chosen M3/M4 drain-source voltage; sets the cascode ratio x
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
