.subckt copier in out1 out2 out3 vmid ibias vdd vss

* bias
xbd ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ibias input, ic near 1, as in the conveyer
xsk a ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ follower sink, 1:1
xpf pb ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the input, ib/4
xpd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger of the source, ib/4
xps b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ follower source, ic near 3

* translinear loop, the conveyer cell at a fixed 10 uA
x1 vdd vmid a vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ic near 1, deep n-well with body on source
x2 vss vmid b b sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ ic near 0.5, low vsg
x3 sp3 b in in sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1 ad=3.05 as=3.05 pd=21.58 ps=21.58 $ ic near 1, deep n-well, sized against x4 so the two curvatures cancel (hd2)
x4 sn4 a in in sky130_fd_pr__pfet_01v8_lvt w=84 l=1 nf=6 ad=24.36 as=24.36 pd=168.6 ps=168.6 $ ic near 0.4, low vsg for the x branch

* sensing, wide-swing cascoded inputs
xm3i s3i sp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=0.75 nf=9 ad=36.54 as=36.54 pd=252.6 ps=252.6 $ ic near 0.6, vsg sets the x3 drain headroom
xc3i sp3 vcp s3i vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=1 nf=6 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode
xm4i s4i sn4 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ic near 2
xc4i sn4 vcn s4i vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode

* i3 turned into a sink line
xmr3 sr3 sp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=0.75 nf=9 ad=36.54 as=36.54 pd=252.6 ps=252.6 $ copy of i3
xcr3 rn3 vcp sr3 vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=1 nf=6 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode
xmr3i sr3i rn3 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink line input
xcr3i rn3 vcn sr3i vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode

* i4 turned into a source line
xmr4 sr4 sn4 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of i4
xcr4 rp4 vcn sr4 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
xmr4i sr4i rp4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ source line input
xcr4i rp4 vcp sr4i vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode

* cascode bias, lower devices in triode
xcbs vcn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ib/4
xcbnt vcn vcn mcn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cascode density at ib/4
xcbnb mcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=10 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ triode, sets the mirror vds
xcbk vcp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ib/4
xcbpt vcp vcp mcp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ cascode density at ib/4
xcbpb mcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ triode, sets the mirror vds

* out1 = iin
xo1_p o1_ps rp4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ copy of i4
xo1_pc out1 vcp o1_ps vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode, keeps nb above 1 mohm
xo1_n o1_ns rn3 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of i3
xo1_nc out1 vcn o1_ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode

* out2 = iin
xo2_p o2_ps rp4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ copy of i4
xo2_pc out2 vcp o2_ps vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode
xo2_n o2_ns rn3 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of i3
xo2_nc out2 vcn o2_ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode

* out3 = iin
xo3_p o3_ps rp4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.75 nf=3 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ copy of i4
xo3_pc out3 vcp o3_ps vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode
xo3_n o3_ns rn3 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of i3
xo3_nc out3 vcn o3_ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
.ends copier
