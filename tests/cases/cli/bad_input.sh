#!/usr/bin/env bash
# ----------------------------------------------------------------------
# bad_input.sh    Command-line errors that must name their input
# ----------------------------------------------------------------------
set -u
program=$1
source "$(dirname "$0")/expect.sh"

# unknown cell, kit and condition
expect_error "unknown cell nosuch" "$program" bench --cell nosuch
expect_error "kit nokit is not on this machine" "$program" bench --kit nokit --cell inv_1
expect_error "unknown condition nocorner" "$program" bench --condition nocorner --cell inv_1

# forms are chosen at the reference condition only
expect_error "reference condition tt only" "$program" forms --condition ss --cell buf_8

# the kit's tables are compared at tt, with signoff's median read from its report
expect_error "reference condition tt only, not ss" "$program" kit-tables --condition ss --cell inv_1
expect_error "tests/cases/kit_tables/absent.json" \
  "$program" kit-tables --cell inv_1 --signoff tests/cases/kit_tables/absent.json
expect_error "tests/cases/kit_tables/no_figure.json: no figure kit_median_error_tt_extracted_pct" \
  "$program" kit-tables --cell inv_1 --signoff tests/cases/kit_tables/no_figure.json

# the adder's path reports
expect_error "tests/cases/sta/absent.path" "$program" path --path tests/cases/sta/absent.path \
  --sdf-path tests/cases/sta/path_two_cells.txt --carry-path tests/cases/sta/path_two_cells.txt \
  --carry-sdf-path tests/cases/sta/path_two_cells.txt --netlist tests/cases/synth/adder4_wrong.v
expect_error "tests/cases/sta/absent_carry.path" "$program" path --path tests/cases/sta/path_two_cells.txt \
  --sdf-path tests/cases/sta/path_two_cells.txt --carry-path tests/cases/sta/absent_carry.path \
  --carry-sdf-path tests/cases/sta/path_two_cells.txt --netlist tests/cases/synth/adder4_wrong.v

# the library's bench trains on the committed grid of its condition, and no variant has one
expect_error "cells/grids/ss.toml: no such file" "$program" bench --condition ss --cell inv_1

# the timed chain: a netlist cell that the library lacks, a missing path report
scratch=$(mktemp -d)
mkdir -p "$scratch/lib"
cp tests/cases/fo4/small.lib "$scratch/lib/kornerwatch_tt.lib"
expect_error "tests/cases/fo4/chain.v:24: cell sky130_fd_sc_hd__nand3_2 of s2_0, stage 2 (s2_0), is missing from $scratch/lib/kornerwatch_tt.lib" \
  "$program" chain --build "$scratch" --netlist tests/cases/fo4/chain.v --paths tests/cases/fo4/small
expect_error "tests/cases/fo4/absent.rise.path" \
  "$program" chain --build "$scratch" --netlist tests/cases/fo4/small.v --paths tests/cases/fo4/absent
rm -rf "$scratch"

# the training study: a grid of one slew, a missing edge list, a slew count never run
scratch=$(mktemp -d)
expect_error "inv_1: a training grid needs two slews, not 1" \
  "$program" bench --cell inv_1 --slews 1 --build "$scratch"
expect_error "tests/cases/study/absent.toml: no such file" "$program" study --edges tests/cases/study/absent.toml
expect_error "$scratch/s5/decks/tt/inv_1/plan.json" "$program" study --study "$scratch" --slews 5
rm -rf "$scratch"

# the watcher: a fixed point on the training grid, an edited tolerance, a missing fit, a moved
# start with nothing to start from
scratch=$(mktemp -d)
sed '0,/^load_ff        = 4$/s//load_ff        = 9.5/' baseline/watch.toml > "$scratch/on_grid.toml"
expect_error "inv_1: fixed load 9.5 fF lies within" \
  "$program" bench --watch --watch-list "$scratch/on_grid.toml" --cell inv_1 --build "$scratch"
expect_error "bench: condition ss is given twice" \
  "$program" bench --watch --condition ss --and-condition gear --and-condition ss --cell inv_1 --build "$scratch"
cp -r baseline "$scratch/baseline"
sed -i '0,/^amount = .*/s//amount = 0.5/' "$scratch/baseline/tolerances.toml"
expect_error "$scratch/baseline/tolerances.toml" "$program" drift --reference --baseline "$scratch/baseline"
expect_error "$scratch/params/tt/inv_1.json" "$program" drift --reference --build "$scratch"
expect_error "$scratch/params/tt/inv_1.json" "$program" readings --build "$scratch"
expect_error "--moved-start requires --start" "$program" fit --cell inv_1 --moved-start --build "$scratch"
rm -rf "$scratch"

