.subckt vmid vmid park vkick ibias vdd vss

* bias mirrors
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ic near 3 at 10 uA, clears the dac output compliance
xfeed pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA into the pmos line
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pmos line at 5 uA, ic near 1.5 for headroom

* replica of the conveyer x branch
xtopsink top ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
xtop top top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ twice the sense mirror density, centres the x window at ss_cold with signal
xbotsrc bot pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA
xbot bot vss vss bot sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ output pmos density at 5 uA, well on source as in the cell

* midpoint and noise filter
xrtop top tap vss sky130_fd_pr__res_high_po_0p35 l=430 $ 400 kohm
xrbot tap bot vss sky130_fd_pr__res_high_po_0p35 l=430 $ 400 kohm
xcf0 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 10 x 1.26 pf, pole near 63 khz with the 200 kohm divider
xcf1 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf2 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf3 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf4 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf5 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf6 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf7 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf8 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf9 tap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* level shift onto the follower gates
* The shift current is taken back out of the tap by a twin mirror so that the
* 200 kohm divider carries none of it.
xshsrc gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA
xshift gate gate tap tap sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower input density, deep n-well
xshfeed shdiode pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of the shift source
xshdiode shdiode shdiode vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA
xshsink tap shdiode vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA
xcg0 gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 5 pf holds the gates against gate-source coupling
xcg1 gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcg2 gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcg3 gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* followers, each cut at its shunt gate in the loop bench
xvfol vmid gate fvmid fvmid pbias ibias vdd vss vmid_follower
xpfol park gate fpark fpark pbias ibias vdd vss park_follower

* kick level
xksrc vkick pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 uA
xrkick vkick park vss sky130_fd_pr__res_high_po_0p35 l=14.3 $ 15.3 kohm, 153 mV at 10 uA centres the kick between ff_cold (res low, cold) and ss_hot (res high, hot)
.ends vmid

.subckt vmid_follower out gate drain sense pbias ibias vdd vss
xvsrc drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 uA
xvin drain gate out out sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion for gm, density of the shift, deep n-well
xvshunt out sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=8 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ density of the 50 uA design at 150 uA, so the low vsg keeps xvin saturated at ss_cold
xvsink out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=2 nf=4 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 150 uA, sinks the kick current of 150 mV in Rn, 110 uA at ff_cold code 63
xvcc drain vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf, crossing 50 to 80 mhz with the core on vmid
.ends vmid_follower

.subckt park_follower out gate drain sense pbias ibias vdd vss
xpsrc drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA
xpin drain gate out out sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ density of the shift, deep n-well
xpshunt out sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low vsg as for vmid
xpsink out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=3 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 75 uA: parked outputs push up to 39 uA into park at fs_hot, the kick 10 uA
xpcc drain vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.57 pf: with the 75 uA sink the shunt carries more and its gm rises, so the crossing stays at 32 to 47 mhz with 55 degrees or more
.ends park_follower
