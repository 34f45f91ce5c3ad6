# The 200 kHz range on transistors

Range 1 runs the same core with its bias lowered about fourteen times. The DAC's code arrays, offset leg, oscillator tap and the copier's and comparator's outputs hang on one ranged gate line, which takes 2.5 uA from iref in range 0 and the current of a Widlar pair in range 1. The vmid block keeps 10 uA from a fixed line. In range 1 another 13 units join each offset leg (N = 49), the oscillator tap rises from 0.2 to 0.6 ibn, and the comparator's lowpass gains 8.3 pF, which moves its corner from about 0.5 MHz to 44 kHz. Every figure below is from the extracted core with the other blocks from their schematics, unless it says schematic.

## Commands

From the project's root, after `make extract`, one ngspice thread a run:

    signoff sim signoff/wescaf.toml step --corner CORNER --at range=1 --out build/lowstep/CORNER
    sh runs/lowrange/corners.sh runs/lowrange/dac_low.sp
    make startup-low
    make thd-low
    make headroom-low
    make ratio-mismatch-low
    signoff sim signoff/wescaf.toml trim --corner tt --at range=1 --samples 6 -j 3 --out build/trim_low_mc
    signoff sim signoff/wescaf.toml headroom --corner CORNER --at range=1 --at code=63 --samples 0 --schematic

`dac_low.sp` runs the DAC alone into 0.9 V at codes 0, 32 and 63 in both ranges, and `corners.sh` runs a record deck at the five sign-off corners through `runs/deck.sh`. The tables of f0 at every code are the step bench's `f0_by_code.txt`, kept as `f0_CORNER.txt` in each variant's folder with its `summary.txt`. The make targets ran with `JOBS=5` or `JOBS=7`, which changes only how many runs share the machine.

## Tuning span against step

The step bench at range 1 was run first with 7 more offset units (N = 43) and the Widlar resistor at l = 800 um (`widlar_n43/dac_gen.patch`). The tt table of that run was overwritten by a later run in the same folder, and its summary line is kept.

| Variant | Corner | f0 code 0 (kHz) | f0 code 32 (kHz) | f0 code 63 (kHz) | Span | Largest step (%) |
|---|---|---|---|---|---|---|
| N = 43, 800 um | tt | 95.9 | 155.8 | 211.3 | 2.204 | 2.02 |
| | ss_cold | 64.8 | 104.2 | 141.1 | 2.180 | 1.96 |
| | ss_hot | 80.5 | 131.6 | 178.6 | 2.220 | 2.05 |
| | ff_cold | 114.0 | 183.3 | 247.5 | 2.171 | 1.97 |
| | fs_hot | 89.6 | 167.2 | 239.6 | 2.675 | 2.75 |
| N = 49, 445 um (kept) | tt | 154.8 | 240.9 | 318.4 | 2.057 | 1.79 |
| | ss_cold | 104.4 | 162.3 | 217.2 | 2.081 | 1.77 |
| | ss_hot | 130.0 | 202.7 | 269.6 | 2.074 | 1.80 |
| | ff_cold | 183.0 | 283.2 | 376.6 | 2.058 | 1.75 |
| | fs_hot | 161.1 | 270.8 | 371.2 | 2.304 | 2.19 |

f0 rises almost linearly with code, so k is near 0.88 at four corners and the step at code 0 is that of about 50 units, not 43. At fs_hot the step at code 0 is that of about 36 units (2.75 %), because f0 there falls faster than the bias towards code 0 (see the note on fs_hot below). N = 49 brings fs_hot to 2.19 %. The resistor then went from 480 um (`widlar_n49_r480`, ss_cold reaching 206.9 kHz at code 63) to 445 um, which balances the two ends: ss_cold reaches 217.2 kHz at code 63 and ff_cold starts at 183.0 kHz at code 0, 8.6 and 8.5 % beyond 200 kHz. The raw spread at mid-code is 1.745 (ff_cold against ss_cold).

The DAC alone at code 32 gives IBn of 0.616 uA at ss_cold, 0.763 uA at tt, 0.799 uA at ss_hot, 0.736 uA at ff_cold and 0.980 uA at fs_hot, against 10.7 uA in range 0 (`dac_low.sp`, schematic).

## Widlar pair against a fixed current

