# expect: unknown field `layout`
# expect-field: faults.layout
# args: --test-faults
# with --test-faults: a layout fault in the two-stage's [faults] table (the generator draws none for the
# two-stage: its layout faults are damages on copies of the GDS, tests/faults/list.toml)
name = "cl160"
topology = "two_stage"
supply_mv = 1200
tail_current_pa = 1_000_000   # the bench's 2Ib: with bias_ratio 16 the same 62.5 nA into ibias as the NL-CM default
bias_ratio = 16
load_class_pf = 160

[faults]
layout = "short_all"
