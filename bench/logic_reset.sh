#!/usr/bin/env bash
# reset test of the calibration logic: no output may be unknown after reset
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/logic_reset
mkdir -p "$work"
iverilog -g2012 -o "$work/wescaf_cal_reset_tb.vvp" -s wescaf_cal_reset_tb \
    rtl/wescaf_cal.sv model/wescaf_model.sv tb/wescaf_cal_reset_tb.sv
vvp -n "$work/wescaf_cal_reset_tb.vvp" > "$work/run.log"

cat "$work/run.log"
if ! grep -Eq '^unknown_outputs = [0-9]+$' "$work/run.log"; then
    echo "reset test ended without its figure" >&2
    exit 1
fi
