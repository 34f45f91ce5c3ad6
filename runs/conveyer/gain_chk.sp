mirror gain check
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
foreach v -5u 0 5u
alter ix dc=$v
op
echo "V s3i=$&v(xc.s3i_p) sr3=$&v(xc.sr3_p) zp1ps=$&v(xc.zp1_ps) znps=$&v(xc.zn_ps) sp3=$&v(xc.sp3_p) vcp=$&v(xc.vcp) s4i=$&v(xc.s4i_p) sr4=$&v(xc.sr4_p) vcn=$&v(xc.vcn) sn4=$&v(xc.sn4_p)"
echo "ix=$v i3=$&@m.xc.x3_p.msky130_fd_pr__nfet_01v8_lvt[id] i4=$&@m.xc.x4_p.msky130_fd_pr__pfet_01v8_lvt[id] zp1_p0(i4p)=$&@m.xc.xzp1_p0.msky130_fd_pr__pfet_01v8_lvt[id] zp1_n0(i3p)=$&@m.xc.xzp1_n0.msky130_fd_pr__nfet_01v8_lvt[id] zn_p1(i3p)=$&@m.xc.xzn_p1.msky130_fd_pr__pfet_01v8_lvt[id] zn_n1(i4p)=$&@m.xc.xzn_n1.msky130_fd_pr__nfet_01v8_lvt[id] mr3=$&@m.xc.xmr3_p.msky130_fd_pr__pfet_01v8_lvt[id] mr4=$&@m.xc.xmr4_p.msky130_fd_pr__nfet_01v8_lvt[id] bp=$&i(vbp)"
end
.endc
.end
