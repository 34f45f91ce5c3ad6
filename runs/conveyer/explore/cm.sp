mim check
.include header.spice
xc a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
i1 0 a dc 0 ac 1
r1 a 0 1g
.control
ac lin 1 2meg 2meg
print abs(v(a))
.endc
.end
