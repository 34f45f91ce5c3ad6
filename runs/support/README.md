# DAC, mode switches, comparator and loop-gain bench

Scratch decks for ip/dac.spice, ip/modesw.spice, ip/comparator.spice and bench/loops.sp. Figures below come from schematic runs with ngspice 45, one thread.

## Running the decks

Every deck includes `header.spice` and runs with `runs/deck.sh DECK CORNER NAME=VALUE ...` from the project root, which writes the corner's header and runs ngspice in `build/runs/DECK_CORNER/`. The result files named below are written there. The `.txt` records kept in this folder are those outputs from the runs in the tables.

| Deck | Command at tt | Writes |
|---|---|---|
| `dac_codes.sp` | `runs/deck.sh runs/support/dac_codes.sp tt VDD=1.80 CORNER=tt` | `dac_codes_tt.txt` |
| `dac_compl.sp` | `runs/deck.sh runs/support/dac_compl.sp tt VDD=1.80 CORNER=tt` | `dac_compl63_tt.txt`, `dac_compl0_tt.txt`, `dac_complfix_tt.txt` |
| `modesw_ron.sp` | `runs/deck.sh runs/support/modesw_ron.sp tt VDD=1.80 CORNER=tt` | `modesw_r_PATH_tt.txt`, one per path |
| `cmp_loop.sp` | `runs/deck.sh runs/support/cmp_loop.sp tt CIN=1p` | log only |
| `cmp_tran.sp` | `runs/deck.sh runs/support/cmp_tran.sp tt AMP=1u VHALF=0.9 CORNER=tt` | `cmp_tran_tt_1u.txt` |
| `mc/dac_codes_mm.sp` | `runs/deck.sh runs/support/mc/dac_codes_mm.sp tt SEED=1` | `dac_codes_mm_s1.txt` |

At the other corners the corner name replaces tt in both places, and VDD and VHALF (vdd/2, the threshold of the output edges) take these values:

| Corner | VDD | VHALF |
|---|---|---|
| tt | 1.80 | 0.9 |
| ss_cold | 1.71 | 0.855 |
| ss_hot | 1.71 | 0.855 |
| ff_cold | 1.89 | 0.945 |

The recorded runs of `cmp_loop.sp` used CIN=1p at all four corners and CIN=100f, and those of `cmp_tran.sp` used AMP=1u and AMP=3u at all four corners. Both amplitudes write into the same run folder, and the second run replaces `deck.log`, so the measurements must be read before the next amplitude is run.

The other decks are single checks. Their values are given where they are known.

| Deck | Values | Checks |
|---|---|---|
| `cmp_op.sp` | IIN, the dc input current (values not kept) | operating point, all corners |
| `cmp_off.sp` | EN=0 | supply current with the comparator disabled, tt |
| `tg_ron.sp` | WP and WN in um (WP=16 for the figure below) | transmission-gate on and off resistance |
| `modesw_map.sp` | none | connection map of the three modes, tt |
| `dac_tran.sp` | none | transient cost of the DAC, tt |
| `char_p.sp`, `nftest.sp`, `mim.sp` | none | device probes, tt |
| `tian_check.sp` | none | the loop-gain formula on an ideal amplifier, no kit models |

| Script | Use |
|---|---|
| `dnl.py FILE...` | code 0, 32 and 63 currents, DNL, INL, IBp/IBn and tap ratio from `dac_codes` files |
| `compl.py CORNER...` | 1 % compliance range from the `dac_compl` files in the current folder |
| `ronrep.py CORNER...` | on-resistance table from the `modesw_r` files in the current folder |
| `edges.py FILE...` | output edges of a `cmp_tran` waveform between 2 and 6 us |
| `sz.py TYPE W L I_uA CORNER` | gm/id, vdsat, vth, ro and cgg of one diode-connected device |
| `mkloops.sh CORNER VMID` | bench/loops.sp with VMID in place of ip/vmid.spice, see the loop-gain section |

## DAC

