vmid and park follower loop gain, cut at the shunt gate
.include header.spice
.include @HERE@/loads.spice
.include @ROOT@/ip/cdccc.spice
.include @ROOT@/ip/core.spice
.include @ROOT@/build/runs/vmid_cut_@LOOP@.spice
vddc vddc 0 {vdd}
vddv vddv 0 {vdd}
ibv 0 ibv 10u
xv vmid park vkick ibv vddv 0 vmid
ibp 0 ibp 10.6u
ibn 0 ibn 10.6u
rin nb 0 1meg
cin nb 0 1p
xc nb na vmid zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vddc 0 core
vzn zn na 0
vzp2 zp2 park 0
xl1 zp1 load
xl4 zn2 load
xl5 pcn load
xl6 nc load
xl7 ncmp load
.control
ac dec 50 1k 1g
let t = -v(xv.f@LOOP@)/v(xv.brk)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phase_at_ugf find tph when tdb=0
let pm = 180 + phase_at_ugf
meas ac gain_2meg_db find tdb at=2meg
echo "LOOP ugf=$&ugf pm=$&pm gain_2meg_db=$&gain_2meg_db"
.endc
.end
