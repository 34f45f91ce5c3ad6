# CI time

CI runs `.ci/run`, which calls `make test`: the unit tests, then `signoff run signoff/wescaf.toml` whole. It must finish within 120 minutes on a machine of 2 cores. The whole run, the drawn core's configuration included, is therefore held to 190 CPU minutes, and to 30 minutes of wall time on 8 cores. The models configuration alone is aimed at 140 CPU minutes. `.ci/run` prints the CPU total of everything it ran (user plus sys, in minutes) as its last line whatever its exit status, and `bench/times.py` prints the wall time of each bench.

## Where the time goes

The clean-clone run of commit 5a6bbfb took 251 CPU minutes and 55 minutes on 8 cores.

| Bench | Runs in one sign-off | CPU (min) |
|---|---|---|
| top | 4 corners | 107 |
| trim | 4 corners and 6 mismatch samples, 8 simulations each | 49 |
| model | 4 corners, 10 simulations each | 27 |
| startup | 2 codes at 4 corners and 16 mismatch runs | 26 |
| faults | dac_bits_swapped reruns the model bench at 4 corners (27 min), tap_on_n_cell the startup row at 4 corners, sar_inverted the logic bench | about 40 |
| step, loops, noise, headroom, logic, flow | | the rest |

Every simulation of the analog top evaluates about 700 BSIM4 devices at each Newton iteration. Matrix load (device evaluation) takes about three quarters of a step's time and the factor and solve with the default Sparse 1.3 solver most of the rest, so the time of a bench is set by how many time points it needs and how many simulations it runs.

The top bench's steps are set by edges, not by its largest step: a run at tt took 1037 s at 10 ns and 1032 s at 25 ns. A copy of its deck run to 20 us (run T20) made 420 time points a microsecond at an even density, about 52 a clock period, with a median step of 0.33 ns. The 8 MHz pulse source puts a breakpoint at each end of each edge, four a period, and after every breakpoint ngspice cuts the step to a tenth and lets it grow back by doubling. Each time point that an edge forces is a Newton solution of the whole circuit, five iterations on average.

The oscillator runs of the trim and model benches and the startup runs are set by their largest step of 4 ns: 250 time points a microsecond over the whole run.

## Changes

| Bench | Change | Reason |
|---|---|---|
| top, trim, model, startup | `.option klu` | KLU factors and solves this matrix in about half the time of Sparse 1.3. AC and tone figures agree to seven digits, and an oscillator's frequency to 0.07 %. The noise bench keeps Sparse 1.3, because KLU breaks .noise. |
| top | the 8 MHz clock is a smooth source with 2.2 ns edges (10 to 90 %), crossing mid-rail at 0.5 ns and 63 ns of each period like the pulse it replaces, and still drives the logic through its kit buffer | the pulse source's breakpoints, four a period |
| top | `.option reltol=2e-3` | the edges set this bench's time points, and a looser reltol halves the iterations at each of them, while f0 moves by 0.02 % and code and done_us stay as they were at tt |

Settings that were tried and not taken:

| Setting | Result |
|---|---|
| device bypass (`.option bypass=1`) | 30 % less time in a step, but the trim AC run put the band-pass peak at 3.11 MHz instead of 1.99 MHz, and THD read 0.456 % instead of 0.642 % |
| `method=gear` on the top bench | 70 % more time points than trapezoidal integration |
| largest step of 25 ns on the top bench with the smooth clock | 2 % fewer iterations, no gain in time |
| startup at a largest step of 10 ns | toggle_us at code 63 moved from 1.204 us to 1.209 us (0.4 %) |
| oscillator runs of the trim search at a largest step of 10 ns | half the iterations, but code 23 read 0.28 % low (osc_ratio moves by as much) and code 24 0.16 % low, while code 24's count lies only 0.35 % above the target at tt, so the search could end on another code |
| reltol=2e-3 on oscillator and startup runs | 2 to 3 % fewer iterations, since their step is set by the 4 ns largest step |

## Measured

Each pair of runs below simulates the same netlists at tt with the old and the new setting, from the schematic. The machine was shared with other simulations, at a load of 7 to 14 on 8 cores, so CPU times are about twice those of the clean-clone run, and only the ratio within a pair is carried over. Runs are recorded in `runs/citime/README.md`.

Seconds from one pair can differ because the load changed between its two runs. The factor and solve time of a run with Sparse 1.3 was 18 to 23 % of its analysis time, and KLU cut it by 30 to 75 %.

