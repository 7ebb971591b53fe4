#!/usr/bin/env bash
# ----------------------------------------------------------------------
# small_paths.sh    OpenSTA reports of the small test chain
# ----------------------------------------------------------------------
# Writes small.rise.path, small.fall.path and their .sdf twins beside this
# script, from small.lib and small.v through sta/chain.tcl. The unit tests
# read these files; run this again after editing small.lib or small.v.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

LIBERTY=$here/small.lib NETLIST=$here/small.v TOP=small_chain SDF=$work/small.sdf \
  PATHS=$work/small INPUT_TRANSITION=0.0531329 \
  "$root/sta/run.sh" "$work/small.log" "$root/sta/chain.tcl"

# the reports name the scratch folder nowhere, so they are copied as they are
for file in small.rise.path small.fall.path small.rise.sdf.path small.fall.sdf.path; do
  cp "$work/$file" "$here/$file"
done
