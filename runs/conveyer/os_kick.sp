oscillator mode with kick
.include header.spice
.include @HERE@/loads.spice
.include @ROOT@/ip/cdccc.spice
.include @ROOT@/ip/core.spice
.include @ROOT@/ip/vmid.spice
.param ibn_val=@IB@
vddc vddc 0 {vdd}
vddv vddv 0 {vdd}
ibv 0 ibv 10u
ibp 0 ibp {1.2*ibn_val}
ibn 0 ibn {ibn_val}
xv vmid park vkick ibv vddv 0 vmid
xc nb na vmid zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vddc 0 core

* kick for 2 us, then switch-over (ideal switches, scratch bench only)
vk ctl 0 pwl(0 1.8 2u 1.8 2.001u 0)
vkb ctlb 0 pwl(0 0 2u 0 2.001u 1.8)
.model swm sw vt=0.9 vh=0.01 ron=500 roff=1e12
skick na vkick ctl 0 swm
sznp zn park ctl 0 swm
szna zn na ctlb 0 swm
szp2p zp2 park ctl 0 swm
szp2b zp2 nb ctlb 0 swm
vbp zp1 l1 0
xl1 l1 load
xl4 zn2 load
xl5 pcn load
xl6 nc load
vcmp ncmp l7 0
xl7 l7 load
.options reltol=1e-4
.control
save v(na) v(nb) i(vcmp)
tran 2n 30u 0 2n
meas tran ta when i(vcmp)=0 rise=1 td=10u
meas tran tb when i(vcmp)=0 rise=21 td=10u
let fosc = 20/(tb-ta)
meas tran napp1 pp v(na) from=10u to=15u
meas tran napp2 pp v(na) from=25u to=30u
meas tran icpp pp i(vcmp) from=25u to=30u
echo "OSC fosc=$&fosc na_pp_10_15=$&napp1 na_pp_25_30=$&napp2 ncmp_pp=$&icpp"
.endc
.end
