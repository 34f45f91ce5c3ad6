# Oscillator-to-filter ratio under mismatch

The calibration counts the oscillator and never sees the filter. The calibrated f0 is the oscillator frequency that the search ends on, divided by the ratio r = f_osc / f0 of the same code, so r must lie within a band for f0 to stay within 1.90 to 2.10 MHz. This page derives that band and gives the spread of r over 50 mismatch samples at tt (1.80 V, 27 C) on the extracted core.

## Ratio band

The counter sees both edges of the oscillator over 256 cycles of the 8 MHz clock, a window W of 32 us, so code c gives the count N(c) = floor(2 f_osc(c) W). The search ends on the largest code whose count is at most the target T, which is 115. For that code c and the step s = f_osc(c+1) / f_osc(c) - 1 to the next code:

- N(c) <= T holds only for 2 f_osc(c) W < T + 1, so f_osc(c) < (T + 1) / (2 W).
- N(c+1) >= T + 1 gives f_osc(c+1) >= (T + 1) / (2 W), so f_osc(c) >= (T + 1) / (2 W (1 + s)).

With f_top = (T + 1) / (2 W) = 116 / 64 us = 1.8125 MHz, the calibrated oscillator lies in

    f_top / (1 + s) <= f_osc < f_top

and the calibrated f0 = f_osc / r in

    f_top / ((1 + s) r) <= f0 < f_top / r.

Every f0 of that interval lies within 1.90 to 2.10 MHz when

    f_top / 2.10 MHz <= r <= f_top / (1.90 MHz (1 + s)).

The lower edge is 0.8631. At the mean step of 1.086 percent measured from code 32 to 33, the upper edge is 0.9437, so the band is 8.9 percent of its centre wide. Note that the calibrated oscillator can lie below T / (2 W) = 1.797 MHz, because the step exceeds 1 / T (0.87 percent) at every sample.

The band holds when the count rises with code and the search ends on a code other than 0 or 63. It takes the ratio and the step at the calibrated code to be those at codes 32 and 33. From osc_mhz and the step, the calibrated codes lie between about 24 and 32 over the samples.

A sample is counted outside when its ratio lies outside the band computed with its own step. Such a sample leaves f0 out of limits for part of its interval of f_osc, so the count is the share that can fail, not the share that must.

## Testbench

`bench/ratio.py` is a command bench that reuses the trim bench's sessions (`Trim` in `bench/trim.py`). In one sample it measures the oscillator at codes 32 and 33 and the band-pass AC response at code 32, and prints:

| Figure | Meaning |
|---|---|
| osc_ratio | f_osc / f0 at code 32 |
| osc_mhz | f_osc at code 32 (MHz) |
| f0_mhz | band-pass centre at code 32 (MHz) |
| osc_step_pct | f_osc step from code 32 to 33 (%) |

`runs/ratio/wescaf_ratio.toml` includes the locked limits and lists the blocks as `signoff/wescaf.toml` does. The core is simulated from its extraction with the fingers joined again, and the other blocks from their schematics. Its two stretch rows put 50 fixed-seed samples on osc_ratio and osc_step_pct at tt. The file lies outside `signoff/`, so CI does not run it. `make ratio-mismatch` draws and extracts the core when needed, runs

    signoff sim runs/ratio/wescaf_ratio.toml ratio --corner tt --samples 50 -j 3 --out build/ratio

and then `python3 bench/ratio.py build/ratio/spec/values.csv`, which prints the statistics below. Sigma is the sample standard deviation (n - 1). The run is recorded in `runs/ratio/README.md`.

## Results

The record is of the core with the zp2 chain's mirror units at w=1 l=3 (design review R3).

| Figure | Value |
|---|---|
| Samples (seeds 1 to 50) | 50 |
| Ratio, mean | 0.9047 |
| Ratio, sigma | 0.0129 (1.43 % of the mean) |
| Ratio, least | 0.8724 (sample 35) |
| Ratio, greatest | 0.9321 (sample 10) |
| Step from code 32 to 33, mean | 1.086 % |
| Step from code 32 to 33, least and greatest | 0.872 %, 1.305 % |
| Band at the mean step | 0.8631 to 0.9437 |
| Calibrated f0, least and greatest bound over the samples | 1.926 MHz, 2.078 MHz |
| Samples outside their band | 0 of 50 |

The mean lies 3.22 sigma above the lower edge of the band and 3.02 sigma below its upper one, and a normal distribution of that mean and sigma puts 0.19 percent outside. The ratios of the trim bench (0.904 to 0.913 over the sign-off corners in the CI run of 5679e27, 0.895 to 0.909 over the crossings) lie inside it too. The target of 115 centres the band on the spread better than 116, whose band (0.8705 to 0.9518) leaves the mean 2.64 and 3.65 sigma from its edges and lets the calibrated f0 reach 2.096 MHz.

With the chain's units at w=2 l=6, the same 50 samples gave a mean of 0.8662 and a sigma of 1.92 percent, and the target was 110 (`runs/chainpole/README.md` compares 20 of them with the shorter units).
