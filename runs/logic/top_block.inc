* calibration logic in co-simulation: 8 MHz clock and reset through kit buffers
vclk clk_in 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
vrst rst_in 0 pwl(0 0 1.03u 0 1.031u {vdd})
xclk clk_in 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_2
xrst rst_in 0 0 vlogic vlogic rst_n sky130_fd_sc_hd__buf_2

* osc_sq into a kit buffer, the logic's input stage
xosc_sq_in osc_sq 0 0 vlogic vlogic osc_sq_buf sky130_fd_sc_hd__buf_2

* target count on pins
.param target=137
vt8 t8 0 {vdd*(floor(target/256) - 2*floor(target/512))}
vt7 t7 0 {vdd*(floor(target/128) - 2*floor(target/256))}
vt6 t6 0 {vdd*(floor(target/64) - 2*floor(target/128))}
vt5 t5 0 {vdd*(floor(target/32) - 2*floor(target/64))}
vt4 t4 0 {vdd*(floor(target/16) - 2*floor(target/32))}
vt3 t3 0 {vdd*(floor(target/8) - 2*floor(target/16))}
vt2 t2 0 {vdd*(floor(target/4) - 2*floor(target/8))}
vt1 t1 0 {vdd*(floor(target/2) - 2*floor(target/4))}
vt0 t0 0 {vdd*(target - 2*floor(target/2))}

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
xkick kick_b 0 0 vlogic vlogic kick sky130_fd_sc_hd__buf_2
xdone done_b 0 0 vlogic vlogic done sky130_fd_sc_hd__buf_2
