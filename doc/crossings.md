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

and leaves each bench's printout in `build/crossings/BENCH.txt`. The run recorded here is `make crossings` on the core of commit b81677a (pmos copy cascodes from a replica line input, the zp2 chain's window at 0.4 ibn, zn taking 0.95 of ixp, design review H1 and H2), with the target count at 115. It took 9 minutes of wall time with nothing else running. The benches' range-1 rows stop with an error, as every bench does at range 1 until the 200 kHz range is built.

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
| xs_cold | 1.771 | 1.069 | 131.2 | 130.7 |
| xf_hot_low | 1.467 | 0.817 | 178.3 | 182.0 |
| xs_rc_low | 1.564 | 0.927 | 111.9 | 111.5 |
| xf_rc_high | 1.632 | 0.882 | 200.3 | 200.4 |
| xt_hot_rc_low | 1.377 | 0.738 | 142.1 | 142.0 |
| xsf_cold | 2.175 | 1.517 | 162.9 | 162.5 |
| xsf_hot_rc_low | 1.035 | 0.910 | 143.4 | 142.7 |

The oscillator toggles the comparator within 0.74 to 2.18 us at every crossing, against the specification's 10 us. The kick has no row of its own. It is 10 uA in a res_high_po, which moves with the resistor's corner and with temperature: 111 mV with low resistors cold, and 200 mV with high resistors hot. The oscillator starts at each of them.

### loops

| Corner | Unity-gain frequencies (MHz) | pm_min_deg | vmid_ohm at 2 MHz |
|---|---|---|---|
| xs_cold | 9.3 to 78.9 | 51.2 | 35.9 |
| xf_hot_low | 8.3 to 48.2 | 57.4 | 76.8 |
| xs_rc_low | 10.6 to 85.2 | 48.9 | 33.2 |
| xf_rc_high | 7.6 to 44.5 | 59.5 | 81.0 |
| xt_hot_rc_low | 9.5 to 57.3 | 51.8 | 61.5 |
| xsf_cold | 8.5 to 76.6 | 54.2 | 36.9 |
| xsf_hot_rc_low | 9.7 to 63.4 | 50.8 | 53.8 |

Every loop keeps at least 48.9 degrees against the specification's 45, with the extracted core on the vmid follower. The least margin is the park follower's at the slow cold crossings. The vmid output resistance at 2 MHz rises to 77 and 81 ohm at the fast hot crossings, where the follower's loop gain at 2 MHz is lowest.

### headroom, code 63

| Corner | Devices below Vdsat, as printed |
|---|---|
| xs_cold | 3 |
| xf_hot_low | 15 |
| xs_rc_low | 3 |
| xf_rc_high | 18 |
| xt_hot_rc_low | 11 |
| xsf_cold | 9 |
| xsf_hot_rc_low | 11 |

The extraction names its devices by number, so the bench's list of devices that run in triode by design does not find the conveyer's three cascode bias devices in triode (xcbpb, xcbnb and xczb), and counts them. The DAC's steering switches are no longer counted. The devices were not mapped back to their schematic names in this run. At the fast hot crossings the count includes the input cascodes of the pmos lines, which run in triode there by design: the replica line input sets the copies' cascodes so that each copy keeps the vds of its input (design review H1).

### trim

| Corner | Code | f0 (MHz) | Q | THD (%) | Supply (mA) | Oscillator to filter ratio |
|---|---|---|---|---|---|---|
| xs_cold | 28 | 2.0268 | 1.071 | 1.741 | 0.651 | 0.8891 |
| xf_hot_low | 36 | 1.9795 | 1.167 | 1.000 | 0.768 | 0.9115 |
| xs_rc_low | 20 | 2.0500 | 1.090 | 1.611 | 0.616 | 0.8840 |
| xf_rc_high | 44 | 1.9679 | 1.150 | 1.311 | 0.838 | 0.9210 |
| xt_hot_rc_low | 26 | 2.0196 | 1.205 | 1.239 | 0.721 | 0.8902 |
| xsf_cold | 63 | 1.9022 | 0.898 | 2.799 | 0.748 | 0.8746 |
| xsf_hot_rc_low | 27 | 2.0071 | 1.122 | 1.542 | 0.729 | 0.8962 |

The calibration holds f0 within the specification's 1.90 to 2.10 MHz at every crossing, Q within 0.8 to 1.25 at every crossing (1.205 at xt_hot_rc_low, which was 1.273 before, design review H2), and THD under 2 percent at all but one. At xsf_cold the search runs out at code 63 with THD at 2.799 percent (design review H5), which stands in `signoff/pending`. The ratios lie within the band of 0.863 to 0.944 that the target count of 115 allows (`doc/ratio_mismatch.md`). The supply-current row holds at typical only, and the crossing figures are given for reference (0.838 mA at xf_rc_high, 1.89 V and 105 C).

### step

| Corner | Largest step (%) | f0 at code 32 (MHz) | f0 at codes 0 and 63 (MHz) |
|---|---|---|---|
| xs_cold | 2.393 | 2.1197 | 1.2656, 2.6832 |
| xf_hot_low | 2.182 | 1.9032 | 1.1820, 2.4166 |
| xs_rc_low | 2.392 | 2.3762 | 1.4194, 3.0057 |
| xf_rc_high | 2.173 | 1.7534 | 1.0826, 2.2691 |
| xt_hot_rc_low | 2.147 | 2.1556 | 1.3465, 2.7606 |
| xsf_cold | 2.232 | 1.7200 | 1.1359, 1.9022 |
| xsf_hot_rc_low | 2.209 | 2.1220 | 1.3041, 2.7398 |

The largest step for one code stays within the specification's 2.5 percent at every crossing (2.393 percent at xs_cold). At xsf_cold code 63 gives only 1.902 MHz, so the calibration can reach no higher f0 there.

## Cases

No block stopped working at the crossings. One row was missed, THD at xsf_cold, and the case stands in `signoff/pending` (review_h5) and stays in `make crossings`. These are listed as well:

| Case | Figure | Corner |
|---|---|---|
| The search ends at the top code, 1 percent above the lower limit of f0 | code 63, 1.9022 MHz | xsf_cold |
| The kick leaves the window of 150 mV plus and minus 20 percent | 111.5 to 111.9 mV; 178.3 to 182.0 mV; 200.3 to 200.4 mV | xs_rc_low; xf_hot_low; xf_rc_high |
| Q within 4 percent of its upper limit | 1.205 | xt_hot_rc_low |
| Supply current above 0.8 mA, a limit that holds at typical only | 0.838 mA | xf_rc_high |
| The headroom count includes the triode bias devices under their extracted names | 3 of each count | all |

The kick only starts the oscillator, which toggles the comparator within 2.2 us at every crossing. Holding it within 20 percent over the crossings would need a kick current that follows the resistor, so that their product stays fixed.
