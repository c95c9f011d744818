* xc_slew cross-check deck (tools/crosscheck.py): slew, 1 % settling and overshoot of both edges a second way.
* step.cir writes gear's error-controlled time points (reltol 1e-6, trtol 1) and tools/run_benches.py's
* step_metrics reads them in Python. Here the same follower and the same 0.4 V input steps (rise at T0, fall at
* T0 + HALF) are integrated with the trapezoidal rule under a tighter error control (reltol 1e-7, trtol 1, at
* most @TSTEP@ apart), and ngspice's own .meas computes every figure on its raw time points, with the same
* definitions:
*   levels: v0 = mean of v(out) over the 2 % of a half period before the edge, vf = mean over the last
*     2 % of the half period after it (the final value reached at the end of the half period);
*   slew = 0.8 |vf - v0| / (t90 - t10), t10 / t90 the first crossings of v0 + 0.1 / 0.9 (vf - v0) after
*     the edge (rise=1 on the rising edge, fall=1 on the falling one: the edges cannot be swapped);
*   settling = last time |v(out) - vf| crosses the band, 1 % of the 0.4 V input step, minus the edge time
*     (interpolated, as step_metrics does); also at the band narrowed and widened by @BANDTOL@ (the two
*     methods' waveforms agree to a few uV near the settling: a ringing peak within that of the band edge
*     makes the last crossing jump by a half period, and the cross-check then holds the first figure to the
*     bracket of the two);
*   overshoot = the excursion beyond vf in % of |vf - v0| (0 when there is none).
* Template filled by tools/crosscheck.py: @NETLIST@ @CELL@ @SECTION@ @TEMP@ @VDD@ @VCM@ @IBIAS@ @CL@ @STEP@
*   @T0@ @HALF@ @PERIOD@ @TSTOP@ @TSTEP@ @BAND@ @BAND_LO@ @BAND_HI@ @BANDTOL@ @R_PRE@ @R_TAIL@ @R_END@ @F_T0@ @F_PRE@ @F_TAIL@ @F_END@
* opcheck: Vdd Ib X1
* opcheck-vss: Vss X1
.include "@NETLIST@"
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.param pvdd=@VDD@ pvcm=@VCM@ pib=@IBIAS@ pcl=@CL@ pstep=@STEP@

Vdd vdd 0 {pvdd}
Vss vss 0 0
Ib vdd ibias {pib}
Vinp inp 0 pulse({pvcm-pstep/2} {pvcm+pstep/2} @T0@ 1n 1n @HALF@ @PERIOD@)
X1 inp out out ibias vdd vss @CELL@
CL out 0 {pcl}

.control
* trapezoidal (step.cir: gear), error control ten times tighter than step.cir's
option method=trap reltol=1e-7 trtol=1
op
@OPCHECK@
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
* ---- rising edge at T0
meas tran r_v0 avg v(out) from=@R_PRE@ to=@T0@
meas tran r_vf avg v(out) from=@R_TAIL@ to=@R_END@
let r_l10 = r_v0 + 0.1*(r_vf - r_v0)
let r_l90 = r_v0 + 0.9*(r_vf - r_v0)
meas tran r_t10 when v(out)=$&r_l10 rise=1 from=@T0@ to=@R_END@
meas tran r_t90 when v(out)=$&r_l90 rise=1 from=@T0@ to=@R_END@
let r_err = abs(v(out) - r_vf)
meas tran r_ts when r_err=@BAND@ cross=last from=@T0@ to=@R_END@
meas tran r_tsl when r_err=@BAND_LO@ cross=last from=@T0@ to=@R_END@
meas tran r_tsh when r_err=@BAND_HI@ cross=last from=@T0@ to=@R_END@
meas tran r_vx max v(out) from=@T0@ to=@R_END@
let sr_pos = 0.8*abs(r_vf - r_v0)/(r_t90 - r_t10)/1e6
let settle_pos = (r_ts - @T0@)*1e6
let settle_pos_lo = (r_tsh - @T0@)*1e6
let settle_pos_hi = (r_tsl - @T0@)*1e6
let overshoot_pos = 100*(r_vx - r_vf)/abs(r_vf - r_v0)
* ---- falling edge at T0 + HALF
meas tran f_v0 avg v(out) from=@F_PRE@ to=@F_T0@
meas tran f_vf avg v(out) from=@F_TAIL@ to=@F_END@
let f_l10 = f_v0 + 0.1*(f_vf - f_v0)
let f_l90 = f_v0 + 0.9*(f_vf - f_v0)
meas tran f_t10 when v(out)=$&f_l10 fall=1 from=@F_T0@ to=@F_END@
meas tran f_t90 when v(out)=$&f_l90 fall=1 from=@F_T0@ to=@F_END@
let f_err = abs(v(out) - f_vf)
meas tran f_ts when f_err=@BAND@ cross=last from=@F_T0@ to=@F_END@
meas tran f_tsl when f_err=@BAND_LO@ cross=last from=@F_T0@ to=@F_END@
meas tran f_tsh when f_err=@BAND_HI@ cross=last from=@F_T0@ to=@F_END@
meas tran f_vx min v(out) from=@F_T0@ to=@F_END@
let sr_neg = 0.8*abs(f_vf - f_v0)/(f_t90 - f_t10)/1e6
let settle_neg = (f_ts - @F_T0@)*1e6
let settle_neg_lo = (f_tsh - @F_T0@)*1e6
let settle_neg_hi = (f_tsl - @F_T0@)*1e6
let overshoot_neg = 100*(f_vf - f_vx)/abs(f_vf - f_v0)
echo RESULT sr_pos $&sr_pos
echo RESULT sr_neg $&sr_neg
echo RESULT settle_pos $&settle_pos
echo RESULT settle_neg $&settle_neg
echo RESULT settle_pos_lo $&settle_pos_lo
echo RESULT settle_pos_hi $&settle_pos_hi
echo RESULT settle_neg_lo $&settle_neg_lo
echo RESULT settle_neg_hi $&settle_neg_hi
echo RESULT overshoot_pos $&overshoot_pos
echo RESULT overshoot_neg $&overshoot_neg
echo RESULT excursion_pos $&r_vf $&r_v0
echo RESULT excursion_neg $&f_vf $&f_v0
echo RESULT done 1
.endc
.end
