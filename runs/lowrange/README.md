# The 200 kHz range on transistors

Range 1 runs the same core with its bias lowered about fourteen times. The DAC's code arrays, offset leg, oscillator tap and the copier's and comparator's outputs hang on one ranged gate line, which takes 2.5 uA from iref in range 0 and the current of a Widlar pair in range 1. The vmid block keeps 10 uA from a fixed line. In range 1 another 13 units join each offset leg (N = 49), and the comparator's lowpass gains 8.3 pF, which moves its corner from about 0.5 MHz to 44 kHz. Every figure below is from the extracted core with the other blocks from their schematics, unless it says schematic.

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

## Trim at range 1

Target count 171 (below), `make thd-low`, with a tone of 0.35 uA peak at f0:

| Corner | Code | Count | f0 (MHz) | Q | THD (%) | Idd (mA) | Ratio | DC at lp (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 17 | 173 | 0.20133 | 1.014 | 3.12 | 0.301 | 0.9154 | 0.065 |
| ss_cold | 53 | 172 | 0.19957 | 1.024 | 4.09 | 0.305 | 0.9300 | -0.039 |
| ss_hot | 29 | 173 | 0.19608 | 1.004 | 1.61 | 0.315 | 0.9391 | 0.128 |
| ff_cold | 7 | 174 | 0.20538 | 1.048 | 5.61 | 0.288 | 0.8940 | -0.004 |
| fs_hot | no oscillation | | | | | | | |

No row judges THD in range 1, and it exceeds range 0's 2 % at three corners with this tone. Six mismatch samples at tt (`trim_mismatch.txt`) calibrate to 0.19223 to 0.21215 MHz, one above 0.21 MHz, with Q from 0.994 to 1.155. The DC at lp with no input, which carries the copier's offset and the core's own at the filter's DC gain of 1, spans -0.208 to 0.130 uA over those samples (sigma 0.12 uA). The headroom bench at tt puts each cell's x branch at 1.5 uA at code 63.

## Ratio under mismatch

`make ratio-mismatch-low`, 50 samples at tt, code 32 (`ratio_low.txt`): mean 0.9222, sigma 4.24 % (1.62 % in range 0), least 0.8280, greatest 1.0382. In 2 samples (22 and 49) the oscillator does not keep running, as in range 0 before the zp2 chain's window was widened. The target of 171 puts the band at 0.8859 to 0.9689 and leaves 13 of the other 48 outside, the fewest of the targets from 168 to 177.

## Start-up

`make startup-low`, switch-over at 0.5 us, decay rule and window ten times longer than in range 0:

| Corner | Toggle, code 0 (us) | Toggle, code 63 (us) | Kick (mV) |
|---|---|---|---|
| tt | 21.19 | 14.17 | 148.5 |
| ss_cold | 29.19 | 19.59 | 145.8 |
| ss_hot | 17.82 | 16.37 | 177.1 |
| ff_cold | 18.21 | 12.05 | 122.4 |
| fs_hot | none | none | 130.5 |

The tool prints these against range 0's limit of 10 us. No row judges them in range 1.

## fs_hot

At fs_hot the oscillator toggles once and decays at every code tried. The headroom bench at code 63 (schematic) shows why: the kit's fs models lower the lvt pmos threshold by 0.155 V, so at 105 C the pmos line inputs run at a vsg of 33 to 91 mV, against 276 to 338 mV at ss_hot and tt. A line input whose diode is taken at its cascode's drain holds no more vds than its vsg, so it runs in triode and its copies carry 22 % (core) to 120 % (copier) more. The zu line rests at 3.3 uA against 0.97 uA at tt, and the zl line and zp2's copy are cut off. It is not mended in this core.
