* xc_iout_ramp cross-check deck (tools/crosscheck.py): peak output currents (boost) and current efficiency
* a second way. iout.cir sweeps Vid by a DC sweep and Python takes the extremes of the data. Here the same
* holding source keeps the output at Vcm while Vid ramps quasi-statically from -VIDMAX to +VIDMAX in a
* transient (@TRAMP@ s: the slowest internal node, ~1 pF at ~1 uS, lags by far less than a millivolt),
* and ngspice's .meas finds the extremes of i(Vout) and the supply currents at their instants:
*   sourcing = max i(Vout) (current from the OTA into the source), sinking = -min i(Vout);
*   current efficiency = the peak over |I(Vdd)| (sourcing) or |I(Vss)| (sinking) at that instant.
* Template filled by tools/crosscheck.py: @NETLIST@ @CELL@ @SECTION@ @TEMP@ @VDD@ @VCM@ @IBIAS@ @CL@ @VIDMAX@
*   @TRAMP@ @TSTEP@
* opcheck: Vdd Ib X1
* opcheck-vss: Vss X1
.include "@NETLIST@"
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.param pvdd=@VDD@ pvcm=@VCM@ pib=@IBIAS@ pcl=@CL@ pvid=@VIDMAX@

Vdd vdd 0 {pvdd}
Vss vss 0 0
Ib vdd ibias {pib}
Vid d 0 pwl(0 {-pvid} @TRAMP@ {pvid})
Binp inp 0 V={pvcm}+v(d)/2
Binn inn 0 V={pvcm}-v(d)/2
X1 inp inn out ibias vdd vss @CELL@
Vout out 0 {pvcm}

.control
option method=gear
op
@OPCHECK@
tran @TSTEP@ @TRAMP@ 0 @TSTEP@
meas tran isrc max i(vout)
meas tran tsrc max_at i(vout)
meas tran isnk min i(vout)
meas tran tsnk min_at i(vout)
meas tran ivdd_src find i(vdd) at=$&tsrc
meas tran ivss_snk find i(vss) at=$&tsnk
meas tran vid_src find v(d) at=$&tsrc
meas tran vid_snk find v(d) at=$&tsnk
echo RESULT isrc_a $&isrc
echo RESULT isnk_a $&isnk
echo RESULT ivdd_src_a $&ivdd_src
echo RESULT ivss_snk_a $&ivss_snk
echo RESULT vid_src_v $&vid_src
echo RESULT vid_snk_v $&vid_snk
echo RESULT done 1
.endc
.end
