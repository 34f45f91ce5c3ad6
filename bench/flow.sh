#!/usr/bin/env bash
# stock OpenROAD flow on the calibration logic, sky130hd, slow and fast corners
set -euo pipefail
cd "$(dirname "$0")/.."

export WESCAF_ROOT=$PWD
work=$PWD/build/flow
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$WESCAF_ROOT/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$(nproc)" finish drc > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "the flow stopped, see build/flow/flow.log" >&2
    exit 1
fi

python3 flow/figures.py "$work"
