#!/bin/bash
# make's SHELL during a sign-off (Makefile, signoff): runs each recipe line with bash, and when one fails,
# leaves its exit code and its first line in $SIGNOFF_STOP (the first failure only). The bench runner reads
# that file between runs and stops, so a failed step does not leave the other jobs running for minutes, and
# tools/verdict.py names the step that failed first.
# The gate's FAIL (tools/spec_check.py exits 1 on a failing row) is a verdict, not a broken step: the other
# parts go on, so a failing design still gets its post-layout column and its datasheet.
/bin/bash "$@"
rc=$?
case "${2:-}" in *tools/spec_check.py*) gate=1 ;; *) gate=0 ;; esac
if [ "$rc" -ne 0 ] && [ "$gate" -eq 0 ] && [ -n "${SIGNOFF_STOP:-}" ] && [ ! -e "$SIGNOFF_STOP" ]; then
  line=${2%%$'\n'*}
  printf '%s\t%s\n' "$rc" "${line:0:300}" > "$SIGNOFF_STOP.tmp" && mv -n "$SIGNOFF_STOP.tmp" "$SIGNOFF_STOP"
  rm -f "$SIGNOFF_STOP.tmp"
fi
exit "$rc"
