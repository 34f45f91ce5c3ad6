# Crossings

The four sign-off corners pair slow devices with high passives and fast devices with low passives, and put the low supply with slow devices only. The crossings below take the other pairings that the specification's ranges (1.71 to 1.89 V, -40 to 105 C) allow, and run each block's shortest bench there once, outside CI. Every figure is from the schematic.

| Corner | Devices | Supply (V) | Temperature (C) | Resistors and MIM | Stresses |
|---|---|---|---|---|---|
| xs_cold | ss | 1.71 | -40 | typical | slow and cold with the passives at their centre |
| xf_hot_low | ff | 1.71 | 105 | typical | fast and hot at low supply |
| xs_rc_low | ss | 1.71 | -40 | low | slow devices against low passives, at the headroom corner's supply and temperature, where the kick resistor is smallest |
| xf_rc_high | ff | 1.89 | 105 | high | fast devices against high passives, at high supply and hot, where the kick resistor is largest |

Slow and cold with high passives is the sign-off corner ss_cold.

The corners are added by `runs/crossings/wescaf_crossings.toml`, which includes `signoff/wescaf.toml` with its locked limits and benches and adds the four corners. It lies outside signoff/, so CI does not run it. `make crossings` runs every bench below at the four corners, as

    signoff sim runs/crossings/wescaf_crossings.toml BENCH --corner xs_cold,xf_hot_low,xs_rc_low,xf_rc_high --samples 0 -j 3 --out build/crossings/BENCH

and leaves each bench's printout in `build/crossings/BENCH.txt`. The run recorded here made the same calls with one simulation at a time for each bench (`-j 1`), with the trim bench in three calls (xs_cold and xs_rc_low together, then each fast corner), and its printouts are kept in `runs/crossings/`.

| Block | Bench |
|---|---|
| DAC and filter (f0 at every code, DAC step) | step |
| Oscillator, comparator, mode switches, kick | startup, codes 0 and 63 |
| vmid, park and comparator feedback amplifiers | loops |
| Headroom of every device | headroom, code 63 |
| Calibrated f0, Q, THD and supply current | trim |

The long top bench was not run at the crossings.

## Results

Each row gives the bench's printed figures at the crossing corners, from the run of the design as it stands after the vmid follower was given its 150 uA sink. The limits are the specification's rows.

### startup, codes 0 and 63

| Corner | toggle_us, code 0 | code 63 | kick_mv, code 0 | code 63 |
|---|---|---|---|---|
| xs_cold | 1.673 | 1.335 | 131.1 | 130.6 |
| xf_hot_low | 1.365 | 0.794 | 180.3 | 186.7 |
| xs_rc_low | 1.457 | 1.178 | 111.9 | 111.4 |
| xf_rc_high | 1.527 | 1.222 | 201.1 | 202.4 |

The oscillator toggles the comparator within 0.79 to 1.67 us at every crossing, against the specification's 10 us. The kick has no row of its own. It stays within 20 percent of 150 mV at the four sign-off corners but not at three crossings, because it is 10 uA in a res_high_po, which moves with the resistor's corner and with temperature: 111 mV with low resistors cold, and 201 mV with high resistors hot. The oscillator still starts at each of them.

### loops

| Corner | Comparator loop | vmid follower | park follower | pm_min_deg | vmid_ohm |
|---|---|---|---|---|---|
| xs_cold | 90.7 deg, 9.3 MHz | 65.8 deg, 80 MHz | 53.7 deg, 48 MHz | 53.7 | 35.9 |
| xf_hot_low | 88.2 deg, 8.3 MHz | 77.8 deg, 48 MHz | 62.1 deg, 30 MHz | 62.1 | 76.8 |
| xs_rc_low | 90.3 deg, 10.5 MHz | 63.0 deg, 87 MHz | 51.4 deg, 52 MHz | 51.4 | 33.2 |
| xf_rc_high | 87.9 deg, 7.6 MHz | 80.4 deg, 44 MHz | 64.1 deg, 28 MHz | 64.1 | 81.0 |

Every loop keeps at least 51.4 degrees against the specification's 45, with the core on the vmid follower. The vmid output resistance at 2 MHz rises to 77 and 81 ohm at the fast hot crossings (68 ohm at ss_hot), where the follower's loop gain at 2 MHz is lowest.

### headroom, code 63

