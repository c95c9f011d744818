* step bench: unity-gain follower, input steps of @STEP@ V around Vcm (rising at T0, falling
* at T0+HALF), into the load CL. Error-controlled step (below), at most TSTOP/6000 (short) or /12000 (full). Slew, settling and overshoot are
* computed from step.dat by tools/run_benches.py.
* opcheck (supply source, bias sources, DUT instances): at the operating point tools/run_benches.py
* checks that I(supply) = the bias sources + every DUT device on vdd, and that I(ground-rail source)
* = every DUT device on vss (opcheck-vss: the source and every DUT instance on that node), within 1 %.
* opcheck: Vdd Ib X1
* opcheck-vss: Vss X1
.include "@NETLIST@"
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.param pvdd=@VDD@ pvcm=@VCM@ pib=@IBIAS@ pcl=@CL@ pstep=@STEP@

Vdd vdd 0 {pvdd}
Vss vss 0 0
Ib vdd ibias {pib}
Vinp inp 0 pulse({pvcm-pstep/2} {pvcm+pstep/2} @T0@ 1n 1n @HALF@ @PERIOD@)
X1 inp out out ibias vdd vss @CELL@
CL out 0 {pcl}

.control
* Gear integration, reltol 1e-6 and trtol 1 (issue 30): the step is held by the local truncation error, not by
* a fine fixed grid. The half period is set by the class-A reference's slow edge (3 of its slew times), so a
* fixed grid that resolves the class-AB edge of a 10 or 47 pF variant is 10^5 points long; with reltol 1e-4 and
* trtol 7 (ngspice's default) the 40000-point grid still read xc_k3_cl47's rising 1 % settling 9 % late
* (0.546 against 0.501 us). With the error control tightened, 6000 points (the largest step TSTOP/6000) give
* every slew within 0.05 % and every settling within 0.5 % of a trapezoidal reltol 1e-7 run over 100000 points,
* on xc_k3_cl47 at tt 27 C and the default at tt 27 C and ff 85 C, in 2-4 s. The raw time points are written
* (no linearize): the settling is the interpolated band crossing on them (tools/run_benches.py step_metrics).
* (Earlier: trapezoidal steps once failed 'timestep too small' on the stacked bias node; gear does not.)
option method=gear reltol=1e-6 trtol=1
op
@OPCHECK@
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata step.dat v(out) v(inp)
echo RESULT done 1
.endc
.end
