.subckt vmid vmid park vkick ibias vdd vss

* bias mirrors
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ic near 3 at 10 uA, vgs clears the dac output compliance
xfeed pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA into the pmos line
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pmos line at 5 uA, ic near 1.5 for headroom

* replica of the x branch
xtopsink top ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA
xtop top top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.75 ad=5.22 as=5.22 pd=36.58 ps=36.58
* sense mirror density scaled to 5 uA
xbotsrc bot pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 5 uA
xbot bot vss vss bot sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
* output pmos density scaled to 5 uA, well on source as in the cell

* midpoint and filter
xrtop top tap vss sky130_fd_pr__res_high_po_0p35 l=430
* 400 kohm
xrbot tap bot vss sky130_fd_pr__res_high_po_0p35 l=430
* 400 kohm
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
* 10 x 1.26 pf, pole near 63 khz with the 200 kohm divider

* level shift onto the follower gates
xshsrc gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5 uA
xshift gate gate tap tap sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* density of the follower inputs, body on source in deep n-well
xshfeed shdiode pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5 uA, twin of the level shift source
xshdiode shdiode shdiode vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshsink tap shdiode vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* returns the level shift current so the divider carries none of it
xcg0 gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcg1 gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcg2 gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcg3 gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 5 pf holds the follower gates still against their gate-source coupling

* vmid follower
xvsrc fvmid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 5 uA
xvin fvmid gate vmid vmid sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* weak inversion for gm, matched to the level shift
xvshunt vmid fvmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* low vsg keeps the input device saturated at ss_cold
xvsink vmid ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 25 uA, sets the sinking range
xvcc fvmid vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 0.1 pf on the gate node sets the loop crossing near 40 mhz

* park follower
xpsrc fpark pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpin fpark gate park park sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpshunt park fpark vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpsink park ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 25 uA, includes the 10 uA kick current
xpcc fpark vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 0.1 pf, as for vmid

* kick level
xksrc vkick pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 10 uA
xrkick vkick park vss sky130_fd_pr__res_high_po_0p35 l=14
* 15 kohm, 150 mV at 10 uA
.ends vmid
