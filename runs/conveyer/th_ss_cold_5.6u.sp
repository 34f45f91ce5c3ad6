thd of zp1 at f0 with a 5 uA peak input
.include /tmp/wescaf/header_ss_cold.spice
.include loads.spice
.include /work/main/ip/cdccc.spice
.include /work/main/ip/core.spice
.include /work/main/ip/vmid.spice
.param fin=1.17083E+06
vddc vddc 0 {vdd}
vddv vddv 0 {vdd}
ibv 0 ibv 10u
ibp 0 ibp 5.6u
ibn 0 ibn 5.6u
xv vmid park vkick ibv vddv 0 vmid
iin 0 nb dc 0 sin(0 5u {fin} 0)
rin nb 0 1meg
cin nb 0 1p
xc nb na vmid zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vddc 0 core
vzn zn na 0
vbp zp1 l1 0
vzp2 zp2 park 0
xl1 l1 load
xl4 zn2 load
xl5 pcn load
xl6 nc load
xl7 ncmp load
.options reltol=1e-4
.control
save i(vbp) v(na) v(nb)
tran 1n 1.366551933243938e-05 5.124569749664768e-06 1n
linearize i(vbp)
fourier 1.17083E+06 i(vbp)
.endc
.end
