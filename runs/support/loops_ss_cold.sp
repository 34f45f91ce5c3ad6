wescaf loop gain of every feedback amplifier, and vmid output resistance
.include /tmp/wescaf/header_ss_cold.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include /work/main/ip/dac.spice
.include /work/main/runs/support/vmid_split.spice
.include /work/main/ip/comparator.spice
.include /work/main/bench/common.inc

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vlogic vlogic 0 {vdd}

* reference, 10 uA through 1 Mohm
iref_source 0 iref 10u
rref iref refrest 1meg
vrefrest refrest 0 0.6

* oscillator mode at code 32
vosc_in osc_in 0 {vdd}
vc0 c0_in 0 0
vc5 c5_in 0 {vdd}
xosc osc_in osc vlogic 0 driver
xc0 c0_in code0 vlogic 0 driver
xc5 c5_in code5 vlogic 0 driver

xdac iref code0 code0 code0 code0 code0 code5 osc ibp ibn bcopy bvmid bcmp vdd 0 dac
xibp ibp vload 0 nextstage
xibn ibn vload 0 nextstage
xbcopy bcopy vload 0 nextstage

* blocks as wired in the analog top, with their wire loads
xvmid vmid park vkick bvmid vdd 0 vmid
cw_vmid vmid 0 80f
cw_park park 0 60f
cw_vkick vkick 0 40f
xcmp ncmp osc bcmp osc_sq vdd 0 comparator
cw_ncmp ncmp 0 100f
xsquare osc_sq sq_out vlogic 0 driver

* vmid output resistance
iz_out 0 vmid dc 0 ac 0

* Each loop is cut in a copy of the amplifier that shares the bias nets of
* the blocks above. A series voltage probe and a shunt current probe sit at
* the cut (general feedback theorem), so both sides keep their real load.

* regulated cascode of the comparator, cut between in and its amplifier
xcmp_loop cmp_a cmp_b cmp_drain xcmp.nbias xcmp.pbias xcmp.enb vdd 0 comparator_front
vp_cmp cmp_b cmp_a dc 0 ac 0
iz_cmp 0 cmp_a dc 0 ac 0
* ncmp output of the conveyer (60 fF) and its wire (40 fF)
cl_cmp cmp_a 0 100f

* vmid follower, cut at the shunt device gate
xvmid_loop vmid_copy xvmid.gate vmid_a vmid_b xvmid.pbias bvmid vdd 0 vmid_follower
vp_vmid vmid_b vmid_a dc 0 ac 0
iz_vmid 0 vmid_a dc 0 ac 0
* wire and copier input, and the xn terminal (Rn, ac coupled)
cl_vmid vmid_copy 0 100f
rl_vmid vmid_copy vmid_xn 2.65k
cx_vmid vmid_xn 0 1u

* park follower, cut at the shunt device gate
xpark_loop park_copy xvmid.gate park_a park_b xvmid.pbias bvmid vdd 0 vmid_follower
vp_park park_b park_a dc 0 ac 0
iz_park 0 park_a dc 0 ac 0
* three parked outputs, the wire and the kick current
cl_park park_copy 0 180f
il_park 0 park_copy 10u

.control
save v(vmid) v(cmp_a) v(cmp_b) i(vp_cmp) v(vmid_a) v(vmid_b) i(vp_vmid) v(park_a) v(park_b) i(vp_park)
let pm_min = 0
let failed = 0

* vmid output resistance at 2 MHz
alter iz_out ac = 1
ac dec 20 1meg 4meg
let zout = mag(v(vmid))
meas ac vmid_ohm find zout at=2meg
alter iz_out ac = 0
echo "vmid_ohm = $&vmid_ohm"

* voltage injection, all three probes
alter vp_cmp ac = 1
alter vp_vmid ac = 1
alter vp_park ac = 1
ac dec 40 1k 10g
let tv_cmp = -v(cmp_a)/v(cmp_b)
let tv_vmid = -v(vmid_a)/v(vmid_b)
let tv_park = -v(park_a)/v(park_b)
set vplot = $curplot
alter vp_cmp ac = 0
alter vp_vmid ac = 0
alter vp_park ac = 0

* current injection
alter iz_cmp ac = 1
alter iz_vmid ac = 1
alter iz_park ac = 1
ac dec 40 1k 10g
let ti_cmp = -(i(vp_cmp) + 1)/i(vp_cmp)
let ti_vmid = -(i(vp_vmid) + 1)/i(vp_vmid)
let ti_park = -(i(vp_park) + 1)/i(vp_park)
let t_cmp = ({$vplot}.tv_cmp*ti_cmp - 1)/({$vplot}.tv_cmp + ti_cmp + 2)
let t_vmid = ({$vplot}.tv_vmid*ti_vmid - 1)/({$vplot}.tv_vmid + ti_vmid + 2)
let t_park = ({$vplot}.tv_park*ti_park - 1)/({$vplot}.tv_park + ti_park + 2)

* A loop scores 0 when its gain never falls through unity, starts below it,
* or starts with the phase of positive feedback.
let pm_min = 1000
foreach loop cmp vmid park
  let gain = db(t_$loop)
  let phase = 180/pi*cph(t_$loop)
  let last = length(gain) - 1
  let pm = 0
  if gain[0] > 0 & gain[last] < 0 & abs(phase[0]) < 90
    meas ac ugf when gain=0 fall=1
    meas ac phu find phase when gain=0 fall=1
    let pm = 180 + phu
    let dcgain = gain[0]
    echo "loop $loop: dc gain $&dcgain dB, unity gain at $&ugf Hz, phase margin $&pm deg"
  else
    echo "loop $loop: no unity-gain crossing with negative feedback, scored 0"
  end
  if pm < pm_min
    let pm_min = pm
  end
end
echo "pm_min_deg = $&pm_min"
.endc

.end
