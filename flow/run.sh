#!/bin/sh
set -eu
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/counter/flow}
mkdir -p "$work"

flow() {
    make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" JT_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES=1 "$@"
}

flow finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; exit 1; }

# figures from the routed database at each corner
SLOW_LIB_FILES=$(flow print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p') \
FAST_LIB_FILES=$(flow print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p') \
RESULTS=$work/results/sky130hd/jt_window_counter/base \
REPORTS=$work/reports/sky130hd/jt_window_counter/base \
    openroad -no_init -no_splash -exit "$root/flow/figures.tcl" > "$work/figures.log" 2>&1 || { cat "$work/figures.log"; exit 1; }

grep -E '^(setup_slack_ns|hold_slack_ns|route_markers|antenna_nets|violations) = ' "$work/figures.log"
test "$(grep -cE '^(setup_slack_ns|hold_slack_ns|violations) = ' "$work/figures.log")" -eq 3
