# expect: must be even
# expect-field: bank_fingers
# The golden tile (tests/cases/tiles/tile_golden.toml) with one fault
name = "golden"
channel = "golden_ab"
channels = 8
pitch_nm = 54_000
rail_width_nm = 4_000
bank_wf_nm = 2_000
bank_l_nm = 8_000
bank_fingers = 3
channel_peak_ua = 230
