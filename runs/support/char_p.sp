char pmos
.include header.spice
vs s 0 1.8
vg g 0 1.0
vd d 0 1.4
xp1 d g s s sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
xp2 d g s s sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
.control
dc vg 1.4 0.4 -0.02
let i1 = -i(vd)
wrdata dcp.txt v(g) i(vd)
.endc
.end
