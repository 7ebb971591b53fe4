# ----------------------------------------------------------------------
# expect.sh    Shared checks of the command-line case scripts
# ----------------------------------------------------------------------
# Sourced; each check counts a failure in $failures and goes on.
failures=0

expect_error() {
  local want=$1
  shift
  local text status
  text=$("$@" 2>&1)
  status=$?
  if [ "$status" -eq 0 ] || ! grep -qF -- "$want" <<< "$text"; then
    echo "FAIL: '$*' gave status $status and '$text', expected an error naming '$want'"
    failures=$((failures + 1))
  else
    echo "ok: $* -> $(grep -F -- "$want" <<< "$text" | head -n 1)"
  fi
}

expect_pass() {
  local what=$1
  shift
  local text status
  text=$("$@" 2>&1)
  status=$?
  if [ "$status" -ne 0 ]; then
    echo "FAIL: $what: '$*' gave status $status and '$text'"
    failures=$((failures + 1))
  else
    echo "ok: $what"
  fi
}
