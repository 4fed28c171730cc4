#!/usr/bin/env bash
# appraise-rc: builds and runs the counter's bench (tb/tm_counter_tb.sv on rtl/tm_counter.sv)
# with Verilator, the command bench `rtl` (review L3). Builds in $SIGNOFF_DIR, or in
# build/counter_tb when run by hand. Prints each case's line, then "cases = N" and
# "failures = M". Exits non-zero, printing no figure, when the build or the simulation
# fails or the bench does not reach its end.
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
WORK="${SIGNOFF_DIR:-$ROOT/build/counter_tb}"
OBJ="$WORK/counter_obj"
mkdir -p "$WORK"
rm -rf "$OBJ"

if ! verilator --binary --timing --sched-zero-delay -Wall -Wno-fatal -Wno-DECLFILENAME \
      --top-module tm_counter_tb -Mdir "$OBJ" -j "${COUNTER_JOBS:-2}" \
      -o tm_counter_tb "$ROOT/tb/tm_counter_tb.sv" "$ROOT/rtl/tm_counter.sv" \
      > "$WORK/counter_build.log" 2>&1; then
  tail -n 40 "$WORK/counter_build.log" >&2
  echo "counter: the Verilator build failed (log: $WORK/counter_build.log)" >&2
  exit 1
fi

set +e
"$OBJ/tm_counter_tb" > "$WORK/counter_sim.log" 2>&1
rc=$?
set -e
if [ "$rc" -ne 0 ]; then
  tail -n 20 "$WORK/counter_sim.log" >&2
  echo "counter: the simulation exited with $rc (log: $WORK/counter_sim.log)" >&2
  exit 1
fi

grep -E '^(case |  )' "$WORK/counter_sim.log" || true
cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$WORK/counter_sim.log")
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$WORK/counter_sim.log")
listed=$(grep -cE '^case [A-Za-z0-9_]+: (pass|FAIL)' "$WORK/counter_sim.log" || true)
failed=$(grep -cE '^case [A-Za-z0-9_]+: FAIL' "$WORK/counter_sim.log" || true)
if [ -z "$cases" ] || [ -z "$failures" ] || [ "$cases" != "$listed" ] || [ "$failures" != "$failed" ]; then
  echo "counter: the bench did not reach its end, or its totals disagree with its cases" >&2
  exit 1
fi
echo "cases = $cases"
echo "failures = $failures"
