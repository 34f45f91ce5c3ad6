wescaf band-pass response at every dac code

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

* signal current through the sensor's 1 Mohm and 1 pF
xsensor iin 0 sensor
isignal 0 iin dc 0 ac 1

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

xdut iin bp lp hp br iref osc kick low code0 code1 code2 code3 code4 code5 osc_sq vdd 0 wescaf_analog

* next stages, bp sensed by a 0 V source
vbp_sense bp bp_load 0
xbp bp_load vload 0 nextstage
xlp lp vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage
xsquare osc_sq sq_out vlogic 0 driver

.option klu

.control
* the sweep spans the tuning range of either range, ten times lower in range 1
let sweep_start = 0.3e6/(1 + 9*range)
let sweep_stop = 12e6/(1 + 9*range)
* The code is set on the bit sources by alter, because alterparam needs a
* reset, which reads the kit's models again at every code.
save i(vbp_sense)

* transistors by type
listing e > devices.txt
set nfets = ( `grep " : m\.[^ ]*\.m[^ .]*nfet[^ .]* " devices.txt | cut -d: -f2 | cut -d" " -f2` )
set pfets = ( `grep " : m\.[^ ]*\.m[^ .]*pfet[^ .]* " devices.txt | cut -d: -f2 | cut -d" " -f2` )

* transistors that switch with each bit, bit by bit: its driver, and those
* gated by its code line or its complement in the dac
set chain_nfets = ( `seq 0 5 | xargs -I@ grep -e " : m\.xc@\." -e " : m\.[^ ]* [^ ]* code@ " -e " : m\.[^ ]* [^ ]* xdut\.xd\.codeb@ " devices.txt | grep "\.m[^ .]*nfet[^ .]* " | cut -d: -f2 | cut -d" " -f2` )
set chain_pfets = ( `seq 0 5 | xargs -I@ grep -e " : m\.xc@\." -e " : m\.[^ ]* [^ ]* code@ " -e " : m\.[^ ]* [^ ]* xdut\.xd\.codeb@ " devices.txt | grep "\.m[^ .]*pfet[^ .]* " | cut -d: -f2 | cut -d" " -f2` )
shell rm -f devices.txt
let chain_length_n = $#chain_nfets/6
let chain_length_p = $#chain_pfets/6

* A step of 0 in optran turns off ngspice's transient operating point, which
* otherwise follows a failed source stepping and returns the state 10 us after
* power-up without an error. Gmin stepping, then source stepping, remain.
optran 1 1 1 0 10u 0

* Codes are visited in Gray order, so that one bit changes from each code to
* the next. Each operating point starts from the previous code's device
* voltages, given to every transistor as its ic, which ngspice uses for the
* first Newton iteration of an operating point. The transistors that switch
* with the changed bit (its driver, and those gated by its code line or its
* complement in the dac) start instead from those of another bit that already
* has the new level, because Newton diverged from their old state at ff_cold.
* A start that fails to converge falls back to gmin and source stepping.
let supply = @vdd[dc]
let slot = vector(3)
let step_now = 0
while step_now < 64
  let rest = step_now
  let rest_before = step_now - 1
  let code_now = 0
  let weight = 1
  let bit_now = 0
  while bit_now < 6
    let gray = abs(rest - 2*floor(rest/2) - floor(rest/2) + 2*floor(rest/4))
    let gray_before = abs(rest_before - 2*floor(rest_before/2) - floor(rest_before/2) + 2*floor(rest_before/4))
    let level = supply*gray
    if step_now > 0 and gray <> gray_before
      let changed = bit_now
      let changed_gray = gray
    end
    alter vc{$&bit_now} dc = $&level
    let code_now = code_now + weight*gray
    let weight = 2*weight
    let rest = floor(rest/2)
    let rest_before = floor(rest_before/2)
    let bit_now = bit_now + 1
  end

  * another bit at the changed bit's new level
  let donor = -1
  if step_now > 0
    let rest = step_now
    let bit_now = 0
    while bit_now < 6
      let gray = abs(rest - 2*floor(rest/2) - floor(rest/2) + 2*floor(rest/4))
      if bit_now <> changed and gray = changed_gray
        let donor = bit_now
      end
      let rest = floor(rest/2)
      let bit_now = bit_now + 1
    end
  end

  * its switching transistors, in the same order as the changed bit's
  if donor >= 0
    let index = 1
    while index <= chain_length_n
      let to = changed*chain_length_n + index
      let from = donor*chain_length_n + index
      set device = $chain_nfets[$&to]
      set model = $chain_nfets[$&from]
      alter $device ic = @{$model}[vds]*(slot eq 0) + @{$model}[vgs]*(slot eq 1) + @{$model}[vbs]*(slot eq 2)
      let index = index + 1
    end
    let index = 1
    while index <= chain_length_p
      let to = changed*chain_length_p + index
      let from = donor*chain_length_p + index
      set device = $chain_pfets[$&to]
      set model = $chain_pfets[$&from]
      alter $device ic = -@{$model}[vds]*(slot eq 0) - @{$model}[vgs]*(slot eq 1) - @{$model}[vbs]*(slot eq 2)
      let index = index + 1
    end
  end

  ac dec 100 $&sweep_start $&sweep_stop
  if $sim_status <> 0
    echo "error: no operating point at code $&code_now"
    quit 1
  end
  let bp_mag = mag(i(vbp_sense))
  wrdata ac_code{$&code_now}.txt bp_mag
  destroy

  * ngspice reports a pmos's vds, vgs and vbs with an nmos's sign, and takes
  * ic with the real sign. The vector (vds, vgs, vbs) is built in one
  * expression, because every let reads /proc/meminfo and three of them per
  * transistor took longer than the analysis.
  foreach device $nfets
    alter $device ic = @{$device}[vds]*(slot eq 0) + @{$device}[vgs]*(slot eq 1) + @{$device}[vbs]*(slot eq 2)
  end
  foreach device $pfets
    alter $device ic = -@{$device}[vds]*(slot eq 0) - @{$device}[vgs]*(slot eq 1) - @{$device}[vbs]*(slot eq 2)
  end
  let step_now = step_now + 1
end
.endc
.end
