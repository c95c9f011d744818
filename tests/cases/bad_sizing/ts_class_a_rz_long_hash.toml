# expect: its content hashes to
# expect-field: sizing.content_hash
# variant: designs/two_stage/variants/ts_cl160_class_a.toml
# the class-A reference's resistor lengthened (no predictions to hold it to: the content hash)
variant = "cl160_class_a"
params_hash = "fnv1a64:e12539e18235437f"
content_hash = "fnv1a64:03ac1f1509bf890b"

[devices.MB]
wf_nm = 1000
l_nm = 4000
ng = 1
m = 4

[devices.MBS]
wf_nm = 1000
l_nm = 4000
ng = 1
m = 4

[devices.M1]
wf_nm = 2000
l_nm = 2000
ng = 1
m = 1

[devices.M1S]
wf_nm = 2000
l_nm = 2000
ng = 1
m = 1

[devices.M2]
wf_nm = 2000
l_nm = 2000
ng = 1
m = 1

[devices.M2S]
wf_nm = 2000
l_nm = 2000
ng = 1
m = 1

[devices.M3]
wf_nm = 2000
l_nm = 4000
ng = 1
m = 1

[devices.M4]
wf_nm = 2000
l_nm = 4000
ng = 1
m = 1

[devices.MP]
wf_nm = 9000
l_nm = 1000
ng = 3
m = 1

[devices.MT]
wf_nm = 1000
l_nm = 4000
ng = 1
m = 1

[devices.MTS]
wf_nm = 1000
l_nm = 4000
ng = 1
m = 1

[devices.MN]
wf_nm = 1000
l_nm = 4000
ng = 1
m = 105

[devices.MNS]
wf_nm = 1000
l_nm = 4000
ng = 1
m = 105

[passives.RZ]
w_nm = 500
l_nm = 200000

[passives.CC]
w_nm = 31600
l_nm = 31600
