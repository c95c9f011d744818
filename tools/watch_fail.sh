#!/bin/bash
# A filter for a sign-off's make output (Makefile, signoff): copies every line through, and on make's first
# error line of a step that is not the gate's verdict writes that line to the stop file $1. The bench runners
# read the stop file between runs (SIGNOFF_STOP) and stop, so a broken step does not leave the other jobs
# running for minutes, and tools/verdict.py names the step. The gate's FAIL (bench-check, pex-check:
# tools/spec_check.py exits 1 on a failing row) is a verdict, not a broken step: the other parts go on, so a
# failing design still gets its post-layout column and its datasheet.
stop=$1
while IFS= read -r line; do
  printf '%s\n' "$line"
  if [ ! -e "$stop" ]; then
    case "$line" in
      *"*** ["*"] Error "*)
        case "$line" in
          *": bench-check] Error "*|*": pex-check] Error "*|*": report-post-layout] Error "*) ;;
          *) printf '%s\n' "$line" > "$stop" ;;
        esac ;;
    esac
  fi
done
