#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh  Balance logic through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:=/opt/orfs/flow}"
work="$root/build/flow"

# The flow shares CI with long analog runs, so it gets two cores at most.
cores=$(nproc)
if [ "$cores" -gt 2 ]; then cores=2; fi

# fresh run
rm -rf "$work"
mkdir -p "$work"

flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      PROJECT_ROOT="$root" NUM_CORES="$cores")

# layout
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "the flow did not finish, see build/flow/flow.log" >&2
    exit 1
fi

# Timing is read back from the final layout at each corner, because the
# flow's own reports give only the worst corner of each check.
if ! "${flow[@]}" run RUN_SCRIPT="$root/flow/read_back.tcl" RUN_LOG_NAME_STEM=read_back \
        > "$work/read_back.log" 2>&1; then
    tail -n 40 "$work/read_back.log" >&2
    exit 1
fi

python3 flow/read_reports.py "$work"
