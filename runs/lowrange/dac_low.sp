dac alone: ranged line current and ibn at codes 0, 32 and 63 in both ranges
.include @ROOT@/build/runs/dac_low_@CORNER@/header.spice
.include @ROOT@/ip/dac.spice
.param vdd=@VDD@
vdd vdd 0 {vdd}
iref_source 0 iref 10u
vlow low 0 0
vosc osc 0 0
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 0
* outputs into 0.9 V, as the conveyer's inputs sit near there
vn ibn 0 0.9
vp ibp 0 0.9
vcopy bcopy 0 0.9
vvmid bvmid 0 0.9
vcmp bcmp 0 0.9
xd iref code0 code1 code2 code3 code4 code5 osc low ibp ibn bcopy bvmid bcmp vdd 0 dac
.control
foreach range 0 1
  alter vlow dc = $range*@VDD@
  foreach code 0 32 63
    let bits = $code
    let b = 0
    while b < 6
      let level = @VDD@*(bits - 2*floor(bits/2))
      alter vc{$&b} dc = $&level
      let bits = floor(bits/2)
      let b = b + 1
    end
    op
    let in_ua = -1e6*i(vn)
    let copy_ua = -1e6*i(vcopy)
    let vmid_ua = -1e6*i(vvmid)
    let cmp_ua = -1e6*i(vcmp)
    echo "range $range code $code ibn $&in_ua bcopy $&copy_ua bvmid $&vmid_ua bcmp $&cmp_ua"
  end
end
.endc
.end
