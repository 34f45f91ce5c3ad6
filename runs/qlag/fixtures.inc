.subckt vmid vmid park vkick ibias vdd vss
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtopsink top ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtop top top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.75 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbotsrc bot pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbot bot vss vss bot sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xrtop top tap vss sky130_fd_pr__res_high_po_0p35 l=430
xrbot tap bot vss sky130_fd_pr__res_high_po_0p35 l=430
xcf0 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf1 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf2 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf3 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf4 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf5 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf6 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf7 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf8 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf9 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xshsrc gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshift gate gate tap tap sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshfeed shdiode pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshdiode shdiode shdiode vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshsink tap shdiode vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcg0 gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcg1 gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcg2 gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcg3 gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xvfol vmid gate fvmid fvmid pbias ibias vdd vss vmid_follower
xpfol park gate fpark fpark pbias ibias vdd vss park_follower
xksrc vkick pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrkick vkick park vss sky130_fd_pr__res_high_po_0p35 l=14.3
.ends vmid
.subckt vmid_follower out gate drain sense pbias ibias vdd vss
xvsrc drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xvin drain gate out out sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvshunt out sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=8 ad=69.6 as=69.6 pd=480.6 ps=480.6
xvsink out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=2 nf=4 ad=34.8 as=34.8 pd=240.6 ps=240.6
xvcc drain vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends vmid_follower
.subckt park_follower out gate drain sense pbias ibias vdd vss
xpsrc drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpin drain gate out out sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpshunt out sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpsink out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpcc drain vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends park_follower
.param code=32
.param cal_target=111
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit5={floor(code/32) - 2*floor(code/64)}
.subckt nextstage in vload vss
iload vload in 20u
xdiode in in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy out in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vout vload out 0
.ends nextstage
.subckt driver a x vdd vss
xbuf a vss vss vdd vdd x sky130_fd_sc_hd__buf_2
.ends driver
.subckt sensor out vss
vrest rest vss 0.9
rsource out rest 1meg
csource out vss 1p
.ends sensor
