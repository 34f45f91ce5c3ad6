rn/rp mismatch of the conveyer at 10.6 uA
.include @ROOT@/runs/support/mc/header_mismatch.spice
.include @HERE@/loads.spice
.include @ROOT@/ip/cdccc.spice
vdd vdd 0 {vdd}
vy y 0 0.955
ibp 0 ibp @IB@
ibn 0 ibn @IB@
ix 0 xp 0
ixn 0 xn 0
xc y xp xn zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vdd 0 cdccc
xl1 zp1 load
xl2 zp2 load
xl3 zn load
xl4 zn2 load
xl5 pcn load
xl6 nc load
xl7 ncmp load
.control
let run = 0
while run < 30
  setseed $&run
  mc_source
  alter ix dc=0.3u
  alter ixn dc=0.3u
  op
  set vp1 = $&v(xp)
  set vn1 = $&v(xn)
  alter ix dc=-0.3u
  alter ixn dc=-0.3u
  op
  let rp = ($vp1 - v(xp))/0.6u
  let rn = ($vn1 - v(xn))/0.6u
  let ratio = rn/rp
  echo "MM run=$&run rp=$&rp rn=$&rn ratio=$&ratio"
  let run = run + 1
end
.endc
.end
