y sweep
.include header.spice
.include @HERE@/@PARAMS@
.include @HERE@/loads.spice
.include @ROOT@/@CELL@
.param ib=@IB@
vdd vdd 0 {vdd}
vy y 0 0.9
ibp 0 ibp {ib}
ibn 0 ibn {ib}
ix 0 xp 0
ixn 0 xn 0
xc y xp xn zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vdd 0 cdccc
vs1 zp1 l1 0
vs2 zp2 l2 0
vs3 zn l3 0
vs4 zn2 l4 0
vs5 pcn l5 0
vs6 nc l6 0
vs7 ncmp l7 0
xl1 l1 load
xl2 l2 load
xl3 l3 load
xl4 l4 load
xl5 l5 load
xl6 l6 load
xl7 l7 load
.control
save v(vdd) v(y) v(xp) @m.xc.x3_p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xc.x1_p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xc.x2_p.msky130_fd_pr__pfet_01v8_lvt[id] v(xc.b_p) v(xc.a_p) v(xc.sp3_p) v(xc.sn4_p)
dc vy @YSWEEP@
let iq = @m.xc.x3_p.msky130_fd_pr__nfet_01v8_lvt[id]
let i2 = -@m.xc.x2_p.msky130_fd_pr__pfet_01v8_lvt[id]
let i1 = @m.xc.x1_p.msky130_fd_pr__nfet_01v8_lvt[id]
let vds3 = v(xc.sp3_p) - v(xp)
let vsd4 = v(xp) - v(xc.sn4_p)
let vsrc = v(vdd) - v(xc.b_p)
wrdata ys.txt v(xp) iq i1 i2 vds3 vsd4 vsrc v(xc.a_p)
.endc
.end
