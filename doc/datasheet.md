# Wescaf datasheet

Wescaf is a self-calibrating current-mode band-pass biquad for the current output of a sensor transconductor. On SKY130, after a start-up calibration it holds a centre frequency of 2.00 MHz within 5 percent at a Q of 1 at the supply and temperature of that calibration, anywhere from 1.71 to 1.89 V and from -40 to 105 C.

The filter is one current controlled current differencing current copy conveyer (CC-CDCCC) with two grounded 30 pF MIM capacitors, wired as the single-input, multiple-output universal filter of "Current controlled current differencing current copy conveyer (CC-CDCCC) with a single-element universal filter and quadrature oscillator" (sections 3.1 and 3.2). Its centre frequency follows the intrinsic resistances Rp and Rn of the conveyer's two class-AB translinear input cells, which follow the bias currents IBp and IBn from a 6-bit current DAC. At reset the calibration logic rewires the same conveyer and capacitors into the paper's quadrature oscillator, counts both edges of its squared output over 256 cycles of the 8 MHz clock, and runs a successive-approximation search of the DAC code toward the target count on its pins. It then holds the code, returns the core to filter mode and asserts done.

Every figure below names the run that made it and whether it comes from the schematic, the model or an extracted layout. The core (conveyer and capacitors) is drawn and every bench simulates it from its extraction (`doc/layout.md`); the other blocks are simulated from their schematics with junction areas and estimated wire loads. Figures marked schematic below predate the drawn core.

## Filter

With C1 = C2 = C, and zn taking 0.95 of Ip into na, the band-pass response is

    BP(s) = (s / Rp C) / (s^2 + s (1 / Rn + 0.05 / Rp) / C + 1 / (Rp Rn C^2))

so w0 = 1 / (C sqrt(Rp Rn)) and Q = sqrt(Rn / Rp) / (1 + 0.05 Rn / Rp). Rp = Rn = 2.65 kohm with C = 30 pF gives 2.00 MHz at a Q of 0.95. The lag of the conveyer's copies raises Q to 1.05 to 1.18 at the calibrated code (trim bench, extracted core), and the 5 percent taken off Ip in zn keeps that under the limit of 1.25 when hot with low passives. The low-pass, high-pass and band-reject outputs share the same denominator.

| Output | Current | Response |
|---|---|---|
| bp | Ip - In | band-pass, gain Rn/Rp at f0 |
| lp | In | low-pass |
| hp | Iin - Ip | high-pass when Rp = Rn |
| br | Iin - Ip + In | band-reject when Rp = Rn |

## Pins

| Pin | Direction | Description |
|---|---|---|
| iin | current in | Signal current from the sensor transconductor, held near vmid |
| bp, lp, hp, br | current out | Class-AB filter outputs into a next-stage NMOS mirror |
| iref | current in | 10 uA reference |
| clk | in | 8 MHz calibration clock |
| rst_n | in | Reset, active low, starts a calibration when released. Release it again after the temperature or the supply has moved |
| target[8:0] | in | Target edge count of the oscillator in one window |
| done | out | Asserted when the calibrated code is held in filter mode |
| vdd, vss | supply | 1.71 to 1.89 V |

The logic drives the analog block through code[5:0], osc and kick, and reads osc_sq. Reset leaves code at 100000 in filter mode.

## Modes

| Mode | nb takes | zn goes to | kick switch | IBp | Comparator |
|---|---|---|---|---|---|
| Filter | input copy | na | open | IBn | off |
| Kick | nothing (parked) | park | na held at vmid + 150 mV | IBn | off |
| Oscillator | zp2 | na | open | 1.2 IBn (1.6 IBn in range 1) | on |

