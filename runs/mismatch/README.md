# Oscillator start-up under mismatch, design record

Mismatch in the kit is a Vth shift only (nfet lvt 5.456 mV um, pfet lvt 10.89 mV um over sqrt(W L)),
one draw per instance in netlist order. Size changes keep each instance's draw, so a resized
netlist can be compared with the old one seed by seed. Adding or removing devices reshuffles every draw.

## Decks

The two decks are the startup bench of one sample at code 0, with the control section replaced. `mismatch_op.sp` holds osc
high and kick low and prints the zp2 chain currents at the operating point. `mismatch_tran.sp` is the unchanged 27 us
transient and writes osc_sq and na to OUT.txt. Both run through `runs/deck.sh` with three values:

| Value | Meaning |
|---|---|
| SEED | the sample, the kit's mismatch seed |
| MISMATCH | 1 for a mismatch sample, 0 for the nominal circuit |
| OUT | the waveform file of `mismatch_tran.sp`, without `.txt` |

`.option seed` is placed ahead of `.include header.spice` on purpose. ngspice keeps the first seed option and ignores
the header's `seed=1` with a warning, so a seed given after the header has no effect.

`a/startup_post.py` is the startup bench's toggle rule of the time (switch at 2 us, end at 27 us, damped rings print 1000).
It reads `startup.txt`, so the transient is run with `OUT=startup`:

    runs/deck.sh runs/mismatch/mismatch_tran.sp tt SEED=7 MISMATCH=1 OUT=startup
    SIGNOFF_DIR=build/runs/mismatch_tran_tt SIGNOFF_VDD=1.8 python3 runs/mismatch/a/startup_post.py

`a/t7` is the time of one transient (49 s). The `.out` files in `attempt2/` to `attempt4/` are the ngspice logs of the
runs named after them.

### Circuit of the runs

The decks include the blocks from `ip/`. Each cdccc of the attempts below is kept as a patch against the present
`ip/cdccc.spice`. The bench cells of these runs also held an older vmid follower and core (`early_vmid_core.patch`)
and the comparator before its own attempts (`runs/comparator/attempt0_fixed_reference.patch`). A row is repeated in a
scratch worktree (`git worktree add`) with those two patches and the row's cdccc patch applied, running `runs/deck.sh`
of that worktree. With `attempt2_chain_strong_inversion.patch`, `SEED=7 MISMATCH=1` the operating point deck repeats
`attempt2/op_s7.out` in every printed digit.

| Former deck | Deck | Values | cdccc patch |
|---|---|---|---|
| `a/op_nom.sp` | `mismatch_op.sp` | SEED=1 MISMATCH=0 | `attempt0_before.patch` |
| `a/op_s1.sp`, `a/op_s6.sp`, `a/op_s7.sp` | `mismatch_op.sp` | SEED=1, 6, 7, MISMATCH=1 | `attempt0_before.patch` |
| `a/opn_s6.sp`, `a/opn_s7.sp` | `mismatch_op.sp` | SEED=6, 7, MISMATCH=1 | `attempt1a_nfet_units.patch` |
| `a/opm_nom.sp` | `mismatch_op.sp` | SEED=1 MISMATCH=0 | `attempt1b_nfet_pfet_units.patch` |
| `a/opm_s6.sp`, `a/opm_s7.sp` | `mismatch_op.sp` | SEED=6, 7, MISMATCH=1 | `attempt1b_nfet_pfet_units.patch` |
| `a/tr_s6.sp`, `a/tr_s7.sp` | `mismatch_tran.sp` | SEED=6, 7, MISMATCH=1, OUT=tr_s6, tr_s7 | `attempt1b_nfet_pfet_units.patch` |
| `attemptN/op_nom.sp` | `mismatch_op.sp` | SEED=1 MISMATCH=0 | the patch of attempt N |
| `attemptN/op_s6.sp`, `attemptN/op_s7.sp` | `mismatch_op.sp` | SEED=6, 7, MISMATCH=1 | the patch of attempt N |
| `attemptN/tr_s6.sp`, `attemptN/tr_s7.sp` | `mismatch_tran.sp` | SEED=6, 7, MISMATCH=1, OUT=tr_s6, tr_s7 | the patch of attempt N |

Every former deck ran at tt. The per-sample copies, the bench cells (`cells*.spice`) and the `cdccc_*.spice` versions
were replaced by the two decks and the patches.

Both decks were run at tt on the present tree with `SEED=7 MISMATCH=1`. The operating point deck prints every current
of its list, and the transient gives kick_mv 140.9 and toggle_us 1.605 through `a/startup_post.py`.

## Attempts

