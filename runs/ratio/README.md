# Ratio under mismatch

The oscillator-to-filter ratio at code 32 in 50 fixed-seed mismatch samples at tt (1.80 V, 27 C), with the core simulated from its extraction with the fingers joined again (`build/extracted/core_merged.spice`) and the other blocks from their schematics, as in `signoff/wescaf.toml`. `wescaf_ratio.toml` holds the configuration, which CI does not run. The band, the statistics and what they mean are in `doc/ratio_mismatch.md`.

## Commands

    make ratio-mismatch

which runs, after `make extract`,

    signoff sim runs/ratio/wescaf_ratio.toml ratio --corner tt --samples 50 -j 3 --out build/ratio
    python3 bench/ratio.py build/ratio/spec/values.csv

signoff accepts no run of one sample, so the first timing check ran two (`--samples 2 -j 2`), at 94 s of CPU a sample. The run recorded here is of the core with the zp2 chain's mirror units at w=1 l=3 and the comparator's xi3n at l=0.18. It took 63.1 CPU minutes and 21 minutes of wall time, beside the crossings' runs, with the target count then at 116. `bench/ratio.py` was then run again on the same values.csv with the target at 115, and its figures are given below.

## Figures

The run's table (`build/ratio/spec/table.md`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillator to filter frequency ratio at code 32, mismatch | no limit | 0.91265 |  | tt sample 1 | 0.87241 | 0.93212 | measured on the schematic (stretch) |
| oscillator frequency step from code 32 to 33, mismatch | no limit | 1.087 | % | tt sample 1 | 0.8719 | 1.305 | measured on the schematic (stretch) |

signoff marks the rows as measured on the schematic because only the core is extracted. Every sample's deck includes the extracted core.

The statistics that `bench/ratio.py` printed with the target at 115:

| Figure | Value |
|---|---|
| samples | 50 |
| osc_ratio_mean | 0.90466 |
| osc_ratio_sigma | 0.01292 |
| osc_ratio_least | 0.87241 |
| osc_ratio_greatest | 0.93212 |
| osc_step_pct_mean | 1.086 |
| osc_step_pct_greatest | 1.305 |
| band_at_mean_step | 0.8631 to 0.9437 |
| f0_mhz_span | 1.926 to 2.0776 |
| outside | 0 of 50 (0 %) |

With the target at 116 it printed a band of 0.87054 to 0.95183, an f0 span of 1.9426 to 2.0955 MHz and 0 of 50 outside.

The earlier record, of the core with the chain's units at w=2 l=6 and the kick released at 2 us, gave a mean of 0.86616, a sigma of 0.01662, a least of 0.82939 and a greatest of 0.89394, with 3 of 50 outside the band of the target 111 (samples 20, 22 and 39).

## Run of the final core at tt and fs_hot

    make ratio-mismatch

now runs `signoff sim runs/ratio/wescaf_ratio.toml ratio --corner tt,fs_hot --samples 50 -j 3 --out build/ratio` and then `python3 bench/ratio.py build/ratio/spec/values.csv`. The run on the core with the pmos line units at l=0.5 and the park follower's sink at 75 uA with its 1.57 pF capacitor took 25 minutes of wall time. Its table (`build/ratio/spec/table.md`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillator to filter frequency ratio at code 32, mismatch | no limit | 0.88621 |  | tt sample 1 | 0.86034 | 0.94408 | measured on the schematic (stretch) |
| oscillator frequency step from code 32 to 33, mismatch | no limit | 1.056 | % | tt sample 1 | 0.823 | 1.243 | measured on the schematic (stretch) |

`bench/ratio.py` printed, with the target at 115:

| Figure | tt | fs_hot |
|---|---|---|
| samples | 50 | 50 |
| osc_ratio_mean | 0.89077 | 0.90908 |
| osc_ratio_sigma | 0.01444 | 0.01722 |
| osc_ratio_least | 0.86034 | 0.86784 |
| osc_ratio_greatest | 0.92137 | 0.94408 |
| osc_step_pct_mean | 1.097 | 0.9592 |
| osc_step_pct_greatest | 1.243 | 1.121 |
| band_at_mean_step | 0.8631 to 0.9436 | 0.8631 to 0.94488 |
| f0_mhz_span | 1.9463 to 2.1067 | 1.9041 to 2.0885 |
| outside | 2 of 50 (4 %) | 0 of 50 (0 %) |

`ratio.summary` on the same values with targets of 113, 114 and 116 leaves 0, 0 and 3 samples outside at tt and 3, 2 and 1 at fs_hot. A run of the same core with the park follower's capacitor still at 0.45 pF, just before, printed means of 0.8904 and 0.90846, sigmas of 0.0144 and 0.0173, and 2 and 0 of 50 outside.
