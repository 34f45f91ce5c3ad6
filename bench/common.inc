* wescaf bench fixtures

* code bits and target counts
* Each target centres the band of oscillator-to-filter ratios that keep f0 within
* 5 percent on the ratio's spread over corners and mismatch of the extracted core.
* Range 0 counts oscillator edges in 256 clock cycles, range 1 clock cycles in
* 4 oscillator periods.
.param code=32
.param cal_target=115
.param cal_target_low=148
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit5={floor(code/32) - 2*floor(code/64)}

* next-stage mirror, 20 uA standing current from its own supply
.subckt nextstage in vload vss
iload vload in 20u
xdiode in in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy out in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vout vload out 0
.ends nextstage

* logic driver, kit buffer at transistor level
.subckt driver a x vdd vss
xbuf a vss vss vdd vdd x sky130_fd_sc_hd__buf_2
.ends driver

* sensor transconductor output, 1 Mohm and 1 pF to its own rest level
.subckt sensor out vss
vrest rest vss 0.9
rsource out rest 1meg
csource out vss 1p
.ends sensor