| Attempt, step | Change | Run | Result |
|---|---|---|---|
| 0 | none (the design before any attempt) | `signoff sim ... startup --samples 8` (stopped after samples 1 and 2, both 0.003 us), `mismatch_op.sp` for seeds 1, 6, 7 and nominal, `attempt0_before.patch` | Nominal osc-mode point already has zu at 2.24 uA against a 1.80 uA standing current (zu_p0 copies i4p 4 % high), zp2 0.42 uA off. Sample 7: zu 4.43 uA, zl and zp2 sinks cut off, zp2 sources a fixed 1.75 uA, loop gain through zp2 is zero. Sample 6: zl_n/zum 0.82 and zp2_n/zlm 0.91, a_zp2 near 0.75 against about 0.87 needed |
| 1a | every nfet lvt mirror unit w=5 l=1 to w=10 l=2 (21 devices), `attempt1a_nfet_units.patch` | `mismatch_op.sp` for seeds 6 and 7 | sample 7 zu 3.57 uA, still clipped |
| 1b | as 1a, and every pfet lvt mirror unit w=42 l=0.75 nf=3 to w=84 l=1.5 nf=6 (17 devices), `attempt1b_nfet_pfet_units.patch` | `mismatch_op.sp` and `mismatch_tran.sp` for seeds 6 and 7 | sample 7 zu 3.13 uA, zl 0.31 uA (nearly clipped); sample 6 a_zp2 near 0.86. Both still decay (na 23 to 3 mV pp, 20 to 5 mV pp), toggle_us 1000. Not kept, ip/cdccc.spice restored |
| 2 | as 1b, and (i) the four zp2 chain mirrors (xzum, xzl_n, xzlm, xzp2_n) w=2 l=6, near ic 10, so Vth mismatch costs 2 to 3 % of current instead of 8 %; (ii) xzu_pc w=84 nf=6 to w=56 nf=4, the current density of the line cascodes, which removes the 0.44 uA systematic zu offset; `attempt2_chain_strong_inversion.patch` | `mismatch_op.sp` (nominal, seeds 6 and 7) and `mismatch_tran.sp` (seeds 6 and 7), logs in `attempt2/`, `signoff sim ... trim --corner tt` in a scratch copy | nominal zu 1.77 uA against 1.77 standing (offset gone). Sample 7 zu 2.81 uA, sustained 5.3 mV at na. Sample 6 chain gain 0.92, na falls 5.8 to 4.7 mV over 15 us, toggle_us 1000. Trim at tt: all six mismatch samples calibrate, but Q 1.247 and osc_ratio 0.879: the larger pfet copies add phase lag. Not kept |
| 3 | (i) and (ii) of attempt 2 with the nfet units of step 1a only, pfet units as before; `attempt3_nfet_units_chain.patch` | the same runs, logs in `attempt3/`, trim at tt in a scratch copy | sample 7 zu 3.03 uA, sustained 3.1 mV. Sample 6 zu 0.75 uA, na falls 1.9 to 0.16 mV, toggle_us 1000. Trim at tt: Q 1.113, osc_ratio 0.885, all six samples calibrate (osc_ratio 0.845 to 0.905). Sample 6 shows the cause is wider than zp2: see below. Not kept |
| 4 | attempt 3, and zp2 overdriven by k = 1.1: xzp2_n w=2.2 l=6 against xzlm w=2, and xzp2_is 0.33 ibn so zp2 stays centred; `attempt4_zp2_overdrive.patch` gives the `ip/cdccc.spice` kept then, less its comments | the same runs, logs in `attempt4/`, startup and trim in scratch copies | samples 6 and 7 both sustain 3.9 mV at na from 7 us on. `signoff sim ... startup --corner tt` in a scratch copy: toggle_us 1.23 to 1.76 in all 16 mismatch runs; with `tests/faults/tap_on_n_cell.patch` applied, code 0 still prints 1000. `trim --samples 0` at the four corners with the old target of 124: osc_ratio 0.876, 0.874, 0.871, 0.867 (tt, ss_cold, ss_hot, ff_cold), Q 1.114, 1.084, 1.106, 1.120. Kept; the benches' target count moves from 124 to 112 |

## Cause, from attempt 3

With y at na and xp at nb, the oscillator's small-signal matrix (C1 = C2 = C) is

    C dnb/dt = -(1 - a_p)/Rp nb + ((1 - a_p)/Rp + a_n/Rn) na
    C dna/dt = -b_p/Rp nb + (b_p/Rp - b_n/Rn) na

