* mc bench: Monte Carlo mismatch (section @SECTION@, a *_mismatch one), fixed seed.
* Each run: reset (redraws every agauss), op (offset of the follower), then Tian's two AC
* runs for the loop gain; the data of all runs are appended to mc_v.dat / mc_i.dat.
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
Vinp inp 0 {pvcm}
X1 inp fb out ibias vdd vss @CELL@
CL out 0 {pcl}
Vprobe fb out dc 0 ac 1
Iprobe 0 fb dc 0 ac 0

.control
set appendwrite
setseed @SEED@
let run = 0
repeat @NRUNS@
  reset
  alter vprobe acmag=1
  alter iprobe acmag=0
  op
  let vos = v(out) - v(inp)
  echo RESULT mc_vos_v $&run $&vos
  let iq = -i(vdd)
  echo RESULT mc_iq_a $&run $&iq
@OPCHECK@
  ac dec @PPD@ 0.01 100meg
  wrdata mc_v.dat v(out) v(fb)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec @PPD@ 0.01 100meg
  wrdata mc_i.dat i(vprobe)
  destroy all
  let run = run + 1
end
echo RESULT done 1
.endc
.end
