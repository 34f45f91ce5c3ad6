rout
.include header.spice
in 0 dn 10u
xnd dn dn 0 0 sky130_fd_pr__nfet_01v8_lvt w=@WN@ l=@L@ ad=1 as=1 pd=4 ps=4
vo o 0 0.8
xno o dn 0 0 sky130_fd_pr__nfet_01v8_lvt w=@WN@ l=@L@ ad=1 as=1 pd=4 ps=4
ip sp 0 10u
vs vs 0 1.8
xpd sp sp vs vs sky130_fd_pr__pfet_01v8_lvt w=@WP@ l=@L@ ad=1 as=1 pd=4 ps=4
vpo po 0 1.0
xpo po sp vs vs sky130_fd_pr__pfet_01v8_lvt w=@WP@ l=@L@ ad=1 as=1 pd=4 ps=4
.control
op
echo "n: id $&@m.xno.msky130_fd_pr__nfet_01v8_lvt[id] rout $&@m.xno.msky130_fd_pr__nfet_01v8_lvt[gds] vgs $&v(dn)"
echo "p: id $&@m.xpo.msky130_fd_pr__pfet_01v8_lvt[id] rout $&@m.xpo.msky130_fd_pr__pfet_01v8_lvt[gds] vsg $&v(sp)"
.endc
.end
