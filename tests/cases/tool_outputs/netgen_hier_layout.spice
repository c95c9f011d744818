* A hierarchical netlist for a Netgen comparison (tests/test_check_inputs.py): the cell pair (one NMOS)
* used twice under top, beside one PMOS; the first netlist of the comparison.
.subckt pair g d vss
X0 d g vss vss sg13_lv_nmos w=2u l=1u
.ends
.subckt top inp inn da db vss
Xp inp da vss pair
Xq inn db vss pair
X5 db da vss vss sg13_lv_pmos w=1u l=1u
.ends
