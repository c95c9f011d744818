* two-stage class-AB OTA, variant cl160
* written by sizing/two_stage_hand.py from the hand analysis (docs/two-stage-milestone.md);
* kit device instances only: sg13_lv_nmos/pmos, cap_cmim (Miller capacitor), rhigh (zero-nulling resistor).
* The passive models are the kit's typical sections (the benches sweep the MOS corners).
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.subckt ts_ota_cl160 inp inn out ibias vdd vss
XMB ibias ibias b1 vss sg13_lv_nmos w=1u l=4u ng=1 m=4
XMBS b1 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=4
XMNP pb ibias p1 vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMNPS p1 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMPB pb pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=2
XMPY y pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
XMC dc y s vss sg13_lv_nmos w=0.15u l=4u ng=1 m=1
XMCD dc dc vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XMCM td dc vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XMTD td td vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XMT s td vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XMR2 y inn z vss sg13_lv_nmos w=3u l=2u ng=1 m=1
XMR1 z inp s vss sg13_lv_nmos w=3u l=2u ng=1 m=1
XM1 d1 inp a1 vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM1S a1 inp s vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM2 d2 inn a2 vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM2S a2 inn s vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM3 d2 d2 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
XM4 d1 d2 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
XMQ nd d2 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=3
XMPN nd pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=4
XMND nd nd n1 vss sg13_lv_nmos w=0.8u l=4u ng=1 m=1
XMNDS n1 nd vss vss sg13_lv_nmos w=0.8u l=4u ng=1 m=1
XMN out nd n2 vss sg13_lv_nmos w=0.8u l=4u ng=1 m=28
XMNS n2 nd vss vss sg13_lv_nmos w=0.8u l=4u ng=1 m=28
XMP out d1 vdd vdd sg13_lv_pmos w=27u l=1u ng=3 m=1
XCY s y s vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XRZ d1 nz vss rhigh w=0.5u l=11.5u
XCC nz out cap_cmim w=31.6u l=31.6u
.ends ts_ota_cl160
