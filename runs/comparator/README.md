# Comparator start-up records

The start-up deck `su_template.sp` is the startup bench flattened, with a 0 V sense source between ncmp and the comparator input. It prints the ncmp current and the input voltage over 17 to 27 us and writes the waveform of osc_sq, na, the ncmp current, the input and y. It runs through `runs/deck.sh`, which writes the corner header and the ngspice start-up lines in `build/runs/su_template_CORNER/`.

| File | Contents |
|---|---|
| `su_template.sp` | the deck, with the values CODE, COMPARATOR (the comparator netlist, relative to the project root) and OUT (the waveform file) |
| `run.sh` | `run.sh CORNER CODE COMPARATOR TAG` runs the deck and prints its measures, the waveform goes to `build/runs/su_template_CORNER/TAG_CORNER_CODE.txt` |
| `toggle.py` | applies the bench's toggle rule to the written waveforms |
| `cin_fixed.spice`, `cmp_hold.spice` | the ideal hold, a fixed 0.72 V at the comparator input in place of the comparator |
| `attempt0_fixed_reference.patch`, `attempt1_sink_15u.patch`, `attempt2_lowpass_400k.patch` | the comparator of each attempt, against the present `ip/comparator.spice` |
| `hold_ff63.out`, `v1_ff63.out` | the measures printed by the hold and attempt 1 runs at ff_cold, code 63 |
| `.spiceinit` | the start-up lines for a plain ngspice run in this folder |

The runs behind the tables below are listed here. A run with a patch must be made in a scratch worktree (`git worktree add`) with the patch applied, for example `git apply runs/comparator/attempt1_sink_15u.patch` and then `runs/comparator/run.sh ff_cold 63 ip/comparator.spice v1`.

| Tag | Corner | Code | COMPARATOR | Patch |
|---|---|---|---|---|
| base | ff_cold | 63 | `ip/comparator.spice` | `attempt0_fixed_reference.patch` |
| hold | ff_cold | 63 | `runs/comparator/cin_fixed.spice` | none |
| hold | tt | 63 | `runs/comparator/cin_fixed.spice` | none |
| v1 | ff_cold | 63 | `ip/comparator.spice` | `attempt1_sink_15u.patch` |
| v1 | ss_cold | 63 | `ip/comparator.spice` | `attempt1_sink_15u.patch` |
| v2 | tt | 0 | `ip/comparator.spice` | `attempt2_lowpass_400k.patch` |

Earlier, `run.sh` wrote its decks into this folder as `deck_TAG_CORNER_CODE.sp` with its own substitution. Those generated decks are not kept. The core, the vmid follower and the cdccc have changed since these runs, so the figures repeat exactly only with `runs/mismatch/early_vmid_core.patch` and `runs/mismatch/attempt0_before.patch` applied as well.

`su_template.sp` was run at tt, code 0 with the present `ip/comparator.spice` (`run.sh tt 0 ip/comparator.spice v2`). y swings from 0.11 to 1.59 V and `toggle.py` gives toggle_us 1.573 at 0.647 MHz, against 1.61 for attempt 2 on the circuit of that time.

## Attempt 0, original comparator (attempt0_fixed_reference.patch)

ff_cold, code 63 (`base`): the input node swings from 0.06 to 1.63 V and y never rises above 66 mV, so osc_sq makes one edge. The ncmp current seen by the comparator runs from 0 to 7.8 uA (mean 3.9 uA). The 5 uA standing sink is smaller than the ncmp peak, so xm1 cuts off on every positive half cycle and the 2.5 uA / 0.5 pF amplifier slews for longer than the half period.

ncmp with the input held at an ideal 0.72 V (`hold`, probe only, `cin_fixed.spice`):

| Case | ncmp dc | ncmp peak | na p-p |
|---|---|---|---|
| ff_cold, code 63 | 0.42 uA | +7.9 / -7.6 uA | 25 mV |
| tt, code 63 | 0.54 uA | +7.3 / -6.9 uA | 27 mV |
| tt, code 0, seed 5 | 0.12 uA | +3.1 / -2.6 uA | 23 mV |

