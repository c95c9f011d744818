# expect: invalid value: integer `-1`
# expect-field: bank_rows
# a negative row count
name = "golden"
channel = "golden_ab"
channels = 8
pitch_nm = 54_000
rail_width_nm = 4_000
bank_wf_nm = 2_000
bank_l_nm = 8_000
bank_fingers = 2
channel_peak_ua = 230
bank_rows = -1
