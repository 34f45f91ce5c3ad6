core band-pass Q with equal bias currents

.include ../ip/vmid.spice
.include common.inc

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* Equal bias currents of 10.6 uA, the dac's output at code 32, each through
* 1 Mohm. vmid and park come from the vmid buffer on its own 10 uA.
ibp_source vdd ibp 10.6u
rbp ibp bprest 1meg
vbprest bprest 0 0.6
ibn_source vdd ibn 10.6u
rbn ibn bnrest 1meg
vbnrest bnrest 0 0.6
ivmid_source vdd bvmid 10u
rvmid bvmid vmidrest 1meg
vvmidrest vmidrest 0 0.6
xv vmid park vkick bvmid vdd 0 vmid

* signal current into nb through the sensor's 1 Mohm and 1 pF
xsensor nb 0 sensor
isignal 0 nb dc 0 ac 1

* Filter wiring: zn onto na, zp2 parked. The mode switches are left out, as
* their on-resistance is small against the capacitor nodes' impedance.
xdut nb na vmid bp park na br hp lp ncmp ibp ibn vdd 0 core

* next stages, bp sensed by a 0 V source
vbp_sense bp bp_load 0
xbp bp_load vload 0 nextstage
xlp lp vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage
xcmp ncmp vload 0 nextstage

.control
save i(vbp_sense)
ac dec 200 0.3meg 12meg
let magnitude = mag(i(vbp_sense))
wrdata core_ac.txt magnitude
.endc
.end