In oscillator mode zp2, a class-A copy of the band-pass current at a gain of 1.15, closes the loop at nb. The 1:5 DAC tap raises IBp to 1.2 IBn, so Rp falls below Rn and the loop grows until zp2 limits at 0.46 IBn, a fixed share of the cell bias. The growth margin is 1.1 Rn/Rp - 1, about 25 percent, so that the random gain errors of the conveyer's copies under mismatch cannot damp the loop, and with the tap on the wrong cell the loop stays damped. zp2 takes the band-pass current from four class-AB copies of two units each into a chain of two class-A lines, zu and zl, whose standing currents of 0.8 IBn keep them on in every mismatch sample. The cascodes of the pmos copies take their bias from a replica of a line input, so every copy keeps the vds of its input even where the input's cascode runs in triode (fast pmos and hot), and the chain's nmos cascodes have a bias line of their own, which keeps the chain's swing off the conveyer's lines.

## Calibration sequence

| Step | Clock cycles | Time at 8 MHz |
|---|---|---|
| Reset synchroniser | 3 | 0.375 us |
| Kick, code 100000 | 16 | 2 us |
| First settle after switch-over | 96 | 12 us |
| Count window, both edges | 256 | 32 us |
| Read after the window | 16 | 2 us |
| Settle after each later code change | 32 | 4 us |
| Total, reset release to done | | 238.47 us |

A trial bit is cleared when the count exceeds the target. The target count absorbs the fixed ratio between the oscillator and the filter frequency. The benches use a target of 115, which is set in `bench/common.inc`. The band of oscillator-to-filter ratios that keeps f0 within 1.90 to 2.10 MHz is then 0.863 to 0.944. Over 50 mismatch samples of the extracted core the ratio at code 32 is 0.8908 with a sigma of 1.62 percent at tt and 0.9091 with 1.89 percent at fs_hot (`make ratio-mismatch`, `doc/ratio_mismatch.md`), and the target centres the band on the nominal corners.

## DAC offset

IBp = IBn = (N + code) Iu with Iu = iref/64 and N = 36. The step bench gives, on the extracted core:

| Corner | f0 at code 0 (MHz) | f0 at code 32 (MHz) | f0 at code 63 (MHz) | Span | Worst step |
|---|---|---|---|---|---|
| tt | 1.264 | 2.088 | 2.751 | 2.18 | 2.26 % |
| ss_cold | 1.148 | 1.943 | 2.532 | 2.21 | 2.42 % |
| ss_hot | 1.020 | 1.659 | 2.141 | 2.10 | 2.20 % |
| ff_cold | 1.633 | 2.739 | 3.646 | 2.23 | 2.33 % |
| fs_hot | 1.239 | 1.994 | 2.527 | 2.04 | 2.20 % |
| xsf_cold (sf, 1.71 V, -40 C, res and cap high) | 1.160 | 1.882 | 2.252 | 1.94 | 2.35 % |

The window from code 0 to code 63 contains 2.00 MHz at every corner, with the least room at ss_hot, where code 63 gives 2.141 MHz. The first five rows are from the step bench in the sign-off run of `.ci/run` on a clean clone of commit bf74e2b. The row of xsf_cold, a crossing of the specification's ranges that CI does not run, is from the step bench of `make crossings` on the same core (`doc/crossings.md`); there code 63 gives 2.252 MHz, where the pmos line units at l=0.75 gave 1.902 MHz (design review H5, `runs/h5/README.md`).

## Range 1, 200 kHz

The analog block's low pin selects range 1. The DAC's code arrays, offset leg, oscillator tap and the copier's and comparator's bias outputs then hang on a gate line set by a Widlar pair fed from iref instead of by iref itself, the offset leg gains 13 units (N = 49), the oscillator tap rises from 0.2 to 0.6 IBn, and the comparator's lowpass gains five MIM units, which moves its corner from about 0.5 MHz to 44 kHz. The vmid block keeps its 10 uA. IBn at code 32 is 0.76 uA at tt, 0.62 uA at ss_cold and 0.98 uA at fs_hot (DAC alone, schematic). In range 1 a bit is kept when the count of 8 MHz cycles over 4 oscillator periods exceeds the target, which is 148 in the benches (`cal_target_low` in `bench/common.inc`). The logic of range 1 is not built yet, so the top-level range pin does not exist, and the trim bench runs that search.

