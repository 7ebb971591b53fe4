#!/usr/bin/env bash
# ----------------------------------------------------------------------
# locale.sh    Build cache shared whatever the caller's locale
# ----------------------------------------------------------------------
# Usage: locale.sh, from the repository's root. Compiles one small file through ccache under the
# Makefile's BUILD_ENV, called with no locale, with signoff's LC_CTYPE and with another language.
set -u
source tests/cases/cli/expect.sh
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

build_env=$(make -s --no-print-directory --eval 'print-build-env: ; @echo $(BUILD_ENV)' print-build-env)
if [ -z "$build_env" ]; then
  echo "FAIL: the Makefile gives no BUILD_ENV"
  exit 1
fi
echo 'int probe() { return 42; }' > "$scratch/probe.cpp"

# every cmake call of the Makefile runs under it
unprefixed=$(grep -nE '^[[:space:]]+(@)?cmake ' Makefile)
expect_pass "every cmake recipe line starts with BUILD_ENV" test -z "$unprefixed"
[ -z "$unprefixed" ] || echo "$unprefixed"

# hits of the scratch cache so far
hits() {
  CCACHE_DIR="$scratch/ccache" ccache --print-stats |
    awk '$1 == "direct_cache_hit" || $1 == "preprocessed_cache_hit" { sum += $2 } END { print sum + 0 }'
}

# compile CALLER_SETTINGS... -- PREFIX...: the caller's environment, then the build's own prefix
compile() {
  local caller=()
  while [ "$1" != -- ]; do caller+=("$1"); shift; done
  shift
  env -i PATH="$PATH" CCACHE_DIR="$scratch/ccache" "${caller[@]}" "$@" \
    ccache g++ -c "$scratch/probe.cpp" -o "$scratch/probe.o"
}

# hit_after ...: status 0 when the compile was served from the cache
hit_after() {
  local before
  before=$(hits)
  compile "$@" || return 2
  [ "$(hits)" -gt "$before" ]
}

miss_after() {
  hit_after "$@"
  [ $? = 1 ]
}

# under BUILD_ENV: one entry for every caller
expect_pass "first compile with no locale fills the cache" miss_after -- $build_env
expect_pass "signoff's LC_CTYPE=C.UTF-8 hits it" hit_after LC_CTYPE=C.UTF-8 -- $build_env
expect_pass "LANG and LC_ALL of another language hit it" \
  hit_after LANG=de_DE.UTF-8 LC_ALL=de_DE.UTF-8 LC_MESSAGES=de_DE.UTF-8 -- $build_env

# without it the locale splits the cache, which shows that the probe sees the locale
expect_pass "no BUILD_ENV and no locale misses" miss_after --
expect_pass "no BUILD_ENV and LC_CTYPE=C.UTF-8 misses again" miss_after LC_CTYPE=C.UTF-8 --

[ "$failures" -eq 0 ]
