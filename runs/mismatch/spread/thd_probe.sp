THD probe, the trim bench tone deck with the zu line nodes saved
.include header.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @ROOT@/ip/dac.spice
.include @ROOT@/ip/vmid.spice
.include @ROOT@/ip/copier.spice
.include @ROOT@/ip/cdccc.spice
.include @ROOT@/ip/core.spice
.include @ROOT@/ip/modesw.spice
.include @ROOT@/ip/comparator.spice
.include @ROOT@/ip/wescaf_analog.spice
.include @ROOT@/bench/common.inc
.param code=@CODE@ osc_on=0 kick_on=0
.param tone_amplitude=5e-06 tone_frequency=@FREQUENCY@
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vlogic vlogic 0 {vdd}

* reference, 10 uA through 1 Mohm
iref_source 0 iref 10u
rref iref refrest 1meg
vrefrest refrest 0 0.6

* input through the sensor impedance
isig 0 iin dc 0 ac 1 sin(0 {tone_amplitude} {tone_frequency})
xsensor iin 0 sensor

* mode and code
vkick_in kick_in 0 pwl(0 {vdd*kick_on} 2u {vdd*kick_on} 2.001u 0)
vosc_in osc_in 0 pwl(0 0 2u 0 2.001u {vdd*osc_on})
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

xdut iin bp lp hp br iref osc kick code0 code1 code2 code3 code4 code5 osc_sq vdd 0 wescaf_analog

* next stages
vsense_bp bp bp_load 0
xbp bp_load vload 0 nextstage
xlp lp vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage
xsquare osc_sq sq_out vlogic 0 driver

.control
set num_threads=1
save i(vsense_bp) i(vdd) v(xdut.xc.xconv.zu) v(xdut.xc.xconv.zu_ps) v(xdut.xc.xconv.zu_ns) v(xdut.xc.xconv.zl) v(xdut.xc.xconv.rp4_p) v(xdut.xc.xconv.sp3_n)
tran 1n @STOP@ 0 2n
let supply = -i(vdd)
wrdata main.txt v(xdut.xc.xconv.zu) v(xdut.xc.xconv.zu_ps) v(xdut.xc.xconv.zu_ns) v(xdut.xc.xconv.zl)
.endc
.end
