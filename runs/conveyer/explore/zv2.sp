vmid zout alone
.include header.spice
.include @ROOT@/ip/vmid.spice
vddv vddv 0 {vdd}
ibv 0 ibv 10u
xv vmid park vkick ibv vddv 0 vmid
rl vmid yy 2.65k
vyy yy 0 0.9
iz 0 vmid dc 0 ac 1
.control
op
print v(vmid) v(xv.fvmid) v(xv.gate) v(xv.vmidz) i(vddv)
show m : id vgs vds vdsat > zvm.txt
ac dec 20 100k 10meg
let z = abs(v(vmid))
wrdata zv2.txt real(v(vmid)) imag(v(vmid))
meas ac z2m find z at=2meg
meas ac z100k find z at=100k
.endc
.end
