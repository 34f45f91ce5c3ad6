.subckt cdccc y xp xn zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vdd vss

* Mismatch. Every nmos unit of the class-ab copies is w=10 l=2 (20 um2, ic near 2 at 9 uA):
* a class-ab copy then errs by about 2.5 % of its line current for one sigma
* of vth mismatch, where w=5 l=1 gave about 5 %. The pmos units are
* w=42 l=0.5 nf=3: larger ones add phase lag that raises Q, and at l=0.75 the
* sense line's vsg left x3 below its vdsat at sf, 1.71 V and -40 C.

* p cell bias
xbd_p ibp ibp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ibp input, ic near 1, vgs clears the dac compliance
xsk_p a_p ibp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ follower sink, 1:1, vdsat 75 mV at ss_cold
xpf_p pb_p ibp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the input, ib/4
xpd_p pb_p pb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one finger of the source, ib/4, l=4 for matching
xps_p b_p pb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ follower source, ic near 3, l=4 for matching, 80 mV to spare at ss_cold

* p cell translinear loop
x1_p vdd y a_p a_p sky130_fd_pr__nfet_01v8_lvt w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ ic near 2, l=2 for matching, deep n-well with body on source
x2_p vss y b_p b_p sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ ic near 0.5, low vsg for the source headroom
x3_p sp3_p b_p xp xp sky130_fd_pr__nfet_01v8_lvt w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ ic near 1.3, l=2 for matching, deep n-well, sized against x4_p so the curvatures cancel (hd2)
x4_p sn4_p a_p xp xp sky130_fd_pr__pfet_01v8_lvt w=84 l=1 nf=6 ad=24.36 as=24.36 pd=168.6 ps=168.6 $ ic near 0.4, low vsg for the x branch at ss_cold

* p cell sensing, wide-swing cascoded inputs
xm3i_p s3i_p sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ ic near 0.4, vsg sets the x3_p drain headroom
xc3i_p sp3_p vcpi s3i_p vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode, l=1 against dibl
xm4i_p s4i_p sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ic near 2, plenty of room below x, 20 um2 so a copy of it errs by about 2.5 % (see the note on mismatch)
xc4i_p sn4_p vcn s4i_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode

* p cell i3 turned into a sink line
xmr3_p sr3_p sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ copy of i3p
xcr3_p rn3_p vcp sr3_p vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode
xmr3i_p sr3i_p rn3_p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sink line input, nmos mirror unit
xcr3i_p rn3_p vcn sr3i_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode

* p cell i4 turned into a source line
xmr4_p sr4_p sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of i4p
xcr4_p rp4_p vcn sr4_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
xmr4i_p sr4i_p rp4_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ source line input, pmos mirror unit
xcr4i_p rp4_p vcpi sr4i_p vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode

* n cell bias
xbd_n ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ibn input, as ibp
xsk_n a_n ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ follower sink, as p cell
xpf_n pb_n ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the input, ib/4
xpd_n pb_n pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one finger of the source, ib/4
xps_n b_n pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ follower source, as p cell

* n cell translinear loop
x1_n vdd y a_n a_n sky130_fd_pr__nfet_01v8_lvt w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ as x1_p
x2_n vss y b_n b_n sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ as x2_p
x3_n sp3_n b_n xn xn sky130_fd_pr__nfet_01v8_lvt w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as x3_p
x4_n sn4_n a_n xn xn sky130_fd_pr__pfet_01v8_lvt w=84 l=1 nf=6 ad=24.36 as=24.36 pd=168.6 ps=168.6 $ as x4_p

* n cell sensing
xm3i_n s3i_n sp3_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ as xm3i_p
xc3i_n sp3_n vcpi s3i_n vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode
xm4i_n s4i_n sn4_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xm4i_p
xc4i_n sn4_n vcn s4i_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode

* n cell i3 turned into a sink line
xmr3_n sr3_n sp3_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ copy of i3n
xcr3_n rn3_n vcp sr3_n vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode
xmr3i_n sr3i_n rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sink line input
xcr3i_n rn3_n vcn sr3i_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode

* n cell i4 turned into a source line
xmr4_n sr4_n sn4_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of i4n
xcr4_n rp4_n vcn sr4_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
xmr4i_n sr4i_n rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ source line input
xcr4i_n rp4_n vcpi sr4i_n vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode

* cascode bias from ibn
* The lower device of each stack runs in triode and leaves 0.2 to 0.3 V across
* every mirror device.
xcbs vcn pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ib/4
xcbnt vcn vcn mcn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cascode density at ib/4
xcbnb mcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=10 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ triode, sets the mirror vds
xcbk vcpi ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ib/4
xcbpt vcpi vcpi mcp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ cascode density at ib/4
xcbpb mcp vcpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ triode, sets the mirror vds

* pmos copy cascodes from a replica line input
* With fast pmos and hot (vsg of a unit near 0.28 V) the input cascodes of the
* pmos lines run in triode and their mirror vds falls below the copies', which
* raised every pmos copy by 8 % at fs_hot and moved the zu line's rest from
* 6.5 to 10.8 uA. vcp therefore puts the copies' sources at the drain voltage
* of a replica input instead of at a fixed vds.
xrm s_rep g_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ replica line input at ib/2; l=0.75, since at l=0.5 its cascode bias lowered f0 by 10 % at fs_hot
xrc g_rep vcpi s_rep vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ replica input cascode at ib/4
xrq vcp vcp s_rep vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ one copy cascode's vsg below the replica's drain
xrkc g_rep ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ib/4
xrkq vcp ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ib/4

