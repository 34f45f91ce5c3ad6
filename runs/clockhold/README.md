# Top bench clock held after done

The top bench's 8 MHz clock was held low once done is high, to take the clock edges out of the trtol 1 part of the run. The hold is a bench source. A node clk_hold is charged from 0 to 1 by a behavioural current that flows only while done is high and the clock source is in the middle of its low phase (its sine below -0.5), and the clock source subtracts twice clk_hold from its sine. done rises just after a rising clock edge, so the high phase that follows keeps its full width, the falling edge is the usual one, and clk_hold reaches 0.9997 within the same low phase. A 1 Gohm resistor gives clk_hold its DC path. The deck change, with the pause moved onto done, is `hold_on_done.patch` against bench/top.sp. It was not taken, because it moves f0 and Q by more than 0.05 and 0.2 percent at both corners and saves 2 to 4 percent of the iterations.

Times below are absolute. done_us counts from the reset release at 1.03 us, so done is at 239.50 us, and the tone window of bench/top_post.py runs from 244 to 248 us (6, 8 and 10 cycles of the three tones).

## Runs

Commands, from the project's root:

    /usr/bin/time -f "%U %S" signoff sim signoff/wescaf.toml top --corner CORNER --samples 0 -j 1 --out build/try/clockhold_NAME_CORNER

CPU is user plus sys of the whole command, which includes the range 1 run that the deck's guard stops and the post script. Time points and iterations come from the run.sp of each run, with `rusage` added at the pause and at the end, in plain ngspice with signoff's start-up file (`SPICE_USERINIT_DIR` set to the run's spice folder). Without that file (no `ngbehavior=hsa`) the same run.sp calibrates to code 29 at tt instead of 27, so such runs compare with nothing here.

| Run | Deck | Corner | CPU (s) | code | done_us | f0_mhz | q_three_tone |
|---|---|---|---|---|---|---|---|
| OLD-TT | bench/top.sp as it stands | tt | 146.8 | 27 | 238.47 | 1.9799 | 1.162 |
| OLD-FF | bench/top.sp as it stands | ff_cold | 188.6 | 9 | 238.48 | 1.9826 | 1.156 |
| HOLD-TT | clock held, pause at 238 us | tt | 137.0 | 27 | 238.48 | 1.9787 | 1.165 |
| HOLD-FF | clock held, pause at 238 us | ff_cold | 176.7 | 9 | 238.48 | 1.9794 | 1.160 |
| DONE-TT | clock held, pause on done (`stop when v(done) > 0.9`) | tt | 134.1 | 27 | 238.49 | 1.9787 | 1.165 |
| DONE-FF | clock held, pause on done | ff_cold | 174.7 | 9 | 238.47 | 1.9793 | 1.160 |

Against OLD, f0 moves by -0.06 percent at tt and -0.16 to -0.17 percent at ff_cold, and Q by +0.26 and +0.35 percent. The codes are equal, and done_us is within 0.01 percent.

| Run | Points to the pause | Iterations to the pause | Points after it | Iterations after it | Points in all | Iterations in all | Analysis (s) |
|---|---|---|---|---|---|---|---|
| OLD-TT | 12100 | 84306 | 1138 | 5701 | 13238 | 90007 | 128.4 |
| HOLD-TT | 12104 | 84698 | 936 | 3474 | 13040 | 88172 | 123.2 |
| DONE-TT | 12217 | 85357 | 643 | 2119 | 12860 | 87476 | 119.8 |
| OLD-FF | 12096 | 112355 | 1397 | 7932 | 13493 | 120287 | 169.2 |
| HOLD-FF | 12096 | 112355 | 1040 | 4105 | 13136 | 116460 | 159.7 |
| DONE-FF | 12206 | 113218 | 750 | 2594 | 12956 | 115812 | 159.6 |

The plain ngspice runs saved v(clk) as well. In HOLD-TT its last rising edge is at 239.500 us and its last falling edge at 239.557 us (239.499 and 239.565 us in HOLD-FF), with done at 239.50 us, and the codes read at 247 us are those found. In OLD the clock runs to 247.9 us.

The hold saves 2.0 and 3.2 percent of the iterations at tt and ff_cold, and with the pause on done 2.8 and 3.7 percent. The part of the run after the pause takes 6 to 7 percent of the iterations in OLD, so no change to that part can save more. The search up to done, at the 20 ns largest step with 7.0 iterations a point at tt and 9.3 at ff_cold, takes the rest.

## Why f0 moves

The clock edges of OLD cut the time step after the pause, and those cuts, not trtol 1 alone, set part of the step density that the tones see. The window holds 279 points at tt and 352 at ff_cold in OLD, against 247 and 272 with the hold and 247 and 270 in the 20 ns runs below. ngspice takes the largest step from the tran command on a resume, and `option` changes made during the pause do not reach the resumed run (a test deck at `option trtol=0.05` gave the same time points as without it), so the step of the tones cannot be made finer after done without also making it finer before done. xtrtol is read as an integer, so 1 is its finest useful value.

To place OLD and the held runs against a converged figure, run.sp of OLD-TT and OLD-FF was turned into filter-mode decks at the found code: the bridges and the logic replaced by fixed sources (osc, kick and done low), the clock source at 0 V, `.option trtol=1`, 12 us at the largest step given, and f0 and Q taken as in bench/top_post.py over 8 to 12 us (`fixed_code.py`). Each of these runs took 6 to 19 CPU seconds.

| Largest step | tt f0_mhz | tt q_three_tone | tt points, iterations | ff_cold f0_mhz | ff_cold q_three_tone | ff_cold points, iterations |
|---|---|---|---|---|---|---|
| 20 ns | 1.97952 | 1.1645 | 883, 2754 | 1.97982 | 1.1598 | 1022, 3361 |
| 10 ns | 1.98427 | 1.1586 | 1308, 3717 | 1.98413 | 1.1557 | 1412, 4148 |
| 5 ns | 1.98628 | 1.1566 | 2434, 6289 | 1.98615 | 1.1545 | 2457, 6463 |
| 2.5 ns | 1.98685 | 1.1565 | 4821, 11209 | 1.98663 | 1.1548 | 4823, 11475 |

The held runs sit within 0.04 percent of the 20 ns row, so they carry the error of 20 ns steps at trtol 1. Against the 2.5 ns row, OLD reads f0 0.35 percent low at tt and 0.20 percent low at ff_cold, and the held runs 0.41 and 0.37 percent low.

## Not run

A hold together with a bench source whose only use is to keep the step near that of OLD after done was not run. At the point count of OLD after the pause and the 3.7 iterations a point of the held runs, it would save about 1.7 percent of the iterations at tt. The hold was not tried at range 1, which has no circuit yet.
