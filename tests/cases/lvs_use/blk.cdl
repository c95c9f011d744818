* made-up block for tests/test_lvs_use.py (not a generated design)
.SUBCKT blk inp inn out vss
*.PININFO inp:I inn:I out:O vss:B
MM1 out inp vss vss sg13_lv_nmos W=2u L=0.5u ng=1 m=1
MM2 out inn vss vss sg13_lv_nmos W=2u L=0.5u ng=1 m=1
.ENDS
