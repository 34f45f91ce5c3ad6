Rows below Vdsat of the headroom bench's table at xsf_cold, code 63, extracted core (`signoff sim runs/crossings/wescaf_crossings.toml headroom --corner xt_hot_rc_low,xsf_cold --samples 0`).

| Device | Id (uA) | Vds (V) | Vdsat (V) | Margin (V) | Note |
|---|---|---|---|---|---|
| xc.x108 | 3.89 | 0.215 | 0.272 | -0.057 | below vdsat |
| xc.x158 | 11.00 | 0.060 | 0.089 | -0.029 | below vdsat |
| xc.x206 | 14.90 | 0.086 | 0.087 | -0.001 | below vdsat |
| xc.x208 | 14.85 | 0.035 | 0.120 | -0.085 | below vdsat |
| xc.x241 | 3.99 | 0.297 | 0.377 | -0.080 | below vdsat |
| xc.x4 | 14.93 | 0.086 | 0.087 | -0.001 | below vdsat |
| xc.x98 | 11.00 | 0.060 | 0.089 | -0.029 | below vdsat |
| xk.x3 | 6.79 | 0.026 | 0.090 | -0.064 | below vdsat |
