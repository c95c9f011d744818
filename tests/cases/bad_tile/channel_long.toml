# expect: is 201 bytes, above the limit of 200
# expect-field: channel
# a channel variant name over the limit
name = "golden"
channel = "ccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccc"
channels = 8
pitch_nm = 54_000
rail_width_nm = 4_000
bank_wf_nm = 2_000
bank_l_nm = 8_000
bank_fingers = 2
channel_peak_ua = 230
