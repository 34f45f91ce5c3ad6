zcheck
.include header.spice
.include @ROOT@/ip/vmid.spice
vddv vddv 0 {vdd}
ibv 0 ibv 10u
xv vmid park vkick ibv vddv 0 vmid
iz 0 vmid dc 0 ac 1
iz2 0 park dc 0 ac 0
.control
op
ac lin 3 1meg 3meg
print abs(v(vmid)) abs(v(park)) abs(v(xv.fvmid)) abs(v(xv.gate)) abs(v(xv.tap))
.endc
.end
