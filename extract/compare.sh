#!/usr/bin/env bash
# ----------------------------------------------------------------------
# compare.sh    netgen comparison of one extraction with the kit
# ----------------------------------------------------------------------
# Usage: compare.sh NETLIST CELL REPORT
# netgen compares subcircuit CELL of NETLIST with the same subcircuit of the
# kit's SPICE netlist and writes its report to REPORT; kornerwatch compare
# judges the report. netgen's own exit status says nothing of the match.
set -euo pipefail
if [ $# -ne 3 ]; then
  echo "usage: $0 NETLIST CELL REPORT" >&2
  exit 2
fi
netlist=$1 cell=$2 report=$3
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
setup=$(cd "$(dirname "$0")" && pwd)/compare.tcl
for file in "$netlist" "$kit"; do
  [ -r "$file" ] || { echo "$0: $cell: cannot read $file" >&2; exit 1; }
done

mkdir -p "$(dirname "$report")"
rm -f "$report"
netgen -batch lvs "$netlist $cell" "$kit $cell" "$setup" "$report" > "$report.log" 2>&1 || {
  echo "$0: $cell: netgen failed; see $report.log" >&2
  exit 1
}
