* xc_thd cross-check deck (tools/crosscheck.py): THD a second way.
* thd.cir integrates with the trapezoidal rule on T/1000 (short) or T/2000 (full) and tools/run_benches.py takes an FFT of
* the last whole periods in Python. Here the same follower and sine (@AMP@ V at @FSIG@ Hz around Vcm) are
* integrated with gear on another step (@TSTEP@), and ngspice's own `fourier` command gives the THD of
* the last period with harmonics 2-10 (nfreqs = 11 counts DC and the fundamental), the same harmonics as
* the Python FFT.
* Template filled by tools/crosscheck.py: @NETLIST@ @CELL@ @SECTION@ @TEMP@ @VDD@ @VCM@ @IBIAS@ @CL@ @AMP@
*   @FSIG@ @TSTOP@ @TSTEP@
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
option method=gear
op
@OPCHECK@
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
set nfreqs=11
fourier @FSIG@ v(out)
echo RESULT done 1
.endc
.end
