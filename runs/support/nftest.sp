nf test
.include header.spice
vs s 0 1.8
ib1 g1 0 0.15625u
x1 g1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
ib2 g2 0 10u
x2 g2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=64 ad=18.56 as=18.56 pd=165 ps=165
ib3 g3 0 10u
x3 g3 g3 s s sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=165 ps=165
ib4 g4 0 10u
x4 g4 g4 s s sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=8 ad=2.32 as=2.32 pd=20 ps=20
ib5 g5 0 1.25u
x5 g5 g5 s s sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=8 ad=2.32 as=2.32 pd=20 ps=20
.control
op
print v(g1) v(g2) v(g3) v(g5)
.endc
.end
