thd of zp1 at f0 with a 5 uA peak input
.include header.spice
.include @HERE@/loads.spice
.include @ROOT@/ip/cdccc.spice
.include @ROOT@/ip/core.spice
.include @ROOT@/ip/vmid.spice
.param fin=@FIN@
vddc vddc 0 {vdd}
vddv vddv 0 {vdd}
ibv 0 ibv 10u
ibp 0 ibp @IB@
ibn 0 ibn @IB@
vmidsrc vmid 0 0.9077
vparksrc park 0 0.9077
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
tran 1n @TSTOP@ @TSTART@ 1n
linearize i(vbp)
fourier @FIN@ i(vbp)
.endc
.end
