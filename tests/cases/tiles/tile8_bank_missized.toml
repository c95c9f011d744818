# Planted tile fault "bank_missized" (flow/tile.mk, make tile-ci): a copy of tiles/tile8_default.toml with only the
# name and the fault changed. The netlists stay correct; the layout is wrong.
name = "tile8_bank_missized"
channel = "default"
channels = 8
pitch_nm = 46_000          # OTA cell 43.36 um wide + 2.64 um between cells
rail_width_nm = 4_000      # Metal5 vdd and vss rails
bank_wf_nm = 2_000         # bias bank unit PMOS: 2 fingers of 2 um x 8 um per device
bank_l_nm = 8_000
bank_fingers = 2
bank_rows = 1              # (the default has 8, in the row: the fault's 2x-wide outputs make the bank too tall for that slot, so this copy keeps the bank in its own band, below the row)
channel_peak_ua = 230      # class-AB drive of one channel (milestone 3: 224.6 uA source peak at tt)
# tile-expect-fail: lvs,netgen
# tile-op-expect-fail: iq_tile
# tile-mc-expect-fail: iq_mc_*,iq_tile_mc
[faults]
bank_missized = true        # every bank output drawn twice as wide as the netlist says
