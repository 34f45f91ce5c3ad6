# Oscillator-to-filter ratio and Q at the skewed corners (design review H1, H2 and R8)

At fs_hot (fs, 1.71 V, 105 C, res and cap low) the extracted core calibrated to 2.110 MHz, because the oscillator-to-filter ratio there was 0.854 against 0.904 to 0.913 at the four other locked corners. At xt_hot_rc_low Q at the calibrated code was 1.273.

## Cause

In the kit's fs corner the lvt pmos threshold moves by +0.155 V (the nmos by +0.027 V), so a pmos mirror unit (w=42 l=0.75 at about 17 uA) needs only 0.275 V of vsg at fs_hot, against 0.54 V at tt and 0.74 V at ss_cold. Each pmos line input is a diode taken at the drain of its cascode, which leaves vsg minus the mirror's vds across the input cascode. At fs_hot that is 87 mV against a vdsat of 260 mV. The input cascode runs in triode, its source rises, and the input's vds is 0.188 V where every copy, cascoded from the fixed vcp, has 0.261 V. Every pmos copy then ran 8 % above its input. No value of vcp mends it (`vcpsweep.sh`): at vds near 0.12 V both devices are near triode and 16 mV of difference still gives 7 %.

The zu line of the zp2 chain is the difference of four two-unit copies of about 30 uA each plus a 0.6 ibn standing current, so the 8 % moved its rest from 6.5 to 10.8 uA, and the zl line's from 3.5 to 1.4 uA. The zl gate node lost about 40 % of its gm, the chain lagged more and the oscillator ran slow. The same error raised every pmos copy in zn, which raised the filter's f0 at a given code by about 8 %.

