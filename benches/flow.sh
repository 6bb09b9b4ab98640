#!/usr/bin/env bash
# Flow bench for trim_sar, run from the project root
set -uo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
root=$(pwd)
base=ihp-sg13g2/trim_sar/base
results="$work/orfs/results/$base"
reports="$work/orfs/reports/$base"
logs="$work/orfs/logs/$base"
libraries="$FLOW_HOME/platforms/ihp-sg13g2/lib"

start=$SECONDS
if ! bash flow/run.sh "$work"; then
    echo "flow bench: flow failed" >&2
    exit 1
fi

# Routed timing, one Liberty corner a session
worst_slack() {
    local check=$1 liberty=$2 log="$work/timing_$1.log"
    if ! TIMING_LIBERTY="$libraries/$liberty" TIMING_ODB="$results/6_final.odb" \
            TIMING_SPEF="$results/6_final.spef" TIMING_SDC="$root/flow/trim_sar.sdc" \
            TIMING_CHECK="$check" \
            openroad -no_init -threads 2 -exit "$root/flow/timing.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "flow bench: $check timing failed, see $log" >&2
        return 1
    fi
    local lines
    lines=$(grep -E '^worst_slack_ns = ' "$log" || true)
    if [[ ! $lines =~ ^worst_slack_ns\ =\ (-?[0-9]+\.[0-9]+)$ ]]; then
        echo "flow bench: no worst slack in $log" >&2
        return 1
    fi
    echo "${BASH_REMATCH[1]}"
}

# Router violations, counted in its last report and checked against its log
route_violations() {
    local report="$reports/5_route_drc.rpt" log="$logs/5_2_route.log"
    if [[ ! -f $report || ! -f $log ]]; then
        echo "flow bench: missing $report or $log" >&2
        return 1
    fi
    local counted logged
    counted=$(grep -c '^violation type:' "$report" || true)
    logged=$(grep -E 'DRT-0199\] +Number of violations = [0-9]+\.$' "$log" | tail -n 1 | grep -oE '[0-9]+\.$' | tr -d . || true)
    if [[ -z $logged || $counted != "$logged" ]]; then
        echo "flow bench: router report has ${counted:-no} violations, its log ${logged:-none}" >&2
        return 1
    fi
    echo "$counted"
}

status=0
if setup=$(worst_slack setup sg13g2_stdcell_slow_1p08V_125C.lib); then
    echo "setup_slack_ns = $setup"
else
    status=1
fi
if hold=$(worst_slack hold sg13g2_stdcell_fast_1p32V_m40C.lib); then
    echo "hold_slack_ns = $hold"
else
    status=1
fi
if violations=$(route_violations); then
    echo "violations = $violations"
else
    status=1
fi

echo "flow bench: $((SECONDS - start)) s wall" >&2
exit $status
