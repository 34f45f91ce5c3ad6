.subckt comparator_hold in en ibias out vdd vss
vhold in vss 0.72
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rout out vss 1meg
.ends comparator_hold
