# Step bench operating points

Runs made to start each code's operating point in bench/step.sp from the previous code's solution. All are on the extracted core, in one ngspice 45 session per corner, on a machine shared with two other workers. CPU is user plus sys of the whole `signoff sim` command (both of its ngspice runs, the range-1 one stopping at its guard, and the post script). Iterations come from plain ngspice runs of the same run.sp with `rusage totiter` added at the end of the control section. Waveforms and logs were not kept.

## How ngspice starts an operating point

Every AC analysis calls CKTop, whose first Newton iteration is in MODEINITJCT. There BSIM4 takes its vds, vgs and vbs from the instance's `ic` vector when it is not zero, and from vds = 0.1 V and vgs = vth0 + 0.1 V otherwise. The node voltages left by an earlier analysis are not used. If that Newton attempt fails, CKTop tries gmin stepping, source stepping and then a transient operating point (OPtran), which ngspice 45 runs by default (`optran 1 1 1 100n 10u 0`) and which returns the state 10 us after power-up as a success.

The bench now gives every transistor its `ic` from the device voltages of the previous code (`@device[vds]`, `[vgs]`, `[vbs]`, negated for a pmos, because ngspice reports them with an nmos's sign). Codes are visited in Gray order. The transistors that switch with the changed bit (its kit buffer and the dac devices gated by `code<k>` or `xdut.xd.codeb<k>`) take their `ic` from the same devices of another bit that already has the new level. `noopiter` is gone, `optran 1 1 1 0 10u 0` keeps gmin and source stepping as the fallback and turns OPtran off, and a failed operating point stops the bench with an error.

## Candidates

Small deck: a five-transistor OTA of the kit's nfet_01v8 and pfet_01v8 with a tail switched by two gates, at tt. A fresh `op` took 38 iterations.

| Candidate | Result on the small deck | Taken |
|---|---|---|
| `op` again, or `ac` after `op`, at the same code | 38 iterations each time, so nothing is kept between analyses | no |
| `.ic` at the code-0 solution | 38 and 37 iterations, `.ic` only seeds the node vector, which MODEINITJCT ignores | no |
| `.nodeset` at the code-0 solution | 5 iterations at code 0, 10 after the switch, but nodesets are read with the netlist and no command changes them in a session | no |
| `dc` sweep of the switch source | continues from the previous point, but gives no AC analysis, and on the bench at ff_cold most points of a bit sweep failed their Newton step and fell back to source stepping | no |
| `.option noopac` | skips the operating point only for a linear circuit (CKTnoopac = noopac and CKTisLinear) | no |
| OPtran | a fallback after source stepping, not a start | no |
| `alter <mosfet> ic = ...` from the last solution | 3 iterations at the same code, 10 after a switch, 15 for an `ac` after a second switch | yes |

## Attempts on the bench

| Attempt | Corner | CPU (s) | Iterations | Fallbacks | Result |
|---|---|---|---|---|---|
| OLD: `noopiter gminsteps=0`, binary order | tt | 61.2 | 42958 | 64 source steppings | step_max_pct 2.256, f0_mid_mhz 2.0978, f0_code0_mhz 1.2723, f0_code63_mhz 2.7518 |
| OLD | ff_cold | 80.1 | 50094 | 64 | 2.332, 2.7498, 1.6401, 3.6537 |
| OLD | fs_hot | 63.0 | 33962 | 64 | 2.087, 2.1102, 1.3384, 2.6256 |
| A: `ic` from the previous code by three `let` and one `alter` a transistor, Gray order, `gminsteps=0` | tt | 29.5 | 5225 | 6 | 2.255, 2.0974, 1.2723, 2.7518 |
| A with one `alter` expression a transistor | tt | 28.5 | | 6 | the same figures, every f0 identical |
| A in binary order | tt | | 7244 | 9 | |
| A with `itl1=300` | tt | | 6425 | 6 | no fallback removed |
| A with `nodedamping=1` | tt | | | 64 | every start failed |
| A with `gminsteps=1` | tt | | 7644 | 6 gmin steppings | gmin stepping costs more than source stepping |
| A | fs_hot | 38.2 | | 26 | 2.087, 2.1102, 1.3384, 2.6256 |
| A | ff_cold | 73.3 | | 52 | step_max_pct 4.606: source stepping failed at codes 57, 28 and 1, and OPtran returned states that put f0 3.6, 0.34 and 0.31 percent low |
| B: A, with the switching buffer started from an idle buffer of the new level | tt, fs_hot, ff_cold | | 21021, 19680, 134218 | 28, 28, 47 | worse at tt, OPtran states at 1 code at fs_hot and 5 at ff_cold |
| C: B, with the bit's dac devices started from ngspice's own voltages | tt, fs_hot, ff_cold | | 47629, 37295, 19605 | 64, 59, 18 | OPtran states at 1 code at fs_hot and 2 at ff_cold |
| D: A, failed starts retried from ngspice's own voltages after `$sim_status` | ff_cold | | | | a failed start prints `Error:` lines, which signoff counts as a failed run |
| E: A, OPtran off, gmin then source stepping | tt, fs_hot, ff_cold | | 7644, 18764, 88512 | 6, 25, 52 | ff_cold slower than OLD |
| NEW: E, with the switching transistors started from another bit at the new level | tt | 23.0 | 1473 | 1 (code 0) | 2.255, 2.0974, 1.2723, 2.7518 |
| NEW | ff_cold | 25.2 | 3007 | 2 | 2.332, 2.7498, 1.6401, 3.6537 |
| NEW | fs_hot | 25.2 | 1798 | 2 | 2.108, 2.1102, 1.3381, 2.6256 |
| NEW | ss_cold | 23.1 | | 1 | 2.411, 1.9174, 1.144, 2.425 |
| NEW | ss_hot | 21.7 | | 1 | 2.192, 1.6604, 1.0286, 2.1142 |

Rows with a CPU time ran `signoff sim signoff/wescaf.toml step --corner CORNER --samples 0 -j 1 --out build/try/stepop_NAME_CORNER`, OLD with the deck as it stood before this change. The other rows ran the run.sp of such a run folder in plain ngspice with its control section edited, and count fallbacks including code 0. The three `let` a transistor cost 0.09 s a code, mostly system time, because every `let` reads /proc/self/statm and /proc/meminfo; one `alter` with an expression costs 0.03 s.

## NEW against OLD

f0_by_code.txt of the two run folders:

| Corner | Largest difference | Codes beyond 0.01 percent |
|---|---|---|
| tt | -0.0195 % at code 32 | 32, 34, 8, 4, 3, 6, 10, 26, 16, 54 (-0.010 to -0.019 %) |
| ff_cold | 0.0002 % | none |
| fs_hot | -0.0206 % at code 0 | 0, 4 (-0.021, -0.015 %) |

The differences are OLD's. A fresh operating point by OLD's method with `reltol=1e-6` (REF) agrees with NEW within 0.00001 percent at every code compared, and OLD lies up to 0.02 percent from it:

| Corner | Code | f0 REF (MHz) | OLD against REF | NEW against REF |
|---|---|---|---|---|
| tt | 0 | 1.272277 | +0.0003 % | 0.0000 % |
| tt | 3 | 1.357690 | +0.0125 % | 0.0000 % |
| tt | 8 | 1.495889 | +0.0126 % | 0.0000 % |
| tt | 32 | 2.097351 | +0.0195 % | 0.0000 % |
| tt | 34 | 2.143441 | +0.0178 % | 0.0000 % |
| tt | 63 | 2.751777 | 0.0000 % | 0.0000 % |
| fs_hot | 0 | 1.338138 | +0.0206 % | 0.0000 % |
| fs_hot | 1 | 1.366341 | +0.0004 % | 0.0000 % |
| fs_hot | 4 | 1.449160 | +0.0154 % | 0.0000 % |
| fs_hot | 32 | 2.110190 | +0.0008 % | 0.0000 % |

So the printed figures differ where OLD's operating point did: f0_mid_mhz at tt (2.0978 against 2.0974) and step_max_pct and f0_code0_mhz at fs_hot (2.087 against 2.108, 1.3384 against 1.3381). REF's step from code 0 to code 1 at fs_hot is 2.108 percent. OLD's source stepping ends its Newton iterations within reltol=1e-3 of the solution, which moved f0 by up to 0.02 percent.

Operating points at tt, from an `op` run after each code's AC analysis with `save all`, over 2324 node voltages:

| Code | Supply current OLD, NEW, REF (uA) | Largest node difference NEW to REF | NEW to OLD | OLD to REF |
|---|---|---|---|---|
| 0 | 551.045, 551.046, 551.046 | 1.4 mV (xdut.xq.x, 1.797 V against 1.799 V) | 1.4 mV | 2 uV |
| 3 | 565.928, 566.082, 566.082 | 58 nV | 0.43 mV | 0.43 mV |
| 32 | 711.018, 711.268, 711.268 | 52 nV | 0.32 mV | 0.32 mV |
| 34 | 721.049, 721.267, 721.267 | 0.7 uV | 0.28 mV | 0.28 mV |
| 63 | 865.619, 865.619, 865.619 | 34 nV | 13 uV | 13 uV |

Code 0 is a fresh operating point in NEW too. Its comparator node near vdd differs within reltol, and f0 agrees to 0.0000 percent.

## Notes

The bench takes the transistor names from `listing e`, which prints 250 warnings that its output is truncated. The truncated lines are model cards, and every device line is complete (702 transistors).

A failed fallback now stops the bench with an error. OLD would have taken OPtran's state without one, which never happened in OLD's runs at tt, ff_cold and fs_hot.
