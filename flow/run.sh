#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

# TOOLS
test -n "${FLOW_HOME:-}" && test -f "$FLOW_HOME/Makefile" || { echo "missing the OpenROAD flow: FLOW_HOME" >&2; exit 1; }
command -v openroad >/dev/null || { echo "missing tool: openroad" >&2; exit 1; }

# Each run starts empty, so no report can survive from an older RTL.
work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work"
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# RTL TO GDS
start=$(date +%s)
if ! (cd "$work" && "${flow[@]}" synth floorplan place cts route finish) > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "the flow failed, see build/flow/flow.log" >&2
    exit 1
fi

# SLACK BY CORNER
if ! (cd "$work" && "${flow[@]}" run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=6_final_slack) >> "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "the slack report failed, see build/flow/flow.log" >&2
    exit 1
fi
echo "flow wall time: $(( $(date +%s) - start )) s" >&2

python3 flow/report.py "$work"
