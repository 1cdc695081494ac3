#!/usr/bin/env bash
# rm_ctrl through the stock flow, timed at slow and fast, from the project root
set -euo pipefail

work=${SIGNOFF_DIR:-build/flow}
libraries=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2/lib
mkdir -p "$work"

if ! bash flow/run_flow.sh "$work" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow_bench: the flow failed, see $work/flow.log" >&2
    exit 1
fi
results=$work/results/ihp-sg13g2/rm_ctrl/base
reports=$work/reports/ihp-sg13g2/rm_ctrl/base

# one figure from a session's log, or a failure
figure() {
    local value
    value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)\$/\1/p" "$2")
    if [[ $(grep -c . <<< "$value") != 1 ]]; then
        echo "flow_bench: no single line '$1 = number' in $2" >&2
        exit 1
    fi
    echo "$value"
}

# timing, one corner loaded at a time
for corner in slow fast; do
    case $corner in
        slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib antennas=1 ;;
        fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib antennas=0 ;;
    esac
    if ! FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_SDC=flow/constraint.sdc \
        FLOW_ANTENNAS=$antennas openroad -exit -no_init -threads 1 flow/corner_timing.tcl \
        > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "flow_bench: timing at $corner failed" >&2
        exit 1
    fi
done

setup_slow=$(figure setup_slack_slow_ns "$work/timing_slow.log")
hold_slow=$(figure hold_slack_slow_ns "$work/timing_slow.log")
setup_fast=$(figure setup_slack_fast_ns "$work/timing_fast.log")
hold_fast=$(figure hold_slack_fast_ns "$work/timing_fast.log")
antenna=$(figure antenna_violations "$work/timing_slow.log")

# The router leaves its report empty when it ends clean, so its count is checked against the
# figure in its own metrics.
drc_report=$reports/5_route_drc.rpt
drc_metrics=$work/logs/ihp-sg13g2/rm_ctrl/base/5_2_route.json
[[ -f $drc_report && -f $drc_metrics ]] || { echo "flow_bench: no routing report in $reports" >&2; exit 1; }
routing=$(grep -c '^violation type' "$drc_report" || true)
metric=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' "$drc_metrics")
if [[ $routing != "$metric" ]]; then
    echo "flow_bench: $drc_report lists $routing violations and the router counted $metric" >&2
    exit 1
fi

worse() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }

echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "setup_slack_ns = $(worse "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(worse "$hold_slow" "$hold_fast")"
echo "routing_violations = $routing"
echo "antenna_violations = $antenna"
echo "violations = $((routing + antenna))"
