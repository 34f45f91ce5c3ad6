headroom op
.include header.spice
.include @HERE@/@PARAMS@
.include @HERE@/loads.spice
.include @HERE@/cdccc_cas.spice
vdd vdd 0 {vdd}
vy y 0 @VY@
ibp 0 ibp @IB@
ibn 0 ibn @IB@
ix 0 xp 0
ixn 0 xn 0
xc y xp xn zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vdd 0 cdccc
vs1 zp1 l1 0
vs2 zp2 l2 0
vs3 zn l3 0
vs4 zn2 l4 0
vs5 pcn l5 0
vs6 nc l6 0
vs7 ncmp l7 0
xl1 l1 load
xl2 l2 load
xl3 l3 load
xl4 l4 load
xl5 l5 load
xl6 l6 load
xl7 l7 load
.control
op
set width=250
show m : id vgs vds vdsat vth > hop_dump.txt
.endc
.end
