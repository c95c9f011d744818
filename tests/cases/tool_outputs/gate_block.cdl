* The planted input-pair block of tests/gate_boundary_k13.py (draw-block): its schematic for the kit's LVS.
.SUBCKT gate_block inp inn da db vss
*.PININFO inp:I inn:I da:O db:O vss:B
MM1 da inp vss vss sg13_lv_nmos W=4u L=1u ng=2 m=1
MM2 db inn vss vss sg13_lv_nmos W=4u L=1u ng=2 m=1
.ENDS
