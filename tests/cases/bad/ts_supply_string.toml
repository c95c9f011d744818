# expect: invalid type: string
# expect-field: supply_mv
# the two-stage, supply_mv: supply_mv = "1.2 V"
name = "cl160"
topology = "two_stage"
supply_mv = "1.2 V"
tail_current_pa = 1_000_000   # the bench's 2Ib: with bias_ratio 16 the same 62.5 nA into ibias as the NL-CM default
bias_ratio = 16
load_class_pf = 160
