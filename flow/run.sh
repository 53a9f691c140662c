#!/usr/bin/env bash
# usage: flow/run.sh   (from the project's root; runs in build/flow)
set -euo pipefail

root=$(pwd)
work=${FLOW_WORK:-$root/build/flow}
mkdir -p "$work"

for tool in yosys openroad make; do
  command -v "$tool" >/dev/null || { echo "logic_flow: missing tool $tool" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "logic_flow: FLOW_HOME is not the flow's folder" >&2; exit 1; }
platform=$FLOW_HOME/platforms/ihp-sg13g2

# FLOW
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
export NUM_CORES=${NUM_CORES:-2}
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" HAGVCO_ROOT="$root" WORK_HOME="$work" finish \
  > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; echo "logic_flow: the flow stopped" >&2; exit 1; }
results=$work/results/ihp-sg13g2/band_search/base
logs=$work/logs/ihp-sg13g2/band_search/base
reports=$work/reports/ihp-sg13g2/band_search/base

# ROUTER DRC
# The marker file and the router's own last count must agree.
drc_file=$reports/5_route_drc.rpt
[ -f "$drc_file" ] || { echo "logic_flow: no $drc_file" >&2; exit 1; }
markers=$(grep -c "violation type" "$drc_file" || true)
logged=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$logged" ] && [ "$logged" = "$markers" ] || {
  echo "logic_flow: router markers $markers, router log '${logged}'" >&2; exit 1; }

# SLACK, ONE CORNER AT A TIME
# The VCO reaches 892 MHz at most at the slow corners (ss_hot, 1.08 V), so the first prescaler
# flop is timed at 1 GHz there and at 2 GHz at the fast corner.
for corner in slow fast; do
  if [ "$corner" = slow ]; then
    lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib period=1.0
  else
    lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib period=0.5
  fi
  RESULTS=$results CORNER=$corner LIB=$lib SDC=$root/flow/band_search.sdc VCO_PERIOD_NS=$period \
    STAGE_CLOCKS=1 PLATFORM_DIR=$platform \
    openroad -exit -no_init -threads 1 "$root/flow/report.tcl" > "$work/report_$corner.log" 2>&1 || {
      tail -20 "$work/report_$corner.log" >&2; echo "logic_flow: report at $corner failed" >&2; exit 1; }
  for name in setup_slack_${corner}_ns hold_slack_${corner}_ns antenna_violations_$corner; do
    grep -q "^$name = " "$work/report_$corner.log" || { echo "logic_flow: no $name" >&2; exit 1; }
  done
  grep "^setup_slack\|^hold_slack" "$work/report_$corner.log"
done

# antennas depend on the layout alone
antennas=$(sed -n "s/^antenna_violations_slow = //p" "$work/report_slow.log")
echo "router_markers = $markers"
echo "antenna_violations = $antennas"
echo "route_violations = $((markers + antennas))"
