# expect: the upper device M8C of the sink self-cascode (class AB: 4 x M7C's fingers) 88 finger(s)
# expect-field: mirror_ratio_k
# K = 4.199 gives M7C 22 fingers and M8C = 4 x M7C 88 (over 64): nlcm check passed it and generate then refused the sizing file's sizing.devices.M8C.ng (found by a fuzz of legal parameter sets, issue 27)
name = "k_m8c"
topology = "class_ab"
supply_mv = 1500
tail_current_pa = 806269
bias_ratio = 10
mirror_ratio_k = 4.199
load_class_pf = 160
cascode_ratio_x = 29.158

[lengths_nm]
input = 130
load = 1000
cascode = 1000
output = 1000
out_mirror = 8000
tail = 10000

[flavour]
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
