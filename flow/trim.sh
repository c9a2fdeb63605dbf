#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$root/build/flow/trim
results=$work/results/sky130hd/trim/base
logs=$work/logs/sky130hd/trim/base

export TRIM_ROOT=$root
export TRIM_SDC=$root/flow/trim/constraint.sdc
export TRIM_RESULTS=$results
export TRIM_OUT=$work/sta
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$TRIM_OUT"
begin=$(date +%s)

# FLOW
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/trim/config.mk" WORK_HOME="$work" > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    echo "trim flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# TIMING
if ! openroad -exit -no_init -no_splash "$root/flow/trim/sta.tcl" > "$TRIM_OUT/sta.log" 2>&1; then
    tail -20 "$TRIM_OUT/sta.log" >&2
    echo "trim flow: timing failed, see $TRIM_OUT/sta.log" >&2
    exit 1
fi

# FIGURES
python3 "$root/tools/flow_report.py" --route-metrics "$logs/5_2_route.json" --slack "$TRIM_OUT/slack.txt"
cells=$(awk '/^Cell type report/ {table = 1; next}
    table && /^  Total/ {print sum; exit}
    table && !/Fill cell|Tap cell/ {sum += $(NF - 1)}' "$logs/6_report.log")
echo "trim flow: ${cells:-unknown} cells without fill and taps, $(( $(date +%s) - begin )) s wall"
