#!/bin/bash
# make tools-check (issue 31): every tool the flow calls must run, not only be on PATH. Each is started with
# its version option; one that is missing, exits non-zero or prints nothing is named, with what it printed.
# Then the klayout module of python3.13 (the kit's run_drc.py / run_lvs.py import it) and the kit's files.
# Usage: tools/tools_check.sh <kit folder>
ihp=$1
bad=()
ok=()
check() {  # name, command...
  local name=$1; shift
  if ! command -v "$1" >/dev/null 2>&1; then bad+=("$name (not on PATH)"); return; fi
  local out rc
  out=$("$@" </dev/null 2>&1); rc=$?
  local first
  first=$(printf '%s\n' "$out" | grep -m1 -v '^[[:space:]*]*$')
  if [ $rc -ne 0 ] || [ -z "$first" ]; then
    bad+=("$name (\`$*\` exit $rc: ${first:0:120})")
  else
    ok+=("$name: ${first:0:60}")
  fi
}
check ngspice ngspice --version
check klayout klayout -v
check magic magic --version
check netgen netgen -batch quit
check xschem xschem --version
check openvaf openvaf --version
check openroad openroad -version
check cargo cargo --version
check python3 python3 --version
check python3.13 python3.13 --version
python3.13 -c 'import klayout.db' >/dev/null 2>&1 || bad+=("klayout module of python3.13 (import klayout.db fails)")
[ -f "$ihp/libs.tech/ngspice/models/cornerMOSlv.lib" ] || bad+=("$ihp (no cornerMOSlv.lib)")
[ -f "$ihp/libs.tech/klayout/tech/drc/run_drc.py" ] || bad+=("$ihp (no run_drc.py)")
[ -f "$ihp/libs.tech/klayout/tech/lvs/run_lvs.py" ] || bad+=("$ihp (no run_lvs.py)")
[ -d "$ihp/libs.tech/magic" ] || bad+=("$ihp (no Magic tech)")
if [ ${#bad[@]} -gt 0 ]; then
  echo "tools-check: these do not run or are missing (the flow needs each; PDK_ROOT=${PDK_ROOT:-?}):"
  printf '  %s\n' "${bad[@]}"
  exit 1
fi
echo "tools run: $(IFS=';'; echo "${ok[*]}" | sed 's/;/; /g'); kit $ihp"
