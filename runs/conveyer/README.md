# Conveyer blocks, design record

This folder holds the scratch benches and results for cdccc, core, copier and vmid, and the
record of each design attempt. Bias currents come from ideal sources here, and every output drives a
20 uA lvt NMOS load (`loads.spice`). Each deck takes the corner and its values on the command line of
`runs/deck.sh`. `verify.sh` reruns the filter, THD, oscillator and headroom runs, and `calpoint.sh`
the runs at the bias that puts f0 near 2.00 MHz. `explore/` holds the early parameterised netlists
and sweeps.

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

## Decks

Every deck includes `header.spice`, which `runs/deck.sh` writes for the corner, and is run from the
project's root as `runs/deck.sh runs/conveyer/DECK CORNER NAME=VALUE ...`. Corners are tt, ss_cold,
ss_hot and ff_cold unless a row names one. Logs and dumps land in `build/runs/DECK_CORNER/`. A row
that names a patch was run in a scratch worktree with that patch applied (`git worktree add`, then
`git apply PATCH`), so that `@ROOT@/ip/...` reads the attempt.

| Deck | Corners | Values | Former file |
|---|---|---|---|
| copier_ac.sp | all four | none | ca_C.sp |
| copier_ac.sp | ss_hot | none, with attempt11_copier_x1_body_vss.patch (dump in `cat_dump.txt`) | cat.sp |
| filter_ac.sp | all four | IBS="5.6u 10.6u 15.5u" (verify.sh) | fa_C.sp |
| filter_ac.sp | tt / ss_cold / ss_hot / ff_cold | IBS=9.651u / 11.092u / 13.918u / 6.893u (calpoint.sh) | cal_C.sp |
| filter_ac.sp | tt | IBS=10u | fx.sp |
| filter_ac.sp | tt | IBS=10.6u | final_check.sp |
| ln.sp | ss_cold | none | |
| thd.sp | all four | FIN from filter_ac, IB, AMP=5u, TSTOP=16/FIN, TSTART=6/FIN (verify.sh) | th_C_IB.sp |
| thd.sp | tt / ss_cold / ss_hot / ff_cold | FIN=2.00545E+06 / 2.00934E+06 / 2.01294E+06 / 2.00814E+06 at the calpoint.sh IB, AMP=5u | calthd_C.sp |
| thd.sp | tt | FIN=2.01304E+06 IB=10u AMP=5u TSTOP=7.94817788022096e-06 TSTART=2.98056670508286e-06 | thx.sp |
| thd.sp | ss_cold | FIN=1.983e6 IB=12.9u AMP=5u TSTOP=8.07e-6 TSTART=3.03e-6 | thsc.sp |
| thd.sp | tt | FIN=2.05e6 IB=10.6u AMP=2.5u TSTOP=7.804878048780487e-06 TSTART=2.926829268292683e-06 | th_half.sp |
| thd.sp | tt | FIN=2.0497e6 IB=10.6u AMP=5u TSTOP=7.806e-6 TSTART=3.903e-6 (it ran with a 2 ns step) | th_tt.sp |
| th_ideal.sp | tt | FIN=2.05e6 IB=10.6u TSTOP=7.804878048780487e-06 TSTART=2.926829268292683e-06 | |
| osc.sp | all four | IB=5.6u, 10.6u, 15.5u, LAST=11 (verify.sh) | os_C_IB.sp |
| osc.sp | tt | IB=10.6u LAST=21, with attempt10_x1_w8_x3_w10p5.patch | os_is01.sp |
| os_kick.sp | tt | IB=10.6u | |
| os_kick.sp | tt | IB=5.6u (it also wrote the waveforms to osc_dbg.txt) | od.sp |
| osc_small.sp | tt | IB=10.6u | oss.sp |
| headroom.sp | ss_cold | IB=15.5u, 5.6u (verify.sh), 12.9u | hr_IB.sp, hr.sp |
| mismatch.sp | tt | IB=10.6u, 5.6u | mm10.sp, mm5.sp |
| mismatch.sp | tt | IB=5.6u, with attempt13_x1_x3_l2.patch (`mm_l2.txt`) | mm.sp |
| cellnl.sp | tt | VY=0.97 IB=5.6u, with attempt13_x1_x3_l2.patch | cn.sp |
| dcnl.sp, trnl.sp, latch.sp | tt | none | |
| gain_chk.sp | tt | none, and again with attempt7_cascode_l1.patch | gc2.sp |
| gains.sp | ff_cold | VY=0.99 IB=10.6u | gn.sp |
| fvf_loops.sp | all four | LOOP=vmid, LOOP=park, after `make_cut.py LOOP` | fl.sp (ff_cold, park) |
| vmid_zout.sp | all four | none | vz.sp (ff_cold) |
| char.sp | all four | none | char_C.sp |
| rout.sp | tt | WN=3 L=0.5 WP=8 | r1.sp |
| explore/vm.sp | all four | none | vm_C.sp |
| explore/vm.sp | ff_cold | none, with attempt12_vmid_top_one_density.patch (`vm_dump.txt` here) | vmt.sp |

