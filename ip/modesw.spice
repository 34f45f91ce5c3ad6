.subckt modesw osc kick copy1 zp2 zn nb na park vkick vdd vss

* mode decode
xinv1n oscb osc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min size
xinv1p oscb osc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, min size
xinv2n kickb kick vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives three gate pairs
xinv2p kickb kick vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.1 ps=4.1 $ drives three gate pairs

* filter = nor(osc, kick)
xnor1n filt osc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min size
xnor2n filt kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min size
xnor1p nor1 osc vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.1 ps=4.1 $ two in series
xnor2p filt kick nor1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.1 ps=4.1 $ two in series
xinv3n filtb filt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min size
xinv3p filtb filt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, min size

* oscillator run = nor(oscb, kick)
xnor3n run oscb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min size
xnor4n run kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min size
xnor3p nor2 oscb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.1 ps=4.1 $ two in series
xnor4p run kick nor2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.1 ps=4.1 $ two in series
xinv4n runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min size
xinv4p runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, min size

* copy1 to nb in filter mode
xs1n copy1 filt nb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.9 ps=13.8 $ helps below mid-rail only
xs1p copy1 filtb nb vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=27.5 ps=41.2 $ alone under 2 kohm at 0.85 V, ss_cold

* copy1 to park otherwise
xs2n copy1 filtb park vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ park side, 10 kohm is enough
xs2p copy1 filt park vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.4 $ park side, 10 kohm is enough

* zp2 to park unless the oscillator runs
xs3n zp2 runb park vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ park side, 10 kohm is enough
xs3p zp2 run park vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.4 $ park side, 10 kohm is enough

* zp2 to nb while the oscillator runs
xs4n zp2 run nb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.9 ps=13.8 $ helps below mid-rail only
xs4p zp2 runb nb vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=27.5 ps=41.2 $ alone under 2 kohm at 0.85 V, ss_cold

* zn to na unless kicked
xs5n zn kickb na vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.9 ps=13.8 $ helps below mid-rail only
xs5p zn kick na vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=27.5 ps=41.2 $ alone under 2 kohm at 0.85 V, ss_cold

* zn to park while kicked
xs6n zn kick park vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ park side, 10 kohm is enough
xs6p zn kickb park vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.4 $ park side, 10 kohm is enough

* kick holds na at vkick
xs7n vkick kick na vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.9 ps=13.8 $ helps below mid-rail only
xs7p vkick kickb na vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=27.5 ps=41.2 $ alone under 2 kohm at 1.0 V, ss_cold

.ends modesw
