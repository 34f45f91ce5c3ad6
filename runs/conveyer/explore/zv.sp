vmid zout
.include header.spice
.include @HERE@/@PARAMS@
.include @HERE@/loads.spice
.include @ROOT@/@CELL@
.include @ROOT@/ip/core.spice
.include @ROOT@/ip/vmid.spice
vdd vdd 0 {vdd}
vddv vddv 0 {vdd}
ibv 0 ibv 10u
xv vmid park vkick ibv vddv 0 vmid
ibp 0 ibp 10.6u
ibn 0 ibn 10.6u
rin nb 0 1meg
cin nb 0 1p
xc nb na vmid zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vdd 0 core
iz 0 vmid dc 0 ac 1
vs3 zn na 0
vs1 zp1 l1 0
vs2 zp2 park 0
vs4 zn2 l4 0
vs5 pcn l5 0
vs6 nc l6 0
vs7 ncmp l7 0
xl1 l1 load
xl4 l4 load
xl5 l5 load
xl6 l6 load
xl7 l7 load
.control
op
print v(vmid) v(park) v(vkick) v(na) v(nb) i(vdd) i(vddv)
ac dec 20 100k 10meg
let z = abs(v(vmid))
meas ac z2m find z at=2meg
meas ac zmax max z
.endc
.end
