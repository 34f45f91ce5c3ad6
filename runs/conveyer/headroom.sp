headroom at ss_cold, filter mode at rest
.include header.spice
.include @HERE@/loads.spice
.include @ROOT@/ip/cdccc.spice
.include @ROOT@/ip/core.spice
.include @ROOT@/ip/copier.spice
.include @ROOT@/ip/vmid.spice
vddc vddc 0 {vdd}
vddk vddk 0 {vdd}
vddv vddv 0 {vdd}
ibv 0 ibv 10u
ibk 0 ibk 10u
ibp 0 ibp @IB@
ibn 0 ibn @IB@
xv vmid park vkick ibv vddv 0 vmid
rci cin 0 1meg
cci cin 0 1p
xk cin k1 k2 k3 vmid ibk vddk 0 copier
xlk2 k2 load
xlk3 k3 load
xc nb na vmid zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vddc 0 core
vcopy k1 nb 0
vzn zn na 0
vzp2 zp2 park 0
xl1 zp1 load
xl4 zn2 load
xl5 pcn load
xl6 nc load
xl7 ncmp load
.control
op
echo "nodes: vmid=$&v(vmid) na=$&v(na) nb=$&v(nb) cin=$&v(cin) park=$&v(park) vkick=$&v(vkick)"
show m : id vgs vds vdsat vth > hr_@IB@.txt
.endc
.end
