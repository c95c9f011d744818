* xc_psrr_dc cross-check deck (tools/crosscheck.py): PSRR and CMRR a second way, at DC (issue 30).
* psrr.cir reads them from AC transfers of four loops opened by L/C at 0.01 Hz (A_diff / A_vdd, / A_vss,
* / A_cm). Here the output is held at Vcm by a forcing source and a servo sets inn so that the OTA delivers no
* current into it (as xc_ol_dc.cir: at two servo gains, extrapolated to zero current), and each disturbance
* is swept by +-@DELTA@ V: vdd, vss, and the common mode (inp, with inn following through the servo). The
* input that holds the output moves by the disturbance over the rejection ratio:
*   PSRR+ = 1 / |d v(inn) / d vdd|, PSRR- = 1 / |d v(inn) / d vss| (A_diff / A_vdd at fixed output), and
*   CMRR = 1 / |d v(inn) / d v(inp) - 1| (at fixed output v(inn) follows v(inp) by (A + A_cm/2) / (A - A_cm/2)),
* each a central difference over the sweep's ends (tools/crosscheck.py analyse_psrr_dc). Another analysis
* (DC) at another point (the output at Vcm, not at the follower's offset) than the 0.01 Hz AC: the 10 Hz
* transient sines used before read a 75 dB two-stage's PSRR+ 0.8 dB low (its dominant pole at 2 Hz) and
* failed 'timestep too small' on its first stage's node.
* Template filled by tools/crosscheck.py: @NETLIST@ @CELL@ @SECTION@ @TEMP@ @VDD@ @VCM@ @IBIAS@ @CL@ @DELTA@
*   @VDD_LO@ @VDD_HI@ @VSS_LO@ @CM_LO@ @CM_HI@
* opcheck: Vdd Ib X1
* opcheck-vss: Vss X1
.include "@NETLIST@"
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.param pvdd=@VDD@ pvcm=@VCM@ pib=@IBIAS@ pcl=@CL@ pd=@DELTA@
* the input moves by the disturbance over the rejection ratio: 30 mV / 80 dB = 3 uV, to the solver's tens of nV
* (the operating point of the two-stage did not converge at reltol 1e-8 or tighter; +-10 mV read its PSRR- at
* 82 dB 0.35 dB low)
.options reltol=1e-7 vntol=1e-13

Vdd vdd 0 {pvdd}
Vss vss 0 0
Ib vdd ibias {pib}
Vinp inp 0 {pvcm}
X1 inp inn out ibias vdd vss @CELL@
CL out 0 {pcl}
* the output forced at Vcm through a 0 V ammeter; the servo as in xc_ol_dc.cir, around v(inp) (around Vcm, the
* common-mode sweep loaded the output with 100 nA, and the extrapolation to zero current read CMRR 0.8 dB low)
Vo fo 0 {pvcm}
Vam fo out 0
Vkk kk 0 1e6
Bsrv inn 0 V = v(inp) + 0.1*tanh(-v(kk)*i(Vam))

.control
op
@OPCHECK@
dc Vdd @VDD_LO@ @VDD_HI@ @DELTA@
wrdata vdd1.dat v(inn) i(Vam)
dc Vss @VSS_LO@ @DELTA@ @DELTA@
wrdata vss1.dat v(inn) i(Vam)
dc Vinp @CM_LO@ @CM_HI@ @DELTA@
wrdata cm1.dat v(inn) i(Vam)
alter Vkk dc = 1e7
dc Vdd @VDD_LO@ @VDD_HI@ @DELTA@
wrdata vdd2.dat v(inn) i(Vam)
dc Vss @VSS_LO@ @DELTA@ @DELTA@
wrdata vss2.dat v(inn) i(Vam)
dc Vinp @CM_LO@ @CM_HI@ @DELTA@
wrdata cm2.dat v(inn) i(Vam)
echo RESULT done 1
.endc
.end
