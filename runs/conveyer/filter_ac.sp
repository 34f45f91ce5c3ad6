filter ac at three bias currents
.include header.spice
.include @HERE@/loads.spice
.include @ROOT@/ip/cdccc.spice
.include @ROOT@/ip/core.spice
.include @ROOT@/ip/copier.spice
.include @ROOT@/ip/vmid.spice

* separate supplies so each block's current can be read
vddc vddc 0 {vdd}
vddk vddk 0 {vdd}
vddv vddv 0 {vdd}

* bias from ideal sources, scratch bench only
ibv 0 ibv 10u
ibk 0 ibk 10u
ibp 0 ibp 10.6u
ibn 0 ibn 10.6u
xv vmid park vkick ibv vddv 0 vmid

* copier biased and loaded, input idle
iidle 0 cin dc 0
rci cin 0 1meg
cci cin 0 1p
xk cin k1 k2 k3 vmid ibk vddk 0 copier
xlk1 k1 load
xlk2 k2 load
xlk3 k3 load

* core as the filter, input through 1 Mohm and 1 pF straight into nb
iin 0 nb dc 0 ac 1
rin nb 0 1meg
cin nb 0 1p
xc nb na vmid zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vddc 0 core
vzn zn na 0
vbp zp1 l1 0
vzp2 zp2 park 0
xl1 l1 load
xl4 zn2 load
xl5 pcn load
xl6 nc load
xl7 ncmp load

.control
foreach ib @IBS@
  alter ibp dc=$ib
  alter ibn dc=$ib
  op
  echo "OP ib=$ib vmid=$&v(vmid) na=$&v(na) nb=$&v(nb) icore=$&i(vddc) icopier=$&i(vddk) ivmid=$&i(vddv)"
  ac dec 200 300k 12meg
  let mag = abs(i(vbp))
  meas ac pk max mag
  let lv = pk/sqrt(2)
  meas ac fl when mag=lv rise=1
  meas ac fh when mag=lv fall=1
  let f0 = sqrt(fl*fh)
  let q = f0/(fh-fl)
  echo "AC ib=$ib f0_hz=$&f0 q=$&q peak=$&pk"
end
.endc
.end
