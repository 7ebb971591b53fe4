#!/usr/bin/env bash
# ----------------------------------------------------------------------
# cases.sh    Extraction and netgen comparison cases
# ----------------------------------------------------------------------
# Usage: cases.sh PROGRAM, from the repository's root. Runs Magic and netgen.
set -u
program=$1
source tests/cases/cli/expect.sh
here=tests/cases/extract
kit_root=${PDK_ROOT:-/opt/pdk}/sky130A
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

magic_run() {
  EXTRACT_GDS=$kit_root/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds EXTRACT_CELLS="$1" EXTRACT_FOLDER=$2 \
    magic -dnull -noconsole -rcfile "$kit_root/libs.tech/magic/sky130A.magicrc" extract/extract.tcl
}

# comparison of one netlist: netgen's report, then kornerwatch's verdict on it
compare() {
  local netlist=$1 cell=$2 folder=$3
  extract/compare.sh "$netlist" "sky130_fd_sc_hd__$cell" "$folder/sky130_fd_sc_hd__$cell.txt" &&
    "$program" compare --cell "$cell" --reports "$folder"
}

# copies of extractions against the kit's netlist
expect_error "inv_1: $scratch/removed/sky130_fd_sc_hd__inv_1.txt: netgen: Top level cell failed pin matching." \
  compare $here/inv_1_removed.spice inv_1 "$scratch/removed"
expect_error "nand3_2: $scratch/long/sky130_fd_sc_hd__nand3_2.txt: netgen: the circuits match uniquely, but property errors were found" \
  compare $here/nand3_2_long.spice nand3_2 "$scratch/long"
expect_pass "nand3_2 with its ports in another order matches" \
  compare $here/nand3_2_reordered.spice nand3_2 "$scratch/reordered"

# netgen's reports: missing, cut short
expect_error "nand3_2: no netgen report $scratch/none/sky130_fd_sc_hd__nand3_2.txt" \
  "$program" compare --cell nand3_2 --reports "$scratch/none"
expect_error "nand3_2: $here/garbled/sky130_fd_sc_hd__nand3_2.txt: netgen's report has no final result" \
  "$program" compare --cell nand3_2 --reports $here/garbled

# two extractions of one cell give the same bytes, though Magic's own files differ
for run in first second; do
  expect_pass "Magic extracts nand3_2 ($run run)" magic_run sky130_fd_sc_hd__nand3_2 "$scratch/$run/magic"
  mkdir -p "$scratch/$run/tidy"
  expect_pass "kornerwatch writes nand3_2 in order ($run run)" \
    "$program" extract --cell nand3_2 --magic "$scratch/$run/magic" --to "$scratch/$run/tidy"
done
expect_pass "the two tidied extractions are the same bytes" \
  cmp "$scratch/first/tidy/sky130_fd_sc_hd__nand3_2.spice" "$scratch/second/tidy/sky130_fd_sc_hd__nand3_2.spice"

# a cell that the GDS lacks stops Magic before it extracts anything
expect_error "extract: sky130_fd_sc_hd__nokit_1: not in" \
  magic_run "sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nokit_1" "$scratch/nokit"
expect_pass "nothing was extracted" test ! -e "$scratch/nokit/sky130_fd_sc_hd__inv_1.spice"
expect_error "extract: cannot read $scratch/absent.gds" \
  env EXTRACT_GDS="$scratch/absent.gds" EXTRACT_CELLS=sky130_fd_sc_hd__inv_1 EXTRACT_FOLDER="$scratch/absent" \
  magic -dnull -noconsole -rcfile "$kit_root/libs.tech/magic/sky130A.magicrc" extract/extract.tcl
expect_error "inv_1: Magic wrote no netlist $scratch/empty/sky130_fd_sc_hd__inv_1.spice" \
  "$program" extract --cell inv_1 --magic "$scratch/empty" --to "$scratch/empty"

[ "$failures" -eq 0 ]
