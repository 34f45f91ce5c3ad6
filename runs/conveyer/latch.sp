latched state search
.include header.spice
.include @HERE@/loads.spice
.include @ROOT@/ip/cdccc.spice
.include @ROOT@/ip/core.spice
.include @ROOT@/ip/vmid.spice
vddc vddc 0 {vdd}
vddv vddv 0 {vdd}
ibv 0 ibv 10u
ibp 0 ibp 6.72u
ibn 0 ibn 5.6u
xv vmid park vkick ibv vddv 0 vmid
xc nb na vmid zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vddc 0 core
vzn zn na 0
vzp2 zp2 nb 0
vbp zp1 l1 0
xl1 l1 load
xl4 zn2 load
xl5 pcn load
xl6 nc load
xl7 ncmp load
.nodeset v(na)=1.7 v(nb)=0.25
.control
op
echo "LATCH na=$&v(na) nb=$&v(nb) izn=$&i(vzn) izp2=$&i(vzp2) a_p=$&v(xc.xconv.a_p) b_p=$&v(xc.xconv.b_p) a_n=$&v(xc.xconv.a_n) b_n=$&v(xc.xconv.b_n) sp3_n=$&v(xc.xconv.sp3_n) sp3_p=$&v(xc.xconv.sp3_p) sn4_p=$&v(xc.xconv.sn4_p) zd=$&v(xc.xconv.zd)"
show m : id vds vgs > latch_dump.txt
.endc
.end
