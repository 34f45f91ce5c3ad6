.subckt vmid vmid park vkick ibias vdd vss

* bias mirrors
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ic near 3 at 10 uA, clears the dac output compliance
xfeed pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA into the pmos line
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pmos line at 5 uA, ic near 1.5 for headroom

* replica of the conveyer x branch
xtopsink top ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
xtop top top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.75 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ twice the sense mirror density, centres the x window at ss_cold with signal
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

* vmid follower
xvsrc fvmid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 uA
xvin fvmid gate vmid vmid sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion for gm, density of the shift, deep n-well
xvshunt vmid brk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm near 0.8 ms, low vsg keeps xvin saturated at ss_cold
xvsink vmid ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 50 uA, sets the sinking range
xvcc fvmid vdd sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pf sets the loop crossing near 170 mhz

* park follower
xpsrc fpark pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA
xpin fpark gate park park sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ density of the shift, deep n-well
xpshunt park fpark vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low vsg as for vmid
xpsink park ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 25 uA, covers the 10 uA kick current
xpcc fpark vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, crossing near 100 mhz

* kick level
xksrc vkick pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 uA
xrkick vkick park vss sky130_fd_pr__res_high_po_0p35 l=14 $ 15 kohm, 150 mV at 10 uA
lbrk fvmid brk 1g
cbrk brk inj 1
vinj inj vss dc 0 ac 1
.ends vmid
