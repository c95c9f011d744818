* xc_step_small cross-check deck (tools/crosscheck.py): gain-bandwidth from the time domain.
* ac_loop.cir finds GBW as the unity-gain frequency of the AC loop gain. Here the follower takes a small
* step (@SSTEP@ V, linear: a few percent of the input pair's linear range), rising at T0 and falling
* half a period later; for a single dominant pole (PM ~ 89 deg) the output approaches its final value as
* exp(-t/tau), and tools/crosscheck.py fits tau to the log of the remaining error: GBW = 1 / (2 pi tau).
* Template filled by tools/crosscheck.py: @NETLIST@ @CELL@ @SECTION@ @TEMP@ @VDD@ @VCM@ @IBIAS@ @CL@ @SSTEP@
*   @T0@ @TEDGE@ @HALF@ @PERIOD@ @TSTOP@ @TSTEP@
* opcheck: Vdd Ib X1
* opcheck-vss: Vss X1
.include "@NETLIST@"
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.param pvdd=@VDD@ pvcm=@VCM@ pib=@IBIAS@ pcl=@CL@ pss=@SSTEP@
* tight tolerances: the fit follows the error down to 2 % of a 2 mV step (40 uV)
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

Vdd vdd 0 {pvdd}
Vss vss 0 0
Ib vdd ibias {pib}
Vinp inp 0 dc {pvcm-pss/2} ac 1 pulse({pvcm-pss/2} {pvcm+pss/2} @T0@ @TEDGE@ @TEDGE@ @HALF@ @PERIOD@)
X1 inp out out ibias vdd vss @CELL@
CL out 0 {pcl}

.control
* raw time points under truncation-error control (trtol 1), at most @TSTEP@ apart
option method=gear trtol=1
op
@OPCHECK@
ac dec 50 0.01 100meg
wrdata cl_ac.dat v(out)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata small.dat v(out)
echo RESULT done 1
.endc
.end