# a fit at tt starts from the committed answer or says that it does not; that answer missing or
# garbled stops the fit before any cell
scratch=$(mktemp -d)
expect_error "fit at tt starts from the committed answer of its library (--warm FILE)" \
  "$program" fit --cell inv_1 --build "$scratch"
expect_error "$scratch/absent.params.json: the committed answer that the fit starts from is missing" \
  "$program" fit --cell inv_1 --build "$scratch" --warm "$scratch/absent.params.json"
printf '{"condition": "tt", "edges": [' > "$scratch/cut.params.json"
expect_error "$scratch/cut.params.json: " "$program" fit --cell inv_1 --build "$scratch" --warm "$scratch/cut.params.json"
expect_error "--warm excludes --cold" \
  "$program" fit --cell inv_1 --build "$scratch" --warm models/kornerwatch_tt.params.json --cold
rm -rf "$scratch"

# the step study: a fit missing from either build, an unknown condition, a missing edge list
scratch=$(mktemp -d)
expect_error "xnor2_1/B-Y-A=0/fall: cannot read $scratch/params/tt/xnor2_1.json" \
  "$program" step-study --build "$scratch" --watch-build "$scratch/watch"
expect_error "fa_1/A-COUT-B=0,CIN=1/fall: cannot read $scratch/watch/params/ss/fa_1.json" \
  "$program" step-study --condition ss --build "$scratch" --watch-build "$scratch/watch"
expect_error "unknown condition nocorner" "$program" step-study --condition nocorner --build "$scratch"
expect_error "tests/cases/step_study/absent.toml: no such file" \
  "$program" step-study --edges tests/cases/step_study/absent.toml --build "$scratch"
rm -rf "$scratch"

# a cell's netlist key: a missing file stops the bench naming the cell; a reordered subcircuit
# named from the repository's root is benched
scratch=$(mktemp -d)
sed '/^name        = "nand3_2"$/,/^netlist/ s|^netlist     = "extracted"$|netlist     = "tests/cases/netlist/absent.spice"|' cells/catalogue.toml > "$scratch/absent.toml"
expect_error "nand3_2: cannot read netlist ./tests/cases/netlist/absent.spice" \
  "$program" bench --catalogue "$scratch/absent.toml" --cell nand3_2 --build "$scratch"
sed '/^name        = "nand3_2"$/,/^netlist/ s|^netlist     = "extracted"$|netlist     = "tests/cases/netlist/made_up_nand3.spice"|' cells/catalogue.toml > "$scratch/made_up.toml"
expect_pass "bench of nand3_2 on a reordered subcircuit" \
  "$program" bench --catalogue "$scratch/made_up.toml" --cell nand3_2 --build "$scratch"
rm -rf "$scratch"

# the build of the length fault: one length doubled, and a device, cell or length it cannot find once
scratch=$(mktemp -d)
extraction=tests/cases/extract/nand3_2_reordered.spice
expect_pass "double_length.sh writes nand3_2 with X5 doubled" \
  tests/cases/faults/double_length.sh $extraction sky130_fd_sc_hd__nand3_2 X5 "$scratch/long.spice"
expect_pass "the copy holds X5 at twice the length" \
  grep -qxF "X5 Y A a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.3" \
  "$scratch/long.spice"
expect_pass "the copy holds X10 at the layout's length" \
  grep -qxF "X10 a_27_47# A Y VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15" \
  "$scratch/long.spice"
expect_error "0 instances named X66 in sky130_fd_sc_hd__nand3_2, not one" \
  tests/cases/faults/double_length.sh $extraction sky130_fd_sc_hd__nand3_2 X66 "$scratch/none.spice"
expect_error "no subcircuit sky130_fd_sc_hd__nand3_9" \
  tests/cases/faults/double_length.sh $extraction sky130_fd_sc_hd__nand3_9 X5 "$scratch/none.spice"
sed 's/^\(X0 .*\)$/\1 l=1/' tests/cases/netlist/made_up_nand3.spice > "$scratch/two.spice"
expect_error "2 lengths on X0 of sky130_fd_sc_hd__nand3_2, not one" \
  tests/cases/faults/double_length.sh "$scratch/two.spice" sky130_fd_sc_hd__nand3_2 X0 "$scratch/none.spice"
expect_error "cannot read $scratch/absent.spice" \
  tests/cases/faults/double_length.sh "$scratch/absent.spice" sky130_fd_sc_hd__nand3_2 X6 "$scratch/none.spice"
expect_pass "a failed copy leaves no file" test ! -e "$scratch/none.spice"
rm -rf "$scratch"

# a kit folder without its files
empty=$(mktemp -d)
mkdir -p "$empty/sky130A"
expect_error "missing file $empty/sky130A/libs.tech/combined/sky130.lib.spice" \
  env PDK_ROOT="$empty" "$program" bench --cell inv_1
rm -rf "$empty"

[ "$failures" -eq 0 ]
