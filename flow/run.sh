#!/usr/bin/env bash
# sigvtm_dig through the stock ORFS flow for ihp-sg13g2 on one thread, in build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}

for tool in make openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" ] || { echo "no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"
cd "$work"
started=$(date +%s)

# flow, then the platform's DRC deck on the GDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=1 \
        OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" finish drc > make.log 2>&1; then
    echo "the flow stopped, see $work/make.log" >&2
    tail -n 15 make.log >&2
    exit 1
fi

# timing and violations
export RESULTS_DIR=$work/results/ihp-sg13g2/sigvtm_dig/base
export REPORTS_DIR=$work/reports/ihp-sg13g2/sigvtm_dig/base
if ! openroad -no_init -threads 1 -exit "$root/flow/final.tcl" > final.log 2>&1; then
    echo "final.tcl failed, see $work/final.log" >&2
    tail -n 15 final.log >&2
    exit 1
fi

# the logic testbench again, on the routed netlist
if ! python3 "$root/benches/logic.py" --netlist "$RESULTS_DIR/6_final.v" --work "$work/gates" > gates.log 2>&1; then
    echo "the logic testbench did not run on the routed netlist, see $work/gates.log" >&2
    exit 1
fi
gate_failures=$(grep -E '^failures = [0-9]+$' gates.log | tail -n 1) || { echo "gates.log has no failures line" >&2; exit 1; }

figure() {
    local line
    line=$(grep -E "^$1 = -?[0-9.]+$" final.log | tail -n 1) || { echo "final.log has no $1" >&2; exit 1; }
    echo "${line#* = }"
}

declare -A found
shown=(setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns
       routing_violations antenna_violations electrical_violations drc_violations density_markers)
for name in cells "${shown[@]}" setup_slack_ns hold_slack_ns; do
    found[$name]=$(figure "$name")
done

echo "cells = ${found[cells]}"
echo "flow_minutes = $(( ($(date +%s) - started + 59) / 60 ))"
for name in "${shown[@]}"; do
    echo "$name = ${found[$name]}"
done
echo "gate_failures = ${gate_failures#* = }"
echo "setup_slack_ns = ${found[setup_slack_ns]}"
echo "hold_slack_ns = ${found[hold_slack_ns]}"
echo "violations = $(( found[routing_violations] + found[antenna_violations] + found[electrical_violations] + found[drc_violations] ))"
