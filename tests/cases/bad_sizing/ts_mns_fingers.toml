# expect: but MN has
# expect-field: sizing.devices.MNS.m
# variant: designs/two_stage/variants/ts_cl160.toml
# the output self-cascode's halves unequal
variant = "cl160"
params_hash = "fnv1a64:1852162498de5eb1"
content_hash = "fnv1a64:dbc0a1d330ccc281"

[predicted]
iq_ua = 1.80219
i1_na = 6.08474
i_y_na = 9.1271
i_c_na = 21.2966
ibn_na = 36.5084
i_out_ua = 1.60279
gm1_us = 0.182203
gm_p_us = 44.1193
cc_pf = 1.49784
rz_kohm = 33.9987
gbw_gm1_cc_khz = 19.3602
gbw_khz = 17.9231
p2_khz = 43.8863
z_ff_khz = 111.618
p_d2_khz = 129.602
pm_deg = 71.7876
a1_db = 39.2848
a2_db = 43.6277
dc_gain_db = 82.9125
sr_a_rise_v_us = 0.012187
sr_a_fall_v_us = 0.0107332
sr_a_v_us = 0.0107332
sr_ab_rise_ceiling_v_us = 6.0742
sr_ab_fall_ceiling_v_us = 4.77654
t_boost_us = 0.420423
offset_3sigma_mv = 6.58977
gate_area_um2 = 386.2
mim_area_um2 = 998.56
iq_class_a_ua = 1.79806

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

[devices.MNP]
wf_nm = 1000
l_nm = 4000
ng = 1
m = 1

[devices.MNPS]
wf_nm = 1000
l_nm = 4000
ng = 1
m = 1

[devices.MPB]
wf_nm = 2000
l_nm = 4000
ng = 1
m = 2

[devices.MPY]
wf_nm = 2000
l_nm = 4000
ng = 1
m = 1

[devices.MC]
wf_nm = 150
l_nm = 4000
ng = 1
m = 1

[devices.MCD]
wf_nm = 1000
l_nm = 1000
ng = 1
m = 1

[devices.MCM]
wf_nm = 1000
l_nm = 1000
ng = 1
m = 1

[devices.MTD]
wf_nm = 500
l_nm = 4000
ng = 1
m = 1

[devices.MT]
wf_nm = 500
l_nm = 2000
ng = 1
m = 1

[devices.MR2]
wf_nm = 3000
l_nm = 2000
ng = 1
m = 1

[devices.MR1]
wf_nm = 3000
l_nm = 2000
ng = 1
m = 1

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

[devices.MQ]
wf_nm = 2000
l_nm = 4000
ng = 1
m = 3

[devices.MPN]
wf_nm = 2000
l_nm = 4000
ng = 1
m = 4

[devices.MND]
wf_nm = 800
l_nm = 4000
ng = 1
m = 1

[devices.MNDS]
wf_nm = 800
l_nm = 4000
ng = 1
m = 1

[devices.MN]
wf_nm = 800
l_nm = 4000
ng = 1
m = 28

[devices.MNS]
wf_nm = 800
l_nm = 4000
ng = 1
m = 1

[devices.MP]
wf_nm = 9000
l_nm = 1000
ng = 3
m = 1

[devices.CY]
wf_nm = 2000
l_nm = 2000
ng = 1
m = 1

[passives.RZ]
w_nm = 500
l_nm = 11500

[passives.CC]
w_nm = 31600
l_nm = 31600
