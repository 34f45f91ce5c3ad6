comparator transient
.include header.spice
.include @ROOT@/ip/dac.spice
.include @ROOT@/ip/comparator.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vlog vlog 0 {vdd}
iref 0 iref 10u
xdac iref 0 0 0 0 0 vddd 0 ibp ibn bcopy bvmid bcmp vddd 0 dac
vbp ibp 0 0.7
vbn ibn 0 0.7
vbc bcopy 0 0.7
vbv bvmid 0 0.7
* enable through a kit buffer
ven en_in 0 pwl(0 0 1u 0 1.001u {vdd})
xben en_in 0 0 vlog vlog en sky130_fd_sc_hd__buf_2
* ncmp stand-in: current source, 1 Mohm and 100 fF
isig 0 nsig sin(0 @AMP@ 2.5meg 0 0 0)
vmon nsig in 0
vrest rest 0 0.75
rsrc in rest 1meg
cin in 0 100f
xdut in en bcmp out vddc 0 comparator
xload out 0 0 vlog vlog q sky130_fd_sc_hd__buf_2
.control
set num_threads=1
save v(out) i(vmon) i(vddc) v(in) v(en)
tran 0.5n 6u 0 1n
meas tran idd_off avg i(vddc) from=0.3u to=0.9u
meas tran idd_on avg i(vddc) from=2u to=6u
meas tran vin_min min v(in) from=2u to=6u
meas tran vin_max max v(in) from=2u to=6u
* crossings after 2 us: the sine crosses zero upward at k*400 ns and downward at k*400+200 ns
meas tran t_up when i(vmon)=0 rise=6
meas tran t_out_up when v(out)=@VHALF@ rise=1 td=t_up
meas tran t_dn when i(vmon)=0 fall=7
meas tran t_out_dn when v(out)=@VHALF@ fall=1 td=t_dn
meas tran t_out_up2 when v(out)=@VHALF@ rise=1 td=t_out_dn
let d_rise = (t_out_up - t_up)*1e9
let d_fall = (t_out_dn - t_dn)*1e9
let period = t_out_up2 - t_out_up
let duty = 100*(t_out_dn - t_out_up)/period
print d_rise d_fall duty period
print idd_off idd_on vin_min vin_max
wrdata cmp_tran_@CORNER@_@AMP@.txt v(out) i(vmon) v(in)
.endc
.end
