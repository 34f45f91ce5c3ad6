# Trim tone at a largest step of 4 ns

The trim bench's 5 uA tone at the calibrated code ran 3 us plus 4 periods at a largest step of 2 ns. It now runs at 4 ns (`tran 1n STOP 0 4n` in bench/trim.py). THD is taken over the last 4 periods, resampled on 1024 points.

    /usr/bin/time -f "%U %S" signoff sim signoff/wescaf.toml trim --corner CORNER --samples 0 -j 1 --out build/try/me_trim_CORNER

The 2 ns figures at tt come from the same command in a clean clone of commit 3981315, run on the same machine right after, and those at ss_cold and ff_cold from that clone's CI run.

| Corner | Code | thd_pct, 2 ns | thd_pct, 4 ns | f0_mhz, q, idd_ma | CPU (s), 2 ns | CPU (s), 4 ns |
|---|---|---|---|---|---|---|
| tt | 27 | 0.8941 | 0.8962 | 1.9797, 1.162, 0.6897 (equal) | 50.7 | 46.5 |
| ss_cold | 36 | 1.655 | 1.654 | 1.9973, 1.140, 0.6741 (equal) | | 59.7 |
| ff_cold | 9 | 1.572 | 1.579 | 1.9749, 1.176, 0.5893 (equal) | | 58.0 |

THD moves by at most 0.4 percent of itself, and the search, f0, Q and supply current are unchanged. A trim run takes 8 percent less CPU at tt.
