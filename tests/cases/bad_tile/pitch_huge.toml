# expect: above 1000000 nm
# expect-field: pitch_nm
# a pitch of 9 m
name = "golden"
channel = "golden_ab"
channels = 8
pitch_nm = 9_000_000_000_000
rail_width_nm = 4_000
bank_wf_nm = 2_000
bank_l_nm = 8_000
bank_fingers = 2
channel_peak_ua = 230
