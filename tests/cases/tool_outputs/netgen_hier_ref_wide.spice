* The schematic side of tests/cases/tool_outputs/netgen_hier_layout.spice with the NMOS of cell pair 3 um wide
* (the layout has 2 um): one property error, inside the subcell.
.subckt pair g d vss
XM1 d g vss vss sg13_lv_nmos w=3u l=1u
.ends
.subckt top inp inn da db vss
Xp inp da vss pair
Xq inn db vss pair
XM5 db da vss vss sg13_lv_pmos w=1u l=1u
.ends
