fvf loop gain
.include header.spice
.include @HERE@/@PARAMS@
.include @HERE@/loads.spice
.include @ROOT@/@CELL@
.include @ROOT@/ip/core.spice
.include @ROOT@/@VMID@
vdd vdd 0 {vdd}
vddv vddv 0 {vdd}
ibv 0 ibv 10u
xv vmid park vkick ibv vddv 0 vmid
ibp 0 ibp 10.6u
ibn 0 ibn 10.6u
rin nb 0 1meg
cin nb 0 1p
xc nb na vmid zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vdd 0 core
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
ac dec 50 1k 1g
let t = -v(xv.f@LOOP@)/v(xv.brk)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac pm find tph when tdb=0
meas ac dcgain find tdb at=1k
meas ac t2m find tdb at=2meg
print dcgain ugf pm t2m
wrdata bode.txt tdb tph
.endc
.end
