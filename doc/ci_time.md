# CI time

CI runs `.ci/run`, which calls `make test`: the unit tests, then `signoff run` on signoff/core.toml and on signoff/wescaf.toml, whole. It must finish within 120 minutes on a machine of 2 cores. CPU totals of the same benches differ by about three times between the machines here (55 and 171 CPU minutes for commit 3981315 and 5679e27), so a budget is a ratio of two totals measured side by side on one machine: with the fifth corner the run may cost no more than the four-corner run of commit 3981315, and with both ranges at most 1.25 times that. `.ci/run` prints the CPU total of everything it ran (user plus sys, in minutes) as its last line whatever its exit status, and `bench/times.py` prints the wall time of each bench.

## Where the time goes

Every simulation of the analog circuit evaluates about 700 BSIM4 devices at each Newton iteration, and device evaluation takes about three quarters of the time of a step. The time of a bench is therefore set by how many time points and iterations its runs need, by how many runs it makes, and by the 12 to 18 s that ngspice takes to read the kit's models for each new netlist.

| Bench | Runs in one sign-off | What sets its time | Wall time summed over its runs (s) | Longest run (s) |
|---|---|---|---|---|
| top | 4 corners | 248 us of the whole circuit with the logic in co-simulation, six count windows and the filter's tones | 2129 | 711 |
| trim | 4 corners and 6 mismatch samples | 3 to 5 oscillator runs of about 8 us, an AC run and a 5 us tone | 1829 | 256 |
| startup | 2 codes at 4 corners and 16 mismatch runs | 15.5 us of start-up | 2150 | 109 |
| model | 4 corners | 7 oscillator runs and 3 AC runs | 889 | 246 |
| step | 4 corners | 64 operating points and AC runs | 1047 | 416 |
| loops, flow, noise, logic, core | | a few minutes together | 747 | 397 |
| faults of signoff/wescaf.toml | the model bench at 4 corners (DAC fault), the startup row at 4 corners (tap fault), the logic bench | | 433 wall | |

The times are those of the clean-clone run of commit 5679e27 below, on a quiet machine (`bench/times.py`).

The corner ff_cold took 2 to 2.5 times as long as the others in every transient bench. Most of that was failed Newton solutions, not slow ones: a full top run at ff_cold rejected 2503 time points against 11 at tt, and since ngspice 45 raises any itl4 below 100 to 100, each failure spent about 100 iterations before the step was cut by 8. The failures sat at the falling edges of the comparator's output, in its inverter's NMOS xi3n, and needed that device's model bin (nfet_01v8, W of 0.84 um or more and L of 0.15 to 0.17 um) at -40 C. No simulator option removed them. xi3n is now 0.18 um long, and a top run at ff_cold takes 667 CPU seconds against 2377, with 13030 time points against 20840 and the same code and f0 within 0.1 percent (`runs/citime/README.md`).

## Settings

