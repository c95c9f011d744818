# Sizing of variant "reach_w10_om25" by sizing/nlcm_hand.py -- computed, do not edit
variant = "reach_w10_om25"
params_hash = "fnv1a64:8a36003142f668be"
content_hash = "fnv1a64:4c3fe9d5b87a69d8"
x = 9.184873

[predicted]
x = 9.18487
vds3_mv = 60
k1eff = 1.17071
k1eff_eq2 = 1.10887
gm3_ro3 = 7.49621
eq7_factor = 1.30787
gm1_us = 14.9721
gm_us = 22.9243
gbw_khz = 22.8032
dc_gain_db = 51.0058
iq_ua = 1.85669
iq_out_ua = 0.585353
sr_class_a_v_per_ms = 6.25
sr_eq11_v_per_ms = 1.09574
iout_max_ua = 209.681
iout_src_ua = 209.681
iout_snk_ua = 209.681
boost_cb = 209.681
sr_drive_v_per_ms = 1310.51
sr_ratio = 209.681
offset_sigma_mv = 1.68301
offset_3sigma_mv = 5.04904
pole_a_khz = 1751.89
phase_margin_deg = 89.2543
c_a_ff = 1096.46
gate_area_um2 = 606.76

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

[devices.M3C]
wf_nm = 9550
l_nm = 1000
ng = 12
m = 1

[devices.M4]
wf_nm = 1560
l_nm = 1000
ng = 8
m = 1

[devices.M4C]
wf_nm = 9550
l_nm = 1000
ng = 12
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
wf_nm = 1240
l_nm = 2500
ng = 2
m = 1

[devices.M7C]
wf_nm = 4960
l_nm = 1250
ng = 2
m = 1

[devices.M8]
wf_nm = 1240
l_nm = 2500
ng = 8
m = 1

[devices.M8C]
wf_nm = 4960
l_nm = 1250
ng = 8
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
