* exploration copy of the conveyer, sizes from global params
.subckt cdccc y xp xn zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vdd vss
* p cell bias
xbd_p ibp ibp vss vss sky130_fd_pr__nfet_01v8_lvt w={wbn} l={lbn} ad={0.29*wbn} as={0.29*wbn} pd={2*wbn+0.58} ps={2*wbn+0.58}
xsk_p a_p ibp vss vss sky130_fd_pr__nfet_01v8_lvt w={wbn} l={lbn} ad={0.29*wbn} as={0.29*wbn} pd={2*wbn+0.58} ps={2*wbn+0.58}
xpf_p pb_p ibp vss vss sky130_fd_pr__nfet_01v8_lvt w={wbn} l={lbn} ad={0.29*wbn} as={0.29*wbn} pd={2*wbn+0.58} ps={2*wbn+0.58}
xpd_p pb_p pb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wbp} l={lbp} ad={0.29*wbp} as={0.29*wbp} pd={2*wbp+0.58} ps={2*wbp+0.58}
xps_p b_p pb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wbp} l={lbp} ad={0.29*wbp} as={0.29*wbp} pd={2*wbp+0.58} ps={2*wbp+0.58}
* p cell loop
x1_p vdd y a_p a_p sky130_fd_pr__nfet_01v8_lvt w={wf1} l={lf} ad={0.29*wf1} as={0.29*wf1} pd={2*wf1+0.58} ps={2*wf1+0.58}
x2_p vss y b_p b_p sky130_fd_pr__pfet_01v8_lvt w={wf2} l={lf} ad={0.29*wf2} as={0.29*wf2} pd={2*wf2+0.58} ps={2*wf2+0.58}
x3_p sp3_p b_p xp xp sky130_fd_pr__nfet_01v8_lvt w={wo3} l={lf} ad={0.29*wo3} as={0.29*wo3} pd={2*wo3+0.58} ps={2*wo3+0.58}
x4_p sn4_p a_p xp xp sky130_fd_pr__pfet_01v8_lvt w={wo4} l={lf} ad={0.29*wo4} as={0.29*wo4} pd={2*wo4+0.58} ps={2*wo4+0.58}
* p cell sense and remirror
xdp3_p sp3_p sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
xdn4_p sn4_p sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
xmr3_p rn3_p sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
xdr3_p rn3_p rn3_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
xmr4_p rp4_p sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
xdr4_p rp4_p rp4_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}

* n cell bias
xbd_n ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w={wbn} l={lbn} ad={0.29*wbn} as={0.29*wbn} pd={2*wbn+0.58} ps={2*wbn+0.58}
xsk_n a_n ibn vss vss sky130_fd_pr__nfet_01v8_lvt w={wbn} l={lbn} ad={0.29*wbn} as={0.29*wbn} pd={2*wbn+0.58} ps={2*wbn+0.58}
xpf_n pb_n ibn vss vss sky130_fd_pr__nfet_01v8_lvt w={wbn} l={lbn} ad={0.29*wbn} as={0.29*wbn} pd={2*wbn+0.58} ps={2*wbn+0.58}
xpd_n pb_n pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wbp} l={lbp} ad={0.29*wbp} as={0.29*wbp} pd={2*wbp+0.58} ps={2*wbp+0.58}
xps_n b_n pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wbp} l={lbp} ad={0.29*wbp} as={0.29*wbp} pd={2*wbp+0.58} ps={2*wbp+0.58}
* n cell loop
x1_n vdd y a_n a_n sky130_fd_pr__nfet_01v8_lvt w={wf1} l={lf} ad={0.29*wf1} as={0.29*wf1} pd={2*wf1+0.58} ps={2*wf1+0.58}
x2_n vss y b_n b_n sky130_fd_pr__pfet_01v8_lvt w={wf2} l={lf} ad={0.29*wf2} as={0.29*wf2} pd={2*wf2+0.58} ps={2*wf2+0.58}
x3_n sp3_n b_n xn xn sky130_fd_pr__nfet_01v8_lvt w={wo3} l={lf} ad={0.29*wo3} as={0.29*wo3} pd={2*wo3+0.58} ps={2*wo3+0.58}
x4_n sn4_n a_n xn xn sky130_fd_pr__pfet_01v8_lvt w={wo4} l={lf} ad={0.29*wo4} as={0.29*wo4} pd={2*wo4+0.58} ps={2*wo4+0.58}
* n cell sense and remirror
xdp3_n sp3_n sp3_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
xdn4_n sn4_n sn4_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
xmr3_n rn3_n sp3_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
xdr3_n rn3_n rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
xmr4_n rp4_n sn4_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
xdr4_n rp4_n rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}

* outputs: sources sp3 (I3), rp4 (I4); sinks sn4 (I4), rn3 (I3)
* zp1 = ixp - ixn
xzp1a zp1 rp4_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
xzp1b zp1 sp3_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
xzp1c zp1 rn3_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
xzp1d zp1 sn4_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
* zn = ixn - ixp
xzna zn rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
xznb zn sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
xznc zn rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
xznd zn sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
* zn2 = ixn - ixp
xzn2a zn2 rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
xzn2b zn2 sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
xzn2c zn2 rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
xzn2d zn2 sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
* pcn = -ixp
xpcna pcn sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
xpcnb pcn sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
* nc = ixn
xnca nc rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
xncb nc rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
* ncmp = ixn
xncmpa ncmp rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
xncmpb ncmp rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
* zp2 class a: diode zd carries is - (ixp - ixn), output is - i(zd)
xzda zd sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
xzdb zd rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
xzdc zd pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wis} l={lbp} ad={0.29*wis} as={0.29*wis} pd={2*wis+0.58} ps={2*wis+0.58}
xzdd zd sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
xzde zd rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
xzdf zd zd vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
xzp2a zp2 pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wis} l={lbp} ad={0.29*wis} as={0.29*wis} pd={2*wis+0.58} ps={2*wis+0.58}
xzp2b zp2 zd vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
.ends cdccc
