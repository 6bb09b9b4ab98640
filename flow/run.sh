#!/usr/bin/env bash
# Runs rtl/trim_sar.sv through the kit's OpenROAD flow: flow/run.sh [WORK_FOLDER]
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
orfs="$work/orfs"

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

# Every run starts from synthesis
rm -rf "$orfs"
mkdir -p "$orfs"

# make lvs fails as installed, so the flow stops at finish
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
        NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: ORFS failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: results in $orfs/results/ihp-sg13g2/trim_sar/base" >&2