The dc part of ncmp is well below its swing, so the input-stage cut-off, not the ncmp offset, is the cause.

Mismatch at tt with the original comparator (`so_mm_base`, one signoff run with `--at code=0,63`, stopped after code 0): seeds 4, 6 and 7 at code 0 print 1000. na swings 8.4, 0.7 and 0.0 mV p-p there.

## Attempt 1 (attempt1_sink_15u.patch)

Sink raised to 15 uA (six units) so xm1 never cuts off. The fixed 5 uA decision reference is replaced by a copy of x whose gate is lowpassed (800 kohm, 1.26 pF), so the decision follows the x current about its own mean.

| Case | toggle_us | input range |
|---|---|---|
| ff_cold, code 63 | 2.84 | 0.70 to 0.72 V |
| ss_cold, code 63 | 4.96 | 0.74 to 0.75 V |
| tt, code 0 (signoff) | 4.86 | |
| tt, code 63 (signoff) | 3.47 | |

Regulated-cascode phase margin (loops bench): 87.9, 91.1, 89.6 and 87.1 degrees at tt, ss_cold, ss_hot and ff_cold. The first edge waited about 4.5 us for xf to settle from its disabled level.

## Attempt 2 (attempt2_lowpass_400k.patch, now ip/comparator.spice)

Lowpass cut to 400 kohm and 0.5 pF (about 0.3 us with the xda gate). The decision is then a first-order highpass of the ncmp current, which is still a sinusoid at the oscillator frequency (0.6 to 1.8 MHz), and xf settles within about 2 us. tt, code 0: toggle_us 1.61 (was 4.86).

Signoff runs with the comparator of attempt 2 (`so`, `so_loops_*`, `so_mm63`, `so_mm0`):

| Corner | toggle_us, code 0 | toggle_us, code 63 | regulated cascode pm |
|---|---|---|---|
| tt | 1.609 | 1.198 | 87.9 deg |
| ss_cold | 1.927 | 1.519 | 91.1 deg |
| ss_hot | 2.007 | 1.582 | 89.6 deg |
| ff_cold | 1.241 | 0.901 | 87.1 deg |

pm_min_deg of the loops bench is 58.3, 58.0, 59.6 and 56.0 at the same corners (the park follower sets it).

Mismatch at tt, 8 seeds (`--samples 8 --at code=63` and `--at code=0`):

| Seed | code 63 toggle_us | code 63 na p-p | code 0 toggle_us | code 0 na p-p |
|---|---|---|---|---|
| 1 | 1.186 | 25.4 mV | 1.622 | 19.6 mV |
| 2 | 1.210 | 24.9 mV | 1.666 | 19.8 mV |
| 3 | 1.199 | 22.0 mV | 1.593 | 12.0 mV |
| 4 | 1.226 | 17.7 mV | 1.646 | 10.2 mV |
| 5 | 1.545 | 15.2 mV | 1.705 | 2.2 mV |
| 6 | 1000 | 0 | 1000 | 0 |
| 7 | 1000 | 0 | 1000 | 0 |
| 8 | 1.209 | 29.6 mV | 1.626 | 24.6 mV |

Seed 5 at code 0 (probe_s5c0v2, real comparator with the sense source): ncmp dc is -1.34 uA and its swing -1.66 to -0.99 uA, so the dc part is four times the 0.34 uA amplitude and a fixed threshold at zero never trips. The highpass decision toggles from 1.71 us.

Seeds 6 and 7 do not oscillate. na rings down after the switch-over and settles at a dc level within about 4 us. With the comparator replaced by the ideal 0.72 V hold (probe_s7c63hold) na is still flat (4 uV p-p) and ncmp sits at 4.6 uA dc, so those two seeds are a damped oscillator loop, not a comparator fault.
