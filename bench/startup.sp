wescaf oscillator start-up from the switch-over edge

.include ../ip/wescaf_analog.spice
.include common.inc

* range 0 for 2.00 MHz, 1 for 200 kHz (the low pin)
.param range=0
.csparam range={range}

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vlogic vlogic 0 {vdd}

* reference, 10 uA through 1 Mohm
iref_source 0 iref 10u
rref iref refrest 1meg
vrefrest refrest 0 0.6

* quiet input
xsensor iin 0 sensor

* kick, then switch-over at 0.5 us
* The operating point already holds the kicked state, so a longer kick adds nothing.
vkick_in kick_in 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vosc_in osc_in 0 pwl(0 0 0.5u 0 0.501u {vdd})
xkick kick_in kick vlogic 0 driver
xosc osc_in osc vlogic 0 driver
vlow_in low_in 0 {vdd*range}
xlow low_in low vlogic 0 driver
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

xdut iin bp lp hp br iref osc kick low code0 code1 code2 code3 code4 code5 osc_sq vdd 0 wescaf_analog

* next stages
xbp bp vload 0 nextstage
xlp lp vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage
xsquare osc_sq sq_out vlogic 0 driver

.option klu

.control
save v(osc_sq) v(xdut.na) v(xdut.vmid)
* ends 10 us after the switch-over edge, the start-up limit, and ten times
* later in range 1
* An 8 ns largest step moves toggle_us by under 6 ns and the decay rule's
* amplitude ratio by under 0.001, at 40 percent less time than 4 ns.
let scale = 1 + 9*range
let stop = 0.5e-6 + 10e-6*scale
let print_step = 2e-9*scale
let largest_step = 8e-9*scale
tran $&print_step $&stop 0 $&largest_step
meas tran kick_na find v(xdut.na) at=0.4u
meas tran kick_vmid find v(xdut.vmid) at=0.4u
let kick_mv = 1000*(kick_na - kick_vmid)
echo "kick_mv = $&kick_mv"
wrdata startup.txt v(osc_sq) v(xdut.na)
.endc
.end
