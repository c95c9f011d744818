# Layout reach case (crates/nlcm/tests/layout_reach.rs): golden_ab with 2Ib and lengths_nm.out_mirror changed,
# values the family chooser's ladders reach (sizing/family.py). Tail fingers 0.6 um with the dummy MDT, output mirror in five rows.
name = "reach_w06_om40"
topology = "class_ab"
supply_mv = 1200
tail_current_pa = 600_000   # 2Ib
bias_ratio = 8                # tail : bias-diode size ratio; Ibias = 2Ib / bias_ratio
mirror_ratio_k = 1.0
vds3_mv = 60                  # chosen M3/M4 drain-source voltage; sets the cascode ratio x (docs/milestone1.md)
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
