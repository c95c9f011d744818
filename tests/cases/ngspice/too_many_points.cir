* A deck whose transient needs far more accepted points than a small count limit: an RC (tau 1 us)
* driven by a pulse, 100 us at a maximum step of 10 ns, i.e. at least 10001 points (10132 with
* the pulse edges, ngspice 45). Run through tools/run_benches.run_ngspice with a limit of 1000 points the
* analysis is interrupted and the log must name the count limit; under the default limit
* (MAX_ANALYSIS_POINTS) it runs to the end with no failure (tests/test_bench_helpers.py).
V1 in 0 pulse(0 1 1u 10n 10n 5u 10u)
R1 in out 1k
C1 out 0 1n
.control
tran 10n 100u 0 10n
let npts = length(time)
echo RESULT npts $&npts
echo RESULT done 1
.endc
.end
