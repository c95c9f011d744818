# Shared opening of the Magic scripts (flow/magic_lvs.tcl, flow/pex.tcl): read the GDS read-only into
# the folder dir, stop with "<tag>-ERROR" if the top cell is missing, load it with every label a port
# (the flow notes, section 5, Magic extraction: port makeall, no gds flatglob).
proc open_top {gds cell dir tag} {
    file mkdir $dir
    cd $dir
    gds readonly true
    gds read $gds
    if {[lsearch [cellname list allcells] $cell] < 0} {
        puts stderr "$tag-ERROR: top cell $cell not in $gds"
        quit -noprompt
    }
    load $cell
    select top cell
    expand
    port makeall
}