| Corner | f0 at code 0 (kHz) | f0 at code 32 (kHz) | f0 at code 63 (kHz) | Worst step | Calibrated code | f0 (kHz) | Q |
|---|---|---|---|---|---|---|---|
| tt | 154.8 | 240.9 | 318.4 | 1.79 % | 18 | 204.0 | 1.015 |
| ss_cold | 104.4 | 162.3 | 217.2 | 1.77 % | 53 | 199.6 | 1.024 |
| ss_hot | 130.0 | 202.7 | 269.6 | 1.80 % | 31 | 200.5 | 1.005 |
| ff_cold | 183.0 | 283.2 | 376.6 | 1.75 % | 8 | 208.5 | 1.048 |
| fs_hot | 161.1 | 270.8 | 371.2 | 2.19 % | 9 | 192.7 | 0.889 |

The figures are from the step and trim benches at range 1 in the sign-off run of `.ci/run` on a clean clone of commit bf74e2b, extracted core. The input for THD in range 1 is 0.35 uA peak, and THD at the calibrated code is 1.6 to 5.5 percent over the five corners (`make thd-low`); the start-up after switch-over takes 9 to 38 us (`make startup-low`). Both are records outside CI, in `runs/lowrange/README.md`.

## Characterisation

The figures for every parameter at each corner, with the bench that made them, are in the Results table of the README. They come from the sign-off run of `.ci/run` on commit bf74e2b, with the core extracted, at the five sign-off corners. The runs at the specification's crossings of supply, temperature, devices and passives are in `doc/crossings.md`.

## Headroom at ss_cold

The operating point of every device at ss_cold, 1.71 V and code 63 is listed in `doc/headroom.md`, from the headroom bench (`signoff sim signoff/wescaf.toml headroom --corner ss_cold --schematic`).

## Known limits

The code is held until the next reset, and nothing follows temperature or supply after the calibration. f0 leaves the 5 percent window when the temperature moves over much of its range after a calibration, or at slow corners when the supply moves across its range, and a new calibration brings it back.

The logic and the model of the 200 kHz range are not built, and their rows stand in `signoff/pending`. Under mismatch at tt the oscillator of range 1 stops in 4 of 50 samples, and the oscillator-to-filter ratio spreads with a sigma of 3.99 percent, so about a third of parts would calibrate outside 190 to 210 kHz (`doc/ratio_mismatch.md`). At fs_hot in range 1 the pmos mirrors run in triode, Q is 0.889, and the DC at lp with no input is -0.58 uA.

The input-referred noise at f0 is 23 pA/rtHz at tt against the 10 pA/rtHz stretch goal (schematic .noise, an estimate); it is a stretch row, printed and not gated.

The oscillator runs 9 to 11 percent below the band-pass f0 at the five corners (ratio 0.895 to 0.911 in the trim bench of the sign-off run on commit 05d5280, extracted core), and the target count absorbs the fixed part. Under mismatch the ratio's sigma is 1.62 percent at tt and 1.89 percent at fs_hot, and at fs_hot its mean lies 2.1 percent above that of tt. 2 of 50 samples at tt can calibrate above 2.10 MHz, up to 2.107 MHz, and none of 50 at fs_hot leaves the limits (design review H1, `doc/ratio_mismatch.md`). In the same sign-off run the whole circuit calibrates fs_hot to 1.978 MHz, 0.5 percent below the trim bench's 1.988 MHz at the same code (31).

Further cases of the design review stay open and stand in `signoff/pending`. In filter mode the comparator's input ncmp swings from rail to rail, because every way of holding it that was tried raised THD (R5). Q at the calibrated code is within the 1.136 that leaves 10 percent of margin to its limit of 1.25 at the five sign-off corners, but 1.161 and 1.156 at the crossings xt_hot_rc_low and xsf_hot_rc_low (R8, trim bench, `make crossings`, extracted core). At sf, 1.71 V and -40 C with high passives the search ends at code 42 with f0 at 2.037 MHz, but THD there is 2.56 percent, and 1.93 percent at 1.89 V (H5, trim bench at the crossing xsf_cold, extracted core, `runs/h5/README.md`).