* nmos cascode bias of the zp2 chain
* The zu and zl lines swing by 0.6 V when they cut off. On vcn their cascodes
* and clamp put 60 mV of ripple on every nmos line.
xczs vcz pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ib/4
xczt vcz vcz mcz vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xcbnt
xczb mcz vcz vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=10 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xcbnb

* zp1 = ixp - ixn
xzp1_p0 zp1_ps rp4_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ copy of i4p
xzp1_p1 zp1_ps sp3_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ copy of i3n
xzp1_pc zp1 vcp zp1_ps vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ cascode for two copies
xzp1_n0 zp1_ns rn3_p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of i3p
xzp1_n1 zp1_ns sn4_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of i4n
xzp1_nc zp1 vcn zp1_ns vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode for two copies

* zn = ixn - 0.95 ixp
* The copies' lag leaves Q near 1.25 when hot with low passives. Taking 5 % off
* ixp in zn leaves a damping term of 0.05/(rp c2), which sets Q near 0.95 of
* its value. zp2's gain of 1.15 keeps the oscillator's growth margin at
* 1.1 rn/rp - 1, about 25 % with the 1.2 tap and negative with the tap on the n cell.
xzn_p0 zn_ps rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ copy of i4n
xzn_p1 zn_ps sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of i3p at 0.95
xzn_pc zn vcp zn_ps vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ cascode, keeps na above 1 mohm
xzn_n0 zn_ns rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of i3n
xzn_n1 zn_ns sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w=9.5 l=2 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ copy of i4p at 0.95
xzn_nc zn vcn zn_ns vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode

* zn2 = ixn - ixp
xzn2_p0 zn2_ps rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ copy of i4n
xzn2_p1 zn2_ps sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ copy of i3p
xzn2_pc zn2 vcp zn2_ps vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ cascode
xzn2_n0 zn2_ns rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of i3n
xzn2_n1 zn2_ns sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of i4p
xzn2_nc zn2 vcn zn2_ns vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode

* pcn = -ixp
xpcn_p0 pcn_ps sp3_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ copy of i3p
xpcn_pc pcn vcp pcn_ps vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode
xpcn_n0 pcn_ns sn4_p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of i4p
xpcn_nc pcn vcn pcn_ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode

* nc = ixn
xnc_p0 nc_ps rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ copy of i4n
xnc_pc nc vcp nc_ps vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode
xnc_n0 nc_ns rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of i3n
xnc_nc nc vcn nc_ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode

* ncmp = ixn
xncmp_p0 ncmp_ps rp4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ copy of i4n
xncmp_pc ncmp vcp ncmp_ps vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode
xncmp_n0 ncmp_ns rn3_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of i3n
xncmp_nc ncmp vcn ncmp_ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode

* zp2, class a with both ends limited
* zu carries 2 (0.4 ibn + ixp - ixn), zl 0.8 ibn minus half of zu, and zp2
* 0.46 ibn minus 1.15 copies of zl, so zp2 follows 1.15 (ixp - ixn) within
* +-0.46 ibn. The limit bounds the oscillator and removes the latched state
* with na at the rail. The rest of each line is a small difference of copies
* near 30 uA each, and their mismatch moves zu by 2.4 uA for one sigma at tt.
* The window is that wide so that zu and zl stay on in every sample.
xzu_p0 zu_ps rp4_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.5 nf=6 ad=24.36 as=24.36 pd=168.6 ps=168.6 $ copy of i4p, two units for half the mismatch error power
xzu_p1 zu_ps sp3_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.5 nf=6 ad=24.36 as=24.36 pd=168.6 ps=168.6 $ copy of i3n, two units as xzu_p0
xzu_is zu_ps pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 2 x 0.4 ibn standing current
xzu_pc zu vcp zu_ps vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=1 nf=8 ad=32.48 as=32.48 pd=225.2 ps=225.2 $ cascode for three sources of twice the line current at the current density of the line cascodes, so each copy sees the vds of its input
xzu_n0 zu_ns rn3_p vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of i3p, two units
xzu_n1 zu_ns sn4_n vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of i4n, two units
xzu_nc zu vcz zu_ns vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ cascode at the line density
xzum zus zu vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ zu line input, two units of w=1 l=3 at 1.7 uA each at code 0, ic near 10, pole near 80 mhz; l=6 units lagged the oscillator alone by 5 % of its frequency
xzuc zu vcz zus vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, two units
xzu_cl vdd vcz zu vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ clamp, off while xzum conducts; sources the copies' excess when the zu line is cut off, so zu stays near vcz - vgs and the copies stay saturated
xzl_is zl_ps pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 0.8 ibn
xzl_pc zl vcp zl_ps vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode
xzl_n zl_ns zu vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half copy of the zu line (one unit of xzum's two)
xzl_nc zl vcz zl_ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
xzlm zls zl vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ zl line input, as xzum
xzlc zl vcz zls vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
xzp2_is zp2_ps pb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36.8 l=4 ad=10.672 as=10.672 pd=74.18 ps=74.18 $ 0.46 ibn, 1.15 times the zl share it offsets
xzp2_pc zp2 vcp zp2_ps vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode, keeps nb above 1 mohm
xzp2_n zp2_ns zl vss vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=3 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ copy of the zl line at 1.15, ic near 10
xzp2_nc zp2 vcz zp2_ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
.ends cdccc
