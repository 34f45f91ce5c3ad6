wescaf whole circuit, calibration with the logic in co-simulation, then filter mode with three tones

.include ../ip/wescaf_analog.spice
.include common.inc

* The logic's reciprocal counting of range 1 is not built, so a run at range 1
* stops with an error instead of measuring range 0.
.param range=0
.csparam range={range}

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vlogic vlogic 0 {vdd}

* reference, 10 uA through 1 Mohm
iref_source 0 iref 10u
rref iref refrest 1meg
vrefrest refrest 0 0.6

* three tones through the sensor impedance, on from the start
itone_low 0 iin_source sin(0 2u 1.5meg)
itone_mid 0 iin_source sin(0 2u 2meg)
itone_high 0 iin_source sin(0 2u 2.5meg)
xsensor iin_source 0 sensor
vsense_in iin_source iin 0

* calibration logic in co-simulation: 8 MHz clock and reset through kit buffers
* The clock has 2 ns edges from a smooth source, crossing mid-rail at 0.5 ns and
* 63 ns of each period, because a pulse source sets four breakpoints a period
* and each one restarts the time step of the whole circuit.
bclk clk_in 0 v = vdd/2*(1 + tanh(20*sin(2*pi*8e6*(time - 0.5n))))
vrst rst_in 0 pwl(0 0 1.03u 0 1.031u {vdd})
xclk clk_in 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_2
xrst rst_in 0 0 vlogic vlogic rst_n sky130_fd_sc_hd__buf_2

* osc_sq into a kit buffer, the logic's input stage
xosc_sq_in osc_sq 0 0 vlogic vlogic osc_sq_buf sky130_fd_sc_hd__buf_2

* target count on pins
vt8 t8 0 {vdd*(floor(cal_target/256) - 2*floor(cal_target/512))}
vt7 t7 0 {vdd*(floor(cal_target/128) - 2*floor(cal_target/256))}
vt6 t6 0 {vdd*(floor(cal_target/64) - 2*floor(cal_target/128))}
vt5 t5 0 {vdd*(floor(cal_target/32) - 2*floor(cal_target/64))}
vt4 t4 0 {vdd*(floor(cal_target/16) - 2*floor(cal_target/32))}
vt3 t3 0 {vdd*(floor(cal_target/8) - 2*floor(cal_target/16))}
vt2 t2 0 {vdd*(floor(cal_target/4) - 2*floor(cal_target/8))}
vt1 t1 0 {vdd*(floor(cal_target/2) - 2*floor(cal_target/4))}
vt0 t0 0 {vdd*(cal_target - 2*floor(cal_target/2))}

* Ports are taken in declaration order with each bus MSB first. Bridge and
* logic delays are set to 10 ps, since their 1 ns defaults would skew clk.
aadc_logic [clk rst_n osc_sq_buf t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [clk_d rst_n_d osc_sq_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] adc_logic
.model adc_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
acal [clk_d rst_n_d osc_sq_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d osc_d kick_d done_d] wescaf_cal
.model wescaf_cal d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/wescaf_cal.vvp"] delay=10p)
adac_logic [code5_d code4_d code3_d code2_d code1_d code0_d osc_d kick_d done_d]
+ [code5_b code4_b code3_b code2_b code1_b code0_b osc_b kick_b done_b] dac_logic
.model dac_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* logic outputs on analog nets through kit buffers
xcode5 code5_b 0 0 vlogic vlogic code5 sky130_fd_sc_hd__buf_2
xcode4 code4_b 0 0 vlogic vlogic code4 sky130_fd_sc_hd__buf_2
xcode3 code3_b 0 0 vlogic vlogic code3 sky130_fd_sc_hd__buf_2
xcode2 code2_b 0 0 vlogic vlogic code2 sky130_fd_sc_hd__buf_2
xcode1 code1_b 0 0 vlogic vlogic code1 sky130_fd_sc_hd__buf_2
xcode0 code0_b 0 0 vlogic vlogic code0 sky130_fd_sc_hd__buf_2
xosc osc_b 0 0 vlogic vlogic osc sky130_fd_sc_hd__buf_2
vlow_in low_in 0 {vdd*range}
xlow low_in low vlogic 0 driver
xkick kick_b 0 0 vlogic vlogic kick sky130_fd_sc_hd__buf_2
xdone done_b 0 0 vlogic vlogic done sky130_fd_sc_hd__buf_2

xdut iin bp lp hp br iref osc kick low code0 code1 code2 code3 code4 code5 osc_sq vdd 0 wescaf_analog

* next stages
vsense_bp bp bp_load 0
xbp bp_load vload 0 nextstage
xlp lp vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage

* KLU factors the matrix in half the time of the default solver. reltol=2e-3
* halves the time points, which are set by the clock and comparator edges, and
* moves f0 by 0.02 % at tt. XSPICE limits how far a bridge input may move in
* one Newton step, which adds iterations at every clock and comparator edge, so
* convabsstep=2 lifts that limit.
.option klu reltol=2e-3 convabsstep=2

.control
if range <> 0
  echo "error: the logic of the 200 kHz range is not built"
  quit 1
end
* The logic's A devices make ngspice cut trtol from 7 to 1, which would take
* seven times stricter truncation-error steps on every analog node. The search
* runs at trtol 7 and 20 ns, and the run pauses 1.5 us before done to go on at
* trtol 1 for the return to filter mode and the tones. The largest step stays
* 20 ns, so f0 still reads 0.2 to 0.4 percent below its value at 2.5 ns steps.
set xtrtol=7
save i(vsense_in) i(vsense_bp) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
stop when time > 238u
tran 5n 248u 0 20n
set xtrtol=1
delete all
resume
meas tran done_at when v(done)=0.9 rise=1
let done_us = 1e6*(done_at - 1.0305u)
echo "done_us = $&done_us"
meas tran b0 find v(code0) at=247u
meas tran b1 find v(code1) at=247u
meas tran b2 find v(code2) at=247u
meas tran b3 find v(code3) at=247u
meas tran b4 find v(code4) at=247u
meas tran b5 find v(code5) at=247u
let code = (b0 gt 0.9) + 2*(b1 gt 0.9) + 4*(b2 gt 0.9) + 8*(b3 gt 0.9) + 16*(b4 gt 0.9) + 32*(b5 gt 0.9)
echo "code = $&code"
wrdata top.txt i(vsense_in) i(vsense_bp)
.endc
.end
