# Magic extraction of a hierarchical block (the tile) for Netgen LVS, and optionally for parasitics.
# Environment: LVS_GDS (input GDS), LVS_CELL (top cell), LVS_DIR (work folder), PEX (1: also a flat
# extraction with every coupling capacitance kept, cthresh 0, into <cell>_pex.spice).
# Output: $LVS_DIR/<cell>_magic.spice (devices only, one subcircuit per cell: the OTA and the bank
# stay subcircuits, as in the schematic).
set gds  $env(LVS_GDS)
set cell $env(LVS_CELL)
set dir  $env(LVS_DIR)
set pex  [expr {[info exists env(PEX)] ? $env(PEX) : 0}]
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
ext2spice hierarchy on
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
