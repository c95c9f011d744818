# expect: unknown field `mirror_ratio_k`
# expect-field: mirror_ratio_k
# the two-stage, mirror_ratio_k: load_class_pf = 160
name = "cl160"
topology = "two_stage"
supply_mv = 1200
tail_current_pa = 1_000_000   # the bench's 2Ib: with bias_ratio 16 the same 62.5 nA into ibias as the NL-CM default
bias_ratio = 16
load_class_pf = 160
mirror_ratio_k = 1.0
