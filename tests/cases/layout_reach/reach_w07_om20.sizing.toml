# Sizing of variant "reach_w07_om20" by sizing/nlcm_hand.py -- computed, do not edit
variant = "reach_w07_om20"
params_hash = "fnv1a64:15637293ece22fb8"
content_hash = "fnv1a64:cb84399098e8edfd"
x = 9.184873

[predicted]
x = 9.18487
vds3_mv = 60
k1eff = 1.17071
k1eff_eq2 = 1.10887
gm3_ro3 = 7.49621
eq7_factor = 1.30787
gm1_us = 10.4805
gm_us = 16.047
gbw_khz = 15.9623
dc_gain_db = 51.0058
iq_ua = 1.29968
iq_out_ua = 0.409747
sr_class_a_v_per_ms = 4.375
sr_eq11_v_per_ms = 0.764918
iout_max_ua = 147.18
iout_src_ua = 147.18
iout_snk_ua = 147.18
boost_cb = 210.257
sr_drive_v_per_ms = 919.877
sr_ratio = 210.257
offset_sigma_mv = 2.27585
offset_3sigma_mv = 6.82756
pole_a_khz = 1733.33
phase_margin_deg = 89.4724
c_a_ff = 775.741
gate_area_um2 = 401.89

[devices.M1]
wf_nm = 3500
l_nm = 2000
ng = 4
m = 1

[devices.M2]
wf_nm = 3500
l_nm = 2000
ng = 4
m = 1

[devices.M3]
wf_nm = 1095
l_nm = 1000
ng = 8
m = 1

[devices.M3C]
wf_nm = 6705
l_nm = 1000
ng = 12
m = 1

[devices.M4]
wf_nm = 1095
l_nm = 1000
ng = 8
m = 1

[devices.M4C]
wf_nm = 6705
l_nm = 1000
ng = 12
m = 1

[devices.M5]
wf_nm = 1095
l_nm = 1000
ng = 8
m = 1

[devices.M6]
wf_nm = 1095
l_nm = 1000
ng = 2
m = 1

[devices.M7]
wf_nm = 695
l_nm = 2000
ng = 2
m = 1

[devices.M7C]
wf_nm = 2780
l_nm = 1000
ng = 2
m = 1

[devices.M8]
wf_nm = 695
l_nm = 2000
ng = 8
m = 1

[devices.M8C]
wf_nm = 2780
l_nm = 1000
ng = 8
m = 1

[devices.MB]
wf_nm = 700
l_nm = 8000
ng = 1
m = 1

[devices.MD]
wf_nm = 3500
l_nm = 2000
ng = 2
m = 1

[devices.MT]
wf_nm = 700
l_nm = 8000
ng = 8
m = 1
