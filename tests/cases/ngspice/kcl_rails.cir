* Kirchhoff on each rail (tests/test_bench_helpers.py RunProvesItself.test_kirchhoff_on_each_rail_real_op): a
* made-up cell, a diode-connected NMOS taking the bias current, an NMOS mirror sinking twice that from out, a
* diode-connected PMOS from vdd feeding out. The LEAK token is empty (clean), or a resistor the test plants in the
* cell: from out to vss (a path into vss that no device explains: vss fails, vdd holds, the PMOS feeding it) or
* from vdd to out (vdd fails, vss holds: the mirror's current is set by its gate). The OPCHECK token is filled
* by tools/run_benches.py's opcheck_snippet from the two lines below.
* opcheck: Vdd Ib X1
* opcheck-vss: Vss X1
.lib cornerMOSlv.lib mos_tt
.temp 27
.subckt kclcell ibias out vdd vss
XMB ibias ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XMN out ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=2
XMP out out vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
@LEAK@
.ends kclcell

Vdd vdd 0 1.2
Vss vss 0 0
Ib vdd ibias 1u
X1 ibias out vdd vss kclcell

.control
op
@OPCHECK@
echo RESULT vout $&v(out)
echo RESULT done 1
.endc
.end
