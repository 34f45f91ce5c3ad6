.subckt comparator in en low ibias out vdd vss

* enable
xen1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min size
xen1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, min size
xlow1n lowb low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min size
xlow1p lowb low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, min size

* bias, 10 uA in, and the range's share of it in range 1
xsw ibias en nbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the input when disabled, 20 mV drop on
xb0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA unit, gm/id 12, l=2 for the copies
xb1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA unit
xb2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA unit
xb3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA unit
xoff1 nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down, min size
xb4 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA unit
xb5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 12, l=2 for the copy
xoff2 pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pull-up, min size

* input stage
xfront in in x nbias pbias enb vdd vss comparator_front

* x lowpass
* The decision compares x with its own lowpass, which is a first-order highpass
* of the ncmp current, so its dc part and the conveyer mirror offsets drop out.
* The corner near 0.5 MHz sits below the slowest oscillator (0.6 MHz) and lets
* xf settle within 2 us of the enable edge. In range 1 five more units move it
* near 44 kHz, below that range's slowest oscillator, and settle within 20 us.
xrf x xf vss sky130_fd_pr__res_high_po_0p35 l=430 $ 400 kohm
xcf xf vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf, with the xda gate near 0.8 pf in all
xcfl0 xf cfl sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ 1.67 pf unit, range 1
xcfl1 xf cfl sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ unit
xcfl2 xf cfl sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ unit
xcfl3 xf cfl sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ unit
xcfl4 xf cfl sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ unit
xcfs cfl lowb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ range switch, well under 1 kohm against 8 pf
xda nref xf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=65 ps=65 $ matches xdy, so the trip point is x equal to xf
xna0 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 uA in six units, l=2 for matching
xna1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xna2 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xna3 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xna4 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xna5 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xoff4 nref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down, min size

* current decision, x copy against its lowpass
xdy y x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=65 ps=65 $ matches the x diode
xdn0 y nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the nref mirror
xdn1 y nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xdn2 y nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xdn3 y nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xdn4 y nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xdn5 y nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xoff3 y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds out low when disabled

* squaring chain
xi1n o1 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.5 limits crowbar current on the slow y edge
xi1p o1 y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.5 limits crowbar current on the slow y edge
xi2n o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min size
xi2p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, min size
xi3n out o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input and wire, l=0.18 keeps out of the model bin (w>=0.84, l<0.18) whose -40 C fit fails Newton at the falling edges
xi3p out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic input and wire

.ends comparator

* regulated cascode input, sense is the amplifier input and is tied to in in normal use
.subckt comparator_front in sense x nbias pbias enb vdd vss
xm1 x g1 in in sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion at the 15 uA standing current, body on source for headroom
xm2 g1 sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 14, its vgs at 2.5 uA sets in near 0.72 V
xload g1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA, l=2 for gain
* The standing 15 uA exceeds the ncmp peak at code 63 (about 8 uA), so xm1
* never cuts off and in stays held.
xsink0 in nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA unit
xsink1 in nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA unit
xsink2 in nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA unit
xsink3 in nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA unit
xsink4 in nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA unit
xsink5 in nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA unit
xdx x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=65 ps=65 $ weak inversion keeps x high enough for xm1
xoff g1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down, min size
xcc g1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF sets the dominant pole, 45 degrees kept up to 1 pF at in
.ends comparator_front
