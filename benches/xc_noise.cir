* xc_noise cross-check deck (tools/crosscheck.py): input noise density at 1 kHz and integrated noise a
* second way. noise.cir runs .noise on the open-loop amplifier (DC closed through a noiseless L). Here the
* amplifier is the closed unity-gain follower:
*   density: the follower's output noise at 1 kHz divided by its closed-loop gain |v(out)/v(inp)| at
*     1 kHz from an AC run (~1 there: the loop gain is ~GBW/1 kHz);
*   integral 1 Hz - 100 kHz: the follower's input-referred density on ever finer grids (10, 20, 40, 80,
*     160 points per decade), integrated by tools/crosscheck.py with its own rule (trapezoid of S(f) f
*     over ln f) until two successive grids agree to 0.1 %; ngspice's own totals are kept beside it.
* The spectrum of each .noise run is the plot before its integrated-noise plot: noise1/noise2 for the
* first, noise3/noise4 for the second, ...; the 1 kHz run comes last (one point: no integrated plot).
* Template filled by tools/crosscheck.py: @NETLIST@ @CELL@ @SECTION@ @TEMP@ @VDD@ @VCM@ @IBIAS@ @CL@ @FLO@ @FHI@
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
X1 inp out out ibias vdd vss @CELL@
CL out 0 {pcl}

.control
op
@OPCHECK@
noise v(out) vinp dec 10 @FLO@ @FHI@
setplot noise1
wrdata noise_ppd10.dat inoise_spectrum
setplot noise2
echo RESULT total_ppd10 $&inoise_total
noise v(out) vinp dec 20 @FLO@ @FHI@
setplot noise3
wrdata noise_ppd20.dat inoise_spectrum
setplot noise4
echo RESULT total_ppd20 $&inoise_total
noise v(out) vinp dec 40 @FLO@ @FHI@
setplot noise5
wrdata noise_ppd40.dat inoise_spectrum
setplot noise6
echo RESULT total_ppd40 $&inoise_total
noise v(out) vinp dec 80 @FLO@ @FHI@
setplot noise7
wrdata noise_ppd80.dat inoise_spectrum
setplot noise8
echo RESULT total_ppd80 $&inoise_total
noise v(out) vinp dec 160 @FLO@ @FHI@
setplot noise9
wrdata noise_ppd160.dat inoise_spectrum
setplot noise10
echo RESULT total_ppd160 $&inoise_total
noise v(out) vinp lin 1 1k 1k
setplot noise11
* one point: the vectors are scalars (no index)
echo RESULT onoise_1k $&onoise_spectrum
echo RESULT onoise_1k_f $&frequency
ac lin 1 1k 1k
let h1k = mag(v(out)/v(inp))
echo RESULT h_1k $&h1k
echo RESULT done 1
.endc
.end