mismatch.sp includes `runs/support/mc/header_mismatch.spice` (tt with MC_MM_SWITCH=1) in place of `header.spice`,
so it runs at tt whatever corner is given. fvf_loops.sp includes the cut copy of vmid that
`make_cut.py vmid` or `make_cut.py park` writes to `build/runs/`.

Decks of `explore/`, all with PARAMS=params8.spice and IB=10.6u unless a row says otherwise:

| Deck | Corners | Values | Former file |
|---|---|---|---|
| cellop.sp | all four | PARAMS=params1.spice | cellop_C.sp |
| cellop.sp | tt | PARAMS=params3.spice (it printed all seven output currents) | co.sp |
| cop.sp | tt / ss_cold | PARAMS=params4.spice VY=0.915 / 0.745 VZN=0 | cop_C.sp |
| filt.sp | tt / ss_cold / ss_hot / ff_cold | VY=0.955 / 0.745 / 0.95 / 0.98 (ss_cold also wrote `fop_dump.txt`) | f_C.sp |
| ffilt.sp | all four | CELL=runs/conveyer/explore/cdccc_cas.spice VMID=ip/vmid.spice | ff_C.sp |
| ffilt.sp | all four | CELL=ip/cdccc.spice VMID=ip/vmid.spice | ffip_C.sp |
| rx.sp | tt / ss_cold / ss_hot / ff_cold | VY=0.915 / 0.745 / 0.90 / 0.94 | rx_C.sp, rxc.sp |
| ysweep.sp | all four | IB=5.6u, 15.5u, CELL=runs/conveyer/explore/cdccc_cas.spice YSWEEP="0.5 1.2 0.01" (window.sh) | ys_C_IB.sp |
| ysweep.sp | ss_cold | PARAMS=params2.spice CELL=runs/conveyer/explore/cdccc_par.spice IB=15.5u YSWEEP="0.6 1.1 0.025" | ys.sp |
| zv.sp | tt, ss_cold, ss_hot, ff_cold | CELL=runs/conveyer/explore/cdccc_cas.spice (tt also measured zna and z100k) | zv_C.sp |
| zv.sp | ff_cold | CELL=ip/cdccc.spice | zvf.sp |
| zv.sp | ss_hot | CELL=runs/conveyer/explore/cdccc_cas.spice, with attempt6_vmid_follower_x2.patch | zvv2.sp |
| zv.sp | ff_cold | CELL=runs/conveyer/explore/cdccc_cas.spice, with attempt6_vmid_cc_0p2p.patch | zvv3.sp |
| loop.sp | tt | CELL=runs/conveyer/explore/cdccc_cas.spice VMID=ip/vmid.spice LOOP=vmid, with attempt6_final_cut_vmid.patch | lp.sp |
| hop.sp | ss_cold | VY=0.745 | h1.sp, h2.sp |
| zv2.sp, zv3.sp, zv4.sp, cm.sp | tt | none | |

