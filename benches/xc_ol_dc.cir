* xc_ol_dc cross-check deck (tools/crosscheck.py): DC gain and input offset a second way.
* The unity-gain loop broken at the inverting input and driven by a DC sweep instead of solved closed
* (op.cir) or by AC (ac_loop.cir): inp held at Vcm, inn swept around Vcm. Where v(out) = v(inn) the circuit
* sits at the follower's own operating point (inp = Vcm, out tied to inn), so
*   offset = v(inn) - Vcm at that crossing (the sign of op.cir's v(out) - v(inp)), and
*   DC gain = -dv(out)/dv(inn) there (the loop gain at DC: inn is a gate, breaking the loop there loads nothing).
* tools/crosscheck.py finds the crossing and the slope from ol_dc.dat.
* Template filled by tools/crosscheck.py: @NETLIST@ @CELL@ @SECTION@ @TEMP@ @VDD@ @VCM@ @IBIAS@ @CL@ @VLO@ @VHI@ @DV@
* opcheck (supply source, bias sources, DUT instances): Kirchhoff at the op, as every bench.
* opcheck: Vdd Ib X1
.include "@NETLIST@"
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.param pvdd=@VDD@ pvcm=@VCM@ pib=@IBIAS@ pcl=@CL@
* tighter than the default reltol 1e-3: the slope is a difference of outputs ~1 mV apart per step. abstol
* stays at its default 1e-12 A: at 1e-15 the railed sweep points (the output held at a rail by a few mV of
* input) needed gmin and source stepping at ss -40 C, Vcm 0.8 V, and failed there
.options reltol=1e-6 vntol=1e-9

Vdd vdd 0 {pvdd}
Vss vss 0 0
Ib vdd ibias {pib}
Vinp inp 0 {pvcm}
Vinn inn 0 {pvcm}
X1 inp inn out ibias vdd vss @CELL@
CL out 0 {pcl}

.control
op
@OPCHECK@
* VLO..VHI = Vcm +- 5 mV covers the offsets of every corner (< 2 mV) with the output passing through v(inn)
dc Vinn @VLO@ @VHI@ @DV@
wrdata ol_dc.dat v(out) v(inn)
echo RESULT done 1
.endc
.end
