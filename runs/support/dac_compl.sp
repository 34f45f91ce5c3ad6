dac output compliance
.include header.spice
.include @ROOT@/ip/dac.spice
vdd vdd 0 {vdd}
iref 0 irs 10u
rref irs iref 1meg
vc0 c0 0 @VDD@
vc1 c1 0 @VDD@
vc2 c2 0 @VDD@
vc3 c3 0 @VDD@
vc4 c4 0 @VDD@
vc5 c5 0 @VDD@
vosc osc 0 0
xdut iref c0 c1 c2 c3 c4 c5 osc ibp ibn bcopy bvmid bcmp vdd 0 dac
vsn ibn 0 0.9
vsp ibp 0 0.9
vsa bcopy 0 0.7
vsb bvmid 0 0.7
vsc bcmp 0 0.7
.control
set num_threads=1
dc vsn 0 @VDD@ 0.01
wrdata dac_compl63_@CORNER@.txt i(vsn)
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
dc vsn 0 @VDD@ 0.01
wrdata dac_compl0_@CORNER@.txt i(vsn)
dc vsa 0 @VDD@ 0.01
wrdata dac_complfix_@CORNER@.txt i(vsa)
.endc
.end