`comp_try.sh` runs loop.sp on a copy of `ip/vmid.spice` with extra parts, written to
`build/runs/vmid_brk_try.spice`, and `window.sh` runs ysweep.sp. zv5.sp and cmt.sp include nothing
and run on plain ngspice.

The decks written by scripts were removed from this folder: `verify.sh` wrote fa_C.sp, th_C_IB.sp,
os_C_IB.sp and hr_IB.sp, `calpoint.sh` wrote cal_C.sp and calthd_C.sp, `make_cut.py` wrote
vmid_cut_vmid.spice and vmid_cut_park.spice, and in `explore/`, `window.sh` wrote ys_C_IB.sp and
`comp_try.sh` wrote lpt.sp and vmid_brk_try.spice. Both scripts now call `runs/deck.sh` and keep
only the result text files here.

## Attempt patches

Earlier versions of the blocks are kept as patches against the present `ip/`, each with two comment
lines that name the attempt. They apply with `git apply` in a scratch worktree.

| Patch | Block | Attempt |
|---|---|---|
| explore/attempt5_output_cap_cut_vmid.patch | vmid | 5 |
| explore/attempt6_gate_cc_0p1p.patch | vmid | 6 |
| explore/attempt6_park_cc_0p2p.patch, explore/attempt6_park_cc_0p2p_cut_vmid.patch, explore/attempt6_park_cc_0p2p_cut_park.patch | vmid | 6 |
| explore/attempt6_vmid_follower_x2.patch, explore/attempt6_vmid_follower_x2_cut_vmid.patch, explore/attempt6_vmid_follower_x2_cut_park.patch | vmid | 6 |
| explore/attempt6_vmid_cc_0p2p.patch, explore/attempt6_vmid_cc_0p2p_cut_vmid.patch | vmid | 6 |
| explore/attempt6_final_cut_vmid.patch, explore/attempt6_final_cut_park.patch | vmid | 6 |
| explore/attempt7_cascode_l0p5.patch | cdccc | 7 |
| attempt7_cascode_l1.patch | cdccc | 7 |
| attempt10_x1_w8_x3_w10.patch, attempt10_x1_w8_x3_w10p5.patch, attempt10_x1_w5p5_x3_w9.patch, attempt10_x1_w5_x3_w7.patch | cdccc | 10 |
| explore/attempt11_copier_one_unit.patch, attempt11_copier_x1_w8.patch, attempt11_copier_x1_body_vss.patch | copier | 11 |
| attempt12_vmid_top_one_density.patch | vmid | 12 |
| attempt13_x1_x3_l2.patch | cdccc | 13 |

The vmid patches put the followers back inline in the vmid subcircuit, because they were written
before the followers became the vmid_follower and park_follower subcircuits. The cdccc patches also
take out the zp2 chain and the later changes of `ip/cdccc.spice`.

## Check at tt on the present ip/

| Deck | Values | Result |
|---|---|---|
| copier_ac.sp | none | gain 1.002, rin 2721 ohm |
| filter_ac.sp | IBS=10.6u | f0 2.207 MHz, Q 1.136 |
| thd.sp | FIN=2.20724e6 IB=10.6u AMP=5u | THD 0.566 % |
| vmid_zout.sp | none | 51.4 ohm at 2 MHz |
| osc.sp | IB=10.6u LAST=11 | fosc 2.131 MHz, na amplitude steady (29.3 mV pp in both windows) |
| mismatch.sp | IB=10.6u | sigma(Rn/Rp) 3.1 % over 30 seeds |

The figures differ from the tables above because `ip/` has changed since those runs. fvf_loops.sp
does not run against the present ip/ since `make_cut.py` looks for the shunt devices in the vmid
subcircuit, and they now sit in the vmid_follower and park_follower subcircuits. The other decks
were not run after the change to `runs/deck.sh`.