The plan expected a raw spread near 1.7 with the Widlar pair and 2.1 to 2.2 with a plainly divided current. A fixed 105 nA in place of the Widlar pair (`plain_reference.patch`, an ideal source, N = 43) gave instead:

| Corner | f0 code 0 (kHz) | f0 code 32 (kHz) | f0 code 63 (kHz) | Largest step (%) |
|---|---|---|---|---|
| tt | 96.6 | 156.9 | 212.8 | 2.02 |
| ss_cold | 78.9 | 127.6 | 173.5 | 1.98 |
| ss_hot | 77.6 | 126.9 | 172.3 | 2.05 |
| ff_cold | 118.8 | 191.2 | 258.2 | 1.97 |

The spread at mid-code over these four corners is 1.507, against 1.745 with the Widlar pair. At a fixed current f0 barely moves with temperature (ss_cold against ss_hot, 0.5 %), where the plan assumed the 1/UT of deep weak inversion, so the Widlar's current, which rises 30 % from -40 to 105 C, adds to the spread. At fs_hot the fixed current left the band-pass peak at 0.48 to 0.69 with no lower -3 dB point in the sweep, and the step bench failed there. The Widlar pair gives fs_hot 28 % more current than tt, and was kept for that.

## Oscillator at fs_hot

With the tap at 0.2 ibn in both ranges, the oscillator at fs_hot toggled once after the switch-over and decayed at codes 0 and 63, while the other four corners started within 12 to 29 us (`make startup-low`). The headroom bench at code 63 (schematic) shows why: the kit's fs models lower the lvt pmos threshold by 0.155 V, so at 105 C the pmos line inputs run at a vsg of 33 to 91 mV, against 276 to 338 mV at ss_hot and tt. A line input whose diode is taken at its cascode's drain holds no more vds than its vsg, so it runs in triode and its copies carry 22 % (core) to 120 % (copier) more. The zu line rests at 3.3 uA against 0.97 uA at tt, the zl line and zp2's copy are cut off, and in filter mode the band-pass peak reads 0.67 to 0.82 (schematic).

Attempts, each with its patch in `fs_hot/` against the commit before it, at fs_hot, range 1:

| Attempt | Change | Result |
|---|---|---|
| 1 | Replica line input xrm at w=16 l=0.5, the lines' density and length (`attempt1_replica_matched.patch`, schematic) | Copies within 4 % of their inputs, zu at 0.63 uA and zl on, but the oscillator still decays at codes 0 and 63, and the filter's peak falls to 0.74 at code 63 with Q 0.71 and no -3 dB point within the sweep at codes 0 and 32 |
| 2 | Twice the range-1 current, Widlar resistor at 222 um (`attempt2_double_current.patch`) | The oscillator starts at code 63 (13.2 us) and not at code 0; f0 is then 253 to 555 kHz, so the codes no longer reach 200 kHz |
| 3 | Tap of 0.4 ibn (`attempt3_tap_0p4.patch`, both ranges, a record) | Starts at code 63 (12.5 us), not at code 0 |
| 4 | Tap of 0.6 ibn (`attempt4_tap_0p6.patch`, both ranges, a record) | Starts at codes 0 and 63 (10.0 and 9.0 us) |

The kept design switches two more tap units in with the range (xmt5l and xsrt in the DAC), so the tap is 0.6 ibn in range 1 and stays 0.2 ibn in range 0. The pmos lines at fs_hot remain in triode, which leaves Q at 0.889 and the DC at lp at -0.58 uA there.

## Trim at range 1

Target count 148 (below), `make thd-low`, with a tone of 0.35 uA peak at f0:

