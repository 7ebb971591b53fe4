#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh    Run an OpenSTA script, failing on any warning
# ----------------------------------------------------------------------
set -u
log=$1
script=$2

sta -no_init -no_splash -exit "$script" > "$log" 2>&1
status=$?

# OpenSTA carries on after most warnings (a missing port, a black box),
# so every Warning or Error line in the log fails the run.
if [ "$status" -ne 0 ] || grep -qE '^(Warning|Error)' "$log"; then
  grep -E '^(Warning|Error)' "$log" || tail -n 20 "$log"
  echo "$script failed with status $status, log in $log"
  exit 1
fi
