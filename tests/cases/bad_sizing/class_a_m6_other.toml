# expect: class A: M6 = M5
# expect-field: sizing.devices.M6.wf_nm
# variant: tests/cases/golden/golden_a.toml
# class A: M6 unlike M5
variant = "golden_a"
params_hash = "fnv1a64:dda623fa42fb15e2"
content_hash = "fnv1a64:799f9821dceda8ec"
x = 9.184873

[predicted]
x = 9.18487
vds3_mv = 60
k1eff = 1
k1eff_eq2 = 1
gm3_ro3 = inf
eq7_factor = 1
gm1_us = 14.9721
gm_us = 14.9721
gbw_khz = 14.893
dc_gain_db = 39.464
iq_ua = 2.125
iq_out_ua = 0.5
sr_class_a_v_per_ms = 6.25
sr_eq11_v_per_ms = 1.09574
iout_max_ua = 1
iout_src_ua = 1
iout_snk_ua = 1
boost_cb = 1
sr_drive_v_per_ms = 6.25
sr_ratio = 1
offset_sigma_mv = 1.76469
offset_3sigma_mv = 5.29408
pole_a_khz = 11821.2
phase_margin_deg = 89.9278
c_a_ff = 212.522
gate_area_um2 = 301.92

[devices.M1]
wf_nm = 5000
l_nm = 2000
ng = 4
m = 1

[devices.M2]
wf_nm = 5000
l_nm = 2000
ng = 4
m = 1

[devices.M3]
wf_nm = 1560
l_nm = 1000
ng = 8
m = 1

[devices.M4]
wf_nm = 1560
l_nm = 1000
ng = 8
m = 1

[devices.M5]
wf_nm = 1560
l_nm = 1000
ng = 8
m = 1

[devices.M6]
wf_nm = 1000
l_nm = 1000
ng = 8
m = 1

[devices.M7]
wf_nm = 500
l_nm = 4000
ng = 2
m = 1

[devices.M8]
wf_nm = 500
l_nm = 4000
ng = 2
m = 1

[devices.MB]
wf_nm = 1000
l_nm = 8000
ng = 1
m = 1

[devices.MD]
wf_nm = 5000
l_nm = 2000
ng = 2
m = 1

[devices.MT]
wf_nm = 1000
l_nm = 8000
ng = 8
m = 1
