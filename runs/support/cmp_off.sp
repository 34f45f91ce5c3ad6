comparator disabled, dac side
.include header.spice
.include @ROOT@/ip/dac.spice
.include @ROOT@/ip/comparator.spice
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
iref 0 iref 10u
xdac iref 0 0 0 0 0 vddd 0 ibp ibn bcopy bvmid bcmp vddd 0 dac
vbp ibp 0 0.7
vbn ibn 0 0.7
vbc bcopy 0 0.7
vbv bvmid 0 0.7
ven en 0 @EN@
cin in 0 100f
xdut in en bcmp out vddc 0 comparator
.control
op
print i(vddd) i(vddc) v(bcmp) v(out) v(in)
.endc
.end