| Attempt | Run | Figure | Change after it |
|---|---|---|---|
| 1 | dac_codes.sp, tt, iref as a 10 uA source shunted by 1 Mohm | code 0 gives 5.29 uA, 6 % low | the shunt takes Vgs/1 Mohm, so the reference now goes through 1 Mohm in series |
| 2 | dac_compl.sp, all corners | code 0 current reverses above 1.2 V | steering switches had their well on the bit node, so the off switch forward-biased its drain. Wells moved to vdd |
| 3 | dac_compl.sp, all corners | Iu 4 % off iref/64 at ss_cold and ff_cold, exact at tt | the kit's corner shift of delvto scales with total width, so a 64-finger reference does not match single-finger units. The reference is now 16 repeated units at 2.5 uA behind a 4:1 nmos mirror of repeated units |
| 4 | dac_tran.sp, 10 us transient | 10.2 s | per-unit cascodes replaced by one cascode per weight with one finger per unit, 5.8 s |
| 5 | dac_codes.sp, dac_compl.sp, all corners | see below | none |

Attempt 5, IBn at every code in one run (dac_codes_CORNER.txt holds ibn, ibp and ibp with osc high for codes 0 to 63):

| Corner | IBn code 0 | code 32 | code 63 | Worst DNL | IBp/IBn | Tap ratio IBp/IBn, osc high |
|---|---|---|---|---|---|---|
| tt | 5.706 uA | 10.775 uA | 15.687 uA | 0.004 LSB (31 to 32) | exact | 1.2005 to 1.2028 |
| ss_cold | 5.642 uA | 10.653 uA | 15.509 uA | 0.006 LSB | exact | 1.1987 to 1.2004 |
| ss_hot | 5.688 uA | 10.741 uA | 15.637 uA | 0.004 LSB | exact | 1.1999 to 1.2022 |
| ff_cold | 5.737 uA | 10.834 uA | 15.772 uA | 0.005 LSB | exact | 1.2012 to 1.2038 |

The largest relative step of IBn is 2.78 % (code 0 to 1), which gives about 2.3 % in f0 at k = 0.82. Output current stays within 1 % from 0 V to vdd - 0.36 V at every corner (dac_compl.sp). The fixed outputs give 9.81 to 10.45 uA. Supply current from vdd is 85 to 87 uA at every code, of which 30 uA leaves through the fixed outputs.

### Mismatch

`mc/dac_codes_mm.sp` is dac_codes.sp at tt with its own header, `mc/header_mismatch.spice`, which sets MC_MM_SWITCH=1. Six seeds at tt gave the records `mc/s1/dac_codes_tt.txt` to `mc/s6/dac_codes_tt.txt`: worst DNL 0.06 to 0.32 LSB, always at 31 to 32 or 15 to 16, IBp/IBn within 0.43 to 1.12 %, tap ratio 1.186 to 1.212, largest relative IBn step 2.76 to 2.86 %.

Those records took their seed from `set rndseed=N` in a `.spiceinit`. The deck now takes it from `.option seed=@SEED@`, which draws other samples, so SEED=1 does not repeat `mc/s1`. It gives worst DNL 0.18 LSB, IBp/IBn within 0.96 % and a largest step of 2.84 %, inside the range above. To repeat a record, `set rndseed=N` must be appended to the run folder's `.spiceinit` and ngspice run again on its `deck.sp`.

## Mode switches

modesw_map.sp checks every connection of the three modes against the interface table (all as specified). modesw_ron.sp gives the on-resistance of each path with every terminal at 0.6 to 1.1 V:

| Path | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| copy1-nb, zp2-nb, zn-na, na-vkick | 345 to 399 ohm | 425 to 777 ohm | 437 to 585 ohm | 249 to 257 ohm |
| park paths | 1.07 to 1.21 kohm | 1.32 to 2.41 kohm | 1.36 to 1.78 kohm | 0.77 kohm |

The pmos alone (24 um) is about 1.8 kohm at 0.85 V at ss_cold (scaled from tg_ron.sp with 16 um, 2.66 kohm). At ss_hot the leakage at nb and na in filter mode is 21 pA, nearly all junction current, and 10 mV on an off switch moves it by less than 1e-16 A, so the off conductance is far below the 4 uS of 250 kohm.

## Comparator

