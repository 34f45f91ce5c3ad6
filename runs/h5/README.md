# Tuning span and THD at sf, 1.71 V, -40 C (design review H5)

At xsf_cold (the kit's sf models, 1.71 V, -40 C, res and cap high) the extracted core of commit 4169060 ran out of codes: the trim bench's search ended at code 63 with f0 at 1.9022 MHz, Q 0.898 and THD 2.799 percent, and the step bench gave 1.7200 MHz at code 32 and 1.9022 MHz at code 63 (`make crossings`, `doc/crossings.md` of that commit).

## Cause

In the kit's sf models the lvt pmos is the slowest of all the corners (its threshold 0.149 V higher in magnitude, against 0.09 V at ss, and its mobility 10 percent lower) and the lvt nmos slightly fast. Each cell's x branch hangs between two pmos gate-source drops and two saturation voltages: the sense line's diode (xm3i, whose gate is x3's drain) above x3, and the sinks xsk below x4, whose gate sits at a_p. At 1.71 V and -40 C the pmos drops leave no room: the headroom bench at code 63 (extracted core, 4169060) put x3_p and x3_n at a Vds of 86 mV against a Vdsat of 87 mV and the sinks xsk_p and xsk_n at 60 mV against 89 mV. As the code rises the cells' currents rise, the drops grow, and the x branch compresses: f0 rose only 10.6 percent from code 32 to code 63 there, against 26 to 30 percent at the other crossings.

`ac_point.py` puts the schematic core, with a given conveyer netlist, into the deck of a headroom run at xsf_cold and runs the operating point and an AC sweep of the filter at a given process, passives, temperature, supply and code. `scan.sh` runs every variant below at four points and wrote `scan.txt`. The base variant, 4169060's netlist, gives at sf, 1.71 V, -40 C, res and cap high, code 63: a_p at 60 mV, x3's Vds 87 mV, vmid 0.8323 V, f0 2.0051 MHz and Q 0.879 (schematic core).

The pmos line units were w=42 l=0.75 nf=3. At l=0.5 the same unit needs less vsg for the same current, which gives x3's drain the room. vmid comes from a replica of the x branch in the vmid block (xtop, a pmos diode at twice the sense line's density); at l=0.5 with the lines it moves vmid up with them by 28 mV, which gives the sinks below their room too.

## Commands

The scans, on the schematic core, from the project's root:

    signoff sim runs/crossings/wescaf_crossings.toml headroom --corner xsf_cold --samples 0 --out build/h5/headroom
    JOBS=3 bash runs/h5/scan.sh > runs/h5/scan.txt

The trim runs, on the extracted core (`make extract` after each change, target count 115), one ngspice thread each:

    signoff sim signoff/wescaf.toml trim --corner tt,fs_hot,ff_cold,ss_cold,ss_hot --samples 0 -j 4 --out build/h5/trim
    make crossings

THD against supply and the x3 width scan (`thd_tone.py`, which reruns the trim bench's AC sweep and 5 uA tone from the filter.sp of a trim run, at a held code and a given supply, optionally with the schematic core and another conveyer netlist):

    python3 runs/h5/thd_tone.py build/crossings/trim/spec/trim/xsf_cold 42 1.71 1.80 1.89 > runs/h5/thd_supply.txt
    JOBS=4 bash runs/h5/thd_scan.sh > runs/h5/thd_scan.txt

## Attempts

Each attempt's patch is against ip/ of commit 4169060 (attempt 3's against attempt 2). The patches of attempts 1 and 2 also hold the park follower's sink at 75 uA (design review H3, `runs/kick/README.md`), which was in the tree at the time. Attempts 1 and 2 drew the core again with layout/core.tcl, which reads the sizes from the netlist, and DRC and LVS of the core passed (`signoff run signoff/core.toml`). Attempt 3 changed the copier, which is not part of the drawn core.

### 1. Every pmos line unit at l=0.5 (`attempt1_lines_l05.patch`)

Every pmos mirror unit of the lines (xm3i, xmr3, xmr4i, the copies in zp1, zn, zn2, pcn, nc, ncmp and zu) and the replica line input xrm at l=0.5, and xtop in the vmid block at l=0.5.

Schematic (scan.txt, lines05 without and lines05_vmid with xtop at l=0.5): at xsf_cold code 63 x3's Vds rose from 87 to 135 mV with the lines alone, and with xtop too vmid rose from 0.8323 to 0.8603 V and a_p from 60 to 83 mV, x3's Vds 103 mV; f0 at code 63 rose from 2.005 to 2.368 MHz. At fs, 1.71 V, 105 C, res and cap low, code 30, f0 fell from 2.092 to 1.913 MHz.

Trim, extracted core:

| Corner | Code | f0 (MHz) | Q | THD (%) | Ratio |
|---|---|---|---|---|---|
| tt | 28 | 1.9971 | 1.082 | 1.393 | 0.9042 |
| fs_hot | 29 | 1.7648 | 1.094 | 2.657 | 1.019 |
| ss_cold | 35 | 2.0039 | 1.057 | 1.812 | |
| xsf_cold | 42 | 2.0334 | 1.038 | 2.562 | |

The span was mended at xsf_cold, but fs_hot calibrated to 1.765 MHz: the oscillator-to-filter ratio rose to 1.019. The replica line input sets the cascode bias of every pmos copy (design review H1); at l=0.5 with its quarter of the current it sat at another density than the lines, and the copies' vds moved with it.

### 2. The replica line input kept at l=0.75 (`attempt2_replica_l075.patch`, kept)

Attempt 1 with xrm at l=0.75 again. Schematic (scan.txt, replica075): f0 at fs code 30 2.120 MHz (2.092 before), at xsf_cold code 63 2.371 MHz, Q within 0.961 to 1.106 at the four points.

