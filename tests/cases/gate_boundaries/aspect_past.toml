# Gate boundary case (tests/test_gate_boundaries.py): variants/default.toml with lengths_nm.input = 4005 nm.
# The generator's aspect-ratio refusal (2:1, crates/nlcm/src/layout/cell.rs MAX_ASPECT) across one 5 nm step of
# the input length: 4000 nm draws 80.68 x 44.325 um (1.82:1, written), 4005 nm draws 99.51 x 43.33 um (2.30:1,
# refused): no layout of this generator lies between. Sizing beside it (sizing/nlcm_hand.py on build/char.json).
name = "aspect_past"
topology = "class_ab"
supply_mv = 1200
tail_current_pa = 1_000_000   # 2Ib
bias_ratio = 16               # tail : bias-diode size ratio; Ibias = 2Ib / bias_ratio (16: docs/milestone2.md §4)
mirror_ratio_k = 1.0
vds3_mv = 40                  # chosen M3/M4 drain-source voltage; sets x (docs/milestone1.md; 40 mV: docs/milestone3.md)
load_class_pf = 160

[lengths_nm]
input = 4005        # M1/M2 (long for offset)
load = 1000         # M3/M4
cascode = 1000      # M3C/M4C
output = 1000       # M5/M6
out_mirror = 2000   # M7/M8, lower devices of the sink self-cascodes (M7C/M8C at half; docs/milestone3.md)
tail = 7000        # MT/MB (moderate inversion, long: tail mirror accuracy)

[flavour]
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