| Attempt | Run | Figure | Change after it |
|---|---|---|---|
| 1 | cmp_op.sp, all corners | decides correctly, but xm1 keeps only 90 mV at ss_cold | xm2 doubled (in lower by 50 mV) and the x diode doubled to 32 um |
| 2 | cmp_loop.sp, large-L and large-C cut | phase margin 11 degrees, unity gain near 190 MHz | the 8 um by 8 um nmos capacitor at g1 gave 5 fF in ac although its op cgg reads 134 fF, so it was replaced by a 0.5 pF MIM capacitor |
| 3 | cmp_loop.sp, Cin 100 fF and 1 pF | 84 to 87 degrees (100 fF), 58 to 65 degrees (1 pF), unity gain 6 to 13 MHz | none |
| 4 | cmp_tran.sp, 1 uA and 3 uA peak at 2.5 MHz, bias from the DAC, en through a kit buffer, out into a kit buffer | see below | none |

| Corner | 1 uA: delay up / down | duty | 3 uA: delay up / down | duty | in | Supply on / off |
|---|---|---|---|---|---|---|
| tt | 44 / 21 ns | 44.2 % | 32 / 22 ns | 47.5 % | 0.70 V | 15.5 uA / 0.2 nA |
| ss_cold | 45 / 20 ns | 43.7 % | 31 / 20 ns | 47.3 % | 0.75 V | 15.6 uA / 0.8 nA |
| ss_hot | 45 / 28 ns | 45.7 % | 32 / 24 ns | 48.0 % | 0.69 V | 15.8 uA / 2.3 nA |
| ff_cold | 44 / 13 ns | 42.3 % | 30 / 18 ns | 46.9 % | 0.71 V | 15.2 uA / 0.5 nA |

Every run gives exactly 20 edges between 2 and 6 us (edges.py). The input moves by at most 30 mV. The supply column excludes the 10 uA bias. With en low the DAC's bcmp output carries no current either (cmp_off.sp). After en rises, one spurious pulse of about 150 ns comes first, and edges are clean after 0.25 us (0.65 us at ss_cold). The duty error comes from the x to y mirror, whose copy sits 0.1 to 0.3 V further from vdd than its diode (about 0.16 uA of offset).

The comparator has changed since these tables were made, and the two decks no longer repeat them on the present ip/comparator.spice. At tt, cmp_loop.sp with CIN=1p prints unity gain at 9.1 MHz and pm = -105.3 degrees. cmp_tran.sp with AMP=1u gives 16 edges between 2 and 6 us in place of 20, a duty of 44.3 % and measured delays of 434 and 402 ns, about one period.

## Loop-gain bench

tian_check.sp checks the general-feedback-theorem formula on an amplifier of gain 10 into an equal load (loop gain 5, exact). The loop figures below come from bench/loops.sp run by hand, at the time with an earlier ip/vmid.spice whose two followers were moved, unchanged, into a subcircuit vmid_follower with a separate sense port. That netlist is kept as `vmid_follower_split.patch`. The patch is taken against the present ip/vmid.spice, which has since adopted the split with larger followers, a separate park_follower, gate capacitors and other changes, so the patch also reverts those. The same deck also ran under signoff sim with that netlist (31.609 deg at tt, as by hand).

| Corner | Comparator | vmid follower | park follower | pm_min_deg | vmid_ohm |
|---|---|---|---|---|---|
| tt | 85.2 deg, 9.5 MHz | 31.6 deg, 50 MHz | 37.5 deg, 81 MHz | 31.6 | 75.0 |
| ss_cold | 87.1 deg | 49.1 deg | 43.2 deg | 43.2 | 79.3 |
| ss_hot | 86.5 deg | 34.2 deg | 41.4 deg | 34.2 | 93.1 |
| ff_cold | 84.2 deg | 28.3 deg | 31.1 deg | 28.3 | 61.8 |

`mkloops.sh CORNER VMID` writes the hand-run deck into `build/runs/loops_CORNER/loops.sp`, runs it and prints the loop lines. The `loops_CORNER.sp` decks of the table were its output and are not kept. The patch must be applied in a scratch worktree first, and the patched file passed as VMID:

```sh
git worktree add /tmp/vmid_split HEAD
git -C /tmp/vmid_split apply "$PWD/runs/support/vmid_follower_split.patch"
runs/support/mkloops.sh tt /tmp/vmid_split/ip/vmid.spice
```

The script reads the present bench/loops.sp, which has changed since the table was made. A scratch copy with the comparator gain scaled below unity and the park loop inverted printed 0 for both and pm_min_deg = 0.
