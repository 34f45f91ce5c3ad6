# CI time runs

Runs made to find where the sign-off time goes and to check each change against the old setting at tt. All are from the schematic. The machine was shared with other simulations throughout (load 7 to 14 on 8 cores), so absolute times are about twice those of a quiet machine, and iteration counts compare better than seconds.

Netlist set A is the working tree at 14:58: ip/core.spice with C1 and C2 of 18 units of 28.7 um, the comparator with its hold devices (xhsw, xh0 to xh3, xhin), and the vmid follower of 50 uA. Set B (15:36) has the comparator without the hold devices and the 150 uA vmid follower. Decks were copied from the run folders of `signoff sim` and edited by `top_variant.py` (top, cut short) and `deck_variant.py` (trim, model and startup decks), with signoff's start-up file, in a folder of their own. `startup_check.py` applies bench/startup_post.py to their waveforms. Waveforms and logs were not kept.

## Whole benches at tt

| Run | Command | Netlists | Setting | CPU (s) | Figures |
|---|---|---|---|---|---|
| TOP-OLD | `signoff sim signoff/wescaf.toml top --corner tt -j 1` | A | pulse clock, Sparse 1.3 | 3529 | code 23, f0_mhz 1.99299 (1.993 printed), q_three_tone 1.1129, done_us 238.47 |
| TOP-NEW | run.sp of TOP-OLD, edited, in plain ngspice | A | smooth clock, KLU | 2145 | code 23, f0_mhz 1.99331, q_three_tone 1.1127, done_us 238.474; 67152 time points, 448282 iterations |
| TOP-REL | as TOP-NEW with reltol=2e-3 | A | smooth clock, KLU, reltol=2e-3 | 1383 | code 23, f0_mhz 1.99264 (1.9926 printed), q_three_tone 1.1131, done_us 238.473; 41572 time points, 296953 iterations |
| TRIM-OLD | `signoff sim signoff/wescaf.toml trim --corner tt --samples 0 -j 1` | A | 4 ns, Sparse 1.3 | 675 | code 23, f0_mhz 1.9899, q 1.112, thd_pct 0.6425, idd_ma 0.5769, osc_ratio 0.902 |
| TRIM-NEW | the same command, with a trial search step of 10 ns | B | 10 ns search, KLU | 491 | code 23, f0_mhz 2.0049, q 1.114, thd_pct 0.5422, idd_ma 0.6696, osc_ratio 0.9011 |

TOP-OLD kept 102476 time points, TOP-NEW 48245 and TOP-REL 32282.

TRIM-OLD and TRIM-NEW differ in their netlists, so only their codes and search paths (32, 16, 24, 20, 22, 23 in both) compare. The trim change is checked on set A by the single runs below.

## Top deck cut at 6 us (set A)

| Run | Setting | Time points | Rejected | Iterations | Analysis (s) |
|---|---|---|---|---|---|
| T20 | old, to 20 us | 10254 | 1887 | 50370 | 286.0 |
| T6 | old | 2943 | 521 | 13422 | 67.8 |
| T6-KLU | KLU | 2943 | 521 | 13423 | 57.4 |
| T6-BYPASS | bypass=1 | 3015 | 492 | 13718 | 47.5 |
| T6-CLOCK | smooth clock | 1886 | 522 | 10801 | 49.8 |
| T6-NEW | smooth clock, KLU | 1825 | 503 | 10689 | 43.8 |
| T6-ALL | smooth clock, KLU, bypass=1 | 1963 | 546 | 11169 | 25.4 |
| T6-GEAR | as T6-ALL with method=gear | 3310 | 1001 | 18282 | 34.4 |
| T6-STEP25 | as T6-NEW with a largest step of 25 ns | 1627 | 524 | 10492 | 60.2 |
| T6-DELAY | as T6-NEW with bridge and logic delays of 1 ns | 1853 | 525 | 10945 | 45.2 |
| T6-RELTOL | as T6-NEW with reltol=2e-3 | 1063 | 207 | 6115 | 27.0 |

