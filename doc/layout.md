# Drawn core

The core, the conveyer with its two 30 pF capacitors, is drawn by `layout/core.tcl` in Magic from the PDK's device generators. `make layout` writes `build/layout/core.gds`, which is never committed, and `make doc/layout.png` renders the picture below. The cell measures 532.4 by 181.6 um (0.097 mm2), and its ports are those of `ip/core.spice`, each labelled on metal 2 or metal 5 in the top cell.

![Drawn core](layout.png)

## Floorplan

The transistors stand in two rows, the PMOS above and the NMOS below, with a metal 2 bus for each row between them. The capacitor array lies to the right. The script reads each device's nets, width, length and finger count from `ip/cdccc.spice`, so the drawing follows the schematic. The generator's w is the width of one finger, so the script passes w/nf and stops if a width does not split into its fingers.

Every device is a generator instance with its gate contacts on the side of its bus. Its drains and its sources are strapped on metal 2, and each terminal drops on metal 3 to its net's track in the bus of its row. A net with devices in both rows is joined by a metal 3 stitch between its two tracks at the right end of the rows. The placement and the track of every net follow from the row lists in the script. There is no router.

The row lists keep each mirror group together, with its input in the middle of its copies, and every device in the same orientation. The p cell's groups lie on the left of each row and the n cell's on the right, with the cascodes and the zu, zl and zp2 chain in the middle.

## Wells and taps

| Devices | Bulk | Well |
|---|---|---|
| PMOS of the pmos row | vdd | One n-well with an n-tap rail above the row and an n-tap column between every two devices, so every p-diffusion lies within 15 um of a tap |
| x2_p, x4_p, x2_n, x4_n | their sources (b_p, nb, b_n, xn) | An n-well of their own, 1.7 um or more from the next, with an n-tap joined to the source |
| x1_p, x3_p, x1_n, x3_n | their sources (a_p, nb, a_n, xn) | One p-well hole each in a single deep n-well, separated by n-well strips on vdd, with a p-tap joined to the source |
| Other NMOS | vss | Substrate, with a p-tap rail under the row |

Note that a p-tap painted before the n-well that covers it is turned into an n-tap by Magic. The deep n-well and its ring are therefore drawn before the taps, and the holes are cut out of the ring's n-well.

## Capacitors

Each capacitor is 18 units of 28.7 by 28.7 um (1.669 pF each, 30.0 pF), one generator instance a unit, in a 6 by 6 checkerboard. The generator's array mode would strap the top plates of a column on metal 4 and short nb to na. The bottom plates share one metal 3 sheet on vss. Each array row carries one metal 5 line for nb and one for na, with a via4 onto the top plate of each unit of its own net. The nb lines join a bar on the left of the array and the na lines a bar on the right, which returns over the top. Nothing but metal 3 and above is drawn under the array.

## Extraction

Only capacitance is extracted. Magic writes each finger of a device as a device of its own, which raises the conveyer from 106 to 219 transistors. `layout/merge_fingers.py` joins the fingers of equal length on the same nets back into one device with nf and the summed junction areas, as the schematic has them, and keeps every capacitor. signoff simulates this netlist (the `extracted` key in both configurations) after it has matched it against the schematic. One start-up run at tt and code 0 on a shared machine took 199 s on Magic's netlist, 157 s on the joined one and 117 s on the schematic, and both extracted netlists gave the same toggle time (1.781 us, `signoff sim` of the startup bench).

The largest extracted capacitances, from `make extract` (8.04 pF of wiring and coupling in all):

| Net | Total (fF) | Main part |
|---|---|---|
| na | 1898 | |
| nb | 1878 | |
| vcp, vcn, vcz, vcpi | 215, 194, 156, 140 | cascode gate lines across both rows |
| mirror gate lines (sp3, rp4, rn3, sn4 of both cells) | 103 to 142 | |
| outputs (zp1, zn, zn2, pcn, nc) | 98 to 118 | |
| ncmp | 112 | |
| zu, zl, zp2 | 99, 71, 34 | |

Most of the capacitance from nb and na to vss is 72 fF a unit that Magic finds between the metal 4 over each top plate and the bottom plate's metal 3, in parallel with the PDK's MIM model of the same plates. It is likely counted twice, and it lowers f0 at equal bias currents by about 2 percent, which the calibration takes up. The 351 fF between nb and na comes from each metal 5 line crossing the units of the other net.

The zu, zl and zp2 lines each take the tracks next to the gap between the buses and are stitched at one of their own drops, because their wiring lags the oscillator's loop alone and lowers the oscillator-to-filter ratio. ncmp swings from rail to rail in filter mode, while the comparator is off, so its tracks run between vdd and vss at the outer edge of each bus.

## Checks

| Check | Result | Run |
|---|---|---|
| DRC, Magic's full rules and the PDK's KLayout deck | 0 errors | `signoff run signoff/core.toml` |
| LVS | match | `signoff run signoff/core.toml` |
| Planted fault ibp_diode_open (the drain of the ibp input xbd_p loses its via) | LVS fails | faults check of `signoff run signoff/core.toml` |

Band-pass Q of the core alone with equal bias currents of 10.6 uA (the DAC's output at code 32), from `bench/core.sp` under `signoff sim signoff/core.toml core --corner CORNER`, with `--schematic` for the schematic column. The extracted figures were taken on Magic's netlist with separate fingers, before the ncmp and zp2 chain tracks were moved. After the move the figure at tt is Q 1.156 and f0 2.075 MHz.

| Corner | Q, schematic | Q, extracted | f0 (MHz), schematic | f0 (MHz), extracted |
|---|---|---|---|---|
| tt | 1.134 | 1.155 | 2.204 | 2.058 |
| ss_cold | 1.087 | 1.108 | 2.000 | 1.888 |
| ss_hot | 1.114 | 1.133 | 1.738 | 1.637 |
| ff_cold | 1.156 | 1.180 | 2.897 | 2.678 |
