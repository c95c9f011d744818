# expect: (line
# expect-field: load_class_pf
# the two-stage cut after `load_class_pf = `
name = "cl160"
topology = "two_stage"
supply_mv = 1200
tail_current_pa = 1_000_000   # the bench's 2Ib: with bias_ratio 16 the same 62.5 nA into ibias as the NL-CM default
bias_ratio = 16
load_class_pf = 