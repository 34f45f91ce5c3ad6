# Shorter start-up run

The startup bench ran 15 us after the switch-over edge and judged a damped ring by the amplitude at na over the two halves of the last 10 us, with a largest fall of 3 percent. It now runs 10 us after the switch-over edge, which is the specification's limit, and compares two windows of 1.5 us whose starts lie 2.5 us apart, the second ending with the run, with a largest fall of 1.3 percent. The kick, the release at 0.5 us, the largest step of 4 ns and the edge rule are unchanged. Every healthy run and the planted fault give the same figures as before, and a run takes 32 percent fewer time points and 33 percent fewer transient iterations.

## Commands

The bench runs are `signoff sim` from the project's root, old deck against new deck, with the run folders under build/try/. Waveforms and logs stay there and are not committed.

| Run | Command | Folders |
|---|---|---|
| Corners | `signoff sim signoff/wescaf.toml startup --corner CORNER --samples 0 -j 2 --out build/try/startupshort_VERSION_CORNER` for tt, ss_hot, ff_cold and fs_hot | startupshort_old_*, startupshort_new_* |
| Mismatch | `signoff sim signoff/wescaf.toml startup --corner tt --samples 8 -j 2 --out build/try/startupshort_VERSION_mm` | startupshort_old_mm, startupshort_new_mm |
| Planted fault | the same corner command in a copy of the working tree with `tests/faults/tap_on_n_cell.patch` applied, after `make cosim extract` there (its core_merged.spice is identical to the project's), for tt, ff_cold, ss_hot and fs_hot | startupshort_fault_old_*, startupshort_fault_new_* in the copy |
| Iterations | the run.sp and cells.spice of tt code 0 from both versions, with `set num_threads=1` and `rusage all` added, run together by `ngspice -b run.sp` | startupshort_rusage_old, startupshort_rusage_new |
| Amplitude ratio | `python3 runs/startupshort/ratio.py --end 10.5 --window 1.5 --spacing 2.5 WAVEFORMS` (new), `--end 15.5 --window 5 --spacing 5` (old) | |
| Decay rates | `python3 runs/startupshort/decay.py 15.5 5 5 0.03` and `python3 runs/startupshort/decay.py 10.5 1.5 2.5 0.013 --against 15.5 5 5 0.03` | |

## Healthy runs

The new waveforms are identical to the first 10.5 us of the old ones (checksums compared at tt and fs_hot, code 0), and toggle_us agrees to the picosecond at every corner and code. The amplitude ratio is that of the second window against the first, and the new rule fails a run below 0.987 (old 0.97).

| Corner | Code | toggle_us | kick_mv | Ratio, old | Ratio, new | Time points (data rows), old | Time points (data rows), new |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1.705 | 149.46 | 0.9995 | 0.9998 | 3913 | 2660 |
| tt | 63 | 1.252 | 148.67 | 0.9997 | 0.9999 | 3928 | 2669 |
| ss_hot | 0 | 2.114 | 178.59 | 0.9995 | 0.9999 | 3909 | 2657 |
| ss_hot | 63 | 1.642 | 177.86 | 0.9999 | 1.0000 | 3919 | 2664 |
| ff_cold | 0 | 1.325 | 122.86 | 0.9996 | 0.9999 | 3918 | 2663 |
| ff_cold | 63 | 0.945 | 122.05 | 0.9996 | 1.0000 | 3940 | 2678 |
| fs_hot | 0 | 0.6721 | 261.98 | 0.9843 | 0.9930 | 3915 | 2661 |
| fs_hot | 63 | 0.7522 | 280.17 | 0.9953 | 0.9985 | 3925 | 2667 |

The 8 mismatch samples at tt give the same figures with both decks: toggle_us 1.668 to 1.746 us at code 0 and 1.235 to 1.275 us at code 63, as in the record, and kick_mv 137.8 to 159.0 and 137.0 to 158.2. Their lowest ratio is 0.9985 with the old rule and 0.9998 with the new.

## Planted fault

With the tap on the n cell, code 0 prints 1000 at tt, ss_hot, ff_cold and fs_hot with both decks, and code 63 passes with the same figures as before (1.251, 1.654, 0.9447 and 0.7522 us), because the loop with the fault still grows at code 63. The decay rule catches the fault, not the edge rule. The comparator still toggles at the end of either run at every corner, while the amplitude at na falls by 13 to 19 percent a microsecond.

| Corner | Ratio, old (fails below 0.97) | Ratio, new (fails below 0.987) |
|---|---|---|
| tt | 0.478 | 0.664 |
| ss_hot | 0.517 | 0.719 |
| ff_cold | 0.406 | 0.619 |
| fs_hot | 0.403 | 0.627 |

## Decay rule

For a steady decay the ratio is exp(-rate x spacing) only when both windows meet the sine at the same phase. Half the swing over a window is set by its first peak and trough, so the effective spacing varies by up to half a period either way with the frequency and phase. `decay.py` applies the rule to decaying sines sampled at 4 ns from 0.8 to 3.7 MHz at 72 phases each.

| Rule | Nominal rate (percent per us) | Caught at every phase from | Caught at some phase from |
|---|---|---|---|
| old, 15.5 us run, windows 5 us, spacing 5 us, 3 percent | 0.609 | 0.648 (at 0.85 MHz) | 0.574 |
| new, 10.5 us run, windows 1.5 us, spacing 2.5 us, 1.3 percent | 0.523 | 0.622 (at 0.95 MHz) | 0.444 |

The new windows match the old rule's every-phase rate at every frequency up to a threshold of 1.345 percent, and 1.3 percent is taken. At 0.93 MHz the every-phase rates above are a damping ratio of 0.00106 (old 0.00111), or a loss of 0.67 percent of the amplitude a period (old 0.69), so the 1 percent net damping of design review case R2 is caught on either reading.

Only fs_hot code 0 comes near the threshold. Its kicked swing settles onto the limit cycle with a time constant near 1 us (6.93 mV at 5.3 us after the switch-over edge, 6.82 mV from 8.8 us), so the first window must start late. Its fall used 52 percent of the old threshold (1.57 of 3 percent) and uses 54 percent of the new one (0.70 of 1.3 percent). fs_hot code 63 uses 12 percent (old 16), and every other run, with mismatch too, at most 2 percent (old 5).

The windows were chosen on the old waveforms cut short, which the new runs then matched exactly. The table gives the fall at fs_hot code 0 as a share of the largest threshold that is no worse than the old rule at every phase, for the best windows at each length of run.

| Run after switch-over (us) | Window (us) | Spacing (us) | Largest threshold (percent) | Ratio at fs_hot code 0 | Share used |
|---|---|---|---|---|---|
| 9 | 1.5 | 1.5 | 0.67 | 0.9954 | 0.68 |
| 9 | 1.5 | 2.5 | 1.34 | 0.9866 | 1.00 |
| 10 | 1.5 | 2.0 | 1.00 | 0.9945 | 0.55 |
| 10 | 1.5 | 2.5 | 1.34 | 0.9930 | 0.52 |
| 10 | 2.0 | 2.0 | 1.00 | 0.9940 | 0.60 |
| 10 | 1.25 | 2.0 | 1.00 | 0.9971 | 0.29 |
| 11 | 1.5 | 2.5 | 1.34 | 0.9966 | 0.25 |

A run of 9 us leaves fs_hot code 0 two thirds of the way to the threshold at best, and could not show a start-up between 9 and 10 us, which the specification allows. Windows of 1.25 us hold only 1.2 periods of the slowest oscillator (0.95 MHz at ss_hot, code 0), so 1.5 us is kept.

## CPU

User plus sys of the whole command, in seconds. The load average was 0.6 when the old corner runs began and 5.3 after the new fault runs, so the seconds compare badly, and the time points and iterations are the figures to compare.

| Run | Old | New |
|---|---|---|
| tt, 2 runs | 46.3 | 34.3 |
| ss_hot, 2 runs | 54.8 | 38.2 |
| ff_cold, 2 runs | 59.6 | 38.3 |
| fs_hot, 2 runs | 61.3 | 35.1 |
| tt with 8 mismatch samples, 18 runs | 381.8 | 280.0 |
| fault at tt, ff_cold, ss_hot, fs_hot, 8 runs | 189.5 | 193.7 |

The two plain runs of tt code 0, made side by side, give these counts.

| Deck | Time points (accepted, rejected) | Transient iterations | Total iterations | Analysis time (s) | User plus sys (s) |
|---|---|---|---|---|---|
| old | 3914, 31 | 12242 | 13243 | 17.8 | 22.4 |
| new | 2660, 23 | 8231 | 9232 | 14.1 | 18.7 |

About 4.6 s of a run is the reading of the netlist and the kit, which does not shrink.

## Not run

ss_cold was not run with either deck. Mismatch was run at tt only, as in the sign-off. The fault at code 63 was not expected to fail and did not.

## Largest step of 8 ns

The run.sp of each new run above was run again in plain ngspice with signoff's start-up file (`SPICE_USERINIT_DIR` set to the run's spice folder) and its `tran 2n 10.5u 0 4n` changed to `tran 2n 10.5u 0 8n`, with `rusage all` added, and judged by bench/startup_post.py. The runs were at 4 and 8 ns side by side, six at a time, in build/try/me_step8.

