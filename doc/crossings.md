# Crossings

The four sign-off corners pair slow devices with high passives and fast devices with low passives, and put the low supply with slow devices only. The crossings below take the other pairings that the specification's ranges (1.71 to 1.89 V, -40 to 105 C) allow, and run each block's shortest bench there once, outside CI. Every figure is from the extracted core (ip/core.spice drawn by layout/core.tcl), with the other blocks from their schematics.

| Corner | Devices | Supply (V) | Temperature (C) | Resistors and MIM | Stresses |
|---|---|---|---|---|---|
| xs_cold | ss | 1.71 | -40 | typical | slow and cold with the passives at their centre |
| xf_hot_low | ff | 1.71 | 105 | typical | fast and hot at low supply |
| xs_rc_low | ss | 1.71 | -40 | low | slow devices against low passives, at the headroom corner's supply and temperature, where the kick resistor is smallest |
| xf_rc_high | ff | 1.89 | 105 | high | fast devices against high passives, at high supply and hot, where the kick resistor is largest |
| xt_hot_rc_low | tt | 1.80 | 105 | low | typical devices hot with low passives, where the conveyer's lag raises Q most (design review H2) |
| xsf_cold | sf | 1.71 | -40 | high | fast NMOS with slow PMOS in the kit's sf models, cold, where the top codes compress (design review H5) |
| xsf_hot_rc_low | sf | 1.71 | 105 | low | fast NMOS with slow PMOS, hot with low passives, the mirror of fs_hot |

Slow and cold with high passives is the sign-off corner ss_cold, and fs at 1.71 V and 105 C with low passives is the sign-off corner fs_hot.

The corners are added by `runs/crossings/wescaf_crossings.toml`, which includes `signoff/wescaf.toml` with its locked limits and benches and adds the seven corners. It lies outside signoff/, so CI does not run it. `make crossings` runs every bench below at the seven corners, as

    signoff sim runs/crossings/wescaf_crossings.toml BENCH --corner xs_cold,xf_hot_low,xs_rc_low,xf_rc_high,xt_hot_rc_low,xsf_cold,xsf_hot_rc_low --samples 0 -j 3 --out build/crossings/BENCH

and leaves each bench's printout in `build/crossings/BENCH.txt`. The run recorded here is `make crossings` on the core of the commit that adds this paragraph (the pmos line units at l=0.5 with the replica line input at l=0.75, the vmid replica xtop at l=0.5, design review H5; the park follower's sink at 75 uA with its compensation at 1.57 pF, design review H3), with the target count at 115. It took 10 minutes of wall time with the trim bench at five corners beside it. The benches' range-1 rows stop with an error, as every bench does at range 1 until the 200 kHz range is built. The printouts are kept in `runs/crossings/BENCH.txt`.

| Block | Bench |
|---|---|
| DAC and filter (f0 at every code, DAC step) | step |
| Oscillator, comparator, mode switches, kick | startup, codes 0 and 63 |
| vmid, park and comparator feedback amplifiers | loops |
| Headroom of every device | headroom, code 63 |
| Calibrated f0, Q, THD and supply current | trim |

The long top bench was not run at the crossings.

## Results

Each table gives the bench's printed figures at the crossing corners. The limits are the specification's rows.

### startup, codes 0 and 63

| Corner | toggle_us, code 0 | code 63 | kick_mv, code 0 | code 63 |
|---|---|---|---|---|
| xs_cold | 1.728 | 1.315 | 121.4 | 118.6 |
| xf_hot_low | 1.439 | 0.803 | 165.6 | 166.2 |
| xs_rc_low | 1.521 | 0.887 | 101.8 | 99.1 |
| xf_rc_high | 1.598 | 0.858 | 192.5 | 192.7 |
| xt_hot_rc_low | 1.325 | 0.703 | 138.4 | 138.4 |
| xsf_cold | 2.032 | 1.325 | 138.5 | 135.3 |
| xsf_hot_rc_low | 1.030 | 0.886 | 141.2 | 140.4 |

The oscillator toggles the comparator within 0.70 to 2.03 us at every crossing, against the specification's 10 us. The kick has no row of its own. It is 10 uA in a res_high_po, which moves with the resistor's corner and with temperature: 99 mV with low resistors cold, and 193 mV with high resistors hot. The oscillator starts at each of them. The park follower, which the kick resistor hangs from, stays in regulation at every crossing now that its sink carries 75 uA (design review H3, `runs/kick/README.md`).

### loops

| Corner | Unity-gain frequencies (MHz) | pm_min_deg | Park loop (deg) | vmid_ohm at 2 MHz |
|---|---|---|---|---|
| xs_cold | 9.3 to 79.5 | 58.7 | 58.7 | 36.5 |
| xf_hot_low | 8.3 to 48.1 | 60.1 | 60.1 | 76.3 |
| xs_rc_low | 10.6 to 85.9 | 56.7 | 56.7 | 34.0 |
| xf_rc_high | 7.6 to 44.4 | 62.1 | 62.1 | 80.6 |
| xt_hot_rc_low | 9.5 to 57.6 | 56.4 | 56.4 | 61.4 |
| xsf_cold | 8.5 to 77.1 | 65.1 | 65.7 | 40.3 |
| xsf_hot_rc_low | 9.7 to 63.9 | 56.0 | 56.0 | 53.7 |

Every loop keeps at least 56.0 degrees against the specification's 45, with the extracted core on the vmid follower. The least margin is the park follower's, except at xsf_cold, where it is the vmid follower's. With the park sink at 75 uA and the follower's old 0.45 pF the park loop had 33.3 to 46.9 degrees here (a first `make crossings` run of the same core with the 0.45 pF capacitor); the capacitor is now 1.57 pF (`runs/kick/README.md`). The vmid output resistance at 2 MHz rises to 76 and 81 ohm at the fast hot crossings, where the follower's loop gain at 2 MHz is lowest.

