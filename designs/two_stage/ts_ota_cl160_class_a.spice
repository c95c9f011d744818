* class-A reference of cl160: conventional two-stage Miller OTA, same current
* written by sizing/two_stage_hand.py from the hand analysis (docs/two-stage-milestone.md);
* kit device instances only: sg13_lv_nmos/pmos, cap_cmim (Miller capacitor), rhigh (zero-nulling resistor).
* The passive models are the kit's typical sections (the benches sweep the MOS corners).
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.subckt ts_ota_cl160_class_a inp inn out ibias vdd vss
XMB ibias ibias b1 vss sg13_lv_nmos w=1u l=4u ng=1 m=4
XMBS b1 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=4
XM1 d1 inp a1 vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM1S a1 inp s vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM2 d2 inn a2 vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM2S a2 inn s vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM3 d2 d2 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
XM4 d1 d2 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
XMP out d1 vdd vdd sg13_lv_pmos w=27u l=1u ng=3 m=1
XMT s ibias t1 vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMTS t1 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMN out ibias n2 vss sg13_lv_nmos w=1u l=4u ng=1 m=105
XMNS n2 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=105
XRZ d1 nz vss rhigh w=0.5u l=11.5u
XCC nz out cap_cmim w=31.6u l=31.6u
.ends ts_ota_cl160_class_a
