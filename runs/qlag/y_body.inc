vdd vdd 0 {vdd}
vload vload 0 {vdd}

ibp_source vdd ibp 10.6u
rbp ibp bprest 1meg
vbprest bprest 0 0.6
ibn_source vdd ibn 10.6u
rbn ibn bnrest 1meg
vbnrest bnrest 0 0.6
ivmid_source vdd bvmid 10u
rvmid bvmid vmidrest 1meg
vvmidrest vmidrest 0 0.6
xv vmid park vkick bvmid vdd 0 vmid

xsensor nb 0 sensor

* nb and na held at their own operating point, driven in ac
vdrive_b nb nbg dc 0 ac 0
cbig_b nbg 0 1
vdrive_a na nag dc 0 ac 0
cbig_a nag 0 1

xcaps nb na 0 mimcaps
vsense_p nb xp 0
vsense_y na y 0
vsense_n vmid xn 0
vsense_zn zn_out na 0
xconv y xp xn bp park zn_out br hp lp ncmp ibp ibn vdd 0 cdccc

vbp_sense bp bp_load 0
xbp bp_load vload 0 nextstage
xlp lp vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage
xcmp ncmp vload 0 nextstage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vdrive_b acmag = 1
ac dec 40 10k 40meg
wrdata ydrive_b.txt i(vsense_p) i(vsense_y) i(vsense_n) i(vsense_zn) i(vbp_sense) v(vmid) i(vdrive_b) i(vdrive_a) v(xconv.a_p) v(xconv.b_p) v(xconv.sp3_p) v(xconv.sn4_p) v(xconv.rn3_p) v(xconv.rp4_p)
alter vdrive_b acmag = 0
alter vdrive_a acmag = 1
ac dec 40 10k 40meg
wrdata ydrive_a.txt i(vsense_p) i(vsense_y) i(vsense_n) i(vsense_zn) i(vbp_sense) v(vmid) i(vdrive_b) i(vdrive_a) v(xconv.a_p) v(xconv.b_p) v(xconv.a_n) v(xconv.b_n) v(xconv.sp3_n) v(xconv.sn4_n) v(xconv.rn3_n) v(xconv.rp4_n)
.endc
.end
