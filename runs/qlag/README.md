# Q rise of the core

With equal bias currents the core's band-pass Q is 1.13 at tt on the schematic and 1.16 on the extracted core. The ideal value is 1.00. The excess has two parts, and both come from the finite speed of the conveyer's current copies and followers. Static errors pull Q slightly the other way. The y to xp follower gain is 0.965 at tt and 0.938 at ss_cold, and with every phase removed the same admittances give Q 1.001 at tt.

Both parts are set by the phases at f0 (2.22 MHz at tt, code 32) in the table below.

| Path | Phase at f0, tt | ss_cold | ff_cold |
|---|---|---|---|
| zn's copy of In (rp4_n and rn3_n, two mirror stages) | -5.78 deg | -4.72 | -6.49 |
| zn's copy of Ip (sp3_p and sn4_p, one stage) | -3.37 deg | -2.78 | -3.78 |
| In per volt at y (n cell followers, vmid buffer) | -2.05 deg | -1.66 | -2.11 |
| 1/Zp at xp | -0.44 deg | -0.27 | -0.47 |
| y to xp follower | -0.33 deg | -0.40 | -0.32 |

1. The loop through both integrators lags by 0.084 rad at f0 (0.075 rad at 2 MHz). Most of this lag comes from zn's copy of Ip and from Zp. 0.070 rad at ss_cold and 0.094 rad at ff_cold.
2. In zn the In part lags the Ip part by about 3.7 deg. This lag comes from the extra mirror stage, the n cell's follower gates and the vmid buffer's inductive output. It acts as -1.84 pF on na (-1.61 pF at ss_cold, -1.77 pF at ff_cold). The effective C2 is then 6 percent low, and because Q goes as sqrt(C1/C2), Q rises by about 3 percent.

By node, the n cell's four mirror gate lines account for half of the excess. The extracted wiring on those lines and on the follower gates adds the 0.02 that separates the extracted core from the schematic. The next-stage loads and the output resistance do not contribute.

## Experiments

All of these runs use the schematic at tt with code-32 bias (10.6 uA each) unless noted. The scripts and include files are in this folder. The netlists they read (edited copies of ip/cdccc.spice, ip/core.spice and the extracted core, and copies of the other blocks) were made beside them and not kept. `runq.sh` builds bench/core.sp around a chosen conveyer or core, and a `.spiceinit` beside the runs repeated signoff's start-up file. The scripts write the kit header of a corner with runs/review/header.py. The `ngbehavior=hsa` line is required, because without it f0 reads 3 percent low.

| Experiment | Command or deck | Result |
|---|---|---|
| Baseline, schematic | `runq.sh CORNER cdccc.spice runs/..` | Q 1.134 (tt), 1.086 (ss_cold), 1.158 (ff_cold), 1.114 (ss_hot) |
| Baseline, extracted | `runq.sh CORNER core_extracted.spice ..` | Q 1.156, 1.107, 1.180, 1.133 |
| Admittance matrix, nb and na held by 1 F and driven in ac | `runy.sh`, `y_body.inc`, `yan.py`, `yloop.py` | Closed loop rebuilt from it gives Q 1.1338 (bench 1.134). Phases as in the table above |
| Phase of each factor removed | `ywhatif.py runs/y_tt` | zn's In copy -0.076, In per volt at y -0.030, zn's Ip copy -0.031, Zp -0.010, follower -0.003. All removed gives Q 1.001 |
| dQ/dC at 35 nodes, +-50 fF | `mkprobe.sh`, `probe_table.py` | n lines +0.036 to +0.040 per pF, p lines +0.019, follower gates +0.023 (p) and +0.044 (n). Input cascode sources have negative sensitivity (-0.004 to -0.032 per pF), giving lead |
| Node capacitance cancelled (negative C, ac only) | `cdccc_probe.spice`, `cancel_*.inc` | See the table below |
| vmid held by 1 F | `vmid_hold.inc` | Q 1.110 (-0.024) |
| Next stages replaced by 0.9 V sources | edited `q_body.inc` | Q 1.134 (no change) |
| Extracted wiring times dQ/dC | `core_extracted.spice` | +0.034 predicted from n lines (0.016), followers (0.013) and p lines (0.005). The extracted core measures +0.022 |

| Capacitance cancelled | Node total | Q | Change |
|---|---|---|---|
| none | | 1.134 | |
| n cell lines sp3_n, sn4_n, rp4_n, rn3_n | 2.12 pF | 1.068 | -0.066 |
| n cell follower gates a_n, b_n | 0.68 pF | 1.107 | -0.027 |
| p cell lines sp3_p, sn4_p | 1.08 pF | 1.113 | -0.021 |
| p cell follower gates a_p, b_p | 0.68 pF | 1.117 | -0.017 |
| zn output cascode sources | 0.24 pF | 1.130 | -0.004 |
| n output cascode sources sr3_n, sr4_n | 0.12 pF | 1.131 | -0.003 |
| input cascode sources (eight) | 0.48 pF | 1.143 | +0.009 |
| all of the above | | 1.014 | -0.120 |

Each line carries five unit gates of 42/0.75 pmos or 10/2 nmos, whose sizes are set by mismatch (D1). Shorter pmos units (l=0.5) would save at most about 0.025 of Q at 1.5 times the copy error. Gain changes in zn trade Q against the oscillator. Scaling zn's Ip copy by 0.9 gives Q x 0.91, but it takes the oscillator's growth back to about 14 percent and lowers its frequency by about 6 percent. Neither was taken further.

