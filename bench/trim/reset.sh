#!/usr/bin/env bash
set -euo pipefail

run=${SIGNOFF_DIR:-build/trim_reset}
mkdir -p "$run"

if ! iverilog -g2012 -o "$run/reset.vvp" -s reset_tb rtl/trim_search.sv bench/trim/reset_tb.sv > "$run/compile.log" 2>&1; then
    cat "$run/compile.log" >&2
    echo "trim reset: compile failed" >&2
    exit 1
fi
if ! vvp -n "$run/reset.vvp" > "$run/sim.log" 2>&1; then
    tail -20 "$run/sim.log" >&2
    echo "trim reset: simulation failed" >&2
    exit 1
fi

figures=$(grep -E '^unknown_outputs = [0-9]+$' "$run/sim.log" || true)
if [ "$(printf '%s' "$figures" | grep -c .)" != 1 ] || grep -qE '^(ERROR|FATAL)' "$run/sim.log"; then
    cat "$run/sim.log" >&2
    echo "trim reset: expected exactly one unknown_outputs line and no error" >&2
    exit 1
fi
echo "$figures"
