wescaf kick level and vmid during the kick, first 2.5 us of the startup bench

.include scratch/header.spice
.include scratch/sky130_fd_sc_hd__buf_2.spice
.include ../../ip/dac.spice
.include ../../ip/vmid.spice
.include ../../ip/copier.spice
.include ../../ip/cdccc.spice
.include ../../ip/core.spice
.include ../../ip/modesw.spice
.include ../../ip/comparator.spice
.include ../../ip/wescaf_analog.spice
.include ../../bench/common.inc
.param code=63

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

xdut iin bp lp hp br iref osc kick code0 code1 code2 code3 code4 code5 osc_sq vdd 0 wescaf_analog
xbp bp vload 0 nextstage
xlp lp vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage
xsquare osc_sq sq_out vlogic 0 driver

.control
set num_threads=1
save v(xdut.na) v(xdut.vmid) v(xdut.park) v(xdut.vkick) i(vdd)
tran 2n 2.5u 0 4n
meas tran kick_na find v(xdut.na) at=1.9u
meas tran kick_vmid find v(xdut.vmid) at=1.9u
meas tran rest_vmid find v(xdut.vmid) at=2.5u
meas tran kick_park find v(xdut.park) at=1.9u
let kick_mv = 1000*(kick_na - kick_vmid)
let vmid_shift_mv = 1000*(kick_vmid - rest_vmid)
echo "kick_mv = $&kick_mv"
echo "vmid_shift_mv = $&vmid_shift_mv"
.endc
.end
