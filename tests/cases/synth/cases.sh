#!/usr/bin/env bash
# ----------------------------------------------------------------------
# cases.sh    Mapping, proof and timing cases, good and bad
# ----------------------------------------------------------------------
set -u
library=$1
root=$(cd "$(dirname "$0")/../../.." && pwd)
cases=$root/tests/cases
source "$root/tests/cases/cli/expect.sh"

# abc inside Yosys hangs under a long TMPDIR
export TMPDIR=/tmp
scratch=$(mktemp -d)

map() {
  env RTL="$1" TOP=adder4 LIBERTY="$library" NETLIST="$scratch/$(basename "$1")" FA_CELLS="$2" \
    yosys -q -c "$root/synth/map_adder.tcl"
}

prove() {
  env RTL="${2:-$cases/adder4.v}" TOP=adder4 LIBERTY="$library" NETLIST="$1" \
    yosys -q -c "$root/synth/prove_adder.tcl"
}

time_paths() {
  local name
  name=$(basename "$1" .v)
  env LIBERTY="$library" NETLIST="$1" TOP=adder4 SDF="$scratch/$name.sdf" \
    PATH_REPORT="$scratch/$name.path" PATH_REPORT_SDF="$scratch/$name.sdf.path" \
    CARRY_REPORT="$scratch/$name.carry.path" CARRY_REPORT_SDF="$scratch/$name.carry.sdf.path" \
    "$root/sta/run.sh" "$scratch/$name.log" "$root/sta/adder.tcl"
}

# inverters left over after the full adders go to abc, which reads the written library
inverted=$cases/synth/adder4_inverted.v
expect_pass "abc maps the inverters of $inverted" map "$inverted" 4
expect_pass "inv_1 cells in the mapped $inverted" grep -q '^ *sky130_fd_sc_hd__inv_1 ' "$scratch/adder4_inverted.v"
expect_pass "the mapped $inverted equals its RTL" prove "$scratch/adder4_inverted.v" "$inverted"

# settings
expect_error "environment variable LIBERTY is not set" env -u LIBERTY \
  RTL="$cases/adder4.v" TOP=adder4 NETLIST="$scratch/adder4.v" FA_CELLS=4 yosys -q -c "$root/synth/map_adder.tcl"
expect_error "expected 5" map "$cases/adder4.v" 5

# registers that the library cannot map
expect_error "$cases/synth/adder4_reg.v leaves \$_DFF_P_ unmapped" map "$cases/synth/adder4_reg.v" 4

# netlist unlike its RTL
expect_error "$cases/synth/adder4_wrong.v differs from $cases/adder4.v" prove "$cases/synth/adder4_wrong.v"

# cell missing from the library, port missing from a cell
expect_error "module sky130_fd_sc_hd__and2_1 not found" time_paths "$cases/sta/adder4_missing.v"
expect_error "instance adder1 port CI not found" time_paths "$cases/sta/adder4_pin.v"

rm -rf "$scratch"
[ "$failures" -eq 0 ]
