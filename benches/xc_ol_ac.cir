* xc_ol_ac cross-check deck (tools/crosscheck.py): unity-gain frequency and phase margin a second way.
* ac_loop.cir reads them from Tian's loop probe of the follower with a Python unwrapping and log
* interpolation. Here the loop is broken at the inverting input (DC closed through a huge L from out to
* inn, so the operating point is the follower's; inn driven by the AC source through a huge C; inn's load
* on out replicated by X2, below), the
* loop gain is T = -v(out)/v(inn), on another grid (@PPD@ points per decade), and ngspice's own
* .meas finds |T| = 1 (falling) and the continuous phase there: PM = 180 deg + phase(T).
* Template filled by tools/crosscheck.py: @NETLIST@ @CELL@ @SECTION@ @TEMP@ @VDD@ @VCM@ @IBIAS@ @CL@ @PPD@
* opcheck: Vdd Ib X1
* opcheck-vss: Vss X1,X2
.include "@NETLIST@"
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.param pvdd=@VDD@ pvcm=@VCM@ pib=@IBIAS@ pcl=@CL@

Vdd vdd 0 {pvdd}
Vss vss 0 0
Ib vdd ibias {pib}
Vinp inp 0 {pvcm}
X1 inp inn out ibias vdd vss @CELL@
CL out 0 {pcl}
Lfb out inn 1T
Cfb inn drv 1
Vdrv drv 0 dc 0 ac 1
* The replica of inn's load on out (issue 30): broken at inn, the loop would lose the gate's admittance from the
* output node, and GBW read C_in / CL high (0.8 % on k1_cl10 at 10 pF; more for a longer input pair). X2 is a
* second copy of the OTA: a follower of its own at DC (L2), and at AC its inn driven from out (C2) and its output
* held at v(out) by E2 through C3: out carries exactly the admittance that inn presents in the closed loop,
* and X2's output current goes into E2, not into out. (With X2's output held by E2 at DC too, the two-stage's
* replica found no operating point.) X2 has its own supply and bias (the Kirchhoff check at vdd holds X1's; at vss,
* where both sit, opcheck-vss names X1 and X2).
Vdd2 vdd2 0 {pvdd}
Ib2 vdd2 ib2 {pib}
X2 inp inn2 out2 ib2 vdd2 vss @CELL@
L2 out2 inn2 1T
C2 out inn2 1
C3 out2 o2 1
E2 o2 0 out 0 1
.control
op
@OPCHECK@
ac dec @PPD@ 0.01 100meg
let t = -v(out)/v(inn)
let tdb = db(t)
* cph: the phase unwrapped from the first point (0 deg at DC for a negative-feedback loop)
let tph = cph(t)*180/pi
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=$&ugf
let pm = 180 + phu
echo RESULT ugf_hz $&ugf
echo RESULT pm_deg $&pm
let t_dc = tdb[0]
echo RESULT t_dc_db $&t_dc
echo RESULT done 1
.endc
.end
