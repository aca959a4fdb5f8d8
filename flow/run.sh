#!/usr/bin/env bash
# Stock OpenROAD flow (ORFS, sky130hd) on dss_wake; prints the routed block's worst setup and hold
# slack over the slow and fast corners and the router's violation count, from the flow's reports.
# Works in build/flow/ (emptied first). NUM_CORES defaults to 2.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$ROOT/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
export PROJECT_ROOT=$ROOT TMPDIR=/tmp TERM=${TERM:-dumb}
rm -rf "$WORK"
mkdir -p "$WORK"
if ! make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" NUM_CORES="${NUM_CORES:-2}" finish >"$WORK/flow.log" 2>&1; then
    tail -n 40 "$WORK/flow.log"
    echo "flow: ORFS failed; log in build/flow/flow.log" >&2
    exit 1
fi
python3 "$ROOT/flow/figures.py" "$WORK"
