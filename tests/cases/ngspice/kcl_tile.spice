* Kirchhoff on both rails of the tile's benches (tests/test_tile_tools.py TileRealOp): a made-up two-channel
* tile with the tile's pins. A bias bank (a PMOS diode taking the bias current drawn out of ibias, one PMOS
* output per channel into ib<k>) and per channel a five-transistor OTA (NMOS pair, PMOS mirror load, NMOS tail
* mirrored from a diode on ib<k>). The line @LEAK@ is empty (clean) or a 20 MOhm resistor the test plants in the
* tile: from out0 to vss (a path into vss that no device explains, about 2 % of I(Vss): the vss identity fails,
* vdd holds, the output's PMOS feeding it) or from vdd to out1 (the vdd identity fails, vss holds: the tail sets
* the current into vss). Small enough that every row of tools/tile_op.py passes with either leak (measured with
* the identity of the rail left out), so only the identity of that rail tells the leak.
.subckt kcltile in0p in0n out0 in1p in1n out1 ibias vdd vss
XMI ibias ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XMO0 ib0 ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XMO1 ib1 ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
Xch0 in0p in0n out0 ib0 vdd vss kclota
Xch1 in1p in1n out1 ib1 vdd vss kclota
@LEAK@
.ends kcltile
.subckt kclota inp inn out ib vdd vss
XMB ib ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XMT tail ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8
XM1 a inp tail vss sg13_lv_nmos w=4u l=4u ng=1 m=1
XM2 out inn tail vss sg13_lv_nmos w=4u l=4u ng=1 m=1
XM3 a a vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
XM4 out a vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
.ends kclota
