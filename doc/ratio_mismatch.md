# Oscillator-to-filter ratio under mismatch

The calibration counts the oscillator and never sees the filter. The calibrated f0 is the oscillator frequency that the search ends on, divided by the ratio r = f_osc / f0 of the same code, so r must lie within a band for f0 to stay within 1.90 to 2.10 MHz. This page derives that band and gives the spread of r over 50 mismatch samples each at tt (1.80 V, 27 C) and at fs_hot (fs, 1.71 V, 105 C, res and cap low) on the extracted core.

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

The lower edge is 0.8631. At the mean step of 1.097 percent measured from code 32 to 33 at tt, the upper edge is 0.9436, so the band is 8.9 percent of its centre wide. Note that the calibrated oscillator can lie below T / (2 W) = 1.797 MHz, because the step exceeds 1 / T (0.87 percent) at every sample at tt and at most samples at fs_hot (the least there is 0.823 percent).

The band holds when the count rises with code and the search ends on a code other than 0 or 63. It takes the ratio and the step at the calibrated code to be those at codes 32 and 33. The calibrated codes of the trim bench are 28 at tt and 31 at fs_hot.

A sample is counted outside when its ratio lies outside the band computed with its own step. Such a sample leaves f0 out of limits for part of its interval of f_osc, so the count is the share that can fail, not the share that must.

## Testbench

`bench/ratio.py` is a command bench that reuses the trim bench's sessions (`Trim` in `bench/trim.py`). In one sample it measures the oscillator at codes 32 and 33 and the band-pass AC response at code 32, and prints:

| Figure | Meaning |
|---|---|
| osc_ratio | f_osc / f0 at code 32 |
| osc_mhz | f_osc at code 32 (MHz) |
| f0_mhz | band-pass centre at code 32 (MHz) |
| osc_step_pct | f_osc step from code 32 to 33 (%) |

`runs/ratio/wescaf_ratio.toml` includes the locked limits and lists the blocks as `signoff/wescaf.toml` does. The core is simulated from its extraction with the fingers joined again, and the other blocks from their schematics. Its two stretch rows put 50 fixed-seed samples on osc_ratio and osc_step_pct at tt and at fs_hot. The file lies outside `signoff/`, so CI does not run it. `make ratio-mismatch` draws and extracts the core when needed, runs

    signoff sim runs/ratio/wescaf_ratio.toml ratio --corner tt,fs_hot --samples 50 -j 3 --out build/ratio

and then `python3 bench/ratio.py build/ratio/spec/values.csv`, which prints the statistics below for each corner. Sigma is the sample standard deviation (n - 1). The run is recorded in `runs/ratio/README.md`.

## Results

The record is of the final core: the pmos copies' cascodes biased from a replica line input, the zp2 chain's window at 0.4 ibn, zn's copy of ixp at 0.95 and zp2's gain at 1.15 (design review H1, H2 and R8, `runs/lag/README.md`), the pmos line units at l=0.5 with the replica line input at l=0.75 (design review H5, `runs/h5/README.md`), and the park follower's sink at 75 uA with its capacitor at 1.57 pF (design review H3, `runs/kick/README.md`). It ran with `-j 3` and took 25 minutes of wall time, beside other single-threaded runs.

| Figure | tt | fs_hot |
|---|---|---|
| Samples (seeds 1 to 50) | 50 | 50 |
| Ratio, mean | 0.8908 | 0.9091 |
| Ratio, sigma | 0.0144 (1.62 % of the mean) | 0.0172 (1.89 %) |
| Ratio, least and greatest | 0.8603, 0.9214 | 0.8678, 0.9441 |
| Step from code 32 to 33, mean and greatest | 1.097 %, 1.243 % | 0.959 %, 1.121 % |
| Band at the mean step | 0.8631 to 0.9436 | 0.8631 to 0.9449 |
| Calibrated f0, least and greatest bound over the samples | 1.946 MHz, 2.107 MHz | 1.904 MHz, 2.089 MHz |
| Samples outside their band | 2 of 50 (4 %) | 0 of 50 (0 %) |

Every sample of both corners oscillated. At tt the mean lies 1.92 sigma above the lower edge of the band and 3.66 sigma below its upper one; samples 10 and 42 (ratios 0.8603 and 0.8606) can calibrate up to 2.107 MHz. At fs_hot the mean lies 2.67 sigma above the lower edge and 2.08 sigma below the upper one, and no sample leaves the band. The mean at fs_hot now runs 2.1 % above that of tt, against 5.1 % with the pmos line units at l=0.75. A target of 114 leaves 0 of 50 outside at tt and 2 at fs_hot, 116 leaves 3 and 1, and 113 leaves 0 and 3. The target stays 115, which leaves 2 of the 100 samples outside, as 114 does, and puts the nominal calibrated f0 of the five sign-off corners at 1.988 to 2.011 MHz (trim bench, `runs/h5/README.md`).

The earlier record, of the core of commit b81677a (pmos line units at l=0.75, park sink at 25 uA), gave a mean of 0.8878 and a sigma of 1.60 % at tt with 1 of 50 outside the band, and 0.9335 and 1.48 % at fs_hot with 9 of 50 outside. The same core with the park follower's sink at 75 uA but its capacitor still at 0.45 pF gave 0.8904 and 1.44 % at tt (2 outside) and 0.9085 and 1.73 % at fs_hot (0 outside). Before the replica bias (chain window 0.3 ibn, zn's copy of ixp at 1) the mean was 0.9047 and the sigma 1.43 percent at tt with none of 50 outside, not run at fs_hot. With the chain's units at w=2 l=6, 50 samples at tt gave a mean of 0.8662 and a sigma of 1.92 percent, and the target was 110 (`runs/chainpole/README.md`).

## Range 1

In range 1 the logic counts cycles of the 8 MHz clock over 4 oscillator periods, N(c) = floor(4 f_clk / f_osc(c)), and keeps a bit when the count exceeds the target T, which is 148. The search ends on the largest code with N(c) > T, so f_osc(c) <= 4 f_clk / (T + 1), and the next code has f_osc(c+1) > 4 f_clk / (T + 1). With f_top = 32 MHz / 149 = 214.8 kHz the calibrated oscillator lies in f_top / (1 + s) to f_top as in range 0, and f0 stays within 190 to 210 kHz for r from f_top / 210 kHz to f_top / (190 kHz (1 + s)), 1.0227 to 1.1183 at the mean step of 1.078 %. The oscillator runs above the filter in range 1, because its tap is 0.6 ibn there.

`make ratio-mismatch-low` runs the ratio bench at range 1 with 50 fixed-seed samples at tt, extracted core. In 4 samples (6, 24, 25 and 49) the oscillator stops after its first edge, and the bench reads each sample's own log (`python3 bench/ratio.py RUN_FOLDER`), since signoff keeps no values for a row with a failed sample.

| Corner | Samples | Mean r | Sigma | Least | Greatest | Largest step | Outside | Stopped |
|---|---|---|---|---|---|---|---|---|
| tt, range 1 | 46 | 1.0608 | 3.99 % | 0.9963 | 1.1616 | 1.58 % | 14 of 46 | 4 of 50 |

A target of 150 would leave 9 of the 46 outside, but the nominal corners would then calibrate from 0.1892 MHz at fs_hot, so 148 is kept. The sigma is 2.5 times that of range 0 and above the review's estimate of 2.0 to 2.8 % (design review S4), so about a third of parts would calibrate outside 5 % in range 1 and one in twelve would not oscillate. The trim bench's six samples at tt show the same: two of six stop. This is listed as unmet.
