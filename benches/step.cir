* step bench: unity-gain follower, input steps of @STEP@ V around Vcm (rising at T0, falling
* at T0+HALF), into the load CL. Fine fixed maximum step. Slew, settling and overshoot are
* computed from step.dat by tools/run_benches.py.
* opcheck (supply source, bias sources, DUT instances): at the operating point tools/run_benches.py
* checks that I(supply) = the bias sources + every DUT device on vdd, within 1 %.
* opcheck: Vdd Ib X1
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
* Gear integration: with trapezoidal steps the stacked bias node (ibias) once failed 'timestep too small'
* at one step count (tt -40 C, 8000 points) and passed at 7999; gear agrees with trap at 20000 points.
* reltol 1e-4 (default 1e-3): gear alone still failed on ibias at the falling edge of k1_cl47
* (ss 27 C, 1.32 V, t = 115.25 us); at 1e-4 it converges in the same run time and the settled
* levels agree with trap and with a 10 ns maximum step to 1 uV.
option method=gear reltol=1e-4
op
@OPCHECK@
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
linearize v(out) v(inp)
wrdata step.dat v(out) v(inp)
echo RESULT done 1
.endc
.end
