# expect: unless --test-faults is given
# expect-field: faults
# an empty [faults] table in a two-stage variant, without --test-faults (the generator draws no two-stage fault:
# a key in it is refused as unknown, ts_faults_flag_unknown.toml)
name = "cl160"
topology = "two_stage"
supply_mv = 1200
tail_current_pa = 1_000_000   # the bench's 2Ib: with bias_ratio 16 the same 62.5 nA into ibias as the NL-CM default
bias_ratio = 16
load_class_pf = 160

[faults]
