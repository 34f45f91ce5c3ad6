# Conveyer blocks, design record

This folder holds the scratch benches and results for cdccc, core, copier and vmid, and the
record of each design attempt. Bias currents come from ideal sources here; every output drives a
20 uA lvt NMOS load (`loads.spice`). `verify.sh` reruns the filter, THD, oscillator and headroom
runs, `calpoint.sh` the runs at the bias that puts f0 near 2.00 MHz. `explore/` holds the early
parameterised netlists and sweeps.

## Design as it stands

Each translinear cell is gate-input: y drives an NMOS follower (x1, deep n-well, body on source)
and a PMOS follower (x2, well on source). Their sources drive the output pair at x (x3 NMOS in deep
n-well, x4 PMOS with its well on x). The output pair's drain currents are sensed by wide-swing
cascoded mirror inputs (the sense node stays one Vsg below vdd), then copied 1:1. I3 and I4 are each
remirrored once to give sink and source lines of both signs. Every output has an NMOS and a PMOS
cascode biased so that all mirror devices sit at the same 0.2 to 0.3 V. zp2 is a two-sided class-A
copy: it follows Ixp - Ixn within +-0.3 IBn.

vmid is a replica of the x branch (a PMOS diode at sense-mirror density from vdd, and a PMOS diode
at output-device density to ground), averaged by two 400 kohm res_high_po and filtered by 12 pF
(pole near 63 kHz). A level-shift diode matched to the follower inputs lifts it onto the gates of
two flipped voltage followers (vmid, park). vkick is park plus 10 uA in 15 kohm.

## Attempts

| # | Change | Run | Result | Next |
|---|---|---|---|---|
| 1 | Diode sensing, bodies on vss, L=0.5 PMOS mirrors | explore/cellop.sp | Iq only 0.2 to 0.5 of IB and strongly corner dependent (body effect on x3); output offsets up to 7.5 uA (CLM of L=0.5 PMOS) | body on source for x1 and x3; cascoded mirrors |
| 2 | Body on source, wider x4 and sense mirror | explore/ysweep.sp, window.sh | x window at ss_cold code 63 about 100 mV, centred near vdd/2 at every corner | replica of the x branch for vmid |
| 3 | Wide-swing cascoded sensing and outputs | explore/filter runs | tt f0 2.05 MHz, Q 1.07; rest offsets 0.25 uA | keep |
| 4 | vmid with level shift into the divider tap | explore/vm.sp | vmid 40 mV high (narrow-device sink mismatch) | twin mirror returns the shift current |
| 5 | FVF uncompensated, then 10 pF output cap with an RC phase-advance zero | explore/comp_try.sh | PM fine, but 10 pF is 8 kohm at 2 MHz (arithmetic slip), Zout about 600 ohm | compensate at the shunt gate instead |
| 6 | 0.15 pF at the shunt gate, 10 uA/40 uA follower, 5 pF on the gates | fvf_loops.sp, vmid_zout.sp | PM 50 to 58 deg, Zout 37 to 65 ohm | keep |
| 7 | Cascode L=0.5, mirror vds 0.18 V | gain_chk.sp | copies 3 to 11 percent high, THD 2.9 percent at tt | cascodes L=1, mirror vds 0.25 V |
| 8 | Oscillator with one-sided class-A zp2 | osc.sp | latch at ss_cold, ff_cold and tt code 0 after the 150 mV kick (na to the rail, zp2 sinking 68 uA) | two-sided limit on zp2 |
| 9 | Two-sided zp2 | osc.sp, latch nodesets | oscillates at every corner and code, steady amplitude, no latch found | keep |
| 10 | x3/x1 resized to balance the curvatures of x3 and x4 | cellnl.sp, thd.sp | static HD2 0.1 to 0.3 percent; THD near 2 MHz under 1.7 percent | keep |
| 11 | Copier x sits 80 mV above vmid at ss_cold | copier_ac.sp | x3 of the copier below vdsat | three-unit sense input on the copier |
| 12 | vmid 20 mV lower (replica top diode at twice the density) | headroom.sp | x3 and sink margins balanced at ss_cold | keep |
| 13 | x1, x3 at L=2, follower PMOS bias at L=4 | mismatch.sp | sigma(Rn/Rp) 4.6 to 3.6 percent at code 0, 2.7 percent at code 32 | keep |

## Results (last run)

Filter mode, input into nb through 1 Mohm and 1 pF, xn at vmid from the vmid block.

