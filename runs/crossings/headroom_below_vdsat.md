Written by headroom_names.py from the headroom runs of `make crossings`.

## xs_cold

| Device | Id (uA) | Vds (V) | Vdsat (V) | Margin (V) | Note |
|---|---|---|---|---|---|
| xc.xconv.xcbpb (xc.x115) | 3.79 | 0.220 | 0.279 | -0.059 | triode by design, counted under its extracted name |
| xc.xconv.xczb (xc.x148) | 3.89 | 0.300 | 0.383 | -0.083 | triode by design, counted under its extracted name |
| xc.xconv.xcbnb (xc.x243) | 3.89 | 0.300 | 0.383 | -0.083 | triode by design, counted under its extracted name |

## xf_hot_low

| Device | Id (uA) | Vds (V) | Vdsat (V) | Margin (V) | Note |
|---|---|---|---|---|---|
| xc.xconv.xcr4i_n (xc.x100) | 21.20 | 0.068 | 0.308 | -0.240 | below vdsat |
| xc.xconv.xcbpb (xc.x115) | 4.06 | 0.336 | 0.459 | -0.123 | triode by design, counted under its extracted name |
| xc.xconv.xczb (xc.x148) | 4.22 | 0.443 | 0.587 | -0.144 | triode by design, counted under its extracted name |
| xc.xconv.xzl_n (xc.x16) | 8.43 | 0.486 | 0.487 | -0.001 | below vdsat |
| xc.xconv.xncmp_nc (xc.x201) | 22.89 | 0.032 | 0.335 | -0.303 | below vdsat |
| xc.xconv.xc3i_p (xc.x214) | 22.43 | 0.073 | 0.308 | -0.235 | below vdsat |
| xc.xconv.xcbnb (xc.x243) | 4.22 | 0.443 | 0.587 | -0.144 | triode by design, counted under its extracted name |
| xc.xconv.xcr4i_p (xc.x38) | 21.89 | 0.071 | 0.308 | -0.237 | below vdsat |
| xc.xconv.xrc (xc.x50) | 4.20 | 0.125 | 0.272 | -0.147 | below vdsat |
| xc.xconv.xc4i_n (xc.x72) | 21.17 | 0.160 | 0.163 | -0.002 | below vdsat |
| xc.xconv.xnc_nc (xc.x82) | 24.65 | 0.166 | 0.172 | -0.006 | below vdsat |
| xc.xconv.xc3i_n (xc.x94) | 23.12 | 0.076 | 0.308 | -0.232 | below vdsat |
| xk.x4 | 11.74 | 0.109 | 0.116 | -0.007 | below vdsat |
| xk.xc3i | 11.49 | 0.018 | 0.232 | -0.214 | below vdsat |
| xk.xcr4i | 11.76 | 0.076 | 0.210 | -0.134 | below vdsat |

## xs_rc_low

| Device | Id (uA) | Vds (V) | Vdsat (V) | Margin (V) | Note |
|---|---|---|---|---|---|
| xc.xconv.xcbpb (xc.x115) | 3.79 | 0.220 | 0.279 | -0.059 | triode by design, counted under its extracted name |
| xc.xconv.xczb (xc.x148) | 3.89 | 0.300 | 0.383 | -0.083 | triode by design, counted under its extracted name |
| xc.xconv.xcbnb (xc.x243) | 3.89 | 0.300 | 0.383 | -0.083 | triode by design, counted under its extracted name |

## xf_rc_high

| Device | Id (uA) | Vds (V) | Vdsat (V) | Margin (V) | Note |
|---|---|---|---|---|---|
| xc.xconv.xcr4i_n (xc.x100) | 21.81 | 0.070 | 0.311 | -0.241 | below vdsat |
| xc.xconv.xcbpb (xc.x115) | 4.14 | 0.338 | 0.462 | -0.124 | triode by design, counted under its extracted name |
| xc.xconv.xczb (xc.x148) | 4.32 | 0.449 | 0.594 | -0.145 | triode by design, counted under its extracted name |
| xc.xconv.xzl_n (xc.x16) | 8.68 | 0.491 | 0.495 | -0.003 | below vdsat |
| xc.xconv.xncmp_nc (xc.x201) | 23.57 | 0.032 | 0.340 | -0.309 | below vdsat |
| xc.xconv.xc3i_p (xc.x214) | 23.18 | 0.075 | 0.310 | -0.236 | below vdsat |
| xc.xconv.xc4i_p (xc.x221) | 22.49 | 0.164 | 0.166 | -0.002 | below vdsat |
| xc.xconv.xcbnb (xc.x243) | 4.32 | 0.449 | 0.594 | -0.145 | triode by design, counted under its extracted name |
| xc.xconv.xzum (xc.x25) | 17.30 | 0.493 | 0.493 | -0.000 | below vdsat |
| xc.xconv.xzn2_nc (xc.x36) | 47.98 | 0.164 | 0.171 | -0.007 | below vdsat |
| xc.xconv.xcr4i_p (xc.x38) | 22.53 | 0.072 | 0.310 | -0.238 | below vdsat |
| xc.xconv.xrc (xc.x50) | 4.28 | 0.126 | 0.274 | -0.149 | below vdsat |
| xc.xconv.xncmp_n0 (xc.x67) | 23.57 | 0.201 | 0.203 | -0.002 | below vdsat |
| xc.xconv.xc4i_n (xc.x72) | 21.78 | 0.159 | 0.165 | -0.006 | below vdsat |
| xc.xconv.xnc_nc (xc.x82) | 25.49 | 0.162 | 0.175 | -0.014 | below vdsat |
| xc.xconv.xc3i_n (xc.x94) | 23.89 | 0.077 | 0.310 | -0.233 | below vdsat |
| xk.xc3i | 12.69 | 0.020 | 0.231 | -0.212 | below vdsat |
| xk.xcr4i | 12.87 | 0.083 | 0.212 | -0.130 | below vdsat |