## Single runs of trim, model and startup decks (set A)

Oscillator runs are those of the trim bench at code 24 (code 23 where named), 22 us, frequency from the last 8 periods after 10 us, and the count of one 32 us window. The search keeps code 23 (count 114.87) and drops code 24 (116.40) at the old setting.

| Run | Setting | Iterations | Analysis (s) | Figures |
|---|---|---|---|---|
| OSC-OLD | 4 ns, Sparse 1.3 | 17780 | 105.3 | 1.818811 MHz, count 116.404 |
| OSC-KLU | 4 ns, KLU | 17853 | 103.4 | 1.817672 MHz, count 116.331 |
| OSC-KLU-BYPASS | 4 ns, KLU, bypass=1 | 18380 | 67.8 | 1.816766 MHz, count 116.273 |
| OSC-KLU-RELTOL | 4 ns, KLU, reltol=2e-3 | 17533 | 93.4 | 1.818182 MHz, count 116.364 |
| OSC-8 | 8 ns, KLU | 12907 | 94.3 | 1.816390 MHz, count 116.249 |
| OSC-10 | 10 ns, Sparse 1.3 | 8801 | 55.9 | 1.815961 MHz, count 116.222 |
| OSC-10-BYPASS | 10 ns, KLU, bypass=1 | 9060 | 32.8 | 1.816226 MHz, count 116.238 |
| OSC-20-BYPASS | 20 ns, KLU, bypass=1 | 6084 | 17.0 | 1.810745 MHz, count 115.888 (code would change) |
| OSC23-10 | code 23, 10 ns, KLU | 14128 | 71.5 | 1.789773 MHz, count 114.545 |
| TONE-OLD | tone at the found code, Sparse 1.3 | 8470 | 78.3 | thd 0.642495 %, idd 0.576943 mA |
| TONE-KLU | KLU | 8470 | 46.7 | thd 0.642495 %, idd 0.576943 mA |
| TONE-BYPASS | KLU, bypass=1 | 9197 | 45.7 | thd 0.455994 %, idd 0.578783 mA |
| AC-OLD | AC at the found code, Sparse 1.3 | | 8.9 s wall | f0 1.98987 MHz, Q 1.1121 |
| AC-KLU | KLU | | 7.6 s wall | f0 1.98987 MHz, Q 1.1121, equal to 9 digits |
| AC-BYPASS | KLU, bypass=1 | | 8.6 s wall | peak at 3.113 MHz, Q 1.31 |
| SU0-OLD | startup, code 0, 4 ns, Sparse 1.3 | 21182 | 145.0 | toggle_us 1.629, kick_mv 145.459 |
| SU0-10 | code 0, 10 ns, KLU | 15277 | 71.5 | toggle_us 1.631, kick_mv 145.459 |
| SU63-OLD | code 63, 4 ns, Sparse 1.3 | 23264 | 149.5 | toggle_us 1.204, kick_mv 132.995 |
| SU63-10 | code 63, 10 ns, KLU | 16799 | 80.2 | toggle_us 1.209, kick_mv 132.995 |
| SU63-KLU | code 63, 4 ns, KLU | 23234 | 106.1 | toggle_us 1.204, kick_mv 132.995 |
| SU63-6 | code 63, 6 ns, KLU | 17635 | 92.5 | toggle_us 1.207, kick_mv 132.995 |
| SU63-RELTOL | code 63, 4 ns, KLU, reltol=2e-3 | 22501 | 101.5 | toggle_us 1.207, kick_mv 132.995 |

## Benches as changed, on the working tree of 16:10

`signoff sim signoff/wescaf.toml BENCH --corner tt --samples 0 -j 1` with bench/top.sp, bench/trim.py and bench/startup.sp as changed. The netlists are set B, so these figures are checks that the benches run, not comparisons.

