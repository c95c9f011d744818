# expect: is below the OTA width
# expect-field: pitch_nm
# check: ok (judged against the OTA cell and the channel variant: nlcm tile only)
# The golden tile (tests/cases/tiles/tile_golden.toml) with one fault
name = "golden"
channel = "golden_ab"
channels = 8
pitch_nm = 30_000
rail_width_nm = 4_000
bank_wf_nm = 2_000
bank_l_nm = 8_000
bank_fingers = 2
channel_peak_ua = 230
