output gains around rest
.include header.spice
.include @HERE@/loads.spice
.include @ROOT@/ip/cdccc.spice
vdd vdd 0 {vdd}
vy y 0 @VY@
ibp 0 ibp @IB@
ibn 0 ibn @IB@
ix 0 xp 0
ixn 0 xn 0
xc y xp xn zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vdd 0 cdccc
vs1 zp1 l1 0
vs2 zp2 l2 0
vs3 zn l3 0
vs5 pcn l5 0
vs6 nc l6 0
xl1 l1 load
xl2 l2 load
xl3 zn load
xl4 zn2 load
xl5 l5 load
xl6 l6 load
xl7 ncmp load
.control
dc ix -1u 1u 1u
let gzp1 = (i(vs1)[2]-i(vs1)[0])/2u
let gzp2 = (i(vs2)[2]-i(vs2)[0])/2u
let gpcn = (i(vs5)[2]-i(vs5)[0])/2u
echo "P gzp1=$&gzp1 gzp2=$&gzp2 gpcn=$&gpcn zp2rest=$&i(vs2)[1]"
dc ixn -1u 1u 1u
let gzp1 = (i(vs1)[2]-i(vs1)[0])/2u
let gzp2 = (i(vs2)[2]-i(vs2)[0])/2u
let gnc = (i(vs6)[2]-i(vs6)[0])/2u
echo "N gzp1=$&gzp1 gzp2=$&gzp2 gnc=$&gnc"
.endc
.end
