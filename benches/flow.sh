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

# Routed timing, one OpenROAD run for each check and Liberty corner
worst_slack() {
    local check=$1 liberty=$2 log="$work/timing_$1_$3.log"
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

# Both checks at both Liberty corners; each row takes the worse corner
lesser() {
    awk -v a="$1" -v b="$2" 'BEGIN { if (a + 0 <= b + 0) print a; else print b }'
}

status=0
declare -A slack
for check in setup hold; do
    for corner in slow fast; do
        case $corner in
            slow) liberty=sg13g2_stdcell_slow_1p08V_125C.lib ;;
            fast) liberty=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
        esac
        if value=$(worst_slack "$check" "$liberty" "$corner"); then
            slack[${check}_$corner]=$value
            echo "${check}_${corner}_ns = $value"
        else
            status=1
        fi
    done
    if [[ -n ${slack[${check}_slow]:-} && -n ${slack[${check}_fast]:-} ]]; then
        echo "${check}_slack_ns = $(lesser "${slack[${check}_slow]}" "${slack[${check}_fast]}")"
    fi
done
if violations=$(route_violations); then
    echo "violations = $violations"
else
    status=1
fi

echo "flow bench: $((SECONDS - start)) s wall" >&2
exit $status
