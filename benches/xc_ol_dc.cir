* xc_ol_dc cross-check deck (tools/crosscheck.py): DC gain and input offset a second way.
* The open loop's DC transfer, solved from the output side (issue 30): v(out) is forced by the swept source
* Vo, and a servo (behavioural source Bsrv) sets inn from the current the OTA's output takes from the forcing
* source, so each point is the open loop's own DC state with a small, known load current. Sweeping the output
* instead of the input keeps every point in the linear range for any gain (a +-5 mV input sweep railed a 75 dB
* two-stage, whose operating points then needed gmin and source stepping at every point). The sweep runs twice,
* at two servo gains (1e5 and 1e6 V/A): at each v(out) the input that holds it with no load current is the
* two points' linear extrapolation to zero current (tools/crosscheck.py analyse_ol_dc). A servo of 1e9 V/A,
* which would need none, found a latched solution (inn 4 V below Vcm) or no operating point at all on the
* two-stage. Where v(out) = v(inn) the circuit sits at the follower's own operating point (inp = Vcm, out
* tied to inn), so
*   offset = v(inn) - Vcm at that crossing (the sign of op.cir's v(out) - v(inp)), and
*   DC gain = -dv(out)/dv(inn) there (the loop gain at DC: inn is a gate, breaking the loop there loads nothing).
* Template filled by tools/crosscheck.py: @NETLIST@ @CELL@ @SECTION@ @TEMP@ @VDD@ @VCM@ @IBIAS@ @CL@ @VLO@ @VHI@ @DV@
* opcheck (supply source, bias sources, DUT instances): Kirchhoff at the op, as every bench.
* opcheck: Vdd Ib X1
* opcheck-vss: Vss X1
.include "@NETLIST@"
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.param pvdd=@VDD@ pvcm=@VCM@ pib=@IBIAS@ pcl=@CL@
* the input moves by v(out) / gain: 0.1 mV of output is 18 nV at the inverting input of a 75 dB OTA
.options reltol=1e-7 vntol=1e-12

Vdd vdd 0 {pvdd}
Vss vss 0 0
Ib vdd ibias {pib}
Vinp inp 0 {pvcm}
X1 inp inn out ibias vdd vss @CELL@
CL out 0 {pcl}
* the output forced through a 0 V ammeter; the servo moves inn from Vcm by -0.1 v(kk) V/A of the current the
* OTA's output takes from the forcing source (more input on inn makes that current rise, so the servo lowers
* inn: a negative DC loop), held within Vcm +- 0.1 V by a tanh
Vo fo 0 {pvcm}
Vam fo out 0
Vkk kk 0 1e6
Bsrv inn 0 V = {pvcm} + 0.1*tanh(-v(kk)*i(Vam))

.control
op
@OPCHECK@
dc Vo @VLO@ @VHI@ @DV@
wrdata ol_dc1.dat v(out) v(inn) i(Vam)
alter Vkk dc = 1e7
dc Vo @VLO@ @VHI@ @DV@
wrdata ol_dc2.dat v(out) v(inn) i(Vam)
echo RESULT done 1
.endc
.end
