#!/usr/bin/env bash
# Logic bench for trim_sar, run from the project root
set -euo pipefail

out_dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out_dir"
image="$out_dir/trim_sar_tb.vvp"
log="$out_dir/trim_sar_tb.log"

iverilog -g2012 -s trim_sar_tb -o "$image" tb/trim_sar_tb.sv rtl/trim_sar.sv
if ! vvp -n "$image" > "$log"; then
    tail -n 20 "$log" >&2
    echo "logic bench: simulation failed" >&2
    exit 1
fi

# Failure descriptions go to stderr so that stdout carries only the figures
grep -E '^(FAIL|UNKNOWN) ' "$log" >&2 || true

status=0
for name in failures unknown_outputs; do
    lines=$(grep -cE "^$name = " "$log" || true)
    line=$(grep -E "^$name = " "$log" || true)
    if [[ $lines -ne 1 || ! $line =~ ^$name\ =\ [0-9]+$ ]]; then
        echo "logic bench: missing or malformed $name line" >&2
        status=1
        continue
    fi
    echo "$line"
done
exit $status
