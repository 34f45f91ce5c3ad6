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
