modesw connection map
.include header.spice
.include @ROOT@/ip/modesw.spice
vdd vdd 0 {vdd}
vosc osc 0 0
vkick kick 0 0
vc1 copy1 0 0.85
vz2 zp2 0 0.85
vzn zn 0 0.85
vnb nb 0 0.85
vna na 0 0.85
vpk park 0 0.85
vvk vkick 0 0.85
xdut osc kick copy1 zp2 zn nb na park vkick vdd 0 modesw
.control
foreach mode 00 10 01
  if $mode = 10
    alter vosc dc = 1.8
    alter vkick dc = 0
  end
  if $mode = 01
    alter vosc dc = 0
    alter vkick dc = 1.8
  end
  foreach src vc1 vz2 vzn vvk
    alter $src dc = 0.86
    op
    echo "mode osc,kick=$mode drive $src: nb $&i(vnb) na $&i(vna) park $&i(vpk)"
    alter $src dc = 0.85
  end
end
.endc
.end
