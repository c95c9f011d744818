* thd bench: unity-gain follower, sine of @AMP@ V amplitude at @FSIG@ Hz around Vcm, into
* the load; noise-free ideal sources, fine fixed step; the harmonics are taken over the last
* whole periods of the linearised output by tools/run_benches.py.
* opcheck (supply source, bias sources, DUT instances): at the operating point tools/run_benches.py
* checks that I(supply) = the bias sources + every DUT device on vdd, and that I(ground-rail source)
* = every DUT device on vss (opcheck-vss: the source and every DUT instance on that node), within 1 %.
* opcheck: Vdd Ib X1
* opcheck-vss: Vss X1
.include "@NETLIST@"
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.param pvdd=@VDD@ pvcm=@VCM@ pib=@IBIAS@ pcl=@CL@
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

Vdd vdd 0 {pvdd}
Vss vss 0 0
Ib vdd ibias {pib}
Vinp inp 0 sin({pvcm} @AMP@ @FSIG@)
X1 inp out out ibias vdd vss @CELL@
CL out 0 {pcl}

.control
op
@OPCHECK@
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
linearize v(out)
wrdata thd.dat v(out)
echo RESULT done 1
.endc
.end
