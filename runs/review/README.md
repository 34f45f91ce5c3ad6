# Review cases R5, R6 and R7, design record

Every figure here is from the schematic, with ngspice 45 on one thread. Bench runs are
`signoff sim signoff/wescaf.toml BENCH --corner CORNERS --samples 0 --out build/review/NAME`.
The decks of this folder run the same circuit by hand:

| File | Runs |
|---|---|
| `header.py` | prints the kit header of one corner, as the sign-off runs write it |
| `kick.sp`, `run_kick.sh` | the first 2.5 us of the startup bench (kick held to 2 us), `run_kick.sh CORNER CODE TAG [VMID [COMPARATOR]]` |
| `tone.py` | the trim bench's tone deck at its calibrated code, with some subcircuits swapped, and the swing of ncmp and two conveyer lines |

A plain ngspice run must start with the sign-off start-up lines (`set ngbehavior=hsa` above all),
which `run_kick.sh` and `tone.py` write as `.spiceinit`. Without them the kick deck gave 85 mV at
ss_cold, code 63, where the startup bench gives 143 mV.

## R5, ncmp in filter mode

The case holds as a fact. With the comparator disabled, ncmp has no load but its wire, and under
the trim bench's 5 uA tone at f0 it swings from rail to rail. Holding it costs THD, and the cause of
that was not found, so the comparator is left as it was.

| Attempt | Change | tt: THD, ncmp swing, idd | ff_cold: THD, ncmp swing |
|---|---|---|---|
| 0 | none | 0.509 %, 0.08 to 1.71 V, 0.566 mA | 1.454 %, 0.04 to 1.83 V |
| 1 | the comparator's bias steered into four diode units that hold in near 0.72 V while disabled (`r5_attempt1_diode_hold.patch`) | 0.642 %, 0.64 to 0.75 V, 0.577 mA | not run |
| 2 | the comparator's bias and input stage left on while disabled, so the regulated cascode holds in (`r5_attempt2_input_stage_on.patch`) | 0.652 %, 0.692 to 0.703 V, 0.613 mA | 1.602 %, 0.709 to 0.716 V |
| 3 | attempt 2, and 1 pF on each cascode bias line of the conveyer (`r5_attempt3_cascode_lines_conveyer.patch`, inside the conveyer, not applied) | 0.696 % | not run |
| 4 | the copy's cascode gates taken to the rails in filter mode, so the copy carries no current and ncmp is not driven (`r5_attempt4_copy_cascodes_off.patch`, ideal switches, not applied) | 0.728 % against 0.573 % without it, 0.640 mA against 0.650 | not run |

Runs: attempt 0 at tt is the trim bench (`build/review/trim_before`, code 23, f0 1.990 MHz, Q 1.114).
The trim bench at ff_cold did not finish within its 20 minutes on the loaded machine (the SAR had
reached code 7), so the ff_cold tone runs at code 7 and at the AC peak there (2.030 MHz, Q 1.122),
from the tt run's AC and tone decks with the ff_cold header and cells (made in scratch/, which is
not kept). Every tone row is `tone.py` on those decks, and its THD at tt repeats the trim bench's
0.5087 % exactly.

The harmonics of bp at tt move from 0.415 % (second), 0.288 % (third) and 0.006 % (fifth) to
0.486 to 0.498 %, 0.406 % and 0.094 % with either hold. The two holds give the same spectrum
although one leaves 107 mV of ripple on ncmp and the other 11 mV, so the ripple at ncmp is not the
cause: the harm comes with the ncmp copy carrying its signal current. Attempt 0 shows the kick of
the open node on the pmos cascode line vcp (0.953 to 0.971 V, 18 mV), and attempt 2 removes it
(2 mV), but THD still rises. The nmos cascode line vcn ripples by 65 to 70 mV in both. Decoupling
both lines (attempt 3) cut the vcn ripple to 24 mV and did not bring THD down.

Attempt 4 was run later than the others, on the circuit with the 150 uA vmid follower and the comparator's xi3n at l=0.18, with the trim bench on the schematic at tt (`signoff sim signoff/wescaf.toml trim --corner tt --schematic --samples 0 -j 1`, code 19 in both, Q 1.11 in both). A copy that carries nothing raises THD as much as a held one, so the floating copy that swings from rail to rail gives the lowest THD of the four ways tried.

## R6, vmid and park loops with the core attached

The loops bench now cuts the vmid and park followers with the core (ip/core.spice) and the copier on
the cut vmid follower, wired for filter mode at the bench code, with 110 fF for the wells of x3_n and
x4_n on xn (estimated, not in the schematic) and the 80 fF wire. zp2 parks on the cut park follower.
The DAC runs in filter mode, and the comparator gets its own enable so its loop is still measured.
Each loop is injected alone, because the core joins the vmid and park loops.

