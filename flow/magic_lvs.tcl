# Magic extraction for the Netgen LVS of one OTA layout (flow/layout.mk; recipe: flow-notes sec. 5).
# Environment: LVS_GDS (input GDS), LVS_CELL (top cell), LVS_DIR (work folder).
# Output: $LVS_DIR/<cell>_magic.spice (devices only, ext2spice lvs, top cell as subcircuit).
set gds  $env(LVS_GDS)
set cell $env(LVS_CELL)
set dir  $env(LVS_DIR)
file mkdir $dir
cd $dir
gds readonly true
gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts stderr "MAGIC-LVS-ERROR: top cell $cell not in $gds"
    quit -noprompt
}
load $cell
select top cell
expand
port makeall
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o ${cell}_magic.spice
puts "MAGIC-LVS-DONE $cell"
quit -noprompt
