* iout bench: output held at Vcm by a voltage source, differential input swept with the
* input common mode at Vcm; the current into the holding source is the OTA output current.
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
Vid d 0 0
Binp inp 0 V={pvcm}+v(d)/2
Binn inn 0 V={pvcm}-v(d)/2
X1 inp inn out ibias vdd vss @CELL@
Vout out 0 {pvcm}

.control
op
@OPCHECK@
* Two sweeps outward from Vid = 0, each point starting from its neighbour's solution: a sweep that began at
* -VIDMAX (an input at the rail) left the two-stage's first point to gmin/source stepping, which failed at
* ss -40 C, CM 0.4 V (issue 22); the points are the same grid, merged by tools/run_benches.py.
dc Vid 0 @VIDMAX@ @VIDSTEP@
* i(vout) > 0: current flows from the OTA output into the source (OTA sources current)
wrdata iout_p.dat i(vout) i(vdd) i(vss)
dc Vid 0 -@VIDMAX@ -@VIDSTEP@
wrdata iout_n.dat i(vout) i(vdd) i(vss)
echo RESULT done 1
.endc
.end
