startup probe with ncmp current sense
.include header.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @ROOT@/ip/dac.spice
.include @ROOT@/ip/vmid.spice
.include @ROOT@/ip/copier.spice
.include @ROOT@/ip/cdccc.spice
.include @ROOT@/ip/core.spice
.include @ROOT@/ip/modesw.spice
.include @ROOT@/@COMPARATOR@
.include @ROOT@/bench/common.inc
.param code=@CODE@

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vlogic vlogic 0 {vdd}
iref_source 0 iref 10u
rref iref refrest 1meg
vrefrest refrest 0 0.6
xsensor iin 0 sensor
vkick_in kick_in 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vosc_in osc_in 0 pwl(0 0 2u 0 2.001u {vdd})
xkick kick_in kick vlogic 0 driver
xosc osc_in osc vlogic 0 driver
vc0 c0_in 0 {vdd*bit0}
vc1 c1_in 0 {vdd*bit1}
vc2 c2_in 0 {vdd*bit2}
vc3 c3_in 0 {vdd*bit3}
vc4 c4_in 0 {vdd*bit4}
vc5 c5_in 0 {vdd*bit5}
xc0 c0_in code0 vlogic 0 driver
xc1 c1_in code1 vlogic 0 driver
xc2 c2_in code2 vlogic 0 driver
xc3 c3_in code3 vlogic 0 driver
xc4 c4_in code4 vlogic 0 driver
xc5 c5_in code5 vlogic 0 driver

* analog top, flattened, ncmp sensed
xd iref code0 code1 code2 code3 code4 code5 osc ibp ibn bcopy bvmid bcmp vdd 0 dac
xv vmid park vkick bvmid vdd 0 vmid
xk iin copy1 hp br vmid bcopy vdd 0 copier
xc nb na vmid bp zp2 zn br hp lp ncmp ibp ibn vdd 0 core
xs osc kick copy1 zp2 zn nb na park vkick vdd 0 modesw
vsense ncmp cin 0
xq cin osc bcmp osc_sq vdd 0 comparator
cw_nb nb 0 60f
cw_na na 0 60f
cw_vmid vmid 0 80f
cw_park park 0 60f
cw_vkick vkick 0 40f
cw_copy1 copy1 0 40f
cw_zp2 zp2 0 40f
cw_zn zn 0 40f
cw_ncmp ncmp 0 40f
cw_ibp ibp 0 40f
cw_ibn ibn 0 40f
xbp bp vload 0 nextstage
xlp lp vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage
xsquare osc_sq sq_out vlogic 0 driver

.control
save v(osc_sq) v(na) v(vmid) i(vsense) v(cin) v(xq.y)
tran 2n 27u 0 4n
meas tran imean avg i(vsense) from=17u to=27u
meas tran imax max i(vsense) from=17u to=27u
meas tran imin min i(vsense) from=17u to=27u
meas tran vinmean avg v(cin) from=17u to=27u
meas tran vinmax max v(cin) from=17u to=27u
meas tran vinmin min v(cin) from=17u to=27u
meas tran namax max v(na) from=17u to=27u
meas tran namin min v(na) from=17u to=27u
meas tran ymax max v(xq.y) from=17u to=27u
meas tran ymin min v(xq.y) from=17u to=27u
wrdata @OUT@.txt v(osc_sq) v(na) i(vsense) v(cin) v(xq.y)
.endc
.end
