# expect: invalid type: floating point
# expect-field: tail_current_pa
# the two-stage, tail_current_pa: tail_current_pa = 1e6
name = "cl160"
topology = "two_stage"
supply_mv = 1200
tail_current_pa = 1e6   # the bench's 2Ib: with bias_ratio 16 the same 62.5 nA into ibias as the NL-CM default
bias_ratio = 16
load_class_pf = 160
