#!/usr/bin/env bash
# make test: the project's tests, as CI runs them.
#   1. pytest (tests/), and the drawn blocks' own sign-off runs and the whole IP's (capbank,
#      comparator, bias, vtoi, srlatch, ip: DRC, LVS, their rows; one after another), both
#      started beside
#   2. the whole sign-off run (signoff/appraise_rc.toml), which prints as it goes.
# Run side by side so that the single-thread tests fill the cores that the whole run leaves
# idle near its end (the whole .ci/run within 30 minutes on 8 cores, architecture section 3).
# Each part's log is printed after the whole run, pytest's last (its closing line is the
# test count). Fails when any part fails: pytest, or a sign-off run whose verdict is neither
# SIGNOFF PASS nor SIGNOFF OPEN (signoff exits non-zero on FAIL and ERROR).
set -u
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
cd "$ROOT"
PYTHON="${PYTHON:-python3}"
LOGS="$ROOT/build/test"
rm -rf "$LOGS"
mkdir -p "$LOGS"

( "$PYTHON" -m pytest -q tests > "$LOGS/pytest.log" 2>&1; echo $? > "$LOGS/pytest.rc" ) &
pid_py=$!
BLOCKS="capbank comparator bias vtoi srlatch ip"
( rc=0
  for part in $BLOCKS; do
      signoff run "signoff/$part.toml" > "$LOGS/$part.log" 2>&1 || rc=1
  done
  echo $rc > "$LOGS/core.rc" ) &
pid_core=$!

status=0
signoff run signoff/appraise_rc.toml || status=1
wait "$pid_core" "$pid_py"

for part in $BLOCKS; do
    echo
    echo "=== signoff run signoff/$part.toml ==="
    cat "$LOGS/$part.log"
done
[ "$(cat "$LOGS/core.rc" 2>/dev/null)" = 0 ] || { echo "make test: a block's or the whole IP's sign-off run failed" >&2; status=1; }
echo
echo "=== pytest -q tests ==="
cat "$LOGS/pytest.log"
[ "$(cat "$LOGS/pytest.rc" 2>/dev/null)" = 0 ] || { echo "make test: pytest failed" >&2; status=1; }
exit $status
