vdd vdd 0 {vdd}
vload vload 0 {vdd}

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

xsensor nb 0 sensor
isignal 0 nb dc 0 ac 1

xdut nb na vmid bp park na br hp lp ncmp ibp ibn vdd 0 core

vbp_sense bp bp_load 0
xbp bp_load vload 0 nextstage
xlp lp vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage
xcmp ncmp vload 0 nextstage

.control
set num_threads=1
save i(vbp_sense)
ac dec 200 0.3meg 12meg
let magnitude = mag(i(vbp_sense))
wrdata core_ac.txt magnitude
.endc
.end
