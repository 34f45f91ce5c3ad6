Written by headroom_names.py from the headroom runs of `make crossings`.

## xs_cold

| Device | Id (uA) | Vds (V) | Vdsat (V) | Margin (V) | Note |
|---|---|---|---|---|---|
| xc.xconv.xcbpb (xc.x108) | 3.79 | 0.220 | 0.279 | -0.059 | triode by design, counted under its extracted name |
| xc.xconv.xncmp_nc (xc.x208) | 16.89 | 0.076 | 0.100 | -0.023 | below vdsat |
| xc.xconv.xcbnb (xc.x241) | 3.89 | 0.300 | 0.383 | -0.083 | triode by design, counted under its extracted name |

## xf_hot_low

| Device | Id (uA) | Vds (V) | Vdsat (V) | Margin (V) | Note |
|---|---|---|---|---|---|
| xc.xconv.xcbpb (xc.x108) | 4.06 | 0.336 | 0.459 | -0.123 | triode by design, counted under its extracted name |
| xc.xconv.xc3i_p (xc.x149) | 22.24 | 0.102 | 0.261 | -0.159 | below vdsat |
| xc.xconv.xncmp_nc (xc.x208) | 22.35 | 0.033 | 0.321 | -0.289 | below vdsat |
| xc.xconv.xcbnb (xc.x241) | 4.22 | 0.443 | 0.587 | -0.144 | triode by design, counted under its extracted name |
| xc.xconv.xzn2_nc (xc.x25) | 45.30 | 0.166 | 0.166 | -0.000 | below vdsat |
| xc.xconv.xcr4i_n (xc.x29) | 21.37 | 0.098 | 0.260 | -0.163 | below vdsat |
| xc.xconv.xc4i_n (xc.x37) | 21.34 | 0.161 | 0.163 | -0.001 | below vdsat |
| xc.xconv.xc3i_n (xc.x55) | 22.62 | 0.104 | 0.261 | -0.157 | below vdsat |
| xc.xconv.xnc_nc (xc.x83) | 23.58 | 0.165 | 0.169 | -0.004 | below vdsat |
| xc.xconv.xcr4i_p (xc.x9) | 21.75 | 0.100 | 0.260 | -0.161 | below vdsat |
| xd.xsn0a | 0.16 | 0.003 | 0.283 | -0.280 | below vdsat |
| xd.xsn1a | 0.32 | 0.007 | 0.286 | -0.280 | below vdsat |
| xd.xsn2a | 0.63 | 0.013 | 0.292 | -0.279 | below vdsat |
| xd.xsn3a | 1.26 | 0.025 | 0.303 | -0.278 | below vdsat |
| xd.xsn4a | 2.52 | 0.046 | 0.322 | -0.276 | below vdsat |
| xd.xsn5a | 5.04 | 0.082 | 0.355 | -0.273 | below vdsat |
| xd.xsp0a | 0.16 | 0.003 | 0.283 | -0.280 | below vdsat |
| xd.xsp1a | 0.32 | 0.007 | 0.286 | -0.280 | below vdsat |
| xd.xsp2a | 0.63 | 0.013 | 0.292 | -0.279 | below vdsat |
| xd.xsp3a | 1.26 | 0.025 | 0.303 | -0.278 | below vdsat |
| xd.xsp4a | 2.52 | 0.046 | 0.322 | -0.276 | below vdsat |
| xd.xsp5a | 5.04 | 0.082 | 0.355 | -0.273 | below vdsat |
| xk.x4 | 10.95 | 0.083 | 0.119 | -0.036 | below vdsat |
| xk.xc3i | 10.67 | 0.016 | 0.235 | -0.219 | below vdsat |
| xk.xcr4i | 10.96 | 0.069 | 0.209 | -0.140 | below vdsat |
| xv.xpfol.xpsrc | 4.36 | 0.161 | 0.180 | -0.019 | below vdsat |

## xs_rc_low