| Run | CPU (s) | Figures |
|---|---|---|
| STARTUP-FINAL | 239 | code 0: toggle_us 1.621, kick_mv 149.46; code 63: toggle_us 1.195, kick_mv 148.67 |
| TRIM-FINAL | 613 | code 23 (search 32, 16, 24, 20, 22, 23), f0_mhz 2.0049, q 1.114, thd_pct 0.5422, idd_ma 0.6696, osc_ratio 0.9006 (TRIM-NEW, searching at 10 ns on the same netlists, read 0.9011) |
| TOP-FINAL | 1332 | code 22, f0_mhz 1.9882, q_three_tone 1.116, done_us 238.48 |

TOP-FINAL ends on code 22 where TRIM-FINAL ends on 23. On these netlists code 23's mean count is 115.56 (TRIM-FINAL), 0.44 below the count at which the search drops it, so the logic's window, which sees whole edges at the phase of the run, can read 116 there. No run of the old top setting was made on these netlists.

## Second round, extracted core

These runs simulate the extracted core of commit 2d25225 (`build/extracted/core_merged.spice`), with the other blocks from their schematics. The old figures are those of the clean-clone sign-off run of 2d25225. The machine ran two to six other simulations at the same time (load 3 to 7 on 8 cores). Commands are run from the project's root. Whole-bench runs are `signoff sim signoff/wescaf.toml BENCH --corner CORNER --samples 0 -j 1 --out build/try/NAME`. Profile runs are run.sp of the clean-clone run's top folder, cut to 30 us with `rusage all` after the tran, in plain ngspice. Waveforms and logs were not kept.

### Top deck cut at 30 us

| Run | Corner | Setting | Time points | Rejected | Iterations |
|---|---|---|---|---|---|
| P-TT | tt | as signed off at 2d25225 (trtol forced to 1 by XSPICE, largest step 10 ns) | 5433 | 1292 | 33533 |
| P-TT-X | tt | `set xtrtol=7` | 3087 | 5 | 20398 |
| P-TT-NOBUF | tt | xtrtol=7, clock into the bridge through 1 ohm instead of its kit buffer | 3086 | 4 | 15448 |
| P-TT-M20 | tt | xtrtol=7, largest step 20 ns | 1595 | 7 | 14065 |
| P-TT-SPLIT | tt | xtrtol=7 and 20 ns to 15 us, then xtrtol=1 from the pause on | 836 to 15 us, 2282 in all | | 22992 |
| P-FF | ff_cold | as signed off | 8849 | 2383 | 96005 |
| P-FF-X | ff_cold | `set xtrtol=7` | 4353 | 351 | 60579 |
| P-FF-NOBUF | ff_cold | xtrtol=7, no clock buffer | 4417 | 363 | 55851 |
| P-FF-NOTONE | ff_cold | xtrtol=7, the three tones off | 4373 | 355 | 61256 |
| P-FF-RESET | ff_cold | xtrtol=7, the logic held in reset (filter mode throughout) | 3025 | 1 | 21312 |
| P-FF-S5 | ff_cold | xtrtol=7, largest step 5 ns | 7248 | 326 | 67279 |
| P-FF-S4 | ff_cold | xtrtol=7, largest step 4 ns | 8625 | 297 | 68412 |

A trim oscillator run of 12 us at code 29, tt, took 9352 iterations over 3073 time points (3.0 a point), and at code 10, ff_cold, 16391 over 3318 (4.9 a point).

### Step bench

