# A user's first try (issue 20): "like the default but K = 2, 47 pF". tools/preview.py must refuse it in seconds
# (predicted Iq over the row, drawn area over the area row) with a suggestion that passes (tests/test_preview.py).
# Default variant: the brief's starting point (K = 1, 2Ib = 1 uA, 160 pF load class).
name = "preview_k2_cl47"
topology = "class_ab"
supply_mv = 1200
tail_current_pa = 1_000_000   # 2Ib
bias_ratio = 16               # tail : bias-diode size ratio; Ibias = 2Ib / bias_ratio (16: docs/milestone2.md §4)
mirror_ratio_k = 2.0
vds3_mv = 40                  # chosen M3/M4 drain-source voltage; sets x (docs/milestone1.md; 40 mV: docs/milestone3.md)
load_class_pf = 47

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
