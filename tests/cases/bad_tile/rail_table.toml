# expect: invalid type: map
# expect-field: rail_width_nm
# the rail width as a table
name = "golden"
channel = "golden_ab"
channels = 8
pitch_nm = 54_000
rail_width_nm = { nm = 4000 }
bank_wf_nm = 2_000
bank_l_nm = 8_000
bank_fingers = 2
channel_peak_ua = 230
