Rows below Vdsat of the headroom bench's table at xsf_hot_rc_low, code 63, extracted core (`signoff sim runs/crossings/wescaf_crossings.toml headroom --corner xsf_hot_rc_low --samples 0`). The DAC's steering switches are counted as triode by design in this run.

| Device | Id (uA) | Vds (V) | Vdsat (V) | Margin (V) | Note |
|---|---|---|---|---|---|
| xc.x108 | 3.99 | 0.296 | 0.406 | -0.110 | below vdsat |
| xc.x151 | 21.07 | 0.151 | 0.164 | -0.013 | below vdsat |
| xc.x154 | 21.06 | 0.151 | 0.164 | -0.014 | below vdsat |
| xc.x155 | 20.95 | 0.153 | 0.164 | -0.011 | below vdsat |
| xc.x207 | 41.99 | 0.153 | 0.164 | -0.011 | below vdsat |
| xc.x208 | 21.07 | 0.151 | 0.164 | -0.013 | below vdsat |
| xc.x222 | 20.95 | 0.150 | 0.164 | -0.014 | below vdsat |
| xc.x241 | 4.10 | 0.447 | 0.589 | -0.142 | below vdsat |
| xc.x25 | 42.03 | 0.153 | 0.164 | -0.011 | below vdsat |
| xc.x37 | 20.93 | 0.150 | 0.164 | -0.014 | below vdsat |
| xc.x83 | 21.07 | 0.152 | 0.164 | -0.012 | below vdsat |
