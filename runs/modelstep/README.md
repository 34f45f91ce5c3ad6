# Model bench at a largest step of 8 ns

The model bench fits f(code) = fc ((N + code)/(N + 32))^k to transistor oscillator runs at codes 0, 16, 32, 48 and 63 and checks it at codes 8 and 40, against a limit of 3 percent. Its oscillator runs used the trim search's largest step of 4 ns. They now use 8 ns (`bench.largest_step` in bench/model.py), while the trim bench keeps 4 ns, because its search decides between codes whose counts lie within 0.3 percent of each other.

## Runs

    /usr/bin/time -f "%U %S" signoff sim signoff/wescaf.toml model --corner CORNER --samples 0 -j 1 --out build/try/me_model_CORNER

The old figures at tt come from the same command in a clean clone of commit 3981315, run on the same machine right after the new ones, and those at ff_cold from that clone's CI run. The new command also ran the range 1 row, which stops at once. The planted DAC fault was applied to a copy of the working tree (`patch -p1 < tests/faults/dac_bits_swapped.patch`) and its model bench run at tt with 8 ns steps.

| Corner | Step | fc_mhz | k | freq_error_pct | osc_ratio at codes 0, 32, 63 | model_code | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 4 ns | 1.8994 | 0.7521 | 0.454 | 0.9188, 0.9135, 0.9076 | 27 | 72.8 |
| tt | 8 ns | 1.8950 | 0.7477 | 0.617 | 0.9180, 0.9125, 0.9024 | 27 | 59.6 |
| ff_cold | 4 ns | 2.4580 | 0.7827 | 0.385 | 0.9051, 0.8993, 0.8973 | 9 | |
| ff_cold | 8 ns | 2.4580 | 0.7804 | 0.489 | 0.9057, 0.9022, 0.8931 | 9 | 61.4 |
| tt, DAC fault | 8 ns | 1.8223 | 0.7583 | 16.1 | 0.9180, 0.9125, 0.9024 | 30 | |

fc moves by 0.23 percent at tt and not at ff_cold, the model error stays under 0.62 percent, and the planted fault still reads 16.1 percent against the limit of 3. The printed ratios, which no row judges, move by under 0.6 percent, most at code 63 where the oscillator runs fastest. A run takes 18 percent less CPU at tt. The two ngspice sessions' reading of the kit and the three AC runs do not shrink.
