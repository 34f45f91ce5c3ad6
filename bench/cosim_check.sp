wescaf calibration logic in co-simulation, full search against a fixed 2.2 MHz osc_sq

* run from the project's root after the logic is compiled to build/cosim/wescaf_cal.vvp
.include /tmp/wescaf/header_tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* range 0 for 2.00 MHz, 1 for 200 kHz (the low pin)
.param range=0

.param target=140
.param osc_period=454.545n
.param osc_delay=37n

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* clock, reset and squared oscillator through kit buffers
vclk clk_in 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
vrst rst_in 0 pwl(0 0 1.03u 0 1.031u {vdd})
vosc osc_sq_in 0 pulse(0 {vdd} {osc_delay} 1n 1n {osc_period/2 - 1n} {osc_period})
xclk clk_in 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_2
xrst rst_in 0 0 vlogic vlogic rst_n sky130_fd_sc_hd__buf_2
xosc_sq osc_sq_in 0 0 vlogic vlogic osc_sq sky130_fd_sc_hd__buf_2

* target count on pins
vt8 t8 0 {vdd*(floor(target/256) - 2*floor(target/512))}
vt7 t7 0 {vdd*(floor(target/128) - 2*floor(target/256))}
vt6 t6 0 {vdd*(floor(target/64) - 2*floor(target/128))}
vt5 t5 0 {vdd*(floor(target/32) - 2*floor(target/64))}
vt4 t4 0 {vdd*(floor(target/16) - 2*floor(target/32))}
vt3 t3 0 {vdd*(floor(target/8) - 2*floor(target/16))}
vt2 t2 0 {vdd*(floor(target/4) - 2*floor(target/8))}
vt1 t1 0 {vdd*(floor(target/2) - 2*floor(target/4))}
vt0 t0 0 {vdd*(target - 2*floor(target/2))}

* calibration logic in Icarus
* Ports are taken in declaration order with each bus MSB first. Bridge and
* logic delays are set to 10 ps, since their 1 ns defaults would skew clk.
aadc_logic [clk rst_n osc_sq t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [clk_d rst_n_d osc_sq_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] adc_logic
.model adc_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
acal [clk_d rst_n_d osc_sq_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d osc_d kick_d done_d] wescaf_cal
.model wescaf_cal d_cosim(simulation="ivlng" sim_args=["build/cosim/wescaf_cal.vvp"] delay=10p)
adac_logic [code5_d code4_d code3_d code2_d code1_d code0_d osc_d kick_d done_d]
+ [code5_b code4_b code3_b code2_b code1_b code0_b osc_b kick_b done_b] dac_logic
.model dac_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* outputs on analog nets through kit buffers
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

.control
set num_threads=1
save v(vdd) v(osc_sq) v(t8) v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(osc) v(kick) v(done)
tran 10n 250u

* pins and levels, which every run has
meas tran supply find v(vdd) at=1u
let half = supply/2
meas tran t8 find v(t8) at=1u
meas tran t7 find v(t7) at=1u
meas tran t6 find v(t6) at=1u
meas tran t5 find v(t5) at=1u
meas tran t4 find v(t4) at=1u
meas tran t3 find v(t3) at=1u
meas tran t2 find v(t2) at=1u
meas tran t1 find v(t1) at=1u
meas tran t0 find v(t0) at=1u
let target_count = 256*(t8 gt half) + 128*(t7 gt half) + 64*(t6 gt half) + 32*(t5 gt half) + 16*(t4 gt half) + 8*(t3 gt half) + 4*(t2 gt half) + 2*(t1 gt half) + (t0 gt half)
meas tran done_end find v(done) at=249.9u
meas tran osc_end find v(osc) at=249.9u
meas tran kick_end find v(kick) at=249.9u
meas tran c5 find v(code5) at=249.9u
meas tran c4 find v(code4) at=249.9u
meas tran c3 find v(code3) at=249.9u
meas tran c2 find v(code2) at=249.9u
meas tran c1 find v(code1) at=249.9u
meas tran c0 find v(code0) at=249.9u
let found = 32*(c5 gt half) + 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)

* osc_sq edges as buffered, 400 periods of the source fit in the run
meas tran rise_first when v(osc_sq)=0.9 rise=1
meas tran rise_last when v(osc_sq)=0.9 rise=401
meas tran fall_first when v(osc_sq)=0.9 fall=1
let period = (rise_last - rise_first)/400

* expected code from the edges in each window, by the same SAR rule
let checks_failed = 0
if done_end lt half
  echo "done never rose"
  let checks_failed = checks_failed + 1
  let done_us = 1000
  let expected = -1
else
  meas tran switch_time when v(osc)=0.9 rise=1
  meas tran kick_time when v(kick)=0.9 rise=1
  meas tran done_time when v(done)=0.9 rise=1
  let done_us = (done_time - 1.0305e-6)*1e6
  let switch_edge = floor((switch_time - 0.5n)/125n + 0.5)
  let kick_edge = floor((kick_time - 0.5n)/125n + 0.5)
  let expected = 32
  let trial = 32
  let bit = 0
  while bit lt 6
    let opened = (switch_edge + 96 + 304*bit)*125n + 0.5n
    let closed = opened + 256*125n
    let rises = floor((closed - rise_first)/period) - floor((opened - rise_first)/period)
    let falls = floor((closed - fall_first)/period) - floor((opened - fall_first)/period)
    let edges = rises + falls
    echo "window $&bit: $&edges edges"
    if edges gt target_count
      let expected = expected - trial + floor(trial/2)
    else
      let expected = expected + floor(trial/2)
    end
    let trial = floor(trial/2)
    let bit = bit + 1
  end
  if switch_edge - kick_edge ne 16
    echo "kick lasted $&switch_edge - $&kick_edge clock cycles"
    let checks_failed = checks_failed + 1
  end
end
if found ne expected
  let checks_failed = checks_failed + 1
end
if osc_end gt half
  let checks_failed = checks_failed + 1
end
if kick_end gt half
  let checks_failed = checks_failed + 1
end

echo "target = $&target_count"
echo "cosim_code = $&found"
echo "expected_code = $&expected"
echo "done_us = $&done_us"
echo "cosim_failures = $&checks_failed"
rusage time
.endc

.end
