* noise bench: open loop (DC feedback through a huge, noiseless L), input-referred noise
* density from the noise analysis, integrated from FLO to FHI.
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
Vinp inp 0 dc {pvcm} ac 1
X1 inp inn out ibias vdd vss @CELL@
CL out 0 {pcl}
Lfb out inn 1T
Cfb inn 0 1

.control
op
@OPCHECK@
noise v(out) vinp dec @PPD@ @FLO@ @FHI@
setplot noise1
wrdata noise.dat inoise_spectrum
setplot noise2
echo RESULT inoise_total_v $&inoise_total
echo RESULT done 1
.endc
.end
