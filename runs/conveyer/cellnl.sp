static cell curve and rx
.include header.spice
.include @HERE@/loads.spice
.include @ROOT@/ip/cdccc.spice
vdd vdd 0 {vdd}
vy y 0 @VY@
ibp 0 ibp @IB@
ibn 0 ibn @IB@
ix 0 xp 0
ixn 0 xn 0
xc y xp xn zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vdd 0 cdccc
xl1 zp1 load
xl2 zp2 load
xl3 zn load
xl4 zn2 load
xl5 pcn load
xl6 nc load
xl7 ncmp load
.control
op
echo "IQ $&@m.xc.x3_p.msky130_fd_pr__nfet_01v8_lvt[id] gm3 $&@m.xc.x3_p.msky130_fd_pr__nfet_01v8_lvt[gm] gm4 $&@m.xc.x4_p.msky130_fd_pr__pfet_01v8_lvt[gm] idd $&i(vdd)"
save v(xp)
dc ix -7u 7u 0.25u
wrdata cellnl.txt v(xp)
.endc
.end
