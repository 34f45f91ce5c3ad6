# Ratio under mismatch

The oscillator-to-filter ratio at code 32 in 50 fixed-seed mismatch samples at tt (1.80 V, 27 C), with the core simulated from its extraction with the fingers joined again (`build/extracted/core_merged.spice`) and the other blocks from their schematics, as in `signoff/wescaf.toml`. `wescaf_ratio.toml` holds the configuration, which CI does not run. The band, the statistics and what they mean are in `doc/ratio_mismatch.md`.

## Commands

    make ratio-mismatch

which runs, after `make extract`,

    signoff sim runs/ratio/wescaf_ratio.toml ratio --corner tt --samples 50 -j 3 --out build/ratio
    python3 bench/ratio.py build/ratio/spec/values.csv

signoff accepts no run of one sample, so the first timing check ran two (`--samples 2 -j 2`), at 94 s of CPU a sample. The run of 50 took 81.5 CPU minutes and 28 minutes of wall time on a machine shared with other simulations. Its oscillator runs were those of `bench/trim.py` with the kick released at 2 us and the periods measured from 5 us.

## Figures

The run's table (`build/ratio/spec/table.md`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillator to filter frequency ratio at code 32, mismatch | no limit | 0.86696 |  | tt sample 1 | 0.82939 | 0.89394 | measured on the schematic (stretch) |
| oscillator frequency step from code 32 to 33, mismatch | no limit | 1.036 | % | tt sample 1 | 0.9355 | 1.223 | measured on the schematic (stretch) |

signoff marks the rows as measured on the schematic because only the core is extracted. Every sample's deck includes the extracted core.

The statistics that `bench/ratio.py` printed:

| Figure | Value |
|---|---|
| samples | 50 |
| osc_ratio_mean | 0.86616 |
| osc_ratio_sigma | 0.01662 |
| osc_ratio_least | 0.82939 |
| osc_ratio_greatest | 0.89394 |
| osc_step_pct_mean | 1.077 |
| osc_step_pct_greatest | 1.223 |
| band_at_mean_step | 0.83333 to 0.91123 |
| f0_mhz_span | 1.9372 to 2.11 |
| outside | 3 of 50 (6 %) |

The samples outside are 20 (ratio 0.82939, step 1.114 %), 22 (0.83000, 1.223 %) and 39 (0.83228, 1.116 %).
