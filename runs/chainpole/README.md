# zp2 chain poles (design review R3)

The oscillator closes its loop through the zp2 chain (zu, zl and zp2), which the filter does not use, so the chain's lag lowers the oscillator-to-filter ratio and no calibration sees it. The chain's mirror units (xzum, xzl_n, xzlm and xzp2_n) are nfet_01v8_lvt of w=2 l=6. Two variants keep each unit's W/L, and therefore its current and inversion coefficient, at a smaller gate area. Every unit count and ratio is kept, and the cascodes are unchanged.

| Device | Units | Base | l3 | l4 |
|---|---|---|---|---|
| xzum | 2 | w=4 l=6 nf=2 | w=2 l=3 nf=2 | w=2.67 l=4 nf=2 |
| xzl_n | 1 | w=2 l=6 | w=1 l=3 | w=1.335 l=4 |
| xzlm | 1 | w=2 l=6 | w=1 l=3 | w=1.335 l=4 |
| xzp2_n | 1.1 | w=2.2 l=6 | w=1.1 l=3 | w=1.47 l=4 |
| Gate area of the four (um2) | | 61.2 | 15.3 | 27.2 |
| Vth mismatch of one unit, against the base | | 1 | 2 | 1.5 |

In l4 the unit width is 1.335 rather than 1.333, because 1.333 is off the 5 nm grid. xzp2_n is 1.47 wide, which makes its gain 1.101 instead of 1.100. Every width stays above 0.42 um. The ad, as, pd and ps values follow the widths.

`variant_l3.patch` and `variant_l4.patch` hold the changes to `ip/cdccc.spice`. `variant_l3_layout.patch` holds two changes to `layout/core.tcl` that l3 needs to be drawn clean:

- The second drain and source strap of a two-finger device lay below the 1 um finger of xzum and missed its contacts, which left xzum's source open (LVS failure). A strap outside the contacts is now joined to its column on metal 1.
- The zl stitch landed 0.335 um from xzl_pc's drop on the pmos bus, and the two via2 cuts broke via2.2. The stitch's via is now left out when a drop of the same net lies within 0.6 um, because the two metal 3 wires overlap there.

Neither change alters the base layout, whose extraction is identical with and without them. l4 draws clean with the generator as it is. The extracted ratio runs of l3 at tt and ff_cold were made before the via2 change, whose extraction differs by less than 0.001 fF on zl. The mismatch and start-up runs used the final layout.

## Commands

Each variant was applied in a worktree of its own, and every command ran from the tree of the netlist it names. Simulations ran with one ngspice thread each and fixed seeds.

| Run | Command |
|---|---|
| Ratio, schematic | `signoff sim runs/ratio/wescaf_ratio.toml ratio --corner CORNER --samples 0 --schematic -j 1 --out build/chain/NAME_CORNER` |
| Trim, schematic | `signoff sim signoff/wescaf.toml trim --corner tt --schematic --samples 0 -j 1 --out build/chain/trim_NAME` |
| Layout and extraction | `make layout extract` |
| DRC and LVS | `signoff run signoff/core.toml --only drc,lvs --out build/chain/checks` |
| Ratio, extracted core | `signoff sim runs/ratio/wescaf_ratio.toml ratio --corner CORNER --samples 0 -j 1 --out build/chain/ext_NAME_CORNER` |
| Trim, extracted core, target 116 | `signoff sim signoff/wescaf.toml trim --corner CORNER --samples 0 -j 1 --out build/chain/trimx_l3t_CORNER` |
| Ratio under mismatch | `signoff sim runs/ratio/wescaf_ratio.toml ratio --corner tt --samples 20 -j 2 --out build/chain/mm_NAME`, then `python3 bench/ratio.py build/chain/mm_NAME/spec/values.csv` |
| Start-up, extracted core | `signoff sim signoff/wescaf.toml startup --corner tt -j 3 --out build/chain/startup_l3` |

