#!/bin/bash
# The sign-off on the terminal (issue 31: 592 lines, 300 of them the cross-check's table): every line goes to the
# log (tee before this filter); here only the step results, errors, and each bench runner's progress at its
# start, each quarter and its end. Reads stdin line by line (a block-buffered awk showed nothing for minutes).
declare -A seen
re_prog='^  \[([^]]*)\] ([0-9]+)/([0-9]+) (runs|second runs)'
re_keep='(^PASS:|^FAIL|FAIL:| Error |[Ee]rror:|^crosscheck (PASS|FAIL)|^layout sign-off|^datasheet:|REFUSED|^spec check of|written to|^Extracted:|^model_extract:|^make: \*\*\*)'
while IFS= read -r line; do
  if [[ $line =~ $re_prog ]]; then
    tag=${BASH_REMATCH[1]}; n=${BASH_REMATCH[2]}; t=${BASH_REMATCH[3]}
    q=$(( 4 * n / t ))
    if [[ -z ${seen[$tag]+x} ]] || (( q > seen[$tag] )) || (( n == t )); then seen[$tag]=$q; printf '%s\n' "$line"; fi
  elif [[ $line =~ $re_keep ]]; then
    printf '%s\n' "$line"
  fi
done
