#!/usr/bin/env bash
# phasegen through the kit's stock OpenROAD flow, then our timing at each corner and its netlist
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
work="$PWD/build/flow"
results="$work/results/ihp-sg13g2/phasegen/base"
mkdir -p "$work"

# Start clean, so that no stale result stands in for a failed step
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing" "$work/phasegen.sp"

# The flow's steps are not safe to run side by side, so a calling make's jobs are not passed on
MAKEFLAGS= make -j 1 -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "error: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
}

# Slack and SDF at the slow and fast corners, one corner loaded at a time
mkdir -p "$work/timing"
for corner in slow fast; do
    CORNER="$corner" RESULTS="$results" OUT="$work/timing" \
        openroad -exit -no_init -threads 1 flow/timing.tcl > "$work/timing/$corner.log" 2>&1 || {
        tail -n 20 "$work/timing/$corner.log" >&2
        echo "error: timing at $corner failed" >&2
        exit 1
    }
done

# The transistor-level subcircuit for the benches
python3 tools/flow_netlist.py "$results/6_final.v" "$results/6_final.spef" "$work/phasegen.sp"
