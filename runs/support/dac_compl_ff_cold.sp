dac output compliance
.include /tmp/wescaf/header_ff_cold.spice
.include /work/main/ip/dac.spice
vdd vdd 0 {vdd}
iref 0 irs 10u
rref irs iref 1meg
vc0 c0 0 1.89
vc1 c1 0 1.89
vc2 c2 0 1.89
vc3 c3 0 1.89
vc4 c4 0 1.89
vc5 c5 0 1.89
vosc osc 0 0
xdut iref c0 c1 c2 c3 c4 c5 osc ibp ibn bcopy bvmid bcmp vdd 0 dac
vsn ibn 0 0.9
vsp ibp 0 0.9
vsa bcopy 0 0.7
vsb bvmid 0 0.7
vsc bcmp 0 0.7
.control
set num_threads=1
dc vsn 0 1.89 0.01
wrdata dac_compl63_ff_cold.txt i(vsn)
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
dc vsn 0 1.89 0.01
wrdata dac_compl0_ff_cold.txt i(vsn)
dc vsa 0 1.89 0.01
wrdata dac_complfix_ff_cold.txt i(vsa)
.endc
.end