where a_p and a_n are the gains of the ixp and ixn parts of zp2, and b_p and b_n those of zn. The loop grows when
the trace is positive, b_p/Rp > b_n/Rn + (1 - a_p)/Rp, and the frequency is set by the determinant,
w^2 = (1 - a_p + a_n)/(Rp Rn C^2). With every gain 1 the margin is Rn/Rp - 1, about 13.6 % for the 1.2 tap at
k near 0.7. Each class-AB copy of a 9 uA line current through a w=5 l=1 nfet or a w=42 l=0.75 pfet unit in weak
inversion carries 3 to 5 % of random gain error, and a_p, b_p and b_n each hold two or four of them, so the
margin's sigma is about 7 to 9 % and one sample in ten or so loses it. The plan's budget counted only Rn/Rp.

A common gain k on both parts of zp2 (a_p = a_n = k) leaves w^2 = 1/(Rp Rn C^2) unchanged and moves the margin
to k Rn/Rp - 1, 25 % at k = 1.1. k stays below the 1.136 at which the tap moved to the n cell (Rn/Rp near 0.88)
would still oscillate, so that planted fault stays damped.

## Calibrated f0 under mismatch

After attempt 4 every sample starts, but one of the trim bench's six samples at tt calibrates to 2.107 MHz,
over the 2.10 limit: the oscillator-to-filter ratio spreads by 2.5 % (sigma), because zu's class-AB copies
set a_p and a_n (see above) and the filter does not use them. Attempts on that spread, each with the target count
of the time, schematic, in scratch copies with `signoff sim signoff/wescaf.toml trim --corner C`:

| Attempt | Change | Run | Result |
|---|---|---|---|
| 5 | the four zu copies two units each (pmos w=84 l=0.75 nf=6, nmos w=20 l=2 nf=2), zu standing current, cascodes and xzum doubled, xzl_n unchanged so it copies half; `spread/attempt5_zu_two_units.patch` | trim tt with its 6 samples, trim ff_cold `--samples 0`, target 112 | samples 1.956 to 2.087 MHz, ratio 0.844 to 0.896 (sigma 0.018); tt f0 1.984, Q 1.114, THD 1.59 % (0.89 before); ff_cold THD 2.81 %, over the 2 % limit. Not kept |
| probe | the trim bench's tone deck at tt saving zu, zu_ps, zu_ns and zl, for the design before attempt 5 and for attempt 5; `spread/thd_probe.sp` | `runs/deck.sh`, one run each, see below | zu 0.15 to 0.94 V and zu_ns 0.12 to 0.32 V (before) and 0.12 to 0.34 V (attempt 5): the zu line is cut off on each negative peak and the copies leave saturation |
| 6 | attempt 5 and a clamp xzu_cl (nfet lvt w=20 l=1 nf=2, drain vdd, gate vcn, source zu); `spread/attempt6_zu_clamp.patch`, which gives the `ip/cdccc.spice` kept then, less its comments | trim at the four corners `--samples 0` (target 112), trim tt with its 6 samples and startup tt (target 115), startup tt with `tests/faults/tap_on_n_cell.patch` applied | ratio 0.9027, 0.9041, 0.9051, 0.8916 (tt, ss_cold, ss_hot, ff_cold), THD 0.52, 1.28, 0.54, 1.67 %; with target 115: tt f0 2.0095, Q 1.114, THD 0.51 %, idd 0.5705 mA, samples 1.977 to 2.036 MHz (ratio sigma 0.013), Q 1.052 to 1.171; startup 1.20 to 1.72 us in all 16 mismatch runs; the planted fault still prints 1000 at code 0. Kept; target count 115 = 2.00 MHz x 0.9009 x 64 us |
| control | the clamp alone on the design before attempt 5 | trim tt and ff_cold `--samples 0`, target 112 | THD 0.62 % (tt) and 1.36 % (ff_cold) against 0.89 and 1.68 without it, ratio 0.897 and 0.884 |

### THD probe deck

`spread/thd_probe.sp` is the trim bench's tone deck with the zu line's nodes saved to `main.txt`. It takes the code
(CODE), the tone frequency in Hz (FREQUENCY) and the transient stop time (STOP). The kept copy is the run on the design
before attempt 5:

    runs/deck.sh runs/mismatch/spread/thd_probe.sp tt CODE=24 FREQUENCY=2.00264e+06 STOP=7.997e-06

Its cells came from a trim run folder of that time, which held the cdccc of attempt 4 (`attempt4_zp2_overdrive.patch`),
the older vmid follower and core (`early_vmid_core.patch`) and the comparator of attempt 2
(`runs/comparator/attempt2_lowpass_400k.patch`). The attempt 5 run takes `spread/attempt5_zu_two_units.patch` in place
of the attempt 4 patch. Its code and tone frequency are not recorded. The deck was run at tt on the present tree with
the values above, where zu swings from 0.35 to 0.97 V and zu_ns from 0.25 to 0.32 V.
