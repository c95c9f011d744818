# expect: width per finger 100 nm is outside
# expect-field: sizing.devices.M1.wf_nm
variant = "default"
x = 9.0
[devices.M1]
wf_nm = 100
l_nm = 2000
ng = 4