| Corner | Code | Count | f0 (MHz) | Q | THD (%) | Idd (mA) | Ratio | DC at lp (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 18 | 150 | 0.20402 | 1.015 | 3.06 | 0.302 | 1.042 | 0.065 |
| ss_cold | 53 | 149 | 0.19957 | 1.024 | 4.09 | 0.305 | 1.071 | -0.039 |
| ss_hot | 31 | 149 | 0.20051 | 1.005 | 1.57 | 0.316 | 1.068 | 0.128 |
| ff_cold | 8 | 150 | 0.20854 | 1.048 | 5.48 | 0.289 | 1.023 | -0.004 |
| fs_hot | 9 | 149 | 0.19268 | 0.889 | 2.36 | 0.310 | 1.113 | -0.579 |

No row judges THD in range 1, and it exceeds range 0's 2 % at four corners with this tone. Of the six mismatch samples at tt (`trim_mismatch.txt`), four calibrate to 0.19668 to 0.20009 MHz with Q from 1.029 to 1.096, and in two (samples 1 and 6) the oscillator stops after its first edges at codes 20 and 32, so the bench fails there. The DC at lp with no input, which carries the copier's offset and the core's own at the filter's DC gain of 1, spans 0.064 to 0.254 uA over the four and -0.58 uA at fs_hot. The headroom bench at tt puts each cell's x branch at 1.5 uA at code 63.

## Ratio under mismatch

`make ratio-mismatch-low`, 50 samples at tt, code 32 (`ratio_low.txt`): mean 1.0608, sigma 3.99 % (1.62 % in range 0), least 0.9963, greatest 1.1616. In 4 samples (6, 24, 25 and 49) the oscillator stops after its first edge. In sample 6 at code 32 the zl line is cut off (its gate at 0.270 V, the zu line's at 0.589 V, over 20 to 40 us), where a running sample (2) swings zl's gate from 0.06 to 0.55 V; this transient ran with ngspice on that sample's own oscillator deck with code 32 set and the zu and zl nets probed. With the tap at 0.2 ibn the same run gave a mean of 0.9222, a sigma of 4.24 % and 2 samples stopped (22 and 49). The target of 148 puts the band at 1.0227 to 1.1183 and leaves 14 of the other 46 outside; 150 would leave 9, but the nominal corners then calibrate from 0.1892 MHz (fs_hot) to 0.2054 MHz, too near the lower limit.

## Start-up

`make startup-low`, switch-over at 0.5 us, decay rule and window ten times longer than in range 0:

| Corner | Toggle, code 0 (us) | Toggle, code 63 (us) | Kick (mV) |
|---|---|---|---|
| tt | 18.77 | 16.40 | 148.5 |
| ss_cold | 25.76 | 21.39 | 145.8 |
| ss_hot | 21.93 | 14.61 | 177.1 |
| ff_cold | 16.13 | 37.76 | 122.4 |
| fs_hot | 10.23 | 9.17 | 130.5 |

The tool prints these against range 0's limit of 10 us. No row judges them in range 1, and the trim bench starts counting 12 us after the kick and 2 periods later, as the logic will.

## Mismatch of range 1

The range's two mismatch rows fail because oscillators stop (the zp2 chain's zl line cuts off) and because the oscillator-to-filter ratio spreads by about 4 %. Four runs of `make ratio-mismatch-low`'s command with `--schematic` (50 samples at tt, code 32, target 148), each from a copy of the tree with one patch from `mismatch/`, sought the source. The schematic core draws other mismatch samples than the extracted one, so the runs compare with the schematic base, not with the figures above.

| Run | Change | Mean ratio | Sigma | Stopped | Outside at 148 |
|---|---|---|---|---|---|
| `base_schematic.txt` | none | 1.0630 | 3.76 % | 3 of 50 | 12 of 47 |
| `window_0p6.txt` | the zp2 chain's window at 0.6 ibn instead of 0.4 (`window_0p6.patch`) | 1.1059 | 3.66 % | 0 of 50 | 22 of 50 |
| `tap_area_4.txt` | every device of the oscillator tap at four times its area (`tap_area_4.patch`) | 1.0671 | 3.75 % | 3 of 50 | 13 of 47 |
| `zp2_chain_area_4.txt` | the zp2 chain's line inputs and copies (xzum, xzl_n, xzlm, xzp2_n) at twice their w and l (`zp2_chain_area_4.patch`) | 1.0233 | 4.33 % | 6 of 50 | 19 of 44 |

A wider window keeps every oscillator running, and it moves the mean ratio, so it would need its own target. Neither the tap's devices nor the zp2 chain's own small devices set the sigma, and the larger chain devices add lag and stop more oscillators. The spread comes from elsewhere, which was not found. The window sits in the drawn core and changes range 0 as well, so it was not taken while the source of the spread is open, and both rows stay listed with their best figures from the kept design: four of six trim samples calibrate within the limits, and two stop.
