# Wescaf datasheet

Wescaf is a self-calibrating current-mode band-pass biquad for the current output of a sensor transconductor. It holds a centre frequency of 2.00 MHz within 5 percent at a Q of 1 after a start-up calibration, on SKY130 from 1.71 to 1.89 V and from -40 to 105 C.

The filter is one current controlled current differencing current copy conveyer (CC-CDCCC) with two grounded 30 pF MIM capacitors, wired as the single-input, multiple-output universal filter of "Current controlled current differencing current copy conveyer (CC-CDCCC) with a single-element universal filter and quadrature oscillator" (sections 3.1 and 3.2). Its centre frequency follows the intrinsic resistances Rp and Rn of the conveyer's two class-AB translinear input cells, which follow the bias currents IBp and IBn from a 6-bit current DAC. At reset the calibration logic rewires the same conveyer and capacitors into the paper's quadrature oscillator, counts both edges of its squared output over 256 cycles of the 8 MHz clock, and runs a successive-approximation search of the DAC code toward the target count on its pins. It then holds the code, returns the core to filter mode and asserts done.

Every figure below names the run that made it and whether it comes from the schematic, the model or an extracted layout. The core (conveyer and capacitors) is drawn and every bench simulates it from its extraction (`doc/layout.md`); the other blocks are simulated from their schematics with junction areas and estimated wire loads. Figures marked schematic below predate the drawn core.

## Filter

With C1 = C2 = C, the band-pass response is

    BP(s) = (s / Rp C) / (s^2 + s / (Rn C) + 1 / (Rp Rn C^2))

so w0 = 1 / (C sqrt(Rp Rn)) and Q = sqrt(Rn / Rp). Rp = Rn = 2.65 kohm with C = 30 pF gives 2.00 MHz at a Q of 1. The low-pass, high-pass and band-reject outputs share the same denominator.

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
| rst_n | in | Reset, active low, starts a calibration when released |
| target[8:0] | in | Target edge count of the oscillator in one window |
| done | out | Asserted when the calibrated code is held in filter mode |
| vdd, vss | supply | 1.71 to 1.89 V |

The logic drives the analog block through code[5:0], osc and kick, and reads osc_sq. Reset leaves code at 100000 in filter mode.

## Modes

| Mode | nb takes | zn goes to | kick switch | IBp | Comparator |
|---|---|---|---|---|---|
| Filter | input copy | na | open | IBn | off |
| Kick | nothing (parked) | park | na held at vmid + 150 mV | IBn | off |
| Oscillator | zp2 | na | open | 1.2 IBn | on |

In oscillator mode zp2, a class-A copy of the band-pass current at a gain of 1.1 whose range is set by a standing current of 0.3 IBn, closes the loop at nb. The 1:5 DAC tap raises IBp to 1.2 IBn, so Rp falls below Rn and the loop grows until zp2 limits at a fixed share of the cell bias (0.33 IBn). The gain of 1.1 raises the growth margin from about 14 to about 25 percent without moving the oscillation frequency, so that the random gain errors of the conveyer's copies under mismatch cannot damp the loop. zp2 takes the band-pass current from four class-AB copies of two units each, whose random gain errors would otherwise move the oscillator against the filter, and a clamp holds their line when it is cut off on large filter signals, so the copies stay saturated and do not couple back onto the conveyer.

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

A trial bit is cleared when the count exceeds the target. The target count absorbs the fixed ratio between the oscillator and the filter frequency. The benches use a target of 115, which is set in `bench/common.inc`. It centres the band of oscillator-to-filter ratios that keep f0 within 1.90 to 2.10 MHz (0.863 to 0.944) on the ratio of the extracted core, 0.9047 with a sigma of 1.43 percent over 50 mismatch samples at tt (`make ratio-mismatch`, `doc/ratio_mismatch.md`).

## DAC offset

IBp = IBn = (N + code) Iu with Iu = iref/64 and N = 36. The step bench gives, on the extracted core:

| Corner | f0 at code 0 (MHz) | f0 at code 32 (MHz) | f0 at code 63 (MHz) | Span | Worst step |
|---|---|---|---|---|---|
| tt | 1.272 | 2.097 | 2.752 | 2.16 | 2.26 % |
| ss_cold | 1.144 | 1.917 | 2.425 | 2.12 | 2.41 % |
| ss_hot | 1.029 | 1.660 | 2.114 | 2.06 | 2.19 % |
| ff_cold | 1.640 | 2.750 | 3.654 | 2.23 | 2.33 % |
| fs_hot | 1.338 | 2.110 | 2.626 | 1.96 | 2.11 % |

The window from code 0 to code 63 contains 2.00 MHz at every corner, with the least room at ss_hot, where code 63 gives 2.114 MHz. These figures are from the step bench in the sign-off run of `.ci/run` on a clean clone of commit 3ecca18. At the crossing of sf devices at 1.71 V and -40 C with high passives, code 63 gives only 1.907 MHz (`doc/crossings.md`, design review H5).

## Characterisation

The figures for every parameter at each corner, with the bench that made them, are in the Results table of the README. They come from the sign-off run of `.ci/run` on commit 3ecca18, with the core extracted, at the five sign-off corners. The runs at the specification's crossings of supply, temperature, devices and passives are in `doc/crossings.md`.

## Headroom at ss_cold

The operating point of every device at ss_cold, 1.71 V and code 63 is listed in `doc/headroom.md`, from the headroom bench (`signoff sim signoff/wescaf.toml headroom --corner ss_cold --schematic`).

## Known limits

The following rows of the specification are not met yet, and stand in `signoff/pending`:

- f0 after calibration is 2.110 MHz (trim) and 2.106 MHz (whole circuit) at fs_hot (fs, 1.71 V, 105 C, res and cap low) in the sign-off run on commit 3ecca18 (extracted core), over the 2.10 MHz limit, because the oscillator runs 14.6 percent below the filter there, against 8.7 to 9.6 percent at the other corners (design review H1).
- The second, 200 kHz range is not built.

The input-referred noise at f0 is 22 pA/rtHz at tt against the 10 pA/rtHz stretch goal (schematic .noise, an estimate); it is a stretch row, printed and not gated.

The oscillator runs 9 to 10 percent below the band-pass f0 at four corners and 14.6 percent below it at fs_hot (ratio 0.904 to 0.913 and 0.854 in the trim bench of the sign-off run on commit 3ecca18, extracted core), and the target count absorbs the fixed part. The ratio moves by 1 percent over tt, ss_cold, ss_hot and ff_cold, by 7 percent once fs_hot is included, and with mismatch by 1.43 percent (sigma, 50 samples at tt, extracted core), which are part of the calibration error budget.

Further cases of the design review stay open and stand in `signoff/pending`. In filter mode the comparator's input ncmp swings from rail to rail, because every way of holding it that was tried raised THD (R5). Q at the calibrated code is 1.14 to 1.23 at the five corners and up to 1.225 under mismatch, which leaves less than 10 percent of margin to its limit of 1.25 (R8), and it reaches 1.273 at the crossing of tt at 105 C with low passives (H2, trim bench, `doc/crossings.md`, extracted core). At fs_hot the kick reads 262 to 280 mV in the same sign-off run, because the park line stands above vmid there (H3, `runs/kick/README.md`). At sf, 1.71 V and -40 C with high passives the top codes compress, so the search ends at code 63 with f0 at 1.907 MHz and THD at 2.77 percent (H5, trim bench at the crossing xsf_cold, extracted core).
