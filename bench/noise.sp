wescaf input-referred current noise at f0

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

* input through the sensor impedance
isig 0 iin dc 0 ac 1
xsensor iin 0 sensor

* filter mode at the mid code
vkick_in kick_in 0 0
vosc_in osc_in 0 0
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

* next stages, bp sensed as a voltage for .noise
vsense_bp bp bp_load 0
xbp bp_load vload 0 nextstage
xlp lp vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage
xsquare osc_sq sq_out vlogic 0 driver
hsense nout 0 vsense_bp 1
rsense nout 0 1meg

.control
noise v(nout) isig dec 200 0.5meg 8meg
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
let peak = vecmax(gain)
let index = 0
let found = -1
while index < length(gain)
  if gain[index] = peak
    let found = index
  end
  let index = index + 1
end
if found < 1
  echo "noise: gain peak not found"
  quit 1
end
let in_pa_rthz = 1e12*inoise_spectrum[found]
let f0_mhz = frequency[found]/1e6
echo "in_pa_rthz = $&in_pa_rthz"
echo "noise_f0_mhz = $&f0_mhz"
.endc
.end
