# expect: = 312.5 nA into ibias is outside 61..160 nA
# expect-field: tail_current_pa
# the two-stage at 312.5 nA into ibias: two_stage_hand.py wrote MN with m = -2
name = "cl160"
topology = "two_stage"
supply_mv = 1200
tail_current_pa = 10_000_000   # the bench's 2Ib: with bias_ratio 16 the same 62.5 nA into ibias as the NL-CM default
bias_ratio = 32
load_class_pf = 160
