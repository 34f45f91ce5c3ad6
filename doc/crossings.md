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

The corners are added by `runs/crossings/wescaf_crossings.toml`, which includes `signoff/wescaf.toml` with its locked limits and benches and adds the four corners. It lies outside signoff/, so CI does not run it. `make crossings` runs every bench below at the four corners, as

    signoff sim runs/crossings/wescaf_crossings.toml BENCH --corner xs_cold,xf_hot_low,xs_rc_low,xf_rc_high --samples 0 -j 3 --out build/crossings/BENCH

and leaves each bench's printout in `build/crossings/BENCH.txt`. The last three crossings were added after the design review's runs at further corners (H2 and H5). The figures of xt_hot_rc_low and xsf_cold come from a separate run of the same benches at those two corners alone, on the same core and with the benches of commit 3981315, with the printouts in `runs/crossings/*_review.txt`. Those of xsf_hot_rc_low come from a run at that corner alone with the benches of commit 3ecca18 (shorter start-up run, step operating points from the previous code, and the headroom bench counting the DAC's steering switches as triode by design), printed in `runs/crossings/review_sf_hot.txt`. fs at 1.71 V and 105 C with low passives is the sign-off corner fs_hot, so its figures are those of the README's results table. The run recorded here is `make crossings` on the core with the zp2 chain's units at w=1 l=3 and the comparator's xi3n at l=0.18, which took 40 CPU minutes and 17 minutes of wall time. Its trim bench ran again with the target count at 115 (12 CPU minutes), and the trim table below is from that run. The printouts are kept in `runs/crossings/`.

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
| xs_cold | 1.757 | 1.397 | 131.1 | 130.6 |
| xf_hot_low | 1.427 | 0.808 | 180.3 | 186.5 |
| xs_rc_low | 1.544 | 0.952 | 111.9 | 111.4 |
| xf_rc_high | 1.597 | 1.275 | 201.1 | 202.3 |
| xt_hot_rc_low | 1.350 | 0.730 | 142.1 | 142.2 |
| xsf_cold | 2.165 | 1.529 | 162.8 | 162.3 |
| xsf_hot_rc_low | 1.610 | 0.917 | 143.3 | 142.5 |

The oscillator toggles the comparator within 0.73 to 2.17 us at every crossing, against the specification's 10 us. The kick has no row of its own. It stays within 20 percent of 150 mV at four of the sign-off corners (not at fs_hot, where it reads 262 to 280 mV, design review H3) but not at three crossings, because it is 10 uA in a res_high_po, which moves with the resistor's corner and with temperature: 111 mV with low resistors cold, and 202 mV with high resistors hot. The oscillator still starts at each of them.

### loops

| Corner | Unity-gain frequencies (MHz) | pm_min_deg | vmid_ohm at 2 MHz |
|---|---|---|---|
| xs_cold | 9.3 to 78.9 | 51.8 | 35.9 |
| xf_hot_low | 8.3 to 48.1 | 60.3 | 76.8 |
| xs_rc_low | 10.6 to 85.2 | 49.5 | 33.2 |
| xf_rc_high | 7.6 to 44.5 | 62.4 | 81.0 |
| xt_hot_rc_low | 9.5 to 57.3 | 52.9 | 61.5 |
| xsf_cold | 8.5 to 76.6 | 54.7 | 36.9 |
| xsf_hot_rc_low | 9.7 to 63.5 | 51.4 | 53.8 |

Every loop keeps at least 49.5 degrees against the specification's 45, with the extracted core on the vmid follower. The least margin is the park follower's at the slow cold crossings. The vmid output resistance at 2 MHz rises to 77 and 81 ohm at the fast hot crossings (68 ohm at ss_hot), where the follower's loop gain at 2 MHz is lowest.

### headroom, code 63

| Corner | Devices below Vdsat, as printed | Less the two triode bias devices |
|---|---|---|
| xs_cold | 3 | 1 (xncmp_nc, by 23 mV) |
| xf_hot_low | 26 | 24 |
| xs_rc_low | 3 | 1 (xncmp_nc, by 25 mV) |
| xf_rc_high | 27 | 25 |
| xt_hot_rc_low | 21 | 19 |
| xsf_cold | 8 | 6 |
| xsf_hot_rc_low | 11, steering switches not counted | 9 |

The extraction names its devices by number, so the bench's list of devices that run in triode by design no longer finds the conveyer's cascode bias devices xcbpb and xcbnb, and counts both. The same two are in the count at the sign-off corners on the extracted core. The devices of each crossing are listed with their operating points and schematic names in `runs/crossings/headroom_below_vdsat.md`. The devices below Vdsat at the two later crossings, with extracted names only, are `runs/crossings/headroom_xt_hot_rc_low.md` and `runs/crossings/headroom_xsf_cold.md`, and at xsf_hot_rc_low `runs/crossings/headroom_xsf_hot_rc_low.md`, where xc.x108 and xc.x241 are xcbpb and xcbnb. At the two fast hot crossings the twelve steering devices of the DAC (xd.xsn*a, xd.xsp*a), which run with 10 to 140 mV across them at every corner, are joined by the wide-swing sense inputs of the conveyer (xc3i_n, xc3i_p, xcr4i_n, xcr4i_p, by 0.16 V), the copier's xc3i and xcr4i (by 0.13 to 0.22 V), the output cascodes xc4i_n, xnc_nc, xzn2_nc and xpcn_nc (by 0 to 11 mV), the copier's output device x4 at xf_hot_low (by 36 mV), xncmp_nc (by 0.29 V, with ncmp open) and the park follower's source xpsrc (by 19 to 25 mV). An input-side cascode of a wide-swing mirror carries the Vgs of its mirror less the mirror's Vds, which shrinks with the low thresholds of ff at 105 C. Its drain is the mirror's gate line, so the copies keep their Vds, and the trim runs below at the same corners meet f0, Q and THD.

### trim

| Corner | Code | f0 (MHz) | Q | THD (%) | Supply (mA) | Oscillator to filter ratio |
|---|---|---|---|---|---|---|
| xs_cold | 26 | 1.9927 | 1.166 | 1.518 | 0.632 | 0.9004 |
| xf_hot_low | 35 | 2.0079 | 1.199 | 0.678 | 0.757 | 0.8979 |
| xs_rc_low | 18 | 2.0036 | 1.195 | 1.459 | 0.599 | 0.8946 |
| xf_rc_high | 42 | 1.9778 | 1.188 | 0.963 | 0.820 | 0.9089 |
| xt_hot_rc_low | 25 | 2.0212 | 1.273 | 1.006 | 0.707 | 0.8956 |
| xsf_cold | 63 | 1.9071 | 0.937 | 2.774 | 0.730 | 0.8968 |
| xsf_hot_rc_low | 26 | 1.9912 | 1.208 | 1.281 | 0.713 | 0.9099 |

The calibration holds f0 within the specification's 1.90 to 2.10 MHz at every crossing, and Q within 0.8 to 1.25 and THD under 2 percent at all but two. At xt_hot_rc_low Q is 1.273 (design review H2), and at xsf_cold the search runs out at code 63 with THD at 2.774 percent (design review H5). Both stand in `signoff/pending`. The ratios lie within the band of 0.863 to 0.944 that the target count of 115 allows (`doc/ratio_mismatch.md`). Q reaches 1.199 at xf_hot_low and 1.208 at xsf_hot_rc_low, which leaves 3 to 4 percent to its limit (design review R8). The supply-current row holds at typical only, and the crossing figures are given for reference (0.820 mA at xf_rc_high, 1.89 V and 105 C).

### step

| Corner | Largest step (%) | f0 at code 32 (MHz) | f0 at codes 0 and 63 (MHz) |
|---|---|---|---|
| xs_cold | 2.404 | 2.1340 | 1.2747, 2.6969 |
| xf_hot_low | 2.156 | 1.9484 | 1.2129, 2.4919 |
| xs_rc_low | 2.398 | 2.3881 | 1.4283, 3.0152 |
| xf_rc_high | 2.149 | 1.7937 | 1.1124, 2.3281 |
| xt_hot_rc_low | 2.177 | 2.1838 | 1.3572, 2.8031 |
| xsf_cold | 2.237 | 1.7243 | 1.1377, 1.9071 |
| xsf_hot_rc_low | 2.198 | 2.1284 | 1.3131, 2.7385 |

The largest step for one code stays within the specification's 2.5 percent at every crossing (2.404 percent at xs_cold). At xsf_cold code 63 gives only 1.907 MHz, so the calibration can reach no higher f0 there. The raw f0 at code 32 spans 1.79 to 2.39 MHz over the crossings, inside the span of the sign-off corners (1.660 MHz at ss_hot to 2.749 MHz at ff_cold in the clean-clone CI run of 3ef76df), and the calibration finds a code at every crossing, as the trim runs show.

## Cases

No block stopped working at the crossings. Two rows were missed, Q at xt_hot_rc_low and THD at xsf_cold, and both cases stand in `signoff/pending` (review_h2 and review_h5) and stay in `make crossings`. These are listed as well:

| Case | Figure | Corner |
|---|---|---|
| The kick leaves the window of 150 mV plus and minus 20 percent, which holds at the sign-off corners | 111.4 to 111.9 mV; 180.3 to 186.5 mV; 201.1 to 202.3 mV | xs_rc_low; xf_hot_low; xf_rc_high |
| Wide-swing sense-input cascodes of the conveyer and copier below Vdsat | by up to 0.16 V (conveyer) and 0.22 V (copier) | xf_hot_low, xf_rc_high |
| Q within 5 percent of its upper limit | 1.195, 1.199 and 1.208 | xs_rc_low, xf_hot_low, xsf_hot_rc_low |
| Supply current above 0.8 mA, a limit that holds at typical only | 0.820 mA | xf_rc_high |
| The headroom count includes the triode bias devices xcbpb and xcbnb under their extracted names | 2 of each count | all |

The kick only starts the oscillator, which toggles the comparator within 1.8 us at every crossing. Holding it within 20 percent over the crossings would need a kick current that follows the resistor, so that their product stays fixed.
