tg on resistance
.include header.spice
.param wp=@WP@ wn=@WN@
vdd vdd 0 {vdd}
va a 0 0.9
vdl b a 1m
* on switch: nmos gate vdd, pmos gate 0
xn a vdd b 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp a 0 b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
vb2 b2 a 1m
xp2 a 0 b2 vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
* off switch, same size
vc c 0 0.9
vdo d c 10m
xno c 0 d 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xpo c vdd d vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.control
set num_threads=1
dc va 0.5 1.2 0.05
let ron = 1m/abs(i(vdl))
let ronp = 1m/abs(i(vb2))
print ron ronp
dc vc 0.5 1.2 0.1
let roff = 10m/abs(i(vdo))
print roff i(vdo)
.endc
.end