The trim runs were given `--samples 0`, which leaves out the trim bench's mismatch rows. The extracted trim runs of l3 used a target of 116 (`cal_target` in `bench/common.inc`), for the reason given under Calibration target. The mismatch runs used `-j 2`, so that two further single-thread runs could share the machine.

## Ratio at code 32

The ratio bench measures the oscillator at codes 32 and 33 and the band-pass centre at code 32. The band-pass centre is the same in every variant to within 0.3 percent (2.235 MHz at tt on the schematic), which confirms that the filter does not use the chain.

Schematic of every block:

| Variant | tt | ff_cold | ss_hot | Spread over the corners | Step 32 to 33 at tt (%) |
|---|---|---|---|---|---|
| Base | 0.8981 | 0.8810 | 0.9097 | 0.0287 | 1.064 |
| l3 | 0.9487 | 0.9391 | 0.9532 | 0.0141 | 0.975 |
| l4 | 0.9339 | 0.9255 | 0.9431 | 0.0176 | 1.138 |

Extracted core, the other blocks from their schematics:

| Variant | tt | ff_cold | ss_hot | Spread over the corners | Step 32 to 33 at tt (%) |
|---|---|---|---|---|---|
| Base | 0.8685 | 0.8498 | 0.8810 | 0.0312 | 1.094 |
| l3 | 0.9118 | 0.8997 | 0.9185 | 0.0188 | 1.071 |
| l4 | 0.8996 | 0.8860 | not run | | 1.060 |

On the extracted core l3 raises the ratio by 5.0 percent at tt and 5.9 percent at ff_cold, and l4 by 3.6 and 4.3 percent. The spread over the three corners falls from 3.6 to 2.1 percent of the mean with l3. The drawn wiring on zu and zl now costs a larger share of the lag, so the extraction lowers the ratio by 3.9 percent in l3 against 3.3 percent in the base.

## Ratio under mismatch

Twenty samples at tt on the extracted core, seeds 1 to 20. The base column gives the same 20 seeds of the 50-sample record (`runs/ratio/README.md`), whose 50 samples have a mean of 0.8662 and a sigma of 1.92 percent.

| Figure | Base | l3 | l4 |
|---|---|---|---|
| Mean | 0.8663 | 0.9091 | 0.8980 |
| Sigma | 0.0155 (1.79 %) | 0.0121 (1.33 %) | 0.0118 (1.31 %) |
| Least, greatest | 0.8294, 0.8880 | 0.8891, 0.9321 | 0.8728, 0.9158 |
| Change against the same sample, mean and sigma | | +4.97 %, 1.71 % | +3.68 %, 1.90 % |
| Step 32 to 33, mean (%) | 1.074 | 1.082 | 1.085 |

The four-fold smaller units of l3 double each unit's Vth mismatch, yet the ratio's sigma did not rise. The lower sigma of the variants is not established by 20 samples, because an F-test of 1.79 against 1.33 percent gives a one-sided p of about 0.15. Every sample started and oscillated at both codes.

## Calibration target

The search keeps the largest code whose count is at most the target, and the band of ratios that keeps f0 within 1.90 to 2.10 MHz scales with the target plus one (`doc/ratio_mismatch.md`). The variants' ratios lie above the band of the present target of 110 (0.8259 to 0.9031), so 12 of l3's 20 samples and 7 of l4's fall outside it. The target is an input of the chip (t0 to t8 in `bench/top.sp`), so a new target costs no silicon.

| Case | Target | Band at the mean step | Mean to lower edge | Mean to upper edge | Worst corner to the nearer edge | Outside |
|---|---|---|---|---|---|---|
| Base, seeds 1 to 20 | 110 | 0.8259 to 0.9031 | 2.61 sigma | 2.38 sigma | 0.022 (ss_hot) | 0 of 20 |
| l3 | 116 | 0.8705 to 0.9519 | 3.18 sigma | 3.52 sigma | 0.029 (ff_cold) | 0 of 20 |
| l4 | 114 | 0.8557 to 0.9356 | 3.60 sigma | 3.20 sigma | 0.030 (ff_cold, ss_hot not run) | 0 of 20 |