| Corner | Least margin of the three loops, old bench | vmid loop with the core, old follower | after R7 |
|---|---|---|---|
| tt | 58.3 | 57.1 deg, 102 MHz | 72.9 deg, 63 MHz |
| ss_cold | 58.0 | 52.6 deg, 119 MHz | 68.5 deg, 74 MHz |
| ss_hot | 59.6 | 59.4 deg, 84 MHz | 74.3 deg, 51 MHz |
| ff_cold | 56.0 | 55.0 deg, 125 MHz | 71.6 deg, 78 MHz |

The old bench column is the least margin of the three loops from the Results table of the project
README; the others are `build/review/loops_core_before` and `build/review/loops_after`.
The run with the old follower had attempt 1 of R5 in the comparator, whose hold is open while the
comparator is enabled, as it is in this bench. With the core, the old follower's vmid loop keeps
52.6 to 59.4 degrees, so the load costs margin but does not break the 45 degree row. pm_min_deg after R7 is 56.3, 56.0, 57.5 and 54.1 (tt, ss_cold, ss_hot,
ff_cold), set by the park follower.

## R7, vmid sink during the kick

During the kick, y is held 150 mV above rest while xn stays on vmid, so the n cell drives 150 mV/Rn
into vmid, which the follower must sink. Its sink was 50 uA, less the 10 uA of its input device.

| Attempt | Change | Run | Result |
|---|---|---|---|
| 0 | none | kick.sp, startup bench | kick 94 mV and vmid 26 mV high at ff_cold code 63; 143 mV at ss_cold code 63; 174 and 172 mV at ss_hot |
| 1 | sink 150 uA (xvsink w=120), shunt w=240 at the old current density (`r7_attempt1_sink.patch`) | kick.sp; loops at ss_cold | kick 119.7 mV at ff_cold code 63 with vmid still (0.4 mV); vmid loop 37.1 deg at 166 MHz |
| 2 | as 1, with the follower input and its source doubled (`r7_attempt2_sink_follower.patch`) | kick.sp; loops at ss_cold | kick 119.6 mV; vmid loop 31.9 deg at 210 MHz |
| 3 | as 1, compensation xvcc 0.5 pF, kick resistor l=14.3 (`r7_attempt3_sink_cc_0p5.patch`) | loops at ff_cold | vmid loop 55.7 deg at 118 MHz, vmid_ohm 24 |
| 4 | as 1, compensation xvcc 1 pF, kick resistor l=14.3 (`r7_attempt4_sink_cc_1p.patch`, kept) | startup and loops at the four corners, trim at tt, tone at ff_cold | below |

With vmid held, the kick at ff_cold is set by the kick source itself: 10 uA in a res_high_po at its
low corner and cold gives 120 mV, and at ss_hot the high corner and hot give 174 mV. That spread
(plus and minus 19 percent) nearly fills the window of plus and minus 20 percent, so the resistor is
set 2 percent longer to centre it, and the margin at both ends is 1 to 2 percent.

Attempt 4, startup bench (`build/review/startup_after`):

| Corner | kick_mv, code 0 | code 63 | toggle_us, code 0 | code 63 |
|---|---|---|---|---|
| tt | 149.5 | 148.7 | 1.621 | 1.195 |
| ss_cold | 149.1 | 148.6 | 1.910 | 1.507 |
| ss_hot | 178.6 | 177.9 | 2.018 | 1.578 |
| ff_cold | 122.9 | 122.0 | 1.253 | 0.901 |

Before the change the startup bench gave 145, 133 (tt), 145, 143 (ss_cold), 174, 172 (ss_hot) and
119, 94 mV (ff_cold) at codes 0 and 63, as in the Results table of the project README; the kick
decks repeat 142.7 (ss_cold, 63), 174.2 and 171.8 (ss_hot), 119.1 and 94.4 mV (ff_cold).

THD and supply current after attempt 4 come from the trim bench at tt (`build/review/trim_after_tt`).
At ff_cold the trim bench did not finish after the change on the loaded machine. The first run was
stopped after 10 minutes, with two of its oscillator runs made. The second
(`build/review/trim_after_ff_cold`) finished its search at code 6 (113 edges at code 6 and 118 at
code 8 against the target of 115) and its AC run, f0 2.001 MHz and Q 1.120, and reached its 20 minutes
in the tone. The tone was then run with `tone.py` at code 6 and 2.001 MHz on that run's cells, and
at code 7 (the code of the run before the change) for a comparison at the same code.

| Corner | THD before | THD after | idd before | idd after | Other figures after |
|---|---|---|---|---|---|
| tt | 0.509 % | 0.542 % | 0.566 mA | 0.670 mA | code 23, f0 2.005 MHz (1.990 before), Q 1.114, osc_ratio 0.901 |
| ff_cold, code 7 | 1.454 % | 1.487 % | 0.478 mA | 0.579 mA | |
| ff_cold, code 6 (calibrated) | | 1.580 % | | 0.574 mA | f0 2.001 MHz, Q 1.120 |
