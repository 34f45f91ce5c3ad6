.subckt cdccc y xp xn zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vdd vss


xbd_p ibp ibp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsk_p a_p ibp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpf_p pb_p ibp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_p pb_p pb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xps_p b_p pb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=23.2 as=23.2 pd=160.6 ps=160.6

x1_p vdd y a_p a_p sky130_fd_pr__nfet_01v8_lvt w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
x2_p vss y b_p b_p sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 ad=16.24 as=16.24 pd=112.6 ps=112.6
x3_p sp3_p b_p xp xp sky130_fd_pr__nfet_01v8_lvt w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
x4_p sn4_p a_p xp xp sky130_fd_pr__pfet_01v8_lvt w=84 l=1 nf=6 ad=24.36 as=24.36 pd=168.6 ps=168.6

xm3i_p s3i_p sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
xc3i_p sp3_p vcp s3i_p vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
xm4i_p s4i_p sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc4i_p sn4_p vcn s4i_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

xmr3_p sr3_p sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
xcr3_p rn3_p vcp sr3_p vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
xmr3i_p sr3i_p rn3_p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcr3i_p rn3_p vcn sr3i_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

xmr4_p sr4_p sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcr4_p rp4_p vcn sr4_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr4i_p sr4i_p rp4_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
xcr4i_p rp4_p vcp sr4i_p vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58

xbd_n ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsk_n a_n ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpf_n pb_n ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_n pb_n pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xps_n b_n pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=23.2 as=23.2 pd=160.6 ps=160.6

x1_n vdd y a_n a_n sky130_fd_pr__nfet_01v8_lvt w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
x2_n vss y b_n b_n sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 ad=16.24 as=16.24 pd=112.6 ps=112.6
x3_n sp3_n b_n xn xn sky130_fd_pr__nfet_01v8_lvt w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
x4_n sn4_n a_n xn xn sky130_fd_pr__pfet_01v8_lvt w=84 l=1 nf=6 ad=24.36 as=24.36 pd=168.6 ps=168.6

xm3i_n s3i_n sp3_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
xc3i_n sp3_n vcp s3i_n vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
xm4i_n s4i_n sn4_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc4i_n sn4_n vcn s4i_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

xmr3_n sr3_n sp3_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
xcr3_n rn3_n vcp sr3_n vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
xmr3i_n sr3i_n rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcr3i_n rn3_n vcn sr3i_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

xmr4_n sr4_n sn4_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcr4_n rp4_n vcn sr4_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr4i_n sr4i_n rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
xcr4i_n rp4_n vcp sr4i_n vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58

xcbs vcn pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcbnt vcn vcn mcn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcbnb mcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=10 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xcbk vcp ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbpt vcp vcp mcp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcbpb mcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58

xzp1_p0 zp1_ps rp4_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
xzp1_p1 zp1_ps sp3_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
xzp1_pc zp1 vcp zp1_ps vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 ad=16.24 as=16.24 pd=112.6 ps=112.6
xzp1_n0 zp1_ns rn3_p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xzp1_n1 zp1_ns sn4_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xzp1_nc zp1 vcn zp1_ns vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

xzn_p0 zn_ps rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
xzn_p1 zn_ps sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
xzn_pc zn vcp zn_ps vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 ad=16.24 as=16.24 pd=112.6 ps=112.6
xzn_n0 zn_ns rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xzn_n1 zn_ns sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xzn_nc zn vcn zn_ns vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

xzn2_p0 zn2_ps rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
xzn2_p1 zn2_ps sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
xzn2_pc zn2 vcp zn2_ps vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 ad=16.24 as=16.24 pd=112.6 ps=112.6
xzn2_n0 zn2_ns rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xzn2_n1 zn2_ns sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xzn2_nc zn2 vcn zn2_ns vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

xpcn_p0 pcn_ps sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
xpcn_pc pcn vcp pcn_ps vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
xpcn_n0 pcn_ns sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcn_nc pcn vcn pcn_ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

xnc_p0 nc_ps rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
xnc_pc nc vcp nc_ps vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
xnc_n0 nc_ns rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc_nc nc vcn nc_ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

xncmp_p0 ncmp_ps rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
xncmp_pc ncmp vcp ncmp_ps vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
xncmp_n0 ncmp_ns rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncmp_nc ncmp vcn ncmp_ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

xzu_p0 zu_ps rp4_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.75 nf=6 ad=24.36 as=24.36 pd=168.6 ps=168.6
xzu_p1 zu_ps sp3_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.75 nf=6 ad=24.36 as=24.36 pd=168.6 ps=168.6
xzu_is zu_ps pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xzu_pc zu vcp zu_ps vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=1 nf=8 ad=32.48 as=32.48 pd=225.2 ps=225.2
xzu_n0 zu_ns rn3_p vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xzu_n1 zu_ns sn4_n vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xzu_nc zu vcn zu_ns vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
xzum zus zu vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=6 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xzuc zu vcn zus vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xzu_cl vdd vcn zu vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xzl_is zl_ps pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xzl_pc zl vcp zl_ps vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
xzl_n zl_ns zu vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzl_nc zl vcn zl_ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xzlm zls zl vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzlc zl vcn zls vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xzp2_is zp2_ps pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.4 l=4 ad=7.656 as=7.656 pd=53.38 ps=53.38
xzp2_pc zp2 vcp zp2_ps vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
xzp2_n zp2_ns zl vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=6 ad=0.638 as=0.638 pd=4.98 ps=4.98
xzp2_nc zp2 vcn zp2_ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends cdccc
