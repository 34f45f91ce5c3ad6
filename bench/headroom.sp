wescaf operating point of every device, filter mode

.include ../ip/wescaf_analog.spice
.include common.inc

* range 0 for 2.00 MHz, 1 for 200 kHz (the low pin)
.param range=0

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vlogic vlogic 0 {vdd}

* reference, 10 uA through 1 Mohm
iref_source 0 iref 10u
rref iref refrest 1meg
vrefrest refrest 0 0.6

* signal current through the sensor's 1 Mohm and 1 pF
xsensor iin 0 sensor
isignal 0 iin dc 0

* filter mode, code bits from common.inc
vosc_in osc_in 0 0
vkick_in kick_in 0 0
xosc osc_in osc vlogic 0 driver
vlow_in low_in 0 {vdd*range}
xlow low_in low vlogic 0 driver
xkick kick_in kick vlogic 0 driver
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

x iin bp lp hp br iref osc kick low code0 code1 code2 code3 code4 code5 osc_sq vdd 0 wescaf_analog

* next stages, bp sensed by a 0 V source
vbp_sense bp bp_load 0
xbp bp_load vload 0 nextstage
xlp lp vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage
xsquare osc_sq sq_out vlogic 0 driver

.param code=63

.control
op
set width=400
show m : id vgs vds vdsat > devices.txt
.endc
.end