The operating point of the core alone (`opdeck.sh`, schematic, code-32 currents with the oscillator's 1.2 tap, filter wiring), before attempt 2 and with the committed core (attempt 6, whose chain has the wider window of 0.4 ibn). The copy errors are those of xmr3_p and xmr3_n against their inputs xm3i_p and xm3i_n.

| Corner | Copy error, p cell (%), before | after | Copy error, n cell (%), before | after | zu rest (uA), before | after | zl rest (uA), before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 0.74 | 0.07 | 0.71 | 0.11 | 6.46 | 8.12 | 3.47 | 4.82 |
| ss_cold | 0.43 | -0.12 | 0.43 | -0.07 | 5.99 | 7.62 | 3.38 | 4.63 |
| ss_hot | 0.79 | -0.06 | 0.76 | 0.03 | 6.37 | 7.85 | 3.44 | 4.85 |
| ff_cold | 0.80 | 0.18 | 0.76 | 0.20 | 6.68 | 8.46 | 3.49 | 4.82 |
| fs_hot | 8.03 | -0.28 | 8.44 | 1.69 | 10.84 | 6.98 | 1.42 | 5.33 |
| xt_hot_rc_low | 1.53 | -0.07 | 1.58 | 0.20 | 7.03 | 8.05 | 3.27 | 4.95 |
| xsf_cold | 0.44 | -0.08 | 0.44 | -0.05 | 6.47 | 8.19 | 3.18 | 4.43 |
| xsf_hot_rc_low | 0.70 | -0.01 | 0.67 | 0.05 | 6.72 | 8.33 | 3.31 | 4.69 |
| xf_hot_low | 3.94 | -0.26 | 4.24 | 0.70 | 8.75 | 7.88 | 2.47 | 5.04 |
| xs_cold | 0.43 | -0.12 | 0.43 | -0.07 | 5.99 | 7.62 | 3.38 | 4.64 |
| xs_rc_low | 0.43 | -0.12 | 0.43 | -0.07 | 5.99 | 7.62 | 3.38 | 4.64 |
| xf_rc_high | 4.07 | -0.11 | 4.35 | 0.83 | 8.98 | 8.10 | 2.46 | 5.08 |

The chain's rest is still the difference of its copies, so random mismatch of the copies moves it as before. What is gone is the error that every pmos copy shared at the corners with fast pmos and heat.

## Attempts

Every run used one ngspice thread. The schematic ratio runs are `signoff sim runs/ratio/wescaf_ratio.toml ratio --corner CORNER --samples 0 --schematic -j 1 --out build/lag/NAME_CORNER`, the extracted ones the same without `--schematic`, after `make layout extract`. The trim runs are `signoff sim signoff/wescaf.toml trim --corner CORNER --samples 0 -j 1 --out build/lag/NAME_CORNER` (with `runs/crossings/wescaf_crossings.toml` for a crossing corner), and the target count was 115 in all of them. Each variant was applied in a worktree of its own.

### 1. The zu rest alone, at fs_hot (`zu_rest.patch`)

A diagnostic, not a design: xzu_is narrowed from w=48 to w=16.8, so that zu rests at 6.8 uA at fs_hot as at tt. The schematic ratio at fs_hot rose from 0.892 to 0.920 (0.948 at tt). The chain's rest therefore explains about half of the ratio's loss there.

### 2. Copy cascodes from a replica input (`replica.patch`)

The four pmos line inputs keep their cascode bias (now vcpi). Every other pmos cascode takes vcp from a replica line input (xrm with its cascode xrc at ib/2 and ib/4), one copy cascode's vsg (xrq) below the replica's drain, so a copy's source sits at the drain voltage of an input in whatever region the input cascode runs. The copy error at fs_hot fell from 8 % to -1.5 % on the schematic, and the filter's f0 at code 32 fell from 2.272 to 2.080 MHz there.

The trim bench's oscillator, which runs at a largest step of 4 ns, then gave erratic edges: ratios of 1.049 at tt and 1.082 at ff_cold, and steps of 51.5 % and -9.9 % from code 32 to 33. A transient of the same deck at 1 ns and at 0.5 ns gave a steady period of 472 ns, at 2 ns a period jitter of about 5 ns, and at 4 ns periods from 55 to 541 ns, with gear integration as erratic as trapezoidal. Capacitors of 0.2 to 5 pF on the replica's nodes or on vcp, and an RC-filtered ibn for its sinks, changed nothing. With the clamp xzu_cl's gate filtered from vcn, the 4 ns run was again as steady as the old core's (periods 469 to 475 ns). vcn carried 60 mV of ripple at twice the oscillation frequency in the old core too, from the chain's cascodes and clamp, whose drains swing by about 0.6 V when the zu and zl lines cut off.

### 3. A cascode bias of its own for the chain (`chain_bias.patch`)

The chain's nmos cascodes and clamp (xzu_nc, xzuc, xzu_cl, xzl_nc, xzlc, xzp2_nc) move to vcz, a copy of the vcn generator. vcn's ripple in the oscillator fell from 60 to 4 mV, and the trim bench's oscillator at 4 ns was steady again. The replica's input was narrowed from w=14 to w=12 (`repsweep.sh`), which moved its density nearer the p cell's lines in the oscillator and the copy error at fs_hot from -1.5 % to -0.3 % (p cell) and +1.7 % (n cell). One replica cannot null both cells there, because the p cell's lines carry the 1.2 tap in the oscillator.

Schematic, ratio at code 32 and trim:

| Corner | Ratio, before | after | Trim code | f0 (MHz) | Q | THD (%) | Ratio at the code |
|---|---|---|---|---|---|---|---|
| tt | 0.948 | 0.954 | 19 | 1.884 | 1.112 | 0.74 | 0.958 |
| ss_cold | | 0.955 | 27 | 1.891 | 1.076 | 1.27 | 0.958 |
| ss_hot | | 0.960 | 40 | 1.879 | 1.124 | 0.85 | 0.957 |
| ff_cold | 0.939 | 0.943 | 3 | 1.867 | 1.112 | 2.01 | 0.953 |
| fs_hot | 0.892 | 0.978 | 19 | 1.827 | 1.183 | 1.41 | 0.983 |
| xt_hot_rc_low | | | 16 | 1.901 | 1.184 | 0.90 | 0.945 |

The rows of ss_cold, ss_hot and ff_cold, and the trim row of tt, ran with the replica at w=14, the others at w=12. At w=14 fs_hot gave a ratio of 0.994 at code 32 and trimmed to code 19 at 1.802 MHz with Q 1.181. On the schematic the target count of 115 calibrates low, as it is set for the extracted core. Q moved little: 1.189 and 1.202 before at xt_hot_rc_low and fs_hot on the schematic, against 1.273 and 1.232 on the extracted core.

### 4. zn takes 0.95 of ixp

Q on the extracted core of attempt 3 was 1.247 at fs_hot (code 29, target 115), so it still stood at the limit. zn's copies of ixp (xzn_p1 and xzn_n1) were scaled to 0.95 (w=40 nf=4 against 42 nf=3, and w=9.5 against 10). The filter's damping term gains 0.05/(rp c2), which takes about 5 % off Q at every corner. The oscillator's growth margin fell from 1.1 rn/rp - 1 to 1.05 rn/rp - 1 (about 25 to 20 % with the 1.2 tap), and its frequency by about 3 % at every corner.

Extracted core, ratio at code 32:

| Corner | Attempt 3 | Attempt 4 |
|---|---|---|
| tt | 0.9145 | 0.8884 |
| ss_cold | 0.9115 | 0.8858 |
| ss_hot | 0.9227 | 0.8986 |
| ff_cold | 0.9019 | 0.8752 |
| fs_hot | 0.9429 | 0.9251 |

Trim on the extracted core, target 115: tt code 29, 2.0197 MHz, Q 1.099; ss_cold code 39, 2.0425 MHz, Q 1.053, THD 1.818 %; ss_hot code 56, 2.0166 MHz, Q 1.091; ff_cold code 11, 2.0373 MHz, Q 1.105; fs_hot code 30, 1.9461 MHz, Q 1.176; xt_hot_rc_low code 27, 2.0447 MHz, Q 1.208. Attempt 3 had given tt code 27, 1.9648 MHz, Q 1.163, and fs_hot code 29, 1.9156 MHz, Q 1.247.

Not kept: `make ratio-mismatch` (50 samples each at tt and fs_hot) found 3 samples (tt 39, fs_hot 7 and 39) whose oscillator toggled two to four times after the kick and then stopped, so the bench found fewer than 8 periods. The other samples gave a mean of 0.8769 and a sigma of 1.98 % at tt (49 samples) and 0.9288 and 1.67 % at fs_hot (48).

### 5. zp2's gain at 1.15

zp2's copy of the zl line (xzp2_n) became 1.15 units and its standing source 0.345 ibn (xzp2_is w=27.6), so the growth margin is (1.15 - 0.05) rn/rp - 1, as before attempt 4, and with the tap on the n cell the loop stays damped as before.

Extracted core, ratio at code 32:

| Corner | Ratio | Oscillator (MHz) | Filter f0 (MHz) | Step 32 to 33 (%) |
|---|---|---|---|---|
| tt | 0.8853 | 1.8499 | 2.0895 | 1.024 |
| ss_cold | 0.8816 | 1.6799 | 1.9054 | 0.949 |
| ss_hot | 0.8947 | 1.4784 | 1.6524 | 1.043 |
| ff_cold | 0.8710 | 2.3870 | 2.7406 | 1.271 |
| fs_hot | 0.9193 | 1.8246 | 1.9848 | 1.067 |

Trim on the extracted core, target 114:

| Corner | Code | f0 (MHz) | Q | THD (%) | Supply (mA) | Ratio at the code |
|---|---|---|---|---|---|---|
| tt | 29 | 2.0195 | 1.099 | 1.160 | 0.7058 | 0.8854 |
| ss_cold | 39 | 2.0423 | 1.053 | 1.817 | 0.6939 | 0.8774 |
| ss_hot | 56 | 2.0163 | 1.091 | 1.002 | 0.8508 | 0.8895 |
| ff_cold | 11 | 2.0371 | 1.105 | 1.371 | 0.6036 | 0.8758 |
| fs_hot | 30 | 1.9457 | 1.176 | 1.076 | 0.6942 | 0.9206 |

`make crossings` (target 114), trim: xs_cold code 29, 2.0534 MHz, Q 1.072; xf_hot_low 36, 1.9802, 1.167; xs_rc_low 20, 2.0529, 1.092; xf_rc_high 44, 1.9685, 1.149; xt_hot_rc_low 26, 2.0213, 1.206; xsf_cold 63, 1.9032, 0.898 with THD 2.786 %; xsf_hot_rc_low 27, 2.0091, 1.125.

Not kept: the same three mismatch samples as in attempt 4 stopped oscillating. An operating point of tt sample 39 in oscillator mode put zu at 0.530 V against 0.736 V without mismatch, with the zu line near cut-off, so the chain passed only one half of the signal. Sixty mismatch samples of the core alone (`opdeck.sh` with `MC_MM_SWITCH=1`, seeds 1 to 60, schematic, tt) gave:

| Core | zu rest, mean (uA) | sigma | least | zl rest, mean (uA) | sigma | least |
|---|---|---|---|---|---|---|
| before attempt 2 | 6.51 | 2.15 | 1.92 | 3.43 | 1.05 | 0.50 |
| attempt 5 | 5.78 | 2.40 | 1.52 | 3.77 | 1.15 | 1.12 |
| attempt 6 | 7.78 | 2.43 | 3.42 | 4.96 | 1.15 | 2.35 |

The rest of zu was 2.4 sigma from cut-off, against 3.0 before attempt 2. A sensitivity run (each device's delvto moved by 1 mV in turn) spreads zu's mismatch evenly over the second-stage mirrors of the four two-stage lines (xmr3_p, xmr3i_p, xmr4_p, xmr4i_p and those of the n cell), zn's four copies, whose offset sets the DC of ixp - ixn, and zu's own four copies, at 0.2 to 0.4 uA each for an assumed 5 mV um.

### 6. A wider window for the chain (the committed core)

zu's and zl's standing currents rose from 0.6 to 0.8 ibn (xzu_is and xzl_is w=64) and zp2's from 0.345 to 0.46 ibn (xzp2_is w=36.8), so the chain's window and zp2's limit are 0.4 and 0.46 ibn. The rests of zu and zl lie 3.2 and 4.3 sigma from cut-off (table above), and the oscillation's amplitude rises by a third. The target count is 115 again.

Extracted core, ratio at code 32:

| Corner | Ratio | Oscillator (MHz) | Filter f0 (MHz) | Step 32 to 33 (%) |
|---|---|---|---|---|
| tt | 0.8996 | 1.8777 | 2.0872 | 1.026 |
| ss_cold | 0.8967 | 1.7060 | 1.9026 | 0.990 |
| ss_hot | 0.9053 | 1.4941 | 1.6503 | 0.952 |
| ff_cold | 0.8895 | 2.4357 | 2.7383 | 1.123 |
| fs_hot | 0.9262 | 1.8379 | 1.9844 | 0.910 |

Trim on the extracted core, target 115:

| Corner | Code | f0 (MHz) | Q | THD (%) | Supply (mA) | Ratio at the code |
|---|---|---|---|---|---|---|
| tt | 28 | 1.9935 | 1.096 | 1.157 | 0.7057 | 0.9007 |
| ss_cold | 38 | 2.0206 | 1.053 | 1.870 | 0.6950 | 0.8921 |
| ss_hot | 56 | 2.0142 | 1.090 | 1.072 | 0.8580 | 0.8975 |
| ff_cold | 10 | 1.9989 | 1.101 | 1.304 | 0.6021 | 0.8959 |
| fs_hot | 30 | 1.9454 | 1.176 | 1.236 | 0.6991 | 0.9271 |

`make ratio-mismatch` (`-j 5`, 33 minutes of wall time): every one of the 100 samples oscillated. The ratio's mean and sigma are 0.8878 and 1.60 % at tt and 0.9335 and 1.48 % at fs_hot, and 1 and 9 of 50 samples lie outside the band of the target 115 (`doc/ratio_mismatch.md`).

## Files

| File | What it does |
|---|---|
| `opdeck.sh CORNER CDCCC OUT` | operating point of the core alone, with the currents and regions of the chain and the lines |
| `vcpsweep.sh CORNER CDCCC OUT` | the same with vcp forced from 0.9 to 1.35 V, copy error and chain rest at each |
| `repsweep.sh CORNER CDCCC OUT W_RM,W_RC ...` | copy errors and chain rest against the replica's widths |
| `zu_rest.patch`, `replica.patch`, `chain_bias.patch` | attempts 1 to 3 against ip/ of the commit before them; attempt 6 is the commit itself. Attempt 4 is attempt 6 with xzp2_n at 1.1, xzp2_is at 0.33 ibn and xzu_is and xzl_is at 0.6 ibn, and attempt 5 the same with xzp2_n at 1.15 and xzp2_is at 0.345 ibn |

The scripts write the kit header of a corner with runs/review/header.py and a `.spiceinit` with `ngbehavior=hsa` beside the deck.
