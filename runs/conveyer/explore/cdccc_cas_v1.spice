.subckt cdccc y xp xn zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vdd vss
* p cell
xbd_p ibp ibp vss vss sky130_fd_pr__nfet_01v8_lvt w={wbn} l={lbn} ad={0.29*(wbn)} as={0.29*(wbn)} pd={2*(wbn)+0.58} ps={2*(wbn)+0.58}
xsk_p a_p ibp vss vss sky130_fd_pr__nfet_01v8_lvt w={wbn} l={lbn} ad={0.29*(wbn)} as={0.29*(wbn)} pd={2*(wbn)+0.58} ps={2*(wbn)+0.58}
xpf_p pb_p ibp vss vss sky130_fd_pr__nfet_01v8_lvt w={wbn} l={lbn} ad={0.29*(wbn)} as={0.29*(wbn)} pd={2*(wbn)+0.58} ps={2*(wbn)+0.58}
xpd_p pb_p pb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wbp} l={lbp} ad={0.29*(wbp)} as={0.29*(wbp)} pd={2*(wbp)+0.58} ps={2*(wbp)+0.58}
xps_p b_p pb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wbp} l={lbp} ad={0.29*(wbp)} as={0.29*(wbp)} pd={2*(wbp)+0.58} ps={2*(wbp)+0.58}
x1_p vdd y a_p a_p sky130_fd_pr__nfet_01v8_lvt w={wf1} l={lf} ad={0.29*(wf1)} as={0.29*(wf1)} pd={2*(wf1)+0.58} ps={2*(wf1)+0.58}
x2_p vss y b_p b_p sky130_fd_pr__pfet_01v8_lvt w={wf2} l={lf} ad={0.29*(wf2)} as={0.29*(wf2)} pd={2*(wf2)+0.58} ps={2*(wf2)+0.58}
x3_p sp3_p b_p xp xp sky130_fd_pr__nfet_01v8_lvt w={wo3} l={lf} ad={0.29*(wo3)} as={0.29*(wo3)} pd={2*(wo3)+0.58} ps={2*(wo3)+0.58}
x4_p sn4_p a_p xp xp sky130_fd_pr__pfet_01v8_lvt w={wo4} l={lf} ad={0.29*(wo4)} as={0.29*(wo4)} pd={2*(wo4)+0.58} ps={2*(wo4)+0.58}
xm3i_p s3i_p sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*(wsp)} as={0.29*(wsp)} pd={2*(wsp)+0.58} ps={2*(wsp)+0.58}
xc3i_p sp3_p vcp s3i_p vdd sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lcp} ad={0.29*(wcp)} as={0.29*(wcp)} pd={2*(wcp)+0.58} ps={2*(wcp)+0.58}
xm4i_p s4i_p sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xc4i_p sn4_p vcn s4i_p vss sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lcn} ad={0.29*(wcn)} as={0.29*(wcn)} pd={2*(wcn)+0.58} ps={2*(wcn)+0.58}
xmr3_p sr3_p sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*(wsp)} as={0.29*(wsp)} pd={2*(wsp)+0.58} ps={2*(wsp)+0.58}
xcr3_p rn3_p vcp sr3_p vdd sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lcp} ad={0.29*(wcp)} as={0.29*(wcp)} pd={2*(wcp)+0.58} ps={2*(wcp)+0.58}
xmr3i_p sr3i_p rn3_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xcr3i_p rn3_p vcn sr3i_p vss sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lcn} ad={0.29*(wcn)} as={0.29*(wcn)} pd={2*(wcn)+0.58} ps={2*(wcn)+0.58}
xmr4_p sr4_p sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xcr4_p rp4_p vcn sr4_p vss sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lcn} ad={0.29*(wcn)} as={0.29*(wcn)} pd={2*(wcn)+0.58} ps={2*(wcn)+0.58}
xmr4i_p sr4i_p rp4_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*(wsp)} as={0.29*(wsp)} pd={2*(wsp)+0.58} ps={2*(wsp)+0.58}
xcr4i_p rp4_p vcp sr4i_p vdd sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lcp} ad={0.29*(wcp)} as={0.29*(wcp)} pd={2*(wcp)+0.58} ps={2*(wcp)+0.58}
* n cell
xbd_n ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w={wbn} l={lbn} ad={0.29*(wbn)} as={0.29*(wbn)} pd={2*(wbn)+0.58} ps={2*(wbn)+0.58}
xsk_n a_n ibn vss vss sky130_fd_pr__nfet_01v8_lvt w={wbn} l={lbn} ad={0.29*(wbn)} as={0.29*(wbn)} pd={2*(wbn)+0.58} ps={2*(wbn)+0.58}
xpf_n pb_n ibn vss vss sky130_fd_pr__nfet_01v8_lvt w={wbn} l={lbn} ad={0.29*(wbn)} as={0.29*(wbn)} pd={2*(wbn)+0.58} ps={2*(wbn)+0.58}
xpd_n pb_n pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wbp} l={lbp} ad={0.29*(wbp)} as={0.29*(wbp)} pd={2*(wbp)+0.58} ps={2*(wbp)+0.58}
xps_n b_n pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wbp} l={lbp} ad={0.29*(wbp)} as={0.29*(wbp)} pd={2*(wbp)+0.58} ps={2*(wbp)+0.58}
x1_n vdd y a_n a_n sky130_fd_pr__nfet_01v8_lvt w={wf1} l={lf} ad={0.29*(wf1)} as={0.29*(wf1)} pd={2*(wf1)+0.58} ps={2*(wf1)+0.58}
x2_n vss y b_n b_n sky130_fd_pr__pfet_01v8_lvt w={wf2} l={lf} ad={0.29*(wf2)} as={0.29*(wf2)} pd={2*(wf2)+0.58} ps={2*(wf2)+0.58}
x3_n sp3_n b_n xn xn sky130_fd_pr__nfet_01v8_lvt w={wo3} l={lf} ad={0.29*(wo3)} as={0.29*(wo3)} pd={2*(wo3)+0.58} ps={2*(wo3)+0.58}
x4_n sn4_n a_n xn xn sky130_fd_pr__pfet_01v8_lvt w={wo4} l={lf} ad={0.29*(wo4)} as={0.29*(wo4)} pd={2*(wo4)+0.58} ps={2*(wo4)+0.58}
xm3i_n s3i_n sp3_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*(wsp)} as={0.29*(wsp)} pd={2*(wsp)+0.58} ps={2*(wsp)+0.58}
xc3i_n sp3_n vcp s3i_n vdd sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lcp} ad={0.29*(wcp)} as={0.29*(wcp)} pd={2*(wcp)+0.58} ps={2*(wcp)+0.58}
xm4i_n s4i_n sn4_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xc4i_n sn4_n vcn s4i_n vss sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lcn} ad={0.29*(wcn)} as={0.29*(wcn)} pd={2*(wcn)+0.58} ps={2*(wcn)+0.58}
xmr3_n sr3_n sp3_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*(wsp)} as={0.29*(wsp)} pd={2*(wsp)+0.58} ps={2*(wsp)+0.58}
xcr3_n rn3_n vcp sr3_n vdd sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lcp} ad={0.29*(wcp)} as={0.29*(wcp)} pd={2*(wcp)+0.58} ps={2*(wcp)+0.58}
xmr3i_n sr3i_n rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xcr3i_n rn3_n vcn sr3i_n vss sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lcn} ad={0.29*(wcn)} as={0.29*(wcn)} pd={2*(wcn)+0.58} ps={2*(wcn)+0.58}
xmr4_n sr4_n sn4_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xcr4_n rp4_n vcn sr4_n vss sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lcn} ad={0.29*(wcn)} as={0.29*(wcn)} pd={2*(wcn)+0.58} ps={2*(wcn)+0.58}
xmr4i_n sr4i_n rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*(wsp)} as={0.29*(wsp)} pd={2*(wsp)+0.58} ps={2*(wsp)+0.58}
xcr4i_n rp4_n vcp sr4i_n vdd sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lcp} ad={0.29*(wcp)} as={0.29*(wcp)} pd={2*(wcp)+0.58} ps={2*(wcp)+0.58}
* cascode bias from ibn
xcbs vcn pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wbp} l={lbp} ad={0.29*(wbp)} as={0.29*(wbp)} pd={2*(wbp)+0.58} ps={2*(wbp)+0.58}
xcbnt vcn vcn mcn vss sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lcn} ad={0.29*(wcn)} as={0.29*(wcn)} pd={2*(wcn)+0.58} ps={2*(wcn)+0.58}
xcbnb mcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w={wcbn} l={lsn} ad={0.29*(wcbn)} as={0.29*(wcbn)} pd={2*(wcbn)+0.58} ps={2*(wcbn)+0.58}
xcbk vcp ibn vss vss sky130_fd_pr__nfet_01v8_lvt w={wbn} l={lbn} ad={0.29*(wbn)} as={0.29*(wbn)} pd={2*(wbn)+0.58} ps={2*(wbn)+0.58}
xcbpt vcp vcp mcp vdd sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lcp} ad={0.29*(wcp)} as={0.29*(wcp)} pd={2*(wcp)+0.58} ps={2*(wcp)+0.58}
xcbpb mcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wcbp} l={lsp} ad={0.29*(wcbp)} as={0.29*(wcbp)} pd={2*(wcbp)+0.58} ps={2*(wcbp)+0.58}
* zp1
xzp1_p0 zp1_ps rp4_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*(wsp)} as={0.29*(wsp)} pd={2*(wsp)+0.58} ps={2*(wsp)+0.58}
xzp1_p1 zp1_ps sp3_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*(wsp)} as={0.29*(wsp)} pd={2*(wsp)+0.58} ps={2*(wsp)+0.58}
xzp1_pc zp1 vcp zp1_ps vdd sky130_fd_pr__pfet_01v8_lvt w={2*wcp} l={lcp} ad={0.29*(2*wcp)} as={0.29*(2*wcp)} pd={2*(2*wcp)+0.58} ps={2*(2*wcp)+0.58}
xzp1_n0 zp1_ns rn3_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xzp1_n1 zp1_ns sn4_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xzp1_nc zp1 vcn zp1_ns vss sky130_fd_pr__nfet_01v8_lvt w={2*wcn} l={lcn} ad={0.29*(2*wcn)} as={0.29*(2*wcn)} pd={2*(2*wcn)+0.58} ps={2*(2*wcn)+0.58}
* zn
xzn_p0 zn_ps rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*(wsp)} as={0.29*(wsp)} pd={2*(wsp)+0.58} ps={2*(wsp)+0.58}
xzn_p1 zn_ps sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*(wsp)} as={0.29*(wsp)} pd={2*(wsp)+0.58} ps={2*(wsp)+0.58}
xzn_pc zn vcp zn_ps vdd sky130_fd_pr__pfet_01v8_lvt w={2*wcp} l={lcp} ad={0.29*(2*wcp)} as={0.29*(2*wcp)} pd={2*(2*wcp)+0.58} ps={2*(2*wcp)+0.58}
xzn_n0 zn_ns rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xzn_n1 zn_ns sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xzn_nc zn vcn zn_ns vss sky130_fd_pr__nfet_01v8_lvt w={2*wcn} l={lcn} ad={0.29*(2*wcn)} as={0.29*(2*wcn)} pd={2*(2*wcn)+0.58} ps={2*(2*wcn)+0.58}
* zn2
xzn2_p0 zn2_ps rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*(wsp)} as={0.29*(wsp)} pd={2*(wsp)+0.58} ps={2*(wsp)+0.58}
xzn2_p1 zn2_ps sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*(wsp)} as={0.29*(wsp)} pd={2*(wsp)+0.58} ps={2*(wsp)+0.58}
xzn2_pc zn2 vcp zn2_ps vdd sky130_fd_pr__pfet_01v8_lvt w={2*wcp} l={lcp} ad={0.29*(2*wcp)} as={0.29*(2*wcp)} pd={2*(2*wcp)+0.58} ps={2*(2*wcp)+0.58}
xzn2_n0 zn2_ns rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xzn2_n1 zn2_ns sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xzn2_nc zn2 vcn zn2_ns vss sky130_fd_pr__nfet_01v8_lvt w={2*wcn} l={lcn} ad={0.29*(2*wcn)} as={0.29*(2*wcn)} pd={2*(2*wcn)+0.58} ps={2*(2*wcn)+0.58}
* pcn
xpcn_p0 pcn_ps sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*(wsp)} as={0.29*(wsp)} pd={2*(wsp)+0.58} ps={2*(wsp)+0.58}
xpcn_pc pcn vcp pcn_ps vdd sky130_fd_pr__pfet_01v8_lvt w={1*wcp} l={lcp} ad={0.29*(1*wcp)} as={0.29*(1*wcp)} pd={2*(1*wcp)+0.58} ps={2*(1*wcp)+0.58}
xpcn_n0 pcn_ns sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xpcn_nc pcn vcn pcn_ns vss sky130_fd_pr__nfet_01v8_lvt w={1*wcn} l={lcn} ad={0.29*(1*wcn)} as={0.29*(1*wcn)} pd={2*(1*wcn)+0.58} ps={2*(1*wcn)+0.58}
* nc
xnc_p0 nc_ps rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*(wsp)} as={0.29*(wsp)} pd={2*(wsp)+0.58} ps={2*(wsp)+0.58}
xnc_pc nc vcp nc_ps vdd sky130_fd_pr__pfet_01v8_lvt w={1*wcp} l={lcp} ad={0.29*(1*wcp)} as={0.29*(1*wcp)} pd={2*(1*wcp)+0.58} ps={2*(1*wcp)+0.58}
xnc_n0 nc_ns rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xnc_nc nc vcn nc_ns vss sky130_fd_pr__nfet_01v8_lvt w={1*wcn} l={lcn} ad={0.29*(1*wcn)} as={0.29*(1*wcn)} pd={2*(1*wcn)+0.58} ps={2*(1*wcn)+0.58}
* ncmp
xncmp_p0 ncmp_ps rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*(wsp)} as={0.29*(wsp)} pd={2*(wsp)+0.58} ps={2*(wsp)+0.58}
xncmp_pc ncmp vcp ncmp_ps vdd sky130_fd_pr__pfet_01v8_lvt w={1*wcp} l={lcp} ad={0.29*(1*wcp)} as={0.29*(1*wcp)} pd={2*(1*wcp)+0.58} ps={2*(1*wcp)+0.58}
xncmp_n0 ncmp_ns rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xncmp_nc ncmp vcn ncmp_ns vss sky130_fd_pr__nfet_01v8_lvt w={1*wcn} l={lcn} ad={0.29*(1*wcn)} as={0.29*(1*wcn)} pd={2*(1*wcn)+0.58} ps={2*(1*wcn)+0.58}
* zp2 class a
xzd_p0 zd_ps sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*(wsp)} as={0.29*(wsp)} pd={2*(wsp)+0.58} ps={2*(wsp)+0.58}
xzd_p1 zd_ps rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*(wsp)} as={0.29*(wsp)} pd={2*(wsp)+0.58} ps={2*(wsp)+0.58}
xzd_is zd_ps pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wis} l={lbp} ad={0.29*(wis)} as={0.29*(wis)} pd={2*(wis)+0.58} ps={2*(wis)+0.58}
xzd_pc zd vcp zd_ps vdd sky130_fd_pr__pfet_01v8_lvt w={3*wcp} l={lcp} ad={0.29*(3*wcp)} as={0.29*(3*wcp)} pd={2*(3*wcp)+0.58} ps={2*(3*wcp)+0.58}
xzd_n0 zd_ns sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xzd_n1 zd_ns rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xzd_nc zd vcn zd_ns vss sky130_fd_pr__nfet_01v8_lvt w={2*wcn} l={lcn} ad={0.29*(2*wcn)} as={0.29*(2*wcn)} pd={2*(2*wcn)+0.58} ps={2*(2*wcn)+0.58}
xzdm zds zd vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xzdc zd vcn zds vss sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lcn} ad={0.29*(wcn)} as={0.29*(wcn)} pd={2*(wcn)+0.58} ps={2*(wcn)+0.58}
xzp2_is zp2_ps pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wis} l={lbp} ad={0.29*(wis)} as={0.29*(wis)} pd={2*(wis)+0.58} ps={2*(wis)+0.58}
xzp2_pc zp2 vcp zp2_ps vdd sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lcp} ad={0.29*(wcp)} as={0.29*(wcp)} pd={2*(wcp)+0.58} ps={2*(wcp)+0.58}
xzp2_n zp2_ns zd vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*(wsn)} as={0.29*(wsn)} pd={2*(wsn)+0.58} ps={2*(wsn)+0.58}
xzp2_nc zp2 vcn zp2_ns vss sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lcn} ad={0.29*(wcn)} as={0.29*(wcn)} pd={2*(wcn)+0.58} ps={2*(wcn)+0.58}
.ends cdccc
