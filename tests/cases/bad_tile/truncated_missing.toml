# expect: missing field `channel_peak_ua`
# expect-field: channel_peak_ua
# the file cut before its last key
name = "golden"
channel = "golden_ab"
channels = 8
pitch_nm = 54_000
rail_width_nm = 4_000
bank_wf_nm = 2_000
bank_l_nm = 8_000
bank_fingers = 2

