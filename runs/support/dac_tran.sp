dac transient cost
.include header.spice
.include @ROOT@/ip/dac.spice
vdd vdd 0 {vdd}
iref 0 iref 10u
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 1.8
vosc osc 0 pulse(0 1.8 1u 1n 1n 10u 20u)
xdut iref c0 c1 c2 c3 c4 c5 osc ibp ibn bcopy bvmid bcmp vdd 0 dac
vsn ibn 0 0.7
vsp ibp 0 sin(0.7 0.1 2.2meg)
vsa bcopy 0 0.7
vsb bvmid 0 0.7
vsc bcmp 0 0.7
.control
set num_threads=1
save i(vsp)
tran 2n 10u 0 4n
meas tran ip avg i(vsp) from=5u to=10u
rusage
.endc
.end
