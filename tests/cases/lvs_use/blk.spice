* made-up block for tests/test_lvs_use.py (not a generated design)
.subckt blk inp inn out vss
XM1 out inp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XM2 out inn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
.ends blk
