#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
work=$root/build/flow
out=${SIGNOFF_DIR:-$work}
results=$work/results/sky130hd/edge_seq/base
reports=$work/reports/sky130hd/edge_seq/base
logs=$work/logs/sky130hd/edge_seq/base

# FLOW
# Every run starts empty, so a stale result can never be read as this one's.
# The flow's own LVS target (make lvs) fails as installed and is left out.
rm -rf "$work"
mkdir -p "$work" "$out"
if ! make -C "$FLOW_HOME" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" PROJECT_ROOT="$root" NUM_CORES=2 finish >"$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    echo "flow failed, see $out/flow.log" >&2
    exit 1
fi

# TIMING
export RESULTS_DIR=$results OUT_DIR=$out
rm -f "$out/slacks.txt" "$out/check_setup.rpt"
if ! openroad -no_init -threads 2 -exit "$root/flow/timing.tcl" \
        >"$out/timing.log" 2>&1; then
    tail -n 30 "$out/timing.log" >&2
    echo "timing failed, see $out/timing.log" >&2
    exit 1
fi

# Slack means nothing over an unconstrained endpoint or a clock that reaches no register.
if [ -s "$out/check_setup.rpt" ]; then
    cat "$out/check_setup.rpt" >&2
    echo "the constraints leave paths unchecked, see $out/check_setup.rpt" >&2
    exit 1
fi

# ROUTE VIOLATIONS
# The last count that the detailed router logged, and the entries of its final report, must agree.
route_log=$logs/5_2_route.log
route_report=$reports/5_route_drc.rpt
for file in "$route_log" "$route_report"; do
    [ -f "$file" ] || { echo "missing $file" >&2; exit 1; }
done
logged=$(grep -oP 'Number of violations = \K[0-9]+' "$route_log" | tail -n 1 || true)
[ -n "$logged" ] || { echo "no violation count in $route_log" >&2; exit 1; }
reported=$(grep -c '^[[:space:]]*violation type:' "$route_report" || true)
[ "$logged" -eq "$reported" ] || { echo "$route_log counts $logged violations, $route_report lists $reported" >&2; exit 1; }

# FIGURES
for name in setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns setup_slack_ns hold_slack_ns; do
    value=$(awk -v name="$name" '$1 == name && NF == 3 && $2 == "=" { print $3 }' "$out/slacks.txt")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "no figure $name in $out/slacks.txt" >&2; exit 1; }
    echo "$name = $value"
done
echo "route_violations = $logged"