| Corner | Devices below Vdsat |
|---|---|
| xs_cold | 1 (xncmp_nc, by 23 mV) |
| xf_hot_low | 24 |
| xs_rc_low | 1 (xncmp_nc, by 25 mV) |
| xf_rc_high | 25 |

The devices of each crossing are listed with their operating points in `runs/crossings/headroom_below_vdsat.md`. For comparison, the same bench gives 12 at tt and ff_cold and 13 at ss_hot (`build/review/headroom_corners`), all of them the DAC's steering devices (xd.xsn*a, xd.xsp*a), which run with 10 to 140 mV across them at every corner, plus the copier's xk.xc3i by 30 mV at ss_hot. At the two fast hot crossings the same twelve are joined by the wide-swing sense inputs of the conveyer (xc3i_n, xc3i_p, xcr4i_n, xcr4i_p, by 0.16 V), the copier's xc3i and xcr4i (by 0.13 to 0.22 V), the output cascodes xc4i, xnc_nc, xzn2_nc and xpcn_nc (by 0 to 11 mV), the copier's output device x4 at xf_hot_low (by 36 mV), xncmp_nc (by 0.29 V, with ncmp open) and the park follower's source xpsrc (by 19 to 25 mV). An input-side cascode of a wide-swing mirror carries the Vgs of its mirror less the mirror's Vds, which shrinks with the low thresholds of ff at 105 C. Its drain is the mirror's gate line, so the copies keep their Vds, and the trim runs below at the same corners meet f0, Q and THD.

### trim

| Corner | Code | f0 (MHz) | Q | THD (%) | Supply (mA) | Oscillator to filter ratio |
|---|---|---|---|---|---|---|
| xs_cold | 22 | 2.0062 | 1.113 | 1.155 | 0.615 | 0.8945 |
| xf_hot_low | 31 | 2.0562 | 1.168 | 0.416 | 0.736 | 0.8805 |
| xs_rc_low | 14 | 2.0152 | 1.135 | 1.143 | 0.582 | 0.8824 |
| xf_rc_high | 38 | 2.0191 | 1.159 | 0.706 | 0.798 | 0.8955 |

The calibration holds f0 within the specification's 1.90 to 2.10 MHz, Q within 0.8 to 1.25 and THD under 2 percent at each crossing run. The supply-current row holds at typical only, and the crossing figures are given for reference (0.798 mA at xf_rc_high, 1.89 V and 105 C). At xf_hot_low the oscillator runs 12 percent below the filter, near the low end of the ratios (about 0.863 to 0.932) over which the target count of 115 keeps f0 within 5 percent, so the calibrated f0 there is 2.8 percent high.

### step

| Corner | Largest step (%) | f0 at code 32 (MHz) | f0 at codes 0 and 63 (MHz) |
|---|---|---|---|
| xs_cold | 2.404 | 2.2638 | 1.3484, 2.8688 |
| xf_hot_low | 2.146 | 2.0775 | 1.2960, 2.6565 |
| xs_rc_low | 2.404 | 2.5611 | 1.5260, 3.2418 |
| xf_rc_high | 2.142 | 1.9009 | 1.1809, 2.4661 |

The largest step for one code stays within the specification's 2.5 percent at every crossing (2.404 percent at the slow cold crossings). The raw f0 at code 32 spans 1.90 to 2.56 MHz over the crossings, inside the span of the sign-off corners in the Results table of the project README (1.735 MHz at ss_hot to 2.922 MHz at ff_cold), and the calibration finds a code at every crossing, as the trim runs show.

## Cases

No block stopped working and no row of the specification was missed at the crossings, so no crossing is added as a row. These are listed:

| Case | Figure | Corner |
|---|---|---|
| The kick leaves the window of 150 mV plus and minus 20 percent, which holds at the sign-off corners | 111.4 to 111.9 mV; 180.3 to 186.7 mV; 201.1 to 202.4 mV | xs_rc_low; xf_hot_low; xf_rc_high |
| Wide-swing sense-input cascodes of the conveyer and copier below Vdsat | by up to 0.16 V (conveyer) and 0.22 V (copier) | xf_hot_low, xf_rc_high |
| Oscillator to filter ratio near the low end of the calibration's window | 0.8805, calibrated f0 2.056 MHz | xf_hot_low |
| vmid output resistance at 2 MHz | 77 and 81 ohm | xf_hot_low, xf_rc_high |

The kick only starts the oscillator, which toggles the comparator within 1.7 us at every crossing. Holding it within 20 percent over the crossings would need a kick current that follows the resistor, so that their product stays fixed.
