comparator op
.include header.spice
.include @ROOT@/ip/comparator.spice
vdd vdd 0 {vdd}
ib vdd ibias 10u
ven en 0 {vdd}
iin 0 in dc @IIN@
cin in 0 100f
xdut in en ibias out vdd 0 comparator
.control
op
print v(in) v(xdut.x) v(xdut.xfront.g1) v(xdut.y) v(out) v(ibias) v(xdut.nbias) v(xdut.pbias) i(vdd)
.endc
.end