| Bench | Runs, old and new | CPU old (s) | CPU new (s) | Figures at tt, old | Figures at tt, new |
|---|---|---|---|---|---|
| top, clock and KLU | TOP-OLD, TOP-NEW | 3529 | 2145 | code 23, f0_mhz 1.99299, q_three_tone 1.1129, done_us 238.47 | code 23, f0_mhz 1.99331, q_three_tone 1.1127, done_us 238.474 |
| top, clock, KLU and reltol | TOP-OLD, TOP-REL | 3529 | 1383 | code 23, f0_mhz 1.99299, q_three_tone 1.1129, done_us 238.47 | code 23, f0_mhz 1.99264, q_three_tone 1.1131, done_us 238.473 |
| top, cut at 6 us | T6, T6-NEW | 67.8 | 43.8 | 2943 time points, 13422 iterations | 1825 time points, 10689 iterations |
| top, cut at 6 us | T6, T6-RELTOL | 67.8 | 27.0 | 13422 iterations | 6115 iterations |
| trim and model, oscillator at code 24 | OSC-OLD, OSC-KLU | 105.3 (factor and solve 19.0) | 103.4 (factor and solve 13.3) | 1.818811 MHz, count 116.404 | 1.817672 MHz, count 116.331 |
| trim and model, AC at code 23 | AC-OLD, AC-KLU | 8.9 wall | 7.6 wall | f0 1.989874 MHz, Q 1.112108 | f0 1.989874 MHz, Q 1.112108 |
| trim, tone at code 23 | TONE-OLD, TONE-KLU | 78.3 | 46.7 | thd_pct 0.642495, idd_ma 0.576943 | thd_pct 0.642495, idd_ma 0.576943 |
| startup, code 63 | SU63-OLD, SU63-KLU | 149.5 (factor and solve 28.0) | 106.1 (factor and solve 15.5) | toggle_us 1.204, kick_mv 132.995 | toggle_us 1.204, kick_mv 132.995 |

The changed top bench run through signoff on the netlists of 16:10, which have another vmid follower (TOP-FINAL), ends on code 22 with f0_mhz 1.9882, where the trim bench ends on 23 (TRIM-FINAL). There, code 23's mean count is 115.56, within half a count of the threshold, so the logic's window can read either side. The old top setting was not run on those netlists.

The search at tt visits the same codes (32, 16, 24, 20, 22, 23) with either solver, since the nearest count, 116.33 at code 24, is 0.33 above its threshold.

## Estimate for the models configuration

The clean-clone minutes of each bench are scaled by the ratio measured above. KLU alone is taken as 0.9 of a run, from the share of factor and solve.

| Bench | Clean-clone CPU (min) | Ratio | Estimate (min) |
|---|---|---|---|
| top | 107 | 0.39 (TOP-REL over TOP-OLD) | 42 |
| trim | 49 | 0.9 | 44 |
| model | 27 | 0.9 | 24 |
| startup | 26 | 0.9 | 23 |
| faults | about 40 | 0.9 | 36 |
| the rest | about 2 | 1 | 2 |
| Total | 251 | | about 171 |

This misses the aim of 140 CPU minutes by about 30. The longest single run, the top bench at its slowest corner (41 minutes in the clean-clone run), comes to about 16 minutes, so the wall time on 8 cores is set by the total over the cores rather than by one run. The estimate stands until CI has run the whole configuration, and it has not been run here.

The remaining time sits in oscillator runs of 22 us at a fixed 4 ns step: six a trim run, seven a model run, which the DAC fault repeats at every corner, and the startup runs of 27 us. Neither a larger step nor a looser reltol keeps their figures within 0.2 % (see the settings not taken). What is left is the number and length of these runs:

- The search could predict the code from its first run and simulate only the two codes around the target, three runs instead of six, where the count rises with code.
- An oscillator run keeps 12 us for 8 periods at 1 MHz (ss_hot, code 0), while 8 periods at tt take about 4.4 us.

## Clean-clone run with the drawn core

The clean-clone run of `.ci/run` on commit 2d25225, with every bench simulating the extracted core, took 91 minutes on 8 cores and printed a CPU total of 494 minutes. It is green, but it misses the budget of 190 CPU minutes by a factor of 2.6, and on a machine of 2 cores it would not finish within 120 minutes. The wall time of each bench, summed over its runs (`bench/times.py`), from that run:

| Bench | Runs | Sum (s) | Longest (s) |
|---|---|---|---|
| top | 4 | 8286 | 3675 (ff_cold) |
| trim | 10 | 8174 | 1358 |
| startup | 24 | 3474 | 369 |
| model | 4 | 3141 | 1176 |
| step | 4 | 2401 | 893 |
| loops | 4 | 346 | 103 |
| flow | 1 | 334 | 334 |
| core, noise, logic, logic_reset | 7 | 27 | 14 |
| faults of signoff/wescaf.toml | 3 | 1498 wall | |

The estimate above assumed the schematic core. The extracted core was measured at 1.24 times the schematic on one start-up run, so the rest of the gap is not explained yet: the top bench at ff_cold alone took 61 minutes against 22 at the other corners, and the trim and model oscillator runs with the extracted core were not timed against the schematic. Finding where this time goes, and the two levers listed above, come next.
