startup bench of one mismatch sample, operating point with osc high and kick low
* ngspice keeps the first seed option, so it goes ahead of the header and its seed=1
.option seed=@SEED@
.include header.spice
.param code=0
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @ROOT@/ip/dac.spice
.include @ROOT@/ip/vmid.spice
.include @ROOT@/ip/copier.spice
.include @ROOT@/ip/cdccc.spice
.include @ROOT@/ip/core.spice
.include @ROOT@/ip/modesw.spice
.include @ROOT@/ip/comparator.spice
.subckt wescaf_analog iin bp lp hp br iref osc kick code0 code1 code2 code3 code4 code5 osc_sq vdd vss
xd iref code0 code1 code2 code3 code4 code5 osc ibp ibn bcopy bvmid bcmp vdd vss dac
xv vmid park vkick bvmid vdd vss vmid
xk iin copy1 hp br vmid bcopy vdd vss copier
xc nb na vmid bp zp2 zn br hp lp ncmp ibp ibn vdd vss core
xs osc kick copy1 zp2 zn nb na park vkick vdd vss modesw
xq ncmp osc bcmp osc_sq vdd vss comparator
cw_nb nb vss 60f
cw_na na vss 60f
cw_vmid vmid vss 80f
cw_park park vss 60f
cw_vkick vkick vss 40f
cw_copy1 copy1 vss 40f
cw_zp2 zp2 vss 40f
cw_zn zn vss 40f
cw_ncmp ncmp vss 40f
cw_ibp ibp vss 40f
cw_ibn ibn vss 40f
.ends wescaf_analog
.param code=32
.param cal_target=124
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit5={floor(code/32) - 2*floor(code/64)}
.subckt nextstage in vload vss
iload vload in 20u
xdiode in in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy out in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vout vload out 0
.ends nextstage
.subckt driver a x vdd vss
xbuf a vss vss vdd vdd x sky130_fd_sc_hd__buf_2
.ends driver
.subckt sensor out vss
vrest rest vss 0.9
rsource out rest 1meg
csource out vss 1p
.ends sensor
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vlogic vlogic 0 {vdd}
iref_source 0 iref 10u
rref iref refrest 1meg
vrefrest refrest 0 0.6
xsensor iin 0 sensor
vkick_in kick_in 0 0
vosc_in osc_in 0 {vdd}
xkick kick_in kick vlogic 0 driver
xosc osc_in osc vlogic 0 driver
vc0 c0_in 0 {vdd*bit0}
vc1 c1_in 0 {vdd*bit1}
vc2 c2_in 0 {vdd*bit2}
vc3 c3_in 0 {vdd*bit3}
vc4 c4_in 0 {vdd*bit4}
vc5 c5_in 0 {vdd*bit5}
xc0 c0_in code0 vlogic 0 driver
xc1 c1_in code1 vlogic 0 driver
xc2 c2_in code2 vlogic 0 driver
xc3 c3_in code3 vlogic 0 driver
xc4 c4_in code4 vlogic 0 driver
xc5 c5_in code5 vlogic 0 driver
xdut iin bp lp hp br iref osc kick code0 code1 code2 code3 code4 code5 osc_sq vdd 0 wescaf_analog
xbp bp vload 0 nextstage
xlp lp vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage
xsquare osc_sq sq_out vlogic 0 driver
.control
op
let i_zu_is = @m.xdut.xc.xconv.xzu_is.msky130_fd_pr__pfet_01v8_lvt[id]
let i_zu_p0 = @m.xdut.xc.xconv.xzu_p0.msky130_fd_pr__pfet_01v8_lvt[id]
let i_zu_p1 = @m.xdut.xc.xconv.xzu_p1.msky130_fd_pr__pfet_01v8_lvt[id]
let i_zu_n0 = @m.xdut.xc.xconv.xzu_n0.msky130_fd_pr__nfet_01v8_lvt[id]
let i_zu_n1 = @m.xdut.xc.xconv.xzu_n1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_zum = @m.xdut.xc.xconv.xzum.msky130_fd_pr__nfet_01v8_lvt[id]
let i_zl_is = @m.xdut.xc.xconv.xzl_is.msky130_fd_pr__pfet_01v8_lvt[id]
let i_zl_n = @m.xdut.xc.xconv.xzl_n.msky130_fd_pr__nfet_01v8_lvt[id]
let i_zlm = @m.xdut.xc.xconv.xzlm.msky130_fd_pr__nfet_01v8_lvt[id]
let i_zp2_is = @m.xdut.xc.xconv.xzp2_is.msky130_fd_pr__pfet_01v8_lvt[id]
let i_zp2_n = @m.xdut.xc.xconv.xzp2_n.msky130_fd_pr__nfet_01v8_lvt[id]
let i_zn_p0 = @m.xdut.xc.xconv.xzn_p0.msky130_fd_pr__pfet_01v8_lvt[id]
let i_zn_p1 = @m.xdut.xc.xconv.xzn_p1.msky130_fd_pr__pfet_01v8_lvt[id]
let i_zn_n0 = @m.xdut.xc.xconv.xzn_n0.msky130_fd_pr__nfet_01v8_lvt[id]
let i_zn_n1 = @m.xdut.xc.xconv.xzn_n1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_m3i_p = @m.xdut.xc.xconv.xm3i_p.msky130_fd_pr__pfet_01v8_lvt[id]
let i_m4i_p = @m.xdut.xc.xconv.xm4i_p.msky130_fd_pr__nfet_01v8_lvt[id]
let i_m3i_n = @m.xdut.xc.xconv.xm3i_n.msky130_fd_pr__pfet_01v8_lvt[id]
let i_m4i_n = @m.xdut.xc.xconv.xm4i_n.msky130_fd_pr__nfet_01v8_lvt[id]
print v(xdut.nb) v(xdut.na) v(xdut.vmid) v(xdut.xc.xconv.zu) v(xdut.xc.xconv.zl) v(xdut.xc.xconv.zp2)
print i_zu_is i_zu_p0 i_zu_p1 i_zu_n0 i_zu_n1 i_zum i_zl_is i_zl_n i_zlm i_zp2_is i_zp2_n i_zn_p0 i_zn_p1 i_zn_n0 i_zn_n1 i_m3i_p i_m4i_p i_m3i_n i_m4i_n
.endc
.param code=0
.param MC_MM_SWITCH=@MISMATCH@
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
