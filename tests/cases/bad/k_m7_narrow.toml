# expect: M7/M8
# expect-field: mirror_ratio_k
# The default variant with one fault: K = 0.1 with out_mirror 1 um: the sink mirror M7 finger falls to about 100 nm
name = "default"
topology = "class_ab"
supply_mv = 1200
tail_current_pa = 1_000_000   # 2Ib
bias_ratio = 8                # tail : bias-diode size ratio; Ibias = 2Ib / bias_ratio
mirror_ratio_k = 0.1
vds3_mv = 60                  # chosen M3/M4 drain-source voltage; sets the cascode ratio x
load_class_pf = 160

[lengths_nm]
input = 2000        # M1/M2 (long for offset)
load = 1000         # M3/M4
cascode = 1000      # M3C/M4C
output = 1000       # M5/M6
out_mirror = 1000   # (short: with K = 0.1 the sink mirror M7 falls below the minimum finger)
tail = 8000        # MT/MB (moderate inversion, long: tail mirror accuracy)

[flavour]
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
