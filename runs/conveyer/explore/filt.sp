filter ac
.include header.spice
.include @HERE@/@PARAMS@
.include @HERE@/loads.spice
.include @HERE@/cdccc_cas.spice
.include @ROOT@/ip/core.spice
vdd vdd 0 {vdd}
vmid xn 0 @VY@
ibp 0 ibp @IB@
ibn 0 ibn @IB@
iin 0 nb dc 0 ac 1
rin nb 0 1meg
cin nb 0 1p
xc nb na xn zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vdd 0 core
vs3 zn na 0
vs1 zp1 l1 0
vs2 zp2 l2 0
vs4 zn2 l4 0
vs5 pcn l5 0
vs6 nc l6 0
vs7 ncmp l7 0
xl1 l1 load
xl2 l2 load
xl4 l4 load
xl5 l5 load
xl6 l6 load
xl7 l7 load
.control
op
print v(nb) v(na) v(xn) i(vs3) i(vs1)
ac dec 100 300k 12meg
let mag = abs(i(vs1))
meas ac pk max mag
let lv = pk/sqrt(2)
meas ac fl when mag=lv rise=1
meas ac fh when mag=lv fall=1
let q = sqrt(fl*fh)/(fh-fl)
let f0 = sqrt(fl*fh)
print pk f0 q
.endc
.end
