rx vs ib
.include header.spice
.include @HERE@/@PARAMS@
.include @HERE@/loads.spice
.include @HERE@/cdccc_cas.spice
.param ib=10.6u
vdd vdd 0 {vdd}
vy y 0 @VY@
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
foreach ibv 5.6u 10.6u 15.5u
alter ibp dc=$ibv
alter ibn dc=$ibv
op
let iq = @m.xc.x3_p.msky130_fd_pr__nfet_01v8_lvt[id]
let idd = -i(vdd)
set siq = $&iq
set sidd = $&idd
alter ix dc=0.2u
op
set sv1 = $&v(xp)
alter ix dc=-0.2u
op
let rp = ($sv1 - v(xp))/0.4u
set srp = $&rp
alter ix dc=0
echo "RX ib=$ibv iq=$siq rp=$srp idd=$sidd"
end
.endc
.end
