vmid output impedance at 2 MHz with the core as its load
.include header.spice
.include @HERE@/loads.spice
.include @ROOT@/ip/cdccc.spice
.include @ROOT@/ip/core.spice
.include @ROOT@/ip/vmid.spice
vddc vddc 0 {vdd}
vddv vddv 0 {vdd}
ibv 0 ibv 10u
xv vmid park vkick ibv vddv 0 vmid
ibp 0 ibp 10.6u
ibn 0 ibn 10.6u
rin nb 0 1meg
cin nb 0 1p
xc nb na vmid zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vddc 0 core
iz 0 vmid dc 0 ac 1
vzn zn na 0
vzp2 zp2 park 0
xl1 zp1 load
xl4 zn2 load
xl5 pcn load
xl6 nc load
xl7 ncmp load
.control
ac lin 1 2meg 2meg
let z = mag(v(vmid))
echo "ZOUT vmid_ohm_2meg=$&z"
.endc
.end
