#!/usr/bin/env bash
# chirp_fsm through the stock ORFS flow, then its worst slacks and routing violations
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

fail() {
  echo "flow: $*" >&2
  exit 1
}

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

# Every run starts from an empty work folder, so no result of an earlier run can count.
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

orfs() {
  make -C "$work" --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" "$@"
}

orfs_var() {
  orfs -s "print-$1" | sed -n "s/^$1: //p"
}

# Synthesis to the final database
if ! orfs finish >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi

results=$work/$(orfs_var RESULTS_DIR)
reports=$work/$(orfs_var REPORTS_DIR)
logs=$work/$(orfs_var LOG_DIR)
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
  [[ -f $file ]] || fail "missing $file"
done

# Timing at both corners
export FINAL_ODB=$results/6_final.odb
export FINAL_SPEF=$results/6_final.spef
export FLOW_SDC=$root/flow/chirp_fsm.sdc
export SLACK_REPORT=$work/slacks.txt
SLOW_LIB_FILES=$(orfs_var SLOW_LIB_FILES)
FAST_LIB_FILES=$(orfs_var FAST_LIB_FILES)
[[ -n $SLOW_LIB_FILES && -n $FAST_LIB_FILES ]] || fail "config.mk names no slow or no fast Liberty"
export SLOW_LIB_FILES FAST_LIB_FILES
if ! openroad -exit -no_init -no_splash -threads 2 flow/timing.tcl >"$work/timing.log" 2>&1; then
  tail -n 20 "$work/timing.log" >&2
  fail "timing failed, see $work/timing.log"
fi

python3 flow/figures.py "$SLACK_REPORT" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"
