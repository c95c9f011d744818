* psrr bench: four open-loop copies (DC feedback through a huge L, inverting input AC-grounded
* through a huge C): differential, common-mode, vdd and vss excitation. PSRR and CMRR are
* the differential gain over the gain from the disturbance, at the lowest frequency ("DC")
* and at 1 kHz.
* opcheck (supply source, bias sources, DUT instances): at the operating point tools/run_benches.py
* checks that I(supply) = the bias sources + every DUT device on vdd, and that I(ground-rail source)
* = every DUT device on vss (opcheck-vss: the source and every DUT instance on that node), within 1 %.
* opcheck: Vdd1 Ib1 X1
* opcheck: Vdd2 Ib2 X2
* opcheck: Vdd3 Ib3 X3
* opcheck: Vdd4 Ib4 X4
* opcheck-vss: Vss1 X1
* opcheck-vss: Vss2 X2
* opcheck-vss: Vss3 X3
* opcheck-vss: Vss4 X4
.include "@NETLIST@"
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.param pvdd=@VDD@ pvcm=@VCM@ pib=@IBIAS@ pcl=@CL@

* ---- differential
Vdd1 vdd1 0 {pvdd}
Vss1 vss1 0 0
Ib1 vdd1 ib1 {pib}
Vinp1 inp1 0 dc {pvcm} ac 1
X1 inp1 inn1 out1 ib1 vdd1 vss1 @CELL@
CL1 out1 0 {pcl}
L1 out1 inn1 1T
C1 inn1 0 1
* ---- common mode
Vdd2 vdd2 0 {pvdd}
Vss2 vss2 0 0
Ib2 vdd2 ib2 {pib}
Vinp2 inp2 0 dc {pvcm} ac 1
Vcm2 cm2 0 dc 0 ac 1
X2 inp2 inn2 out2 ib2 vdd2 vss2 @CELL@
CL2 out2 0 {pcl}
L2 out2 inn2 1T
C2 inn2 cm2 1
* ---- vdd
Vdd3 vdd3 0 dc {pvdd} ac 1
Vss3 vss3 0 0
Ib3 vdd3 ib3 {pib}
Vinp3 inp3 0 {pvcm}
X3 inp3 inn3 out3 ib3 vdd3 vss3 @CELL@
CL3 out3 0 {pcl}
L3 out3 inn3 1T
C3 inn3 0 1
* ---- vss
Vdd4 vdd4 0 {pvdd}
Vss4 vss4 0 dc 0 ac 1
Ib4 vdd4 ib4 {pib}
Vinp4 inp4 0 {pvcm}
X4 inp4 inn4 out4 ib4 vdd4 vss4 @CELL@
CL4 out4 0 {pcl}
L4 out4 inn4 1T
C4 inn4 0 1

.control
op
@OPCHECK@
ac dec @PPD@ 0.01 10k
wrdata psrr.dat v(out1) v(out2) v(out3) v(out4)
echo RESULT done 1
.endc
.end