| Device | Id (uA) | Vds (V) | Vdsat (V) | Margin (V) | Note |
|---|---|---|---|---|---|
| xc.xconv.xcbpb (xc.x108) | 3.79 | 0.220 | 0.279 | -0.059 | triode by design, counted under its extracted name |
| xc.xconv.xncmp_nc (xc.x208) | 16.89 | 0.075 | 0.100 | -0.025 | below vdsat |
| xc.xconv.xcbnb (xc.x241) | 3.89 | 0.300 | 0.383 | -0.083 | triode by design, counted under its extracted name |

## xf_rc_high

| Device | Id (uA) | Vds (V) | Vdsat (V) | Margin (V) | Note |
|---|---|---|---|---|---|
| xc.xconv.xcbpb (xc.x108) | 4.14 | 0.338 | 0.462 | -0.124 | triode by design, counted under its extracted name |
| xc.xconv.xc3i_p (xc.x149) | 23.01 | 0.104 | 0.263 | -0.159 | below vdsat |
| xc.xconv.xpcn_nc (xc.x155) | 22.38 | 0.164 | 0.166 | -0.002 | below vdsat |
| xc.xconv.xncmp_nc (xc.x208) | 23.04 | 0.033 | 0.329 | -0.296 | below vdsat |
| xc.xconv.xc4i_p (xc.x222) | 22.38 | 0.163 | 0.166 | -0.003 | below vdsat |
| xc.xconv.xcbnb (xc.x241) | 4.32 | 0.449 | 0.594 | -0.145 | triode by design, counted under its extracted name |
| xc.xconv.xzn2_nc (xc.x25) | 46.80 | 0.162 | 0.169 | -0.007 | below vdsat |
| xc.xconv.xcr4i_n (xc.x29) | 22.01 | 0.099 | 0.263 | -0.164 | below vdsat |
| xc.xconv.xc4i_n (xc.x37) | 21.98 | 0.160 | 0.165 | -0.005 | below vdsat |
| xc.xconv.xc3i_n (xc.x55) | 23.41 | 0.107 | 0.264 | -0.157 | below vdsat |
| xc.xconv.xnc_nc (xc.x83) | 24.42 | 0.161 | 0.172 | -0.011 | below vdsat |
| xc.xconv.xcr4i_p (xc.x9) | 22.41 | 0.101 | 0.263 | -0.162 | below vdsat |
| xd.xsn0a | 0.16 | 0.004 | 0.263 | -0.259 | below vdsat |
| xd.xsn1a | 0.32 | 0.007 | 0.266 | -0.259 | below vdsat |
| xd.xsn2a | 0.63 | 0.014 | 0.272 | -0.258 | below vdsat |
| xd.xsn3a | 1.27 | 0.027 | 0.284 | -0.257 | below vdsat |
| xd.xsn4a | 2.53 | 0.050 | 0.305 | -0.255 | below vdsat |
| xd.xsn5a | 5.07 | 0.088 | 0.340 | -0.252 | below vdsat |
| xd.xsp0a | 0.16 | 0.004 | 0.263 | -0.259 | below vdsat |
| xd.xsp1a | 0.32 | 0.007 | 0.266 | -0.259 | below vdsat |
| xd.xsp2a | 0.63 | 0.014 | 0.272 | -0.258 | below vdsat |
| xd.xsp3a | 1.27 | 0.027 | 0.284 | -0.257 | below vdsat |
| xd.xsp4a | 2.53 | 0.050 | 0.305 | -0.255 | below vdsat |
| xd.xsp5a | 5.07 | 0.088 | 0.340 | -0.252 | below vdsat |
| xk.xc3i | 12.39 | 0.019 | 0.232 | -0.213 | below vdsat |
| xk.xcr4i | 12.62 | 0.081 | 0.212 | -0.132 | below vdsat |
| xv.xpfol.xpsrc | 4.39 | 0.157 | 0.182 | -0.025 | below vdsat |
