# A user's variant of issue 30's kind: K = 3 at 47 pF, 2Ib = 0.5 uA, bias ratio 8, load, cascode and output
# lengths shorter than the family's (600 nm), a longer input pair (3 um, for the offset row) and a 6 um tail
# (for the area row: 1484 um2 drawn); `make preview` accepts it. A corner of the cross-check's design space
# (K between the family's 2 and 4, lengths off the family's ladder): the cross-check's short form runs on
# it in `make test` (crosscheck-ci).
name = "xc_k3_cl47"
topology = "class_ab"
supply_mv = 1200
tail_current_pa = 500_000   # 2Ib
bias_ratio = 8
mirror_ratio_k = 3.0
vds3_mv = 40
load_class_pf = 47

[lengths_nm]
input = 3000
load = 600
cascode = 600
output = 600
out_mirror = 2000
tail = 6000
