* op bench: unity-gain follower at Vcm: quiescent supply current (every branch, the bias
* current source included: it is fed from vdd) and input offset v(out) - v(inp).
* opcheck (supply source, bias sources, DUT instances): at the operating point tools/run_benches.py
* checks that I(supply) = the bias sources + every DUT device on vdd, and that I(ground-rail source)
* = every DUT device on vss (opcheck-vss: the source and every DUT instance on that node), within 1 %.
* opcheck: Vdd Ib X1
* opcheck-vss: Vss X1
.include "@NETLIST@"
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.param pvdd=@VDD@ pvcm=@VCM@ pib=@IBIAS@ pcl=@CL@

Vdd vdd 0 {pvdd}
Vss vss 0 0
Ib vdd ibias {pib}
Vinp inp 0 {pvcm}
X1 inp out out ibias vdd vss @CELL@
CL out 0 {pcl}

.control
op
@OPCHECK@
let iq = -i(vdd)
let vos = v(out) - v(inp)
echo RESULT iq_a $&iq
echo RESULT vos_v $&vos
echo RESULT isink_a $&i(vss)
echo RESULT done 1
.endc
.end
