* xc_psrr_tran cross-check deck (tools/crosscheck.py): PSRR+, PSRR- and CMRR at low frequency a second way.
* psrr.cir takes them from AC at 0.01 Hz. Here the same four open-loop copies (DC closed through a huge L,
* inn held by a huge C) are driven by small sines of @FSIG@ Hz in a transient (the AC bench shows the
* ratios flat from 0.01 Hz to 1 kHz: the disturbance and the signal pass the same output pole), and
* tools/crosscheck.py fits a sine of that frequency to each output over the last @NPER@ whole periods:
* rejection = 20 log10 ((A_diff / a_diff) / (A_dist / a_dist)), a the input amplitudes, A the output ones.
* Amplitudes keep every output within a few mV of its operating point (linear) and well above the
* integration error (reltol 1e-6, vntol 1e-9).
* Template filled by tools/crosscheck.py: @NETLIST@ @CELL@ @SECTION@ @TEMP@ @VDD@ @VCM@ @IBIAS@ @CL@ @FSIG@
*   @NPER@ @ADIF@ @ADIST@ @TSTOP@ @TSTEP@
* opcheck: Vdd1 Ib1 X1
* opcheck: Vdd2 Ib2 X2
* opcheck: Vdd3 Ib3 X3
* opcheck: Vdd4 Ib4 X4
.include "@NETLIST@"
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.param pvdd=@VDD@ pvcm=@VCM@ pib=@IBIAS@ pcl=@CL@ padif=@ADIF@ padist=@ADIST@ pf=@FSIG@
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

* ---- differential: sine on inp, inn held
Vdd1 vdd1 0 {pvdd}
Vss1 vss1 0 0
Ib1 vdd1 ib1 {pib}
Vinp1 inp1 0 sin({pvcm} {padif} {pf})
X1 inp1 inn1 out1 ib1 vdd1 vss1 @CELL@
CL1 out1 0 {pcl}
L1 out1 inn1 1T
C1 inn1 0 1
* ---- common mode: the same sine on inp and (through the huge C) on inn
Vdd2 vdd2 0 {pvdd}
Vss2 vss2 0 0
Ib2 vdd2 ib2 {pib}
Vinp2 inp2 0 sin({pvcm} {padist} {pf})
Vcm2 cm2 0 sin(0 {padist} {pf})
X2 inp2 inn2 out2 ib2 vdd2 vss2 @CELL@
CL2 out2 0 {pcl}
L2 out2 inn2 1T
C2 inn2 cm2 1
* ---- vdd
Vdd3 vdd3 0 sin({pvdd} {padist} {pf})
Vss3 vss3 0 0
Ib3 vdd3 ib3 {pib}
Vinp3 inp3 0 {pvcm}
X3 inp3 inn3 out3 ib3 vdd3 vss3 @CELL@
CL3 out3 0 {pcl}
L3 out3 inn3 1T
C3 inn3 0 1
* ---- vss
Vdd4 vdd4 0 {pvdd}
Vss4 vss4 0 sin(0 {padist} {pf})
Ib4 vdd4 ib4 {pib}
Vinp4 inp4 0 {pvcm}
X4 inp4 inn4 out4 ib4 vdd4 vss4 @CELL@
CL4 out4 0 {pcl}
L4 out4 inn4 1T
C4 inn4 0 1

.control
op
@OPCHECK@
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
linearize v(out1) v(out2) v(out3) v(out4)
wrdata psrr_tran.dat v(out1) v(out2) v(out3) v(out4)
echo RESULT done 1
.endc
.end
