* A deck whose analyses fail while the control script still prints "RESULT done": two ideal voltage
* sources in parallel make the matrix singular, so the operating point and the transient abort.
* tools/run_benches.py must see the failure in the log (tests/test_bench_helpers.py).
V1 a 0 1
V2 a 0 2
R1 a b 1k
C1 b 0 1p
.control
tran 1n 100n
echo RESULT done 1
.endc
.end
