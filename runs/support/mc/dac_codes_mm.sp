dac all codes
.include @HERE@/header_mismatch.spice
.option seed=@SEED@
.include @ROOT@/ip/dac.spice
vdd vdd 0 {vdd}
iref 0 irs 10u
rref irs iref 1meg
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vosc osc 0 0
xdut iref c0 c1 c2 c3 c4 c5 osc ibp ibn bcopy bvmid bcmp vdd 0 dac
* loads: lvt nmos diodes with 0 V sense sources
vsn ibn ln 0
xln ln ln 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsp ibp lp 0
xlp lp lp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsa bcopy 0 0.7
vsb bvmid 0 0.7
vsc bcmp 0 0.7
.control
set num_threads=1
let ibn_v = vector(64)
let ibp_v = vector(64)
let itap_v = vector(64)
let code = 0
while code < 64
  let b0 = code % 2
  let b1 = floor(code/2) % 2
  let b2 = floor(code/4) % 2
  let b3 = floor(code/8) % 2
  let b4 = floor(code/16) % 2
  let b5 = floor(code/32) % 2
  alter vc0 dc = $&b0 * 1.8
  alter vc1 dc = $&b1 * 1.8
  alter vc2 dc = $&b2 * 1.8
  alter vc3 dc = $&b3 * 1.8
  alter vc4 dc = $&b4 * 1.8
  alter vc5 dc = $&b5 * 1.8
  alter vosc dc = 0
  op
  let ibn_v[code] = i(vsn)
  let ibp_v[code] = i(vsp)
  alter vosc dc = 1.8
  op
  let itap_v[code] = i(vsp)
  let code = code + 1
end
print ibn_v ibp_v itap_v > dac_codes_mm_s@SEED@.txt
op
print i(vsa) i(vsb) i(vsc)
print v(ibn) v(ibp) v(iref) v(xdut.vbp)
print i(vdd)
.endc
.end
