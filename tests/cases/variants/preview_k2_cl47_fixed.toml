# tools/preview.py's suggestion for tests/cases/variants/preview_k2_cl47.toml ("like the default but K = 2, 47 pF"),
# applied: the sign-off of this file shows that the suggestion passes (issue 20; docs: README "A variant").
name = "preview_k2_cl47_fixed"
topology = "class_ab"
supply_mv = 1200
tail_current_pa = 750_000
bias_ratio = 16
mirror_ratio_k = 2.0
vds3_mv = 40
load_class_pf = 47

[lengths_nm]
input = 2000
load = 700
cascode = 700
output = 700
out_mirror = 2000
tail = 7000

[flavour]
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