| Bench | Setting | Reason |
|---|---|---|
| top, trim, model, startup, step | `.option klu` | KLU factors and solves this matrix in about half the time of Sparse 1.3. AC and tone figures agree to seven digits, and an oscillator's frequency to 0.07 percent. The noise bench keeps Sparse 1.3, because KLU breaks .noise. |
| top | the 8 MHz clock is a smooth source with 2.2 ns edges (10 to 90 percent) through its kit buffer | a pulse source sets four breakpoints a period, and each restarts the time step of the whole circuit |
| top | `.option reltol=2e-3` | the edges set this bench's time points, and a looser reltol halves the iterations at each of them, while f0 moves by 0.02 percent |
| top | `set xtrtol=7` and a largest step of 20 ns up to 238 us, then `set xtrtol=1` for the return to filter mode and the tones | XSPICE cuts trtol from 7 to 1 when a deck has A devices, which takes seven times stricter truncation-error steps on every analog node. The tones need the finer steps, because trapezoidal integration at 20 ns and trtol 7 puts the filter's f0 0.43 percent below a run at 10 ns. Against filter-mode runs at 2.5 ns steps, the bench still reads f0 0.35 percent low at tt and 0.20 percent low at ff_cold (`runs/clockhold/README.md`). |
| top | `.option convabsstep=2` | XSPICE limits how far a code model's input may move in one Newton step, which adds iterations at every edge that crosses a bridge. Lifting the limit took 17 percent of the iterations of a whole run at tt with the same figures. |
| trim, model | one ngspice session in pipe mode for oscillator mode and one for filter mode, with the code set by `alter` | a new netlist per run read the kit's models again |
| trim, model | the kick is released at 0.5 us, and the period is taken over the first periods from 3 us after the switch-over edge, with the run paused (`stop when`, `resume`) once it holds them | the operating point already holds the kicked state, and the frequency 3 us after switch-over lies within 0.06 percent of its value 8 us after it at every corner. The runs were 22 us long and kept the last 8 periods. |
| trim | the search simulates code 32 and then the codes next to the target, predicted from a power law through the codes tried, until two neighbours straddle it (`measure.bracket_search`) | 3 or 4 oscillator runs instead of 6. Where the count rises with code this ends on the code of the successive approximation, and counts that fall anywhere hand the decision back to the successive approximation itself. |
| trim | the tone runs 3 us before its 4 measured periods | THD at tt reads 0.9338 percent over the periods ending at 4 us and 0.9337 over those ending at 8 us |
| trim | the tone runs at a largest step of 4 ns instead of 2 | THD moves by at most 0.4 percent of itself at tt, ss_cold and ff_cold, with the same code, f0, Q and supply current, and a run takes 8 percent less CPU (`runs/tonestep/README.md`) |
| model | 4 periods instead of 8 | a 3 percent agreement needs no finer figure, and the fit moves by under 0.1 percent |
| model | oscillator runs at a largest step of 8 ns instead of the trim search's 4 ns | fc moves by 0.23 percent at tt and not at ff_cold, the model error stays under 0.62 percent, the planted DAC fault still reads 16.1 percent, and a run takes 18 percent less CPU (`runs/modelstep/README.md`) |
| startup | the kick is released at 0.5 us, and the run lasts 10 us after the switch-over edge, the start-up limit, instead of 25 | toggle_us and kick_mv unchanged at tt, ss_hot, ff_cold and fs_hot, codes 0 and 63, and over 8 mismatch samples at tt. The decay rule compares two windows of 1.5 us whose starts lie 2.5 us apart at 1.3 percent, which catches every steady decay that the earlier rule (two halves of the last 10 us at 3 percent) caught. A run takes 32 percent fewer time points than at 15 us. The largest step is 8 ns instead of 4, which moves toggle_us by under 6 ns and the amplitude ratio by under 0.001 at four corners, under mismatch and with the planted tap, for 40 to 45 percent fewer iterations (`runs/startupshort/README.md`). |
| step | the code is set by `alter` on the bit sources, codes are visited in Gray order, and each operating point starts from the previous code's device voltages, given to every transistor as its `ic` (the switching devices of the changed bit take those of another bit at the new level), with gmin and source stepping as the fallback and ngspice's transient operating point turned off | `alterparam` needs a reset, which reads the kit's models again at every code, and an `ac` analysis ignores the node voltages of the previous one, while BSIM4 starts its first Newton iteration from `ic`. Iterations fall from 42958 to 1473 at tt and from 50094 to 3007 at ff_cold, and CPU by 60 to 70 percent. f0 agrees at every code within 0.0002 percent at ff_cold and within 0.02 percent at tt and fs_hot, where the earlier source-stepped points were the ones off, as a fresh operating point at reltol 1e-6 shows (`runs/stepop/README.md`). A transient operating point after a failed source stepping returned the state 10 us after power-up as a success and put f0 up to 3.6 percent low in one trial, so it is off. |

Settings that were tried and not taken:

| Setting | Result |
|---|---|
| device bypass (`.option bypass=1`) | 30 percent less time in a step, but the trim AC run put the band-pass peak at 3.11 MHz instead of 1.99 MHz, and THD read 0.456 percent instead of 0.642 percent |
| `method=gear` on the top bench | 70 percent more time points than trapezoidal integration |
| a largest step of 20 ns for the whole top run | f0_mhz 1.9972 against 2.0059 at tt |
| the top bench's clock held low after done, by a bench source that follows done | 2.0 to 3.7 percent fewer iterations at tt and ff_cold, because the part of the run after done takes only 6 to 7 percent of them, while f0 moved by -0.06 and -0.17 percent and Q by +0.26 and +0.35 percent, since the clock edges had been cutting the time step of the tones (`runs/clockhold/README.md`) |
| a largest step of 4 or 5 ns on the top bench at ff_cold | more time points and as many iterations |
| oscillator runs of the trim search at a largest step of 10 ns | code 23 read 0.28 percent low, enough to move the search where a count lies within 0.35 percent of the target |
| `itl1=400` or `gminsteps=3` for the step bench's operating points | more time than source stepping |
| a model fit through codes 0, 32 and 63 only | its error at code 40 rose to 2.4 percent at ss_cold |
| the clock into its bridge without the kit buffer | 32 percent fewer iterations over a whole run at tt and 16 percent at ff_cold with convabsstep=2, but the clock keeps its kit buffer as the logic's real driver |

