# Oscillator start-up under mismatch, design record

Mismatch in the kit is a Vth shift only (nfet lvt 5.456 mV um, pfet lvt 10.89 mV um over sqrt(W L)),
one draw per instance in netlist order. Size changes keep each instance's draw, so a resized
netlist can be compared with the old one seed by seed. Adding or removing devices reshuffles every draw.

Decks in `a/` are the startup bench of sample N (seed N, code 0, tt) with the control section replaced:
`op_*.sp` hold osc high and kick low and print the zp2 chain currents at the operating point,
`tr_*.sp` are the unchanged transient.

## Attempts

| # | Change | Run | Result |
|---|---|---|---|
| 0 | none | `signoff sim ... startup --samples 8` (stopped after samples 1 and 2, both 0.003 us), `a/op_s{1,6,7}.sp`, `a/op_nom.sp` | Nominal osc-mode point already has zu at 2.24 uA against a 1.80 uA standing current (zu_p0 copies i4p 4 % high), zp2 0.42 uA off. Sample 7: zu 4.43 uA, zl and zp2 sinks cut off, zp2 sources a fixed 1.75 uA, loop gain through zp2 is zero. Sample 6: zl_n/zum 0.82 and zp2_n/zlm 0.91, a_zp2 near 0.75 against about 0.87 needed |
| 1 | every nfet lvt mirror unit w=5 l=1 to w=10 l=2 (21 devices) | `a/opn_s{6,7}.sp` | sample 7 zu 3.57 uA, still clipped |
| 2 | as 1, and every pfet lvt mirror unit w=42 l=0.75 nf=3 to w=84 l=1.5 nf=6 (17 devices), `cdccc_attempt1.spice` | `a/opm_s{6,7}.sp`, `a/tr_s{6,7}.sp` | sample 7 zu 3.13 uA, zl 0.31 uA (nearly clipped); sample 6 a_zp2 near 0.86. Both still decay (na 23 to 3 mV pp, 20 to 5 mV pp), toggle_us 1000. Not kept, ip/cdccc.spice restored |
