wescaf loop gain of every feedback amplifier, and vmid output resistance

.include ../ip/dac.spice
.include ../ip/vmid.spice
.include ../ip/comparator.spice
.include ../ip/cdccc.spice
.include ../ip/core.spice
.include ../ip/copier.spice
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

* filter mode at the bench code, comparator enabled for its own loop
vosc_in osc_in 0 0
ven_in en_in 0 {vdd}
vc0 c0_in 0 {vdd*bit0}
vc1 c1_in 0 {vdd*bit1}
vc2 c2_in 0 {vdd*bit2}
vc3 c3_in 0 {vdd*bit3}
vc4 c4_in 0 {vdd*bit4}
vc5 c5_in 0 {vdd*bit5}
xosc osc_in osc vlogic 0 driver
vlow_in low_in 0 {vdd*range}
xlow low_in low vlogic 0 driver
xen en_in en vlogic 0 driver
xc0 c0_in code0 vlogic 0 driver
xc1 c1_in code1 vlogic 0 driver
xc2 c2_in code2 vlogic 0 driver
xc3 c3_in code3 vlogic 0 driver
xc4 c4_in code4 vlogic 0 driver
xc5 c5_in code5 vlogic 0 driver

xdac iref code0 code1 code2 code3 code4 code5 osc low ibp ibn bcopy bvmid bcmp vdd 0 dac

* blocks as wired in the analog top, with their wire loads
xvmid vmid park vkick bvmid vdd 0 vmid
cw_vmid vmid 0 80f
cw_park park 0 60f
cw_vkick vkick 0 40f
xcmp ncmp en low bcmp osc_sq vdd 0 comparator
cw_ncmp ncmp 0 40f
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
* The core and the copier hang on the cut follower as in the analog top, wired
* for filter mode, so vmid_copy carries xn with x3_n and x4_n and the copier's
* y input. Their outputs go to next stages, and zp2 parks on the cut park follower.
xcore nb na vmid_copy bp park_copy na br hp lp ncmp ibp ibn vdd 0 core
xcopier iin nb hp br vmid_copy bcopy vdd 0 copier
xsensor iin 0 sensor
xbp bp vload 0 nextstage
xlp lp vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage
cw_nb nb 0 60f
cw_na na 0 60f
cl_vmid vmid_copy 0 80f
* Wells on xn, not in the schematic: the isolated p-well of x3_n (about 95 um2
* and 48 um of edge, 55 fF) and the n-well of x4_n (about 230 um2 and 61 um,
* 56 fF), at zero bias.
cwell_vmid vmid_copy 0 110f

* park follower, cut at the shunt device gate
xpark_loop park_copy xvmid.gate park_a park_b xvmid.pbias bvmid vdd 0 park_follower
vp_park park_b park_a dc 0 ac 0
iz_park 0 park_a dc 0 ac 0
* zp2 of the core above, and 180 fF for the three parked outputs and the wire
* as in kick mode, with the kick current
cl_park park_copy 0 180f
il_park 0 park_copy 10u

.control
save v(vmid) v(cmp_a) v(cmp_b) i(vp_cmp) v(vmid_a) v(vmid_b) i(vp_vmid) v(park_a) v(park_b) i(vp_park)
* vmid output resistance at 2 MHz
alter iz_out ac = 1
ac dec 20 1meg 4meg
let zout = mag(v(vmid))
meas ac zout_2meg find zout at=2meg
alter iz_out ac = 0
echo "vmid_ohm = $&zout_2meg"

* Each loop is injected alone, because the core couples the vmid and park
* loops and a probe in one would move the other's reading.
alter vp_cmp ac = 1
ac dec 40 1k 10g
let tv_cmp = -v(cmp_a)/v(cmp_b)
set vplot = $curplot
alter vp_cmp ac = 0
alter iz_cmp ac = 1
ac dec 40 1k 10g
alter iz_cmp ac = 0
let ti = -(i(vp_cmp) + 1)/i(vp_cmp)
let t_cmp = ({$vplot}.tv_cmp*ti - 1)/({$vplot}.tv_cmp + ti + 2)
set tplot_cmp = $curplot

alter vp_vmid ac = 1
ac dec 40 1k 10g
let tv_vmid = -v(vmid_a)/v(vmid_b)
set vplot = $curplot
alter vp_vmid ac = 0
alter iz_vmid ac = 1
ac dec 40 1k 10g
alter iz_vmid ac = 0
let ti = -(i(vp_vmid) + 1)/i(vp_vmid)
let t_vmid = ({$vplot}.tv_vmid*ti - 1)/({$vplot}.tv_vmid + ti + 2)
set tplot_vmid = $curplot

alter vp_park ac = 1
ac dec 40 1k 10g
let tv_park = -v(park_a)/v(park_b)
set vplot = $curplot
alter vp_park ac = 0
alter iz_park ac = 1
ac dec 40 1k 10g
alter iz_park ac = 0
let ti = -(i(vp_park) + 1)/i(vp_park)
let t_park = ({$vplot}.tv_park*ti - 1)/({$vplot}.tv_park + ti + 2)
set tplot_park = $curplot

* gather the three loop gains in the last plot, which has the same frequencies
let t_cmp = {$tplot_cmp}.t_cmp
let t_vmid = {$tplot_vmid}.t_vmid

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
