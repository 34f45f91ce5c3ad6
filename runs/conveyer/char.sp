char
.include header.spice
in 0 dn 10u
xn dn dn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.58 pd=4.58 ps=8.58
ip sp 0 10u
vsp vs 0 {vdd}
xp sp sp vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.58 pd=4.58 ps=8.58
.control
foreach ii 0.25u 0.5u 1u 2u 4u 8u
alter in dc=$ii
alter ip dc=$ii
op
let gmidn = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xn.msky130_fd_pr__nfet_01v8_lvt[id]
let gmidp = @m.xp.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xp.msky130_fd_pr__pfet_01v8_lvt[id])
let vsg = v(vs) - v(sp)
echo "I=$ii vgsn=$&v(dn) gmid_n=$&gmidn vsgp=$&vsg gmid_p=$&gmidp vdsatn=$&@m.xn.msky130_fd_pr__nfet_01v8_lvt[vdsat] vthn=$&@m.xn.msky130_fd_pr__nfet_01v8_lvt[vth] vthp=$&@m.xp.msky130_fd_pr__pfet_01v8_lvt[vth]"
end
.endc
.end
