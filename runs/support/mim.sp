mim
.include header.spice
vg g 0 dc 1.25 ac 1
xc g 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.control
ac dec 1 1meg 1meg
let c1 = abs(i(vg))/(2*pi*frequency)
print c1
.endc
.end
