#!/bin/bash
# tonwell8_cal through the stock flow

set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/tonwell8_cal/base
reports=$work/reports/sky130hd/tonwell8_cal/base
export TMPDIR=/tmp
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# hold the lock while the flow runs
# The reset test and the flow bench both need the routed block, so the first one to start runs the
# flow and the other waits for it here.
mkdir -p "$work"
exec 9> "$work/lock"
flock 9

# run the flow unless its sources are unchanged since the last clean run
sources=$(cat "$root/rtl/tonwell8_cal.sv" "$root"/flow/config.mk "$root"/flow/constraint.sdc \
  "$root"/flow/post_cts.tcl "$root"/flow/cal_flow.sh | sha256sum | cut -d' ' -f1)
if [ "$(cat "$work/done" 2>/dev/null)" != "$sources" ]; then
  echo "running the flow in $work"
  rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/done"
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      TONWELL8_ROOT="$root" finish > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log"
    echo "the flow failed; its log is $work/flow.log"
    exit 1
  fi
  echo "$sources" > "$work/done"
fi
if ! test -s "$results/6_final.v" || ! test -s "$results/6_final.odb"; then
  echo "the flow left no routed netlist in $results"
  exit 1
fi
echo "routed netlist $results/6_final.v"
[ "${1:-}" = "netlist" ] && exit 0

# count the detailed router's violations, from its last iteration and from its report
route_log=$work/logs/sky130hd/tonwell8_cal/base/5_2_route.log
routed=$(sed -n 's/.*DRT-0199\]  *Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -1)
if [ -z "$routed" ] || ! test -f "$reports/5_route_drc.rpt"; then
  echo "the detailed router left no violation count in $route_log or no report in $reports"
  exit 1
fi
reported=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
violations=$((routed > reported ? routed : reported))

# time both corners
RESULTS=$results TONWELL8_SDC=$root/flow/constraint.sdc \
  SLOW_LIB_FILES=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib \
  FAST_LIB_FILES=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  RCX_RULES=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
  openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$work/timing.log" 2>&1 || {
    tail -40 "$work/timing.log"; echo "timing failed; its log is $work/timing.log"; exit 1; }
grep -E '^corner |^logic_cells = |^antenna_violations = ' "$work/timing.log"
setup=$(sed -n 's/^setup_slack_ns = //p' "$work/timing.log")
hold=$(sed -n 's/^hold_slack_ns = //p' "$work/timing.log")
antenna=$(sed -n 's/^antenna_violations = //p' "$work/timing.log")

# report the logic's power at typical
RESULTS=$results TONWELL8_SDC=$root/flow/constraint.sdc \
  TYPICAL_LIB_FILES=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
  RCX_RULES=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
  openroad -exit -no_init -threads 2 "$root/flow/power.tcl" > "$work/power.log" 2>&1 || {
    tail -40 "$work/power.log"; echo "the power report failed; its log is $work/power.log"; exit 1; }
power=$(awk '/^power at typical/ { found = 1 } found && $1 == "Total" { printf "%.2f", $5 * 1e6; exit }' \
  "$work/power.log")
test -n "$setup" && test -n "$hold" && test -n "$antenna" && test -n "$power"

echo "route_violations = $((violations + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "logic_power_uw = $power"
