# The tile of the golden class-AB variant (tests/cases/golden/golden_ab.toml), for the cargo tests
# (crates/nlcm/tests/tile.rs); tests/cases/bad_tile/ holds copies with one bad field each.
name = "golden"
channel = "golden_ab"
channels = 8
pitch_nm = 54_000
rail_width_nm = 4_000
bank_wf_nm = 2_000
bank_l_nm = 8_000
bank_fingers = 2
channel_peak_ua = 230
