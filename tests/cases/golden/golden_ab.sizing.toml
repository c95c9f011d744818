# Sizing of variant "golden_ab" by sizing/nlcm_hand.py -- computed, do not edit
variant = "golden_ab"
params_hash = "fnv1a64:3cd803d3ac73e1a2"
x = 9.184873

[predicted]
x = 9.18487
vds3_mv = 60
k1eff = 1.19348
k1eff_eq2 = 1.10887
gm3_ro3 = 7.49621
eq7_factor = 1.30787
gm1_us = 14.9721
gm_us = 23.3702
gbw_khz = 23.2468
dc_gain_db = 39.8259
iq_ua = 2.31848
iq_out_ua = 0.596739
sr_class_a_v_per_ms = 6.25
sr_eq11_v_per_ms = 1.70936
iout_max_ua = 37.762
boost_cb = 37.762
sr_drive_v_per_ms = 236.012
sr_ratio = 37.762
offset_sigma_mv = 1.53256
offset_3sigma_mv = 4.59769
pole_a_khz = 2705.66
phase_margin_deg = 89.5077
c_a_ff = 709.948
gate_area_um2 = 332.66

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
wf_nm = 2000
l_nm = 1000
ng = 4
m = 1

[devices.M3C]
wf_nm = 5650
l_nm = 1000
ng = 13
m = 1

[devices.M4]
wf_nm = 2000
l_nm = 1000
ng = 4
m = 1

[devices.M4C]
wf_nm = 5650
l_nm = 1000
ng = 13
m = 1

[devices.M5]
wf_nm = 2000
l_nm = 1000
ng = 4
m = 1

[devices.M6]
wf_nm = 2000
l_nm = 1000
ng = 4
m = 1

[devices.M7]
wf_nm = 2220
l_nm = 4000
ng = 1
m = 1

[devices.M8]
wf_nm = 2220
l_nm = 4000
ng = 1
m = 1

[devices.MB]
wf_nm = 500
l_nm = 8000
ng = 1
m = 1

[devices.MD]
wf_nm = 5000
l_nm = 2000
ng = 2
m = 1

[devices.MT]
wf_nm = 500
l_nm = 8000
ng = 8
m = 1
