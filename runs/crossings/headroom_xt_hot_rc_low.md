Rows below Vdsat of the headroom bench's table at xt_hot_rc_low, code 63, extracted core (`signoff sim runs/crossings/wescaf_crossings.toml headroom --corner xt_hot_rc_low,xsf_cold --samples 0`).

| Device | Id (uA) | Vds (V) | Vdsat (V) | Margin (V) | Note |
|---|---|---|---|---|---|
| xc.x108 | 4.02 | 0.319 | 0.437 | -0.118 | below vdsat |
| xc.x149 | 21.79 | 0.158 | 0.213 | -0.055 | below vdsat |
| xc.x208 | 21.87 | 0.046 | 0.263 | -0.217 | below vdsat |
| xc.x241 | 4.16 | 0.452 | 0.597 | -0.146 | below vdsat |
| xc.x29 | 21.49 | 0.156 | 0.212 | -0.056 | below vdsat |
| xc.x55 | 21.90 | 0.159 | 0.213 | -0.054 | below vdsat |
| xc.x9 | 21.60 | 0.156 | 0.212 | -0.056 | below vdsat |
| xd.xsn0a | 0.16 | 0.006 | 0.200 | -0.194 | below vdsat |
| xd.xsn1a | 0.31 | 0.011 | 0.204 | -0.193 | below vdsat |
| xd.xsn2a | 0.63 | 0.021 | 0.213 | -0.192 | below vdsat |
| xd.xsn3a | 1.26 | 0.038 | 0.228 | -0.191 | below vdsat |
| xd.xsn4a | 2.51 | 0.066 | 0.254 | -0.188 | below vdsat |
| xd.xsn5a | 5.02 | 0.110 | 0.294 | -0.184 | below vdsat |
| xd.xsp0a | 0.16 | 0.006 | 0.200 | -0.194 | below vdsat |
| xd.xsp1a | 0.31 | 0.011 | 0.204 | -0.193 | below vdsat |
| xd.xsp2a | 0.63 | 0.021 | 0.213 | -0.192 | below vdsat |
| xd.xsp3a | 1.26 | 0.038 | 0.228 | -0.191 | below vdsat |
| xd.xsp4a | 2.51 | 0.066 | 0.254 | -0.188 | below vdsat |
| xd.xsp5a | 5.02 | 0.110 | 0.294 | -0.184 | below vdsat |
| xk.xc3i | 12.17 | 0.036 | 0.155 | -0.118 | below vdsat |
| xk.xcr4i | 12.37 | 0.138 | 0.170 | -0.032 | below vdsat |
