#!/usr/bin/env bash
# self-checking testbench of the calibration logic around the real-number model
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/logic
mkdir -p "$work"
iverilog -g2012 -o "$work/wescaf_cal_tb.vvp" -s wescaf_cal_tb \
    rtl/wescaf_cal.sv model/wescaf_model.sv tb/wescaf_cal_tb.sv
vvp -n "$work/wescaf_cal_tb.vvp" +params=model/corners.txt > "$work/run.log"

cat "$work/run.log"
if ! grep -Eq '^failures = [0-9]+$' "$work/run.log"; then
    echo "logic bench ended without its figure" >&2
    exit 1
fi
