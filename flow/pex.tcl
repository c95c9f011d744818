# Magic parasitic extraction of one OTA layout (flow/pex.mk runs it; see flow/pex.mk for the recipe).
# Environment: PEX_GDS (input GDS), PEX_CELL (top cell), PEX_DIR (work folder, gets the .ext files),
#              PEX_RC (1: also try resistance extraction into <cell>_rc.spice; default 0).
# Output in PEX_DIR: <cell>_raw.spice (devices with AS/AD/PS/PD + every parasitic capacitance,
# coupling included, cthresh 0), <cell>_lvs.spice (devices only), [<cell>_rc.spice].
# Resistance (PEX_RC=1, measured on the default layout): extresist gives 231 resistors (signal nets
# <= 0.3 kOhm in all, vss up to 1.8 kOhm through tap diffusion), but its netlist lumps every coupling
# capacitance to vss (a-b coupling 17-23 fF gone, C to vss 378 fF vs 98 fF) and drops C(tail) from
# 28 to 10 fF, so it is kept for inspection only; the benches use the C-only netlist (R*C < 1 ns, i.e.
# poles beyond 100 MHz, far above p2 ~ 3 MHz, so leaving R out does not matter here).
# Recipe and gotchas: the flow notes, section 5 (Magic extraction) (port makeall, ext2spice subcircuit top on,
# no gds flatglob).
source [file join [file dirname [info script]] magic_open.tcl]
set cell $env(PEX_CELL)
set rc   [expr {[info exists env(PEX_RC)] ? $env(PEX_RC) : 0}]
open_top $env(PEX_GDS) $cell $env(PEX_DIR) PEX

extract style ngspice
extract do local
extract do capacitance
extract do coupling
extract do adjust
extract all

# devices only (for the device cross-check in flow/pex_wrap.py)
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice -o ${cell}_lvs.spice

# devices + parasitic capacitance, coupling included
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice merge none
ext2spice extresist off
ext2spice -o ${cell}_raw.spice

if {$rc} {
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice cthresh 0
    ext2spice -o ${cell}_rc.spice
}
puts "PEX-DONE $cell"
quit -noprompt
