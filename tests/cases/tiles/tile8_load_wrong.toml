# Planted tile fault "load_wrong" (flow/tile.mk, make tile-ci): tiles/tile8_default.toml unchanged but for the
# name; the bench loads channel 3 with 470 pF instead of its 160 pF load class. A single-stage OTA is
# compensated by its load, so channel 3's GBW (Gm / CL) falls below its row and only there.
name = "tile8_load_wrong"
channel = "default"
channels = 8
pitch_nm = 46_000          # OTA cell 43.36 um wide + 2.64 um between cells
rail_width_nm = 4_000      # Metal5 vdd and vss rails
bank_wf_nm = 2_000         # bias bank unit PMOS: 2 fingers of 2 um x 8 um per device
bank_l_nm = 8_000
bank_fingers = 2
bank_rows = 8              # the bank in the row of channels, middle slot: 8 rows of 3 fingers, 2-D common centroid
channel_peak_ua = 230      # class-AB drive of one channel (milestone 3: 224.6 uA source peak at tt)
# tile-rows-load: 3:470
# tile-rows-expect-fail: gbw_3