| Run | Setting | CPU or analysis time | Figures |
|---|---|---|---|
| STEP-TT | code set by `alter` on the bit sources, Sparse 1.3 | 356 s | f0 at all 64 codes equal to those of 2d25225 to 7 digits; step_max_pct 2.254, f0_mid_mhz 2.0965 |
| STEP-SSC | as STEP-TT with KLU, ss_cold | 566 s | step_max_pct 2.41, f0_mid_mhz 1.9179, as at 2d25225 |
| STEP-4 | four codes in plain ngspice, alterparam and reset at each code | 55.8 s wall, 4.1 s analysis | a reset reads the kit's models again, 12 to 18 s a code |
| OP-SPARSE | four codes by alter, Sparse 1.3 | 19.2 s analysis, 4650 iterations | every operating point needs dynamic gmin stepping |
| OP-KLU | KLU | 14.8 s, 4407 iterations | |
| OP-ITL1 | KLU, itl1=400 | 35.4 s, 5607 iterations | not taken |
| OP-GMIN3 | KLU, gminsteps=3 | 22.5 s, 3453 iterations | spice3 gmin stepping fails, then source stepping |
| OP-SRC | KLU, gminsteps=0 | 10.7 s, 2576 iterations | source stepping at once |
| OP-SRC-NOITER | KLU, noopiter gminsteps=0 | 9.3 s, 2172 iterations | AC magnitudes within 4e-5 of OP-KLU |
| STEP-SRC | KLU, noopiter gminsteps=0, ss_cold and ff_cold | 561 s for both | step_max_pct 2.41 and 2.331, f0_mid_mhz 1.9179 and 2.7488, as at 2d25225 |

### Trim, model and startup

| Run | Setting | CPU (s) | Figures |
|---|---|---|---|
| TRIM-TT-1 | sessions, bracket search, settle 4 us, first 8 periods, tone after 6 us | 185 | code 28, f0_mhz 2.0028, q 1.163, thd_pct 0.9352, idd_ma 0.6945, osc_ratio 0.8689, 3 oscillator runs (2d25225: code 28, 2.003, 1.163, 0.94, 0.695, 0.869) |
| TRIM-TT-2 | as TRIM-TT-1 with settle 3 us, kick to 0.5 us, tone after 3 us | 167 | code 28, f0_mhz 2.0028, q 1.163, thd_pct 0.935, idd_ma 0.6945, osc_ratio 0.8693, 3 oscillator runs |
| TRIM-FF | as TRIM-TT-1, ff_cold | 368 | code 11, f0_mhz 2.0462, q 1.179, thd_pct 1.574, idd_ma 0.5989, osc_ratio 0.8539, 4 oscillator runs, as at 2d25225 |
| MODEL-TT-1 | sessions, settle 4 us, first 8 periods | 345 | fc_mhz 1.8063, k 0.7484, freq_error_pct 0.5483, osc_ratio_code32 0.8681, model_code 28 (2d25225: 1.8059, 0.7481, 0.5031, 0.868, 28) |
| MODEL-TT-2 | settle 3 us, kick to 0.5 us, 4 periods | 254 | fc_mhz 1.8074, k 0.7478, freq_error_pct 0.6345, osc_ratio_code32 0.8681, model_code 28 |
| STARTUP-1 | 17 us run (15 us after the switch-over edge), tt and ss_hot | 302 for 4 runs | toggle_us 1.753, 1.299, 2.166, 1.698 and kick_mv 149.46, 148.67, 178.59, 177.86 (codes 0 and 63), as at 2d25225 |
| STARTUP-2 | as STARTUP-1 with the kick released at 0.5 us | 279 for 4 runs | the same figures |
| TONE-SETTLE | THD of TRIM-TT-1's tone over the 4 periods ending at 3, 4, 5 and 8 us | | 0.9186, 0.9338, 0.9338, 0.9337 percent |

The oscillator's frequency over 8 periods starting 3 us after the switch-over edge lies within 0.06 percent of that starting 8 us after it, at three codes of each corner of 2d25225's trim runs. Four periods instead of eight move the model's fit by under 0.1 percent and its largest error from 1.666 to 1.504 percent at ss_cold (2d25225's model waveforms).

### Top bench

| Run | Setting | CPU (s) | Figures |
|---|---|---|---|
| TOP-TT-X | `set xtrtol=7`, tt | 802 | code 28, done_us 238.47, f0_mhz 2.0059, q_three_tone 1.16 (2d25225: 28, 238.47, 2.0068, 1.159) |
| TOP-TT-M20 | xtrtol=7, largest step 20 ns | 584 | code 28, done_us 238.48, f0_mhz 1.9972 (0.43 percent low, not taken) |
| TOP-SPLIT-TT | xtrtol=7 and 20 ns to 238 us, then xtrtol=1 (`stop when`, `resume`), target count 110, tt | 648 | code 27, done_us 238.481, f0_mhz 1.9811. The target of 110 moves the code from 28 to 27, and f0 at code 27 over TOP-TT-X's f0 at code 28 is 0.98764, against 0.98812 from the step bench's AC runs at the same codes |
| TOP-SPLIT-FF | as TOP-SPLIT-TT at ff_cold | 2377 | code 10, done_us 238.48, f0_mhz 2.0153 (2d25225 with target 111: code 10, f0_mhz 2.019) |