## Unequal capacitors

The 36 MIM units can be split 16 on nb and 20 on na (C2/C1 = 1.25). Ideally Q = sqrt(Rn/Rp) sqrt(C1/C2) and f0 follows sqrt(C1 C2), which falls by 0.4 percent. In the ideal equations the oscillator's frequency does not depend on the split. Its growth changes by only a quarter of the filter's damping change, because the zp2 term goes with C2. The split leaves the conveyer, the bias and the area as they are.

Whole circuit at the committed calibrated codes (tt 28, ss_cold 37, ff_cold 11, ss_hot 53), `whole.py CORNER CODE OUT CELLS..` with copies of the other blocks as they were at the time. whole.py takes the trim bench's fixture from bench/trim.py and moves the release of kick and osc from 0.5 us to 2 us, where these runs had it.

| Core | Corner | Q before | Q after | f0 before (MHz) | f0 after | THD before (%) | THD after | Supply before (mA) | Supply after | osc_ratio before | osc_ratio after |
|---|---|---|---|---|---|---|---|---|---|---|---|
| schematic | tt | 1.118 | 0.987 | 2.135 | 2.141 | 0.566 | 0.496 | 0.694 | 0.694 | 0.900 | 0.879 |
| schematic | ss_cold | 1.092 | 0.963 | 2.121 | 2.128 | 1.458 | 1.269 | 0.678 | 0.678 | 0.898 | 0.881 |
| schematic | ff_cold | 1.125 | 0.993 | 2.197 | 2.204 | 1.126 | 0.985 | 0.599 | 0.598 | 0.888 | 0.864 |
| extracted | tt | 1.163 | 1.030 | 2.003 | 2.006 | 0.935 | 0.908 | 0.695 | 0.694 | 0.870 | 0.849 |
| extracted | ss_cold | 1.141 | 1.009 | 2.017 | 2.022 | 1.695 | 1.538 | 0.678 | 0.678 | 0.862 | 0.845 |
| extracted | ff_cold | 1.179 | 1.044 | 2.046 | 2.050 | 1.574 | 1.488 | 0.599 | 0.598 | 0.854 | 0.832 |
| extracted | ss_hot | 1.150 | 1.017 | 1.984 | 1.986 | 0.693 | 0.656 | 0.828 | 0.828 | 0.876 | 0.859 |

The extracted "before" rows reproduce the README's trim figures. The extracted "after" core moves two MIM instances of the extraction from nb to na (`mksplit_ext.py`), so its wiring is that of the present layout.

Core alone (bench/core.sp), Q before and after:

| Case | Before | After |
|---|---|---|
| Schematic, tt, ss_cold, ff_cold, ss_hot | 1.134, 1.086, 1.158, 1.114 | 1.002, 0.962, 1.021, 0.986 |
| Extracted, same corners | 1.156, 1.107, 1.180, 1.133 | 1.026, 0.984, 1.047, 1.007 |
| Extracted, codes 0 and 63, four corners | 1.081 to 1.213 | 0.961 to 1.071 |
| Extracted, 6 mismatch samples at tt (`mmrun.sh`) | 1.172 to 1.214 | 1.036 to 1.061 |
| Schematic, 6 mismatch samples at tt | 1.094 to 1.150 | 0.973 to 1.008 |

Every after-figure in these tables leaves at least 14 percent to 1.25. The trim bench's six mismatch samples (up to 1.227) scale by about 0.88, to about 1.08. The low end is 0.96, against a floor of 0.8. 17 and 19 units give only Q x 0.94 (1.089 extracted at tt, 1.111 at ff_cold), which is not enough under mismatch.

## Side effects

| Item | Effect |
|---|---|
| Supply current | None |
| THD of the 5 uA tone at f0 | Falls by 0.03 to 0.19 points, because the peak gain drops with Q |
| f0 at a fixed code | +0.1 to +0.4 percent |
| Oscillator-to-filter ratio | Falls by 1.9 to 2.7 percent (0.870 to 0.849 at tt, 0.854 to 0.832 at ff_cold, extracted). With the target count held, f0 after calibration would rise by the same amount, to about 2.10 MHz at ff_cold. The target count must be set again from the trim bench (about 108 in place of 111) |
| Oscillator growth, small signal (`runyosc.sh`, `poles.py`) | Damping ratio at codes 0 and 63 over four corners moves from -0.082 to -0.130 to -0.083 to -0.125 |
| Planted fault tap_on_n_cell | At code 0 the loop stays damped, but less so, with damping ratio 0.016 to 0.018 in place of 0.027 to 0.030. At code 63 it already grows small-signal before the change (damping ratio -0.001 to -0.040), so the fault is caught at code 0 only. The startup bench with the fault must be run again |
| Layout | The 6 by 6 checkerboard must become a 16 and 20 common-centroid pattern, with LVS against the new core |

The split was drawn and met LVS and DRC, and the trim bench on its extraction gave Q 1.025, 1.004, 1.012 and 1.038 at tt, ss_cold, ss_hot and ff_cold with a target count of 108, and 1.007 to 1.07 over six mismatch samples. It was not kept, because the specification asks for two equal capacitors of 30 pF.
