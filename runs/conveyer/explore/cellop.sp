cell op
.include header.spice
.include @HERE@/@PARAMS@
.include @HERE@/loads.spice
.include @HERE@/cdccc_par.spice
.param vy=0.9 ib=10.6u
vdd vdd 0 {vdd}
vy y 0 {vy}
ixn 0 xn 0
ibp 0 ibp {ib}
ibn 0 ibn {ib}
ix 0 xp 0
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
op
print v(xp) v(xc.a_p) v(xc.b_p) v(xc.sp3_p) v(xc.sn4_p) v(xc.pb_p) v(ibp) v(xc.zd) v(xc.rn3_p) v(xc.rp4_p)
print i(vdd) v(xn) i(vs1) i(vs2) i(vs3) i(vs5) i(vs6)
print @m.xc.x3_p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xc.x4_p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xc.x1_p.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xc.x3_p.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xc.x3_p.msky130_fd_pr__nfet_01v8_lvt[gmbs] @m.xc.x4_p.msky130_fd_pr__pfet_01v8_lvt[gm]
dc ix -15u 15u 0.5u
let rp = deriv(v(xp))
let iout1 = i(vs1)
let iout3 = i(vs3)
print rp[30] v(xp)[30] iout1[0] iout1[30] iout1[60] iout3[0] iout3[60] i(vs2)[0] i(vs2)[30] i(vs2)[60] i(vs5)[0] i(vs5)[60]
.endc
.end
