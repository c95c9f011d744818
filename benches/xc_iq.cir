* xc_iq cross-check deck (tools/crosscheck.py): quiescent supply current a second way.
* op.cir reads -I(Vdd) of the follower at Vcm from the operating point. Here the same follower is solved
* by a DC sweep of the supply through its nominal value (VDD - 1 mV, VDD, VDD + 1 mV; the middle point is
* the figure), and the op's current is rebuilt from its branches: the bias source plus every DUT device
* with drain or source on vdd (the opcheck lines print them; tools/crosscheck.py sums them).
* Template filled by tools/crosscheck.py: @NETLIST@ @CELL@ @SECTION@ @TEMP@ @VDD@ @VCM@ @IBIAS@ @CL@ @VLO@ @VHI@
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
dc Vdd @VLO@ @VHI@ 1m
let iq = -i(vdd)
* three points: the middle one is the nominal supply (its value printed beside it, checked in Python)
let iq_nom = iq[1]
let vdd_nom = v(vdd)[1]
echo RESULT iq_dc_a $&iq_nom
echo RESULT vdd_dc_v $&vdd_nom
echo RESULT done 1
.endc
.end
