# Calibration logic runs

Records of the runs made on the calibration logic (rtl/wescaf_cal.sv), its model, its testbenches, the co-simulation check and the OpenROAD flow. Faults were tried in scratch copies of the project, which were removed afterwards. The .txt files here are the logs of the runs named below, with ngspice's progress lines taken out.

## Logic testbench

| Run | Figure | Change after it |
|---|---|---|
| bench/logic.sh, first version | failures = 9 | Nine cases had an oscillator edge exactly on a window edge, because the model's start delay (2.000 us) and a round frequency put edge 44 on the opening clock edge. The start delays of the cases were moved to 1.9137 us and those of model/corners.txt to 1.7 us. The testbench keeps the check, so a case that cannot tell its count fails. |
| bench/logic.sh | failures = 0, 17 cases, 0.5 s CPU | The first closed-form check (SAR on estimated counts) applied to almost no case, since the search always ends next to a threshold. It was replaced by a bracket check: the final code must have at most target + 1 estimated edges and the next code more than target. |
| bench/logic.sh, final | failures = 0, 17 cases, cal_time 238.47 us in every case, 0.5 s CPU | none |
| bench/logic_reset.sh | unknown_outputs = 0, 8541 clock edges checked, 0.1 s CPU | none |

## Faults tried on the testbenches

| Fault, in a scratch copy | Figure |
|---|---|
| tests/faults/sar_inverted.patch | failures = 26572 |
| the falling-edge counter gated by the rising-edge synchroniser (one synchroniser for both counters) | failures = 1734, the odd_equal and even_equal cases end at codes 31 and 33 instead of 32 |
| done left out of the reset | unknown_outputs = 1 |
| tests/faults/sar_inverted.patch under `signoff run --only faults` with the bench entries added | caught by spec:logic_bench, 166 s |

## Co-simulation check (bench/cosim_check.sp, tt, 2.2 MHz osc_sq, target 140)

| Run | Figure | Change after it |
|---|---|---|
| tran 1n 250u | done at 238.47 us after release, 160 s CPU; the expected code was not computed | Netlist .meas results are not vectors in a .control run of ngspice 45, so the parameters could not be read back. The check now measures the pins, the supply and the osc_sq edges in the .control block. |
| tran 10n 250u | cosim_code = 4, expected_code = 4, window counts 141 141 141 140 141 141, done_us = 238.47, 77 s CPU | none |
| tran 50n 250u | same figures, 78 s CPU | kept 10n, since the edges set the step |
| tests/faults/sar_inverted.patch applied, vvp rebuilt | cosim_code = 59, expected_code = 4, cosim_failures = 1 | none |
| top_block.inc (the lines for the whole-circuit testbench) in a deck of its own with a fixed 2.2 MHz osc_sq, under `signoff sim` at ss_hot, target 137 | code = 0 (every window holds 140 or 141 edges, above 137), done_us = 238.47, 76 s wall; $ROOT in sim_args was linked into the run folder and the kit buffers were supplied by signoff | none |

## OpenROAD flow (bench/flow.sh)

| Run | Figure | Change after it |
|---|---|---|
| first run, 8 cores | violations = 0 (route 0 after 3 repair iterations, KLayout DRC 0), setup_slack_ns = 93.99, hold_slack_ns = 0.142, 2 min wall, 6 min CPU | none |
| per-corner check on 6_final.odb with check_corners.tcl, run in build/flow | slow: setup 93.990, hold 0.464; fast: setup 98.192, hold 0.145; the flow's metric equals the worse of the two corners | none |
| `signoff sim ... flow` in a scratch copy | the same three figures, 2 min 45 s wall | none |

The design has 440 cells (3472 um2) before fill, on a 10069 um2 die.
