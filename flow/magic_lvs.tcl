# Magic extraction for Netgen LVS of one OTA layout (flow/layout_check.py) or of a hierarchical block,
# the tile (flow/tile_check.py, flow/tile.mk), and optionally for parasitics (recipe: the flow notes, section 5, Magic extraction).
# Environment: LVS_GDS (input GDS), LVS_CELL (top cell), LVS_DIR (work folder),
#   LVS_HIER (1: one subcircuit per cell, the tile's OTA and bank stay subcircuits as in its schematic;
#             default 0: flat devices),
#   PEX (1: also a flat extraction with every coupling capacitance kept, cthresh 0, into <cell>_pex.spice).
# Output: $LVS_DIR/<cell>_magic.spice (devices only, ext2spice lvs, top cell as subcircuit).
source [file join [file dirname [info script]] magic_open.tcl]
set cell $env(LVS_CELL)
set hier [expr {[info exists env(LVS_HIER)] ? $env(LVS_HIER) : 0}]
set pex  [expr {[info exists env(PEX)] ? $env(PEX) : 0}]
open_top $env(LVS_GDS) $cell $env(LVS_DIR) MAGIC-LVS
extract do local
extract all
ext2spice lvs
ext2spice hierarchy [expr {$hier ? "on" : "off"}]
ext2spice subcircuit top on
ext2spice -o ${cell}_magic.spice
puts "MAGIC-LVS-DONE $cell"
if {$pex} {
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o ${cell}_pex.spice
    puts "MAGIC-PEX-DONE $cell"
}
quit -noprompt
