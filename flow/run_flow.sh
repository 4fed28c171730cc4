#!/usr/bin/env bash
# appraise-rc: the OpenROAD flow of tm_counter on sky130hd at 32 MHz, the command bench
# counter_flow (architecture, section 5; review O1). Runs ORFS ($FLOW_HOME) from RTL to
# the routed, filled GDS into build/flow/ (emptied first; never committed), then the
# flow's KLayout DRC on that GDS, then flow/report.tcl on the final database. Prints
#   setup_slack_ns, hold_slack_ns   worst over five library corners (flow/report.tcl)
#   drc_violations                  the detailed router's count plus the KLayout deck's
#   area_um2                        standard-cell area
#   counting_current_ua             tt, 1.80 V, counting at 32 MHz, osc at 200 kHz (the
#                                   activities are stated in flow/report.tcl and printed)
# and the flow's run time. The flow's `make lvs` fails as installed and is not run.
# Exits non-zero, printing no figure, when a step fails or a report is missing.
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
WORK="$ROOT/build/flow"
LOG="$WORK/flow.log"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
JOBS="${FLOW_JOBS:-2}"

rm -rf "$WORK"
mkdir -p "$WORK"
ORFS=(make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES="$JOBS")
RESULTS="$WORK/results/sky130hd/tm_counter/base"
REPORTS="$WORK/reports/sky130hd/tm_counter/base"
LOGS="$WORK/logs/sky130hd/tm_counter/base"

fail() { echo "counter_flow: $*" >&2; exit 1; }

t0=$(date +%s)
"${ORFS[@]}" finish > "$LOG" 2>&1 || { tail -n 30 "$LOG" >&2; fail "the flow failed (log: $LOG)"; }
t1=$(date +%s)

# The flow's KLayout deck, as a run-time copy: one thread (KLayout's DRC runs on one
# thread on this machine) and the front-end rules switched on beside the back-end ones.
DECK="$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc"
sed -e 's/^threads([0-9]*)/threads(1)/' -e 's/^FEOL *= *false/FEOL    = true/' "$DECK" > "$WORK/sky130hd_drc.lydrc"
grep -q '^threads(1)' "$WORK/sky130hd_drc.lydrc" && grep -q '^FEOL *= *true' "$WORK/sky130hd_drc.lydrc" \
  || fail "the run-time copy of the DRC deck did not take its settings"
"${ORFS[@]}" KLAYOUT_DRC_FILE="$WORK/sky130hd_drc.lydrc" drc > "$WORK/drc.log" 2>&1 \
  || { tail -n 30 "$WORK/drc.log" >&2; fail "the KLayout DRC failed (log: $WORK/drc.log)"; }
t2=$(date +%s)

LYRDB="$REPORTS/6_drc.lyrdb"
[ -s "$LYRDB" ] && grep -q '<categories>' "$LYRDB" || fail "no KLayout DRC report ($LYRDB)"
klayout_drc=$(grep -c '<item>' "$LYRDB" || true)
route_drc=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$LOGS/5_2_route.log" | tail -n 1)
[ -n "$route_drc" ] || fail "no violation count in the detailed router's log"

# The RTL's clock gate must be the library's integrated gate in the final netlist.
grep -q 'sky130_fd_sc_hd__dlclkp' "$RESULTS/6_final.v" || fail "no sky130_fd_sc_hd__dlclkp in 6_final.v"
if grep -q 'sky130_fd_sc_hd__dlx' "$RESULTS/6_final.v"; then fail "a latch cell in 6_final.v"; fi

TM_RESULTS="$RESULTS" TM_LIBDIR="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" \
  openroad -no_init -exit -threads 1 "$ROOT/flow/report.tcl" > "$WORK/report.log" 2>&1 \
  || { tail -n 30 "$WORK/report.log" >&2; fail "the report failed (log: $WORK/report.log)"; }
t3=$(date +%s)

for f in setup_slack_ns hold_slack_ns area_um2 counting_current_ua; do
  grep -qE "^$f = -?[0-9]" "$WORK/report.log" || fail "the report printed no $f"
done
grep -E '^(registers on|integrated clock gates|flops on|gate |counting current with|corner )' "$WORK/report.log"
echo "DRC: detailed router $route_drc, KLayout deck (front and back end) $klayout_drc"
echo "run time: flow $((t1 - t0)) s, KLayout DRC $((t2 - t1)) s, report $((t3 - t2)) s, on $JOBS threads"
grep -E '^(setup_slack_ns|hold_slack_ns|area_um2|counting_current_ua) = ' "$WORK/report.log"
echo "drc_violations = $((route_drc + klayout_drc))"
