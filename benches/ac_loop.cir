* ac_loop bench: loop gain of the unity-gain follower by Tian's probe (two AC runs:
* voltage injection, then current injection at the same point), and the plain open-loop
* gain with DC feedback through a huge inductor, for comparison.
* Template filled by tools/run_benches.py: @NETLIST@ @CELL@ @SECTION@ @TEMP@ @VDD@ @VCM@ @IBIAS@ @CL@ @PPD@
* opcheck (supply source, bias sources, DUT instances): at the operating point tools/run_benches.py
* checks that I(supply) = the bias sources + every DUT device on vdd, and that I(ground-rail source)
* = every DUT device on vss (opcheck-vss: the source and every DUT instance on that node), within 1 %.
* opcheck: Vdd Ib1,Ib2 X1,X2
* opcheck-vss: Vss X1,X2
.include "@NETLIST@"
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.param pvdd=@VDD@ pvcm=@VCM@ pib=@IBIAS@ pcl=@CL@

Vdd vdd 0 {pvdd}
Vss vss 0 0
* ---- 1: follower, probe between the output and the inverting input
Ib1 vdd ibias1 {pib}
Vinp1 inp1 0 {pvcm}
X1 inp1 fb out1 ibias1 vdd vss @CELL@
CL1 out1 0 {pcl}
Vprobe fb out1 dc 0 ac 1
Iprobe 0 fb dc 0 ac 0
* ---- 2: open loop, DC feedback through a huge L, inverting input AC-grounded by a huge C
Ib2 vdd ibias2 {pib}
Vinp2 inp2 0 dc {pvcm} ac 1
X2 inp2 inn2 out2 ibias2 vdd vss @CELL@
CL2 out2 0 {pcl}
Lfb out2 inn2 1T
Cfb inn2 0 1

.control
op
@OPCHECK@
echo RESULT vout_op $&v(out1)
ac dec @PPD@ 0.01 100meg
wrdata loop_v.dat v(out1) v(fb) v(out2)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec @PPD@ 0.01 100meg
wrdata loop_i.dat i(vprobe)
echo RESULT done 1
.endc
.end
