static nonlinearity of the p cell
.include header.spice
.include @HERE@/loads.spice
.include @ROOT@/ip/cdccc.spice
vdd vdd 0 {vdd}
vy y 0 0.95
ibp 0 ibp 10.6u
ibn 0 ibn 10.6u
ix 0 xp 0
vxn xn 0 0.907
xc y xp xn zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vdd 0 cdccc
vbp zp1 l1 0
xl1 l1 load
xl2 zp2 load
xl3 zn load
xl4 zn2 load
xl5 pcn load
xl6 nc load
xl7 ncmp load
.control
save v(xp) i(vbp) i(vxn)
dc ix -6u 6u 0.25u
wrdata dcnl.txt v(xp) i(vbp)
.endc
.end