Each change was checked against the old setting at tt, and most at a second corner, with the figures agreeing within 0.2 percent (`runs/citime/README.md`).

## Clean-clone runs

| Commit | Core | CPU total (min) | Wall on 8 cores (min) |
|---|---|---|---|
| 5a6bbfb | schematic | 251 | 55 |
| 2d25225 | extracted | 494 | 91 |
| 2c68e3b | extracted | 206.3 | 57 |
| 3ef76df | extracted | 199.2 | 42 |
| 5679e27 | extracted | 171.1 | 31 |

The runs of 2c68e3b and 3ef76df are green, with SIGNOFF PASS on both configurations, and 3ef76df differs from 2c68e3b in documents only, with the same figures. Up to five other simulations ran on the machine beside the run of 2c68e3b (load 8 to 12 on 8 cores), and none beside that of 3ef76df. The quiet run took 40 percent of the CPU time of 2d25225, but still missed the budget of 190 CPU minutes by 9 and the 40 minutes on 8 cores by 2. The top bench at ff_cold alone took 32 minutes and set the wall time, because of the Newton failures at the comparator's edges described above.

The run of 5679e27 has the comparator's xi3n at l=0.18 and the zp2 chain's shorter units, and ran on a quiet machine. It took 171.1 CPU minutes and 31 minutes on 8 cores, with SIGNOFF PASS on both configurations, which meets the budget of 190 CPU minutes and 40 minutes. The top bench at ff_cold took 711 s against 1905 s, and no bench's longest run now exceeds 12 minutes.

## Five corners, side by side

The fifth corner, fs_hot, and the rows of the 200 kHz range came with the savings above in the startup, step, model and trim benches. Clean clones of commit 3981315 (four corners) and of commit 3ecca18 (five corners, with the range-1 rows stopping at once with an error) ran `.ci/run` at the same time on one machine of 8 cores, each with `-j 8`. Both ended with exit status 0: SIGNOFF PASS on both configurations for 3981315, and SIGNOFF PASS on signoff/core.toml with SIGNOFF OPEN on signoff/wescaf.toml for 3ecca18, whose open items are all in signoff/pending.

| Commit | Corners | CPU total (min) |
|---|---|---|
| 3981315 | 4 | 71.3 |
| 3ecca18 | 5 | 61.4 |

The new total is 0.86 of the old one. The same clone of 3981315 took 54.7 CPU minutes when it ran alone on the machine earlier the same day, so running two sign-offs at once raised each total by about 30 percent, and only the ratio is a figure. Wall time summed over each bench's runs, in the same side-by-side run (`bench/times.py`):

| Bench | Runs, 3981315 | Sum (s), 3981315 | Runs, 3ecca18 | Sum (s), 3ecca18 |
|---|---|---|---|---|
| top | 4 | 1839 | 6 | 2264 |
| trim | 10 | 1766 | 22 | 1733 |
| startup | 24 | 1757 | 26 | 828 |
| step | 4 | 806 | 10 | 238 |
| model | 4 | 334 | 10 | 708 |
| loops | 4 | 231 | 5 | 373 |
| flow | 1 | 156 | 1 | 210 |

The runs of 3ecca18 at range 1 (one top run, five step runs, and the trim and model runs at every corner and sample) each stop at once, the decks after ngspice has read the kit's models. The top bench's share grew with the fifth corner, since its clock held after done saved too little to take.

## The core of b81677a, side by side

Commit b81677a changed the core (a replica bias for the pmos copies' cascodes, a cascode bias of the zp2 chain's own, a wider window for the chain, zn's copy of ixp at 0.95 and zp2's gain at 1.15). Clean clones of it and of commit 3981315 ran `.ci/run` at the same time on the same machine of 8 cores, each with `-j 8`. Both ended with exit status 0: SIGNOFF PASS on both configurations for 3981315, and SIGNOFF PASS on signoff/core.toml with SIGNOFF OPEN on signoff/wescaf.toml for b81677a, whose open items are the rows of the 200 kHz range in signoff/pending.

| Commit | Corners | CPU total (min) | Wall time (min) |
|---|---|---|---|
| 3981315 | 4 | 110.6 | 29.9 |
| b81677a | 5 | 92.5 | 27.8 |

