# expect: must be in (0, 10000] uA
# expect-field: channel_peak_ua
# the peak current NaN
name = "golden"
channel = "golden_ab"
channels = 8
pitch_nm = 54_000
rail_width_nm = 4_000
bank_wf_nm = 2_000
bank_l_nm = 8_000
bank_fingers = 2
channel_peak_ua = nan
