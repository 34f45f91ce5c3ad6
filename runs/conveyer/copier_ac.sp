copier gain and input resistance
.include header.spice
.include @HERE@/loads.spice
.include @ROOT@/ip/copier.spice
.include @ROOT@/ip/vmid.spice
vddk vddk 0 {vdd}
vddv vddv 0 {vdd}
ibv 0 ibv 10u
ibk 0 ibk 10u
xv vmid park vkick ibv vddv 0 vmid
iin 0 cin dc 0 ac 1
rci cin 0 1meg
cci cin 0 1p
xk cin k1 k2 k3 vmid ibk vddk 0 copier
vk1 k1 l1 0
xlk1 l1 load
xlk2 k2 load
xlk3 k3 load
.control
op
show m : id vgs vds vdsat vth > copier_dump.txt
echo "OP vmid=$&v(vmid) in=$&v(cin) icopier=$&i(vddk) iq=$&@m.xk.x3.msky130_fd_pr__nfet_01v8_lvt[id] offset_out1=$&i(vk1)"
ac lin 1 2meg 2meg
let g = abs(i(vk1))
let r = abs(v(cin))
echo "AC gain=$&g rin=$&r"
.endc
.end
