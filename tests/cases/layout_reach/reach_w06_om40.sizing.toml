# Sizing of variant "reach_w06_om40" by sizing/nlcm_hand.py -- computed, do not edit
variant = "reach_w06_om40"
params_hash = "fnv1a64:11aa689b3943aab4"
content_hash = "fnv1a64:0bc9aaa764a7e2db"
x = 9.184873

[predicted]
x = 9.18487
vds3_mv = 60
k1eff = 1.17071
k1eff_eq2 = 1.10887
gm3_ro3 = 7.49621
eq7_factor = 1.30787
gm1_us = 8.98327
gm_us = 13.7546
gbw_khz = 13.6819
dc_gain_db = 51.0058
iq_ua = 1.11402
iq_out_ua = 0.351212
sr_class_a_v_per_ms = 3.75
sr_eq11_v_per_ms = 0.658149
iout_max_ua = 125.674
iout_src_ua = 125.674
iout_snk_ua = 125.674
boost_cb = 209.457
sr_drive_v_per_ms = 785.465
sr_ratio = 209.457
offset_sigma_mv = 1.81208
offset_3sigma_mv = 5.43625
pole_a_khz = 1731.97
phase_margin_deg = 89.5474
c_a_ff = 665.442
gate_area_um2 = 450.95

[devices.M1]
wf_nm = 3000
l_nm = 2000
ng = 4
m = 1

[devices.M2]
wf_nm = 3000
l_nm = 2000
ng = 4
m = 1

[devices.M3]
wf_nm = 935
l_nm = 1000
ng = 8
m = 1

[devices.M3C]
wf_nm = 8590
l_nm = 1000
ng = 8
m = 1

[devices.M4]
wf_nm = 935
l_nm = 1000
ng = 8
m = 1

[devices.M4C]
wf_nm = 8590
l_nm = 1000
ng = 8
m = 1

[devices.M5]
wf_nm = 935
l_nm = 1000
ng = 8
m = 1

[devices.M6]
wf_nm = 935
l_nm = 1000
ng = 2
m = 1

[devices.M7]
wf_nm = 1190
l_nm = 4000
ng = 2
m = 1

[devices.M7C]
wf_nm = 4760
l_nm = 2000
ng = 2
m = 1

[devices.M8]
wf_nm = 1190
l_nm = 4000
ng = 8
m = 1

[devices.M8C]
wf_nm = 4760
l_nm = 2000
ng = 8
m = 1

[devices.MB]
wf_nm = 600
l_nm = 8000
ng = 1
m = 1

[devices.MD]
wf_nm = 3000
l_nm = 2000
ng = 2
m = 1

[devices.MT]
wf_nm = 600
l_nm = 8000
ng = 8
m = 1
