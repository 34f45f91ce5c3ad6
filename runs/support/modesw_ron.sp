modesw on resistance
.include header.spice
.include @ROOT@/ip/modesw.spice
vdd vdd 0 {vdd}
vosc osc 0 0
vkick kick 0 0
vcm cm 0 0.85
vc1 copy1 cm 0
vz2 zp2 cm 0
vzn zn cm 0
vnb nb cm 0
vna na cm 0
vpk park cm 0
vvk vkick cm 0
xdut osc kick copy1 zp2 zn nb na park vkick vdd 0 modesw
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* filter: copy1-nb, zn-na
alter vc1 dc = 1m
dc vcm 0.6 1.1 0.05
let r_copy1_nb = 1m/abs(i(vc1))
wrdata modesw_r_copy1_nb_@CORNER@.txt r_copy1_nb
alter vc1 dc = 0
alter vzn dc = 1m
dc vcm 0.6 1.1 0.05
let r_zn_na = 1m/abs(i(vzn))
wrdata modesw_r_zn_na_@CORNER@.txt r_zn_na
alter vzn dc = 0
* oscillator: zp2-nb
alter vosc dc = @VDD@
alter vz2 dc = 1m
dc vcm 0.6 1.1 0.05
let r_zp2_nb = 1m/abs(i(vz2))
wrdata modesw_r_zp2_nb_@CORNER@.txt r_zp2_nb
alter vz2 dc = 0
alter vc1 dc = 1m
dc vcm 0.6 1.1 0.05
let r_copy1_park = 1m/abs(i(vc1))
wrdata modesw_r_copy1_park_@CORNER@.txt r_copy1_park
alter vc1 dc = 0
* kick: na-vkick
alter vosc dc = 0
alter vkick dc = @VDD@
alter vvk dc = 1m
dc vcm 0.6 1.1 0.05
let r_na_vkick = 1m/abs(i(vvk))
wrdata modesw_r_na_vkick_@CORNER@.txt r_na_vkick
alter vvk dc = 0
alter vzn dc = 1m
dc vcm 0.6 1.1 0.05
let r_zn_park = 1m/abs(i(vzn))
wrdata modesw_r_zn_park_@CORNER@.txt r_zn_park
alter vzn dc = 0
alter vz2 dc = 1m
dc vcm 0.6 1.1 0.05
let r_zp2_park = 1m/abs(i(vz2))
wrdata modesw_r_zp2_park_@CORNER@.txt r_zp2_park
alter vz2 dc = 0
* leakage in filter mode: nb, na at 0.85 V, zp2 and park 0.1 V off, vkick 0.15 V above
alter vkick dc = 0
alter vz2 dc = 0.1
alter vpk dc = 0.1
alter vvk dc = 0.15
op
print i(vnb) i(vna)
alter vz2 dc = 0.11
alter vvk dc = 0.16
op
print i(vnb) i(vna)
.endc
.end