The corner figures are those of the extracted ratio bench. In units of each case's own sigma, the worst corner of l3 lies 2.4 sigma inside its band, against 1.4 sigma for the base.

## Trim bench

Schematic at tt with the present target of 110:

| Variant | Code | f0 (MHz) | Q | THD (%) | Supply (mA) | Ratio |
|---|---|---|---|---|---|---|
| Base | 19 | 1.8983 | 1.110 | 0.573 | 0.650 | 0.902 |
| l3 | 16 | 1.8167 | 1.108 | 0.624 | 0.635 | 0.953 |
| l4 | 17 | 1.8441 | 1.109 | 0.596 | 0.640 | 0.939 |

On the schematic f0 misses its lower limit of 1.90 MHz in all three, the base included, because the target of 110 is centred on the extracted core. The variants calibrate lower still, as their ratio predicts. THD and supply current are taken at different codes, so they do not compare between the rows.

Extracted core, l3 with a target of 116, against the base with 110 from the sign-off run in the project README:

| Case | Corner | Code | f0 (MHz) | Q | THD (%) | Supply (mA) | Ratio |
|---|---|---|---|---|---|---|---|
| Base, target 110 | tt | 27 | 1.979 | 1.163 | 0.93 | 0.690 | 0.870 |
| l3, target 116 | tt | 28 | 2.0036 | 1.163 | 0.901 | 0.695 | 0.912 |
| Base, target 110 | ff_cold | 10 | 2.011 | 1.178 | 1.62 | | 0.854 |
| l3, target 116 | ff_cold | 10 | 2.0109 | 1.177 | 1.511 | 0.594 | 0.904 |

## Layout checks and start-up

| Check | Base | l3 | l4 |
|---|---|---|---|
| Extraction (`make layout extract`) | clean | clean with `variant_l3_layout.patch` | clean |
| DRC | pass | pass with the patch | pass |
| LVS | pass | pass | pass |
| Core area (um2) | 93387 | 93387 | 93387 |

The capacitor array sets the core's outline, so the smaller units save gate area but no core area.

The start-up bench on l3's extracted core at tt gave 1.705 us at code 0 and 1.252 us at code 63, and over its 8 mismatch samples 1.668 to 1.746 us and 1.235 to 1.275 us (limit 10 us). The sign-off run in the project README gives 1.75 and 1.30 us for the base, and 1.15 to 1.80 and 1.28 to 1.32 us over its 8 samples.

## Conclusion

Shorter chain units raise the oscillator-to-filter ratio by 5.0 percent (l3) or 3.6 percent (l4) at tt on the extracted core, and they narrow the ratio's spread over the corners from 3.6 to 2.1 percent with l3. The ratio's mismatch sigma at tt did not grow although each unit's Vth mismatch doubles (1.33 against 1.79 percent over the same 20 seeds, a difference that 20 samples do not establish). With the target moved to 116, l3 holds f0 at 2.004 MHz at tt and 2.011 MHz at ff_cold on the extracted core, and its worst corner lies about 2.4 sigma inside the band against 1.4 sigma for the base.

The costs are a new target count and its band in the benches and documents, the two generator fixes of `variant_l3_layout.patch`, and a doubled Vth mismatch of each chain unit, whose effect on the zp2 gain of 1.1 was checked only through start-up at tt. l4 needs no generator change and gains about two thirds as much.

## Not run

- The top bench (calibration with the logic), step, loops, noise and model benches, and a whole sign-off with either variant.
- The extracted ratio bench at ss_hot for l4, and every bench at ss_cold.
- The trim bench's mismatch rows, and extracted trim runs of the base and of l4.
- Mismatch at any corner other than tt, and more than 20 samples.

## Adopted

l3 and its layout patch were taken into `ip/cdccc.spice` and `layout/core.tcl`, and the 50-sample ratio record was made again on it. Over those 50 samples the target count of 115 centres the band better than 116 (3.2 and 3.0 sigma from the mean against 2.6 and 3.7), so the benches use 115 (`doc/ratio_mismatch.md`, design review R3).