Trim, extracted core, the committed design (the park follower's capacitor at 1.57 pF as well, `runs/kick/README.md`), `build/h5/trim` and `make crossings`:

| Corner | Code | f0 (MHz) | Q | THD (%) | Supply (mA) | Ratio |
|---|---|---|---|---|---|---|
| tt | 28 | 2.0011 | 1.085 | 1.363 | 0.761 | 0.9028 |
| fs_hot | 31 | 1.9878 | 1.129 | 1.703 | 0.786 | 0.9114 |
| ff_cold | 10 | 2.0096 | 1.096 | 1.309 | 0.656 | 0.8954 |
| ss_cold | 35 | 2.0107 | 1.067 | 1.809 | 0.739 | 0.8982 |
| ss_hot | 53 | 2.0072 | 1.114 | 1.607 | 0.903 | 0.8993 |
| xsf_cold | 42 | 2.0365 | 1.040 | 2.563 | 0.748 | 0.8865 |

The search at xsf_cold ends at code 42 of 63, and the step bench there gives 1.8821 MHz at code 32 and 2.2516 MHz at code 63, 12.6 percent above 2.00 MHz. Q at the five sign-off corners is 1.067 to 1.129, within the aim of 1.136 of design review R8. The headroom bench at xsf_cold, code 63, now counts the sinks xsk_p and xsk_n 6 mV below their Vdsat (29 mV before), and x3_p and x3_n are no longer counted (`runs/crossings/headroom_below_vdsat.md`). THD at xsf_cold stays at 2.563 percent.

### 3. The copier's pmos units at l=0.5 too (`attempt3_copier_l05.patch`, not kept)

The copier's x3 runs 64 to 75 mV below its Vdsat at xsf_cold, so its pmos units (xm3i, xmr3, xmr4i, xo1_p to xo3_p) went to l=0.5 as well. Trim, extracted core: tt code 28, 2.0227 MHz, Q 1.13, THD 1.349 %; fs_hot 31, 1.9655 MHz, 1.124, THD 2.004 %; ss_cold 2.0173 MHz, 1.077, 1.806 %; ss_hot 53, 2.0345 MHz, 1.127, 1.595 %; ff_cold 10, 2.0274 MHz, 1.137, 1.316 %; xsf_cold 42, 2.0413 MHz, 1.037, THD 2.525 %. THD at xsf_cold fell by 0.04 percent only, while fs_hot rose to 2.004 percent and Q at ff_cold to 1.137. Reverted.

The trim figures of attempts 1 and 3 come from runs made before the park follower's capacitor changed, with the commands above.

## THD at xsf_cold

THD at the calibrated code is mostly second harmonic, and it falls with the supply (`thd_supply.txt`, extracted core, code 42):

| Supply (V) | f0 (MHz) | Q | THD (%) | HD2 alone (%) |
|---|---|---|---|---|
| 1.71 | 2.0365 | 1.040 | 2.563 | 2.474 |
| 1.80 | 2.2587 | 1.096 | 2.133 | 2.023 |
| 1.89 | 2.3533 | 1.109 | 1.934 | 1.816 |

That the second harmonic dominates suggests that the nmos and pmos halves of the class-AB cells are unequal where the pmos is slowest, and its fall with the supply suggests the room that the pmos drops leave. Neither was isolated by a run.

Wider x2 and x4 (1.5 and 2 times, scan.txt x2x4_15 and x2x4_20) raise a_p by 21 and 36 mV at xsf_cold, and move f0 at fs code 30 up by 3 and 5 percent and Q there to 1.129 and 1.147. Wider x3, with x1 at the same ratio (x3_22, x3_26, x3_30, which `scan.sh` writes from the design's netlist with sed), raises the cells' gain and f0 at every corner. The THD of each x3 width at each corner's calibrated code, on the schematic core (`thd_scan.txt`; the codes are those of the extracted core, so f0 moves with the variant):

| Corner | Code | Supply (V) | THD (%), x3 w=18 (design) | w=22 | w=26 | w=30 |
|---|---|---|---|---|---|---|
| xsf_cold | 42 | 1.71 | 2.390 | 1.527 | 0.954 | 0.783 |
| fs_hot | 31 | 1.71 | 1.547 | 1.259 | 1.413 | 1.741 |
| ff_cold | 10 | 1.89 | 1.148 | 1.919 | 2.716 | 3.408 |
| ss_cold | 35 | 1.71 | 1.583 | 0.892 | 0.858 | 1.250 |
| ss_hot | 53 | 1.71 | 1.342 | 0.858 | 0.776 | 1.001 |

Wider x3 takes THD at xsf_cold from 2.390 percent (w=18, schematic) down to 0.783 percent (w=30), and at ss_cold and ss_hot down too, but raises it at ff_cold, mostly in the second harmonic (HD2 0.43 percent at w=18, 3.15 percent at w=30), and past w=22 at fs_hot. x3's width therefore trades xsf_cold against the sign-off corner ff_cold. At w=22 the schematic reads 1.527 percent at xsf_cold and 1.919 percent at ff_cold; for the design the extracted core reads 0.17 and 0.16 percent above the schematic at those two corners (2.563 against 2.390, 1.309 against 1.148), so a width near 20 to 22 might hold both under 2 percent with little room, and the calibrated codes would move down with the cells' gain. That width was not tried on the extracted core: the row has had its three recorded attempts and stays listed until the whole specification is built.

THD at xsf_cold therefore stays listed in `signoff/pending` (review_h5) with its best figure, 2.525 percent (attempt 3, not kept), and 2.563 percent for the design kept.
