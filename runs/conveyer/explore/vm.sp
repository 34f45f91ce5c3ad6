vmid op
.include header.spice
.include @ROOT@/ip/vmid.spice
vdd vdd 0 {vdd}
ib 0 ib 10u
xv vmid park vkick ib vdd 0 vmid
rl vmid 0 1g
.control
op
print v(vmid) v(park) v(vkick) v(xv.top) v(xv.bot) v(xv.tap) v(xv.gate) v(xv.fvmid) i(vdd)
show m : id vgs vds vdsat vth > vm_dump.txt
.endc
.end
