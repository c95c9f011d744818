# Planted tile fault "bias_open" (flow/tile.mk, make tile-ci): a copy of tiles/tile8_default.toml with only the
# name and the fault changed. The netlists stay correct; the layout is wrong.
name = "tile8_bias_open"
channel = "default"
channels = 8
pitch_nm = 46_000          # OTA cell 43.36 um wide + 2.64 um between cells
rail_width_nm = 4_000      # Metal5 vdd and vss rails
bank_wf_nm = 2_000         # bias bank unit PMOS: 2 fingers of 2 um x 8 um per device
bank_l_nm = 8_000
bank_fingers = 2
bank_rows = 8              # the bank in the row of channels, middle slot: 8 rows of 3 fingers, 2-D common centroid
channel_peak_ua = 230      # class-AB drive of one channel (milestone 3: 224.6 uA source peak at tt)
# tile-expect-fail: lvs,netgen
# tile-op-expect-fail: iq_spread,vos_3
# tile-mc-expect-fail: offset_3sigma_3
# tile-rows-expect-fail: gbw_3,offset_3
[faults]
bias_open = 3              # channel 3's bias line not joined to its bank track (Via4 left out)