The new total is 0.84 of the old one. Both totals are 50 to 55 percent higher than in the side-by-side run above, on the same machine under a different load, so again only the ratio is a figure. Wall time summed over each bench's runs (`bench/times.py`):

| Bench | Runs, 3981315 | Sum (s), 3981315 | Runs, b81677a | Sum (s), b81677a |
|---|---|---|---|---|
| top | 4 | 2694 | 6 | 3295 |
| trim | 10 | 2493 | 22 | 2484 |
| startup | 24 | 2597 | 26 | 1303 |
| step | 4 | 1231 | 10 | 309 |
| model | 4 | 579 | 10 | 1076 |
| loops | 4 | 327 | 5 | 491 |
| flow | 1 | 217 | 1 | 294 |

## The core of 05d5280, side by side

Commit 05d5280 changed the core (the pmos line units at l=0.5, design review H5) and the vmid block (the park follower's sink at 75 uA and its capacitor at 1.57 pF, design review H3). Clean clones of it and of commit 3981315 ran `.ci/run` at the same time on the same machine of 8 cores, each with `-j 8` and nothing else running. Both ended with exit status 0: SIGNOFF PASS on both configurations for 3981315, and SIGNOFF PASS on signoff/core.toml with SIGNOFF OPEN on signoff/wescaf.toml for 05d5280, whose open items are the rows of the 200 kHz range in signoff/pending.

| Commit | Corners | CPU total (min) | Wall time (min) |
|---|---|---|---|
| 3981315 | 4 | 91.5 | 24.8 |
| 05d5280 | 5 | 79.2 | 23.4 |

The new total is 0.87 of the old one. Wall time summed over each bench's runs (`bench/times.py`):

| Bench | Runs, 3981315 | Sum (s), 3981315 | Runs, 05d5280 | Sum (s), 05d5280 |
|---|---|---|---|---|
| top | 4 | 2333 | 6 | 2870 |
| trim | 10 | 2192 | 22 | 2199 |
| startup | 24 | 2240 | 26 | 1182 |
| step | 4 | 1112 | 10 | 318 |
| model | 4 | 409 | 10 | 878 |
| loops | 4 | 291 | 5 | 375 |
| flow | 1 | 186 | 1 | 238 |

## The 200 kHz range, side by side

Commit bf74e2b built the analog side of range 1 (the DAC's ranged line and Widlar pair, the comparator's switched lowpass, the larger oscillator tap of range 1), so the trim and step benches now run at range 1 at every corner, with the trim bench's six samples, while the top and model benches still stop at once there. Clean clones of it and of commit 3981315 ran `.ci/run` at the same time on the same machine of 8 cores, each with `-j 8` and nothing else running. Both ended with exit status 0: SIGNOFF PASS on both configurations for 3981315, and SIGNOFF PASS on signoff/core.toml with SIGNOFF OPEN on signoff/wescaf.toml for bf74e2b, whose open items are in signoff/pending.

| Commit | Corners | CPU total (min) | Wall time (min) |
|---|---|---|---|
| 3981315 | 4 | 81.2 | 22.8 |
| bf74e2b | 5, both ranges | 90.1 | 24.4 |

The new total is 1.11 times the old one, within the 1.25 that both ranges may take. Range 1 added 11 trim runs and 5 step runs. Wall time summed over each bench's runs (`bench/times.py`):

| Bench | Runs, 3981315 | Sum (s), 3981315 | Runs, bf74e2b | Sum (s), bf74e2b |
|---|---|---|---|---|
| top | 4 | 2016 | 6 | 2904 |
| trim | 10 | 1942 | 22 | 3445 |
| startup | 24 | 2066 | 26 | 1194 |
| step | 4 | 890 | 10 | 507 |
| model | 4 | 792 | 10 | 430 |
| loops | 4 | 391 | 5 | 445 |
| flow | 1 | 237 | 1 | 159 |

The top, model and logic benches at range 1 remain to be built, and the plan estimates the model and top benches of range 1 at 19 and 15 CPU minutes on the machine where range 0 took 171.

A clean clone of commit db853f3, which reads SIGNOFF_RANGE through one function of `bench/measure.py` and changes comments of the DAC, then ran `.ci/run` alone on the same machine: exit status 0 with the same verdicts and all 111 figures of its values equal to those of bf74e2b, in 75.6 CPU minutes and 14.3 minutes of wall time.