## xt_hot_rc_low

| Device | Id (uA) | Vds (V) | Vdsat (V) | Margin (V) | Note |
|---|---|---|---|---|---|
| xc.xconv.xcr4i_n (xc.x100) | 21.47 | 0.107 | 0.238 | -0.131 | below vdsat |
| xc.xconv.xcbpb (xc.x115) | 4.02 | 0.319 | 0.437 | -0.118 | triode by design, counted under its extracted name |
| xc.xconv.xczb (xc.x148) | 4.16 | 0.452 | 0.597 | -0.146 | triode by design, counted under its extracted name |
| xc.xconv.xncmp_nc (xc.x201) | 22.15 | 0.038 | 0.295 | -0.257 | below vdsat |
| xc.xconv.xc3i_p (xc.x214) | 21.96 | 0.110 | 0.239 | -0.129 | below vdsat |
| xc.xconv.xcbnb (xc.x243) | 4.16 | 0.452 | 0.597 | -0.146 | triode by design, counted under its extracted name |
| xc.xconv.xcr4i_p (xc.x38) | 21.73 | 0.109 | 0.238 | -0.130 | below vdsat |
| xc.xconv.xrc (xc.x50) | 4.16 | 0.187 | 0.228 | -0.042 | below vdsat |
| xc.xconv.xc3i_n (xc.x94) | 22.21 | 0.111 | 0.239 | -0.128 | below vdsat |
| xk.xc3i | 12.44 | 0.038 | 0.154 | -0.117 | below vdsat |
| xk.xcr4i | 12.60 | 0.140 | 0.170 | -0.030 | below vdsat |

## xsf_cold

| Device | Id (uA) | Vds (V) | Vdsat (V) | Margin (V) | Note |
|---|---|---|---|---|---|
| xc.xconv.xcbpb (xc.x115) | 3.89 | 0.215 | 0.272 | -0.057 | triode by design, counted under its extracted name |
| xc.xconv.xczb (xc.x148) | 3.99 | 0.297 | 0.377 | -0.080 | triode by design, counted under its extracted name |
| xc.xconv.xsk_p (xc.x155) | 12.68 | 0.083 | 0.089 | -0.006 | below vdsat |
| xc.xconv.xsk_n (xc.x18) | 12.68 | 0.083 | 0.089 | -0.006 | below vdsat |
| xc.xconv.xncmp_nc (xc.x201) | 16.35 | 0.046 | 0.114 | -0.068 | below vdsat |
| xc.xconv.xcbnb (xc.x243) | 3.99 | 0.297 | 0.377 | -0.080 | triode by design, counted under its extracted name |
| xk.x3 | 5.62 | 0.019 | 0.094 | -0.075 | below vdsat |
| xk.xps | 8.98 | 0.105 | 0.116 | -0.011 | below vdsat |
| xv.xpfol.xpin | 4.88 | 0.047 | 0.062 | -0.015 | below vdsat |

## xsf_hot_rc_low

| Device | Id (uA) | Vds (V) | Vdsat (V) | Margin (V) | Note |
|---|---|---|---|---|---|
| xc.xconv.xcbpb (xc.x115) | 3.99 | 0.296 | 0.406 | -0.110 | triode by design, counted under its extracted name |
| xc.xconv.xczb (xc.x148) | 4.10 | 0.447 | 0.589 | -0.142 | triode by design, counted under its extracted name |
| xc.xconv.xcr3i_p (xc.x150) | 21.22 | 0.152 | 0.165 | -0.013 | below vdsat |
| xc.xconv.xpcn_nc (xc.x151) | 21.13 | 0.153 | 0.164 | -0.011 | below vdsat |
| xc.xconv.xzp1_nc (xc.x200) | 42.32 | 0.153 | 0.164 | -0.011 | below vdsat |
| xc.xconv.xncmp_nc (xc.x201) | 21.20 | 0.101 | 0.180 | -0.079 | below vdsat |
| xc.xconv.xc4i_p (xc.x221) | 21.13 | 0.151 | 0.164 | -0.013 | below vdsat |
| xc.xconv.xcbnb (xc.x243) | 4.10 | 0.447 | 0.589 | -0.142 | triode by design, counted under its extracted name |
| xc.xconv.xzn2_nc (xc.x36) | 42.37 | 0.153 | 0.164 | -0.011 | below vdsat |
| xc.xconv.xcr3i_n (xc.x5) | 21.24 | 0.152 | 0.165 | -0.012 | below vdsat |
| xc.xconv.xc4i_n (xc.x72) | 21.10 | 0.151 | 0.164 | -0.013 | below vdsat |
| xc.xconv.xnc_nc (xc.x82) | 21.24 | 0.153 | 0.165 | -0.012 | below vdsat |
