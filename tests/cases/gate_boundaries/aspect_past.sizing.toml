# Sizing of variant "aspect_past" by sizing/nlcm_hand.py -- computed, do not edit
variant = "aspect_past"
params_hash = "fnv1a64:ccbbfd5e7c7a5e73"
content_hash = "fnv1a64:458be1986cdde68b"
x = 3.698621

[predicted]
x = 3.69862
vds3_mv = 40
k1eff = 1.37433
k1eff_eq2 = 1.27037
gm3_ro3 = 3.01862
eq7_factor = 1.99078
gm1_us = 14.9721
gm_us = 40.9635
gbw_khz = 40.7472
dc_gain_db = 54.655
iq_ua = 1.92146
iq_out_ua = 0.687166
sr_class_a_v_per_ms = 6.25
sr_eq11_v_per_ms = 2.46542
iout_max_ua = 209.681
iout_src_ua = 209.681
iout_snk_ua = 209.681
boost_cb = 209.681
sr_drive_v_per_ms = 1310.51
sr_ratio = 209.681
offset_sigma_mv = 1.29617
offset_3sigma_mv = 3.88851
pole_a_khz = 2219.54
phase_margin_deg = 88.9483
c_a_ff = 568.564
gate_area_um2 = 658.581

[devices.M1]
wf_nm = 4005
l_nm = 4005
ng = 10
m = 1

[devices.M2]
wf_nm = 4005
l_nm = 4005
ng = 10
m = 1

[devices.M3]
wf_nm = 1560
l_nm = 1000
ng = 8
m = 1

[devices.M3C]
wf_nm = 5770
l_nm = 1000
ng = 8
m = 1

[devices.M4]
wf_nm = 1560
l_nm = 1000
ng = 8
m = 1

[devices.M4C]
wf_nm = 5770
l_nm = 1000
ng = 8
m = 1

[devices.M5]
wf_nm = 1560
l_nm = 1000
ng = 8
m = 1

[devices.M6]
wf_nm = 1560
l_nm = 1000
ng = 2
m = 1

[devices.M7]
wf_nm = 1135
l_nm = 2000
ng = 2
m = 1

[devices.M7C]
wf_nm = 4540
l_nm = 1000
ng = 2
m = 1

[devices.M8]
wf_nm = 1135
l_nm = 2000
ng = 8
m = 1

[devices.M8C]
wf_nm = 4540
l_nm = 1000
ng = 8
m = 1

[devices.MB]
wf_nm = 440
l_nm = 7000
ng = 1
m = 1

[devices.MD]
wf_nm = 4005
l_nm = 4005
ng = 2
m = 1

[devices.MT]
wf_nm = 440
l_nm = 7000
ng = 16
m = 1
