# expect: maximum finger width
# expect-field: bias_ratio
# The default variant with one fault: bias_ratio = 1 at 2Ib = 4 uA: MB one 16 um finger
name = "default"
topology = "class_ab"
supply_mv = 1200
tail_current_pa = 4_000_000
bias_ratio = 1
mirror_ratio_k = 1.0
vds3_mv = 40                  # (40 mV keeps M3C/M4C within 64 fingers at 4 uA: the fault under test is MB)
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