Whole top runs in plain ngspice, run.sp of a `signoff sim` run with target 111 and xtrtol=7 at a largest step of 10 ns, edited:

| Run | Setting | Time points | Iterations | Figures |
|---|---|---|---|---|
| FULL-BASE-TT | as signed off with xtrtol=7, tt | 25027 | 166059 | code 28, done_us 238.475, f0_mhz 2.0059, q_three_tone 1.16 |
| FULL-A-TT | `convabsstep=2` | 25027 | 138405 | the same figures |
| FULL-B-TT | convabsstep=2, clock source straight into its bridge without the kit buffer | 25026 | 94287 | the same figures (not taken, the clock keeps its kit buffer) |
| FULL-A-FF | convabsstep=2, ff_cold | 34548 | 446809 | code 10, done_us 238.478, f0_mhz 2.0181, q_three_tone 1.158 |
| FULL-B-FF | as FULL-B-TT at ff_cold | 34291 | 373868 | code 10, done_us 238.471, f0_mhz 2.0184 |

### Newton failures at ff_cold

Runs of 10 us, largest step 10 ns, in plain ngspice with signoff's start-up file, in `build/topprof/mb` (not kept in the project).

| Testbench | Corner | Failed time points |
|---|---|---|
| comparator alone | ff_cold | 101 |
| comparator alone | tt, ff at 27 C, tt at -40 C | 0 |
| the comparator's inverter pair xi2 and xi3 | ff_cold | 57 |
| xi2 loaded by xi3n and a pull-up resistor | ff_cold | 67 |
| xi2 loaded by xi3p | ff_cold | 0 |
| comparator alone, xi3n at w=1 l=0.18 | ff_cold | 0 (3942 iterations against 14688) |

In a 30 us top run at ff_cold, 174 of 208 sudden cuts of the step lie within 20 ns of a falling edge of the comparator's output and 2 near a rising edge. method=gear, maxord=1, xmu, gmin from 1e-11 to 1e-8, abstol, vntol, chgtol, reltol, trtol, gshunt, pivrel and Sparse 1.3 in place of KLU leave the failures, and itl4=20 gives the same run as the default, because ngspice 45 raises itl4 to 100.

### xi3n out of its model bin

The comparator's output NMOS xi3n was lengthened from l=0.15 to l=0.18 um, so it leaves the model bin of the Newton failures above. Runs of `signoff sim signoff/wescaf.toml BENCH --corner CORNER -j 1 --out build/xi3n/BENCH_CORNER` on the extracted core with target count 110, beside up to five other simulations (load 6 to 8 on 8 cores).

| Run | Corner | CPU (s) | Data rows | Figures | Before (3ef76df, clean-clone run) |
|---|---|---|---|---|---|
| TOP-XI3N-TT | tt | 491 | 12990 | code 27, done_us 238.48, f0_mhz 1.9814, q_three_tone 1.159 | 648 s (TOP-SPLIT-TT), 12878 rows, code 27, f0_mhz 1.9811 |
| TOP-XI3N-FF | ff_cold | 667 | 13030 | code 10, done_us 238.49, f0_mhz 2.0172, q_three_tone 1.158 | 2377 s (TOP-SPLIT-FF), 20840 rows, code 10, f0_mhz 2.0153 |
| STARTUP-XI3N-FF | ff_cold, codes 0 and 63 | 139 and 139 wall | | toggle_us 1.369 and 0.9849, kick_mv 122.86 and 122.05 | 212 and 312 wall, the same figures |

The top run at ff_cold now takes about as long as the one at tt.
