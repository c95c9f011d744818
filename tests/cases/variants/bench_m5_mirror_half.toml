# Planted fault for the bench/spec CI (benches/benches.mk): the brief's "Halving M5 must drop GBW below its limit",
# read as the mirror output M5 of the paper's Fig. 1 (M3 -> M5 sets the mirror ratio K): faults.m5_mirror_scale =
# 0.5 halves M5 and the sink-path device the generator derives from it (M6 = M5/4), so both output branches
# carry half the current and Gm = gm1 K1eff (eq. 7) falls with K. The device-alone reading stays planted too
# (bench_m5_half.toml, caught on the offset row: it unbalances the branches, GBW barely moves). GBW's limit
# stays as fixed at milestone 1 (21.4 kHz x 300.15 K/T into 160 pF); the short form holds GBW at the default's
# worst condition (spec/worst_conditions.toml: ss 85 C, 1.08 V, CM 0.4 V), where this fault fails it.
# Attempts to make GBW fail (recorded; the limit never moved):
#   1. milestone 1-2 circuit (one-sided class-AB), M5 alone halved: caught on the GBW row (commit a12c830).
#   2. milestone 3 two-way drive, M5 alone halved: GBW 35.7 kHz at tt 27 C and 26.6 kHz at ss 85 C 1.08 V CM 0.4 V,
#      above the limit; caught on the offset row only (bench_m5_half.toml, commit 2c4ecd3).
#   3. this file, M5 and M6 = M5/4 halved: GBW 17.07 kHz at ss 85 C, 1.08 V, CM 0.4 V against 17.93 kHz (measured
#      2026-12-17 in the short form; 35.98 / 23.77 kHz at tt 27 C for 1 / 2 in issue 24's independent bench).
# A copy of variants/default.toml with only the fault changed (tests/test_bench_faults.py checks it).
# expect-fail: gbw
# bench-plan: no-mc
name = "bench_m5_mirror_half"
topology = "class_ab"
supply_mv = 1200
tail_current_pa = 1_000_000   # 2Ib
bias_ratio = 16               # tail : bias-diode size ratio; Ibias = 2Ib / bias_ratio (16: docs/milestone2.md §4)
mirror_ratio_k = 1.0
vds3_mv = 40                  # chosen M3/M4 drain-source voltage; sets x (docs/milestone1.md; 40 mV: docs/milestone3.md)
load_class_pf = 160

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

[faults]
m5_mirror_scale = 0.5          # FAULT: the mirror output M5 halved, and M6 = M5/4 with it