| Corner | f0 at 5.6 / 10.6 / 15.5 uA (MHz) | Q at 5.6 / 10.6 / 15.5 uA | THD at f0, 5 uA peak |
|---|---|---|---|
| tt | 1.309 / 2.152 / 2.819 | 1.075 / 1.091 / 1.103 | 2.67 / 0.52 / 0.56 % |
| ss_cold | 1.171 / 1.947 / 2.439 | 1.054 / 1.053 / 1.025 | 3.04 / 1.13 / 1.61 % |
| ss_hot | 1.052 / 1.691 / 2.137 | 1.068 / 1.076 / 1.074 | 1.97 / 0.49 / 0.17 % |
| ff_cold | 1.691 / 2.832 / 3.767 | 1.084 / 1.105 / 1.125 | 3.09 / 0.38 / 0.45 % |

At the bias that puts f0 near 2.00 MHz (`cal_results.txt`): THD 0.47 % (tt, 9.65 uA), 1.22 %
(ss_cold, 11.1 uA), 0.23 % (ss_hot, 13.9 uA), 1.65 % (ff_cold, 6.9 uA), Q 1.05 to 1.09.

k at tt from f0: 0.78 between 5.6 and 10.6 uA, 0.71 between 10.6 and 15.5 uA.

Oscillator (zp2 to nb, IBp = 1.2 IBn, na held at vkick for 2 us, then released), frequency over
10 cycles after 18 us, na amplitude equal in the 10 to 15 us and 25 to 30 us windows:

| Corner | fosc at 5.6 / 10.6 / 15.5 uA (MHz) | fosc / f0 |
|---|---|---|
| tt | 1.273 / 2.082 / 2.701 | 0.972 / 0.968 / 0.958 |
| ss_cold | 1.154 / 1.902 / 2.362 | 0.986 / 0.977 / 0.969 |
| ss_hot | 1.024 / 1.632 / 2.030 | 0.974 / 0.965 / 0.950 |
| ff_cold | 1.634 / 2.723 / 3.597 | 0.967 / 0.962 / 0.955 |

The ratio is below the small-signal 1.2^(k/2) because the limit cycle is set by zp2 clipping at
0.3 IBn, which lowers the effective zp2 gain to about 0.87 and the frequency with it.

Supply at tt, IB = 10.6 uA: cdccc 307 uA, copier 99 uA, vmid 94 uA, 500 uA in all.

vmid and park followers (`fvf_results.txt`): phase margin 50 to 58 deg at every corner, vmid output
impedance at 2 MHz 49 ohm (tt), 45 (ss_cold), 65 (ss_hot), 37 (ff_cold).

Copier at 10 uA: gain 1.00 at 2 MHz, input resistance 2.4 to 3.2 kohm over corners.

Mismatch (`mismatch.sp`, 30 seeds at tt): sigma(Rn/Rp) 3.6 % at 5.6 uA, 2.7 % at 10.6 uA.

Headroom at ss_cold: `headroom_ss_cold.txt`. Least margin 28 mV (x3 and the follower sinks at code
63), 53 mV at code 0.

Step bench (`signoff sim signoff/wescaf.toml step --corner C`, whole analog top with the DAC at
N = 36, logs `step_C.log`):

| Corner | step_max_pct | f0_mid_mhz | f0_code0_mhz | f0_code63_mhz |
|---|---|---|---|---|
| tt | 2.258 | 2.178 | 1.3231 | 2.8439 |
| ss_cold | 2.403 | 1.9561 | 1.1713 | 2.457 |
| ss_hot | 2.187 | 1.7051 | 1.0617 | 2.1449 |
| ff_cold | 2.343 | 2.8807 | 1.7171 | 3.8196 |

## Open points

- THD at code 0 (5.6 uA) is 2.0 to 3.1 percent at every corner. It is under 2 percent wherever f0
  is near 2.00 MHz, which is where the specification measures it.
- Oscillator to filter ratio spans 0.950 to 0.986 over corners and codes (3.6 percent), wider than
  the 1.5 percent share in the calibration budget.
- vmid output impedance at 2 MHz is 65 ohm at ss_hot (49 ohm at tt).
- sigma(Rn/Rp) at code 0 is 3.6 percent, at the edge of the 3.5 percent target.
- x1 and x3 of every cell, and the follower inputs of vmid, have their body on their source, so
  they need their own deep n-well in layout.