| Corner | Code | toggle_us, 4 ns | toggle_us, 8 ns | Ratio, 4 ns | Ratio, 8 ns | Iterations, 4 ns | Iterations, 8 ns | CPU s, 4 ns | CPU s, 8 ns |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.705 | 1.702 | 0.9998 | 0.9997 | 8122 | 4518 | 17.6 | 10.4 |
| tt | 63 | 1.252 | 1.250 | 0.9999 | 0.9999 | 8933 | 5382 | 15.9 | 10.2 |
| ss_hot | 0 | 2.114 | 2.115 | 0.9999 | 0.9999 | 7849 | 4249 | 15.3 | 8.5 |
| ss_hot | 63 | 1.642 | 1.645 | 1.0000 | 1.0000 | 8360 | 4705 | 16.9 | 9.5 |
| ff_cold | 0 | 1.325 | 1.323 | 0.9999 | 0.9999 | 8674 | 4991 | 16.0 | 10.6 |
| ff_cold | 63 | 0.945 | 0.9485 | 1.0000 | 1.0004 | 10155 | 6661 | 22.2 | 14.3 |
| fs_hot | 0 | 0.6721 | 0.6681 | 0.9930 | 0.9931 | 8318 | 4530 | 15.7 | 9.2 |
| fs_hot | 63 | 0.7522 | 0.7476 | 0.9985 | 0.9986 | 8743 | 4915 | 18.7 | 9.5 |

kick_mv is the same to five digits, since it is read before the switch-over. The 16 mismatch runs at tt give toggle_us of 1.671 to 1.744 us at code 0 and 1.234 to 1.277 us at code 63 (1.668 to 1.746 and 1.235 to 1.275 at 4 ns), each within 6 ns of its 4 ns figure, with ratios of 0.9991 to 1.0003. With the planted tap fault, code 0 prints 1000 at tt, ss_hot, ff_cold and fs_hot (ratios 0.667, 0.719, 0.619 and 0.627) and code 63 passes, as at 4 ns.

`python3 runs/startupshort/decay.py 10.5 1.5 2.5 0.013 --sample 8` gives every steady decay of 0.634 percent per us or faster caught at every phase (worst at 3.15 MHz), against 0.648 for the 15 us rule at 4 ns, so the rule is still no worse than it was. The bench now runs at a largest step of 8 ns.
