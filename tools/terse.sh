#!/bin/bash
# The sign-off on the terminal (issue 31: 592 lines, 300 of them the cross-check's table): every line goes to the
# log (tee before this filter); here only the step results, errors, and each bench runner's progress at its
# start, each quarter and its end. Reads stdin, writes stdout.
awk '
  /^  \[[^]]*\] [0-9]+\/[0-9]+ (runs|second runs)/ {
    split($0, a, "]"); tag = a[1]
    match($0, /[0-9]+\/[0-9]+/); split(substr($0, RSTART, RLENGTH), nt, "/")
    q = int(4 * nt[1] / nt[2]); if (!(tag in seen) || q > seen[tag] || nt[1] == nt[2]) { seen[tag] = q; print; fflush() }
    next }
  /(^PASS:|^FAIL|FAIL:| Error |[Ee]rror:|^crosscheck (PASS|FAIL)|^layout sign-off|^datasheet:|REFUSED|^spec check of|written to|^Extracted:|^pex|^model|^veriloga|^make: \*\*\*)/ { print; fflush() }
'