### headroom, code 63

| Corner | Devices below Vdsat, as printed |
|---|---|
| xs_cold | 3 |
| xf_hot_low | 15 |
| xs_rc_low | 3 |
| xf_rc_high | 18 |
| xt_hot_rc_low | 11 |
| xsf_cold | 9 |
| xsf_hot_rc_low | 12 |

The extraction names its devices by number, so the bench's list of devices that run in triode by design does not find the conveyer's three cascode bias devices in triode (xcbpb, xcbnb and xczb), and counts them. `runs/crossings/headroom_names.py` maps every counted device of the extracted core back to its schematic name by its terminals and size, and writes `runs/crossings/headroom_below_vdsat.md` from this run. At the fast hot crossings the count includes the input cascodes of the pmos lines (xc3i, xcr4i), which run in triode there by design: the replica line input sets the copies' cascodes so that each copy keeps the vds of its input (design review H1). At xsf_cold the conveyer's own devices are now the two sinks xsk_p and xsk_n, 6 mV below their Vdsat of 89 mV (29 mV below before), and the comparator copy's cascode xncmp_nc. x3_p and x3_n, which were 1 mV below, are no longer counted. The copier's x3 stands 75 mV below its Vdsat there (64 mV before), the copier's xps 11 mV, and the park follower's input 15 mV (design review H5, `runs/h5/README.md`).

### trim

| Corner | Code | f0 (MHz) | Q | THD (%) | Supply (mA) | Oscillator to filter ratio |
|---|---|---|---|---|---|---|
| xs_cold | 26 | 2.0166 | 1.084 | 1.710 | 0.698 | 0.8931 |
| xf_hot_low | 36 | 1.9889 | 1.112 | 1.340 | 0.840 | 0.9083 |
| xs_rc_low | 18 | 2.0225 | 1.105 | 1.595 | 0.662 | 0.8858 |
| xf_rc_high | 44 | 1.9716 | 1.107 | 1.415 | 0.909 | 0.9190 |
| xt_hot_rc_low | 26 | 2.0441 | 1.161 | 1.471 | 0.781 | 0.8846 |
| xsf_cold | 42 | 2.0365 | 1.040 | 2.563 | 0.748 | 0.8865 |
| xsf_hot_rc_low | 26 | 2.0045 | 1.156 | 1.743 | 0.781 | 0.8948 |

The calibration holds f0 within the specification's 1.90 to 2.10 MHz at every crossing (1.972 to 2.044 MHz) and Q within 0.8 to 1.25 at every crossing (1.161 at xt_hot_rc_low, which was 1.273 before, design review H2). The aim of design review R8, Q at most 1.136, is missed at xt_hot_rc_low (1.161) and xsf_hot_rc_low (1.156). At xsf_cold the search now ends at code 42 of 63, where it ran out at code 63 before, and THD there is 2.563 percent (design review H5), which stands in `signoff/pending`. THD falls with the supply there: 2.135 percent at 1.80 V and 1.937 percent at 1.89 V at the same code (`runs/h5/README.md`). The ratios lie within the band of 0.863 to 0.944 that the target count of 115 allows (`doc/ratio_mismatch.md`). The supply-current row holds at typical only, and the crossing figures are given for reference (0.909 mA at xf_rc_high, 1.89 V and 105 C, with the park follower's sink now 50 uA larger).

### step

| Corner | Largest step (%) | f0 at code 32 (MHz) | f0 at codes 0 and 63 (MHz) |
|---|---|---|---|
| xs_cold | 2.410 | 2.1666 | 1.2813, 2.8223 |
| xf_hot_low | 2.174 | 1.9100 | 1.1831, 2.4615 |
| xs_rc_low | 2.407 | 2.4270 | 1.4360, 3.1597 |
| xf_rc_high | 2.163 | 1.7551 | 1.0857, 2.2841 |
| xt_hot_rc_low | 2.204 | 2.1864 | 1.3464, 2.8305 |
| xsf_cold | 2.348 | 1.8821 | 1.1600, 2.2516 |
| xsf_hot_rc_low | 2.202 | 2.1444 | 1.3187, 2.7695 |

The largest step for one code stays within the specification's 2.5 percent at every crossing (2.410 percent at xs_cold). At xsf_cold code 63 now gives 2.252 MHz, 12.6 percent above the 2.00 MHz that calibration aims at, against 1.902 MHz before.

## Cases

No block stopped working at the crossings. One row was missed, THD at xsf_cold, and the case stands in `signoff/pending` (review_h5) and stays in `make crossings`. These are listed as well:

| Case | Figure | Corner |
|---|---|---|
| THD above 2 percent at the calibrated code | 2.563 % at code 42 | xsf_cold |
| Q above the aim of 1.136 (design review R8), within the limit of 1.25 | 1.161; 1.156 | xt_hot_rc_low; xsf_hot_rc_low |
| The kick leaves the window of 150 mV plus and minus 20 percent | 99.1 to 101.8 mV; 192.5 to 192.7 mV | xs_rc_low; xf_rc_high |
| Supply current above 0.8 mA, a limit that holds at typical only | 0.840 mA; 0.909 mA | xf_hot_low; xf_rc_high |
| The headroom count includes the triode bias devices under their extracted names | 3 of each count | all |

The kick only starts the oscillator, which toggles the comparator within 2.1 us at every crossing. Holding it within 20 percent over the crossings would need a kick current that follows the resistor, so that their product stays fixed.
