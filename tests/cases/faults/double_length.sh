#!/usr/bin/env bash
# ----------------------------------------------------------------------
# double_length.sh    Cell netlist copy with one transistor's length doubled
# ----------------------------------------------------------------------
# Usage: double_length.sh NETLIST CELL DEVICE OUT
# Writes the subcircuit CELL of NETLIST to OUT with the l= of instance DEVICE
# doubled. It is the build of a planted fault, which copies the netlist that the
# clean run simulates (build/extracted/), so it stops unless exactly one
# instance and exactly one length are found.
set -euo pipefail
if [ $# -ne 4 ]; then
  echo "usage: $0 NETLIST CELL DEVICE OUT" >&2
  exit 2
fi
netlist=$1 cell=$2 device=$3 out=$4
[ -r "$netlist" ] || { echo "$0: cannot read $netlist" >&2; exit 1; }
trap 'rm -f "$out.partial"' EXIT

mkdir -p "$(dirname "$out")"
awk -v cell="$cell" -v device="$device" '
  function fail(message) { print FILENAME ": " message > "/dev/stderr"; failed = 1; exit 1 }

  # the subcircuit, with the device and its continuation lines
  tolower($1) == ".subckt" && $2 == cell { inside = 1; found_cell = 1 }
  inside && /^\+/ && in_device { record = 1 }
  inside && !/^\+/ { in_device = (toupper($1) == toupper(device)); record = in_device }
  inside && record {
    if (in_device && !/^\+/) devices++
    for (i = 1; i <= NF; i++)
      if (tolower($i) ~ /^l=[0-9.]+(e[-+]?[0-9]+)?[a-z]*$/) {
        split($i, pair, "=")
        value = pair[2]
        match(value, /^[0-9.]+([eE][-+]?[0-9]+)?/)
        number = substr(value, 1, RLENGTH)
        unit = substr(value, RLENGTH + 1)
        $i = substr($i, 1, 2) sprintf("%.10g", 2 * number) unit
        lengths++
      }
  }
  inside { print }
  inside && tolower($1) == ".ends" { inside = 0 }

  END {
    if (failed) exit 1
    if (!found_cell) fail("no subcircuit " cell)
    if (devices != 1) fail(devices + 0 " instances named " device " in " cell ", not one")
    if (lengths != 1) fail(lengths + 0 " lengths on " device " of " cell ", not one")
  }
' "$netlist" > "$out.partial"
mv "$out.partial" "$out"
echo "$out: $cell with the length of $device doubled"
