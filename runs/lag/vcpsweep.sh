#!/bin/bash
# vcpsweep.sh corner cdccc out: copy error and chain rest against a forced vcp
c=$1; cells=$(readlink -f $2); out=$3
mkdir -p $out; out=$(readlink -f $out)
main=$(cd "$(dirname "$0")/../.." && pwd)
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > $out/.spiceinit
sed -e 's/^xcbpt .*/vforce vcp 0 {vcpv}/' -e 's/^xcbpb .*//' $cells > $out/cdccc_vcp.spice
{
  echo "vcp sweep $c"
  python3 $main/runs/review/header.py $c | tail -n +2
  echo ".include $main/ip/core.spice"
  echo ".include $out/cdccc_vcp.spice"
  echo ".include $main/ip/vmid.spice"
  echo ".include $main/bench/common.inc"
  cat <<'DECK'
.param ib=10.6u vcpv=1.0
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ibp_source vdd ibp {1.2*ib}
ibn_source vdd ibn {ib}
ivmid_source vdd bvmid 10u
xv vmid park vkick bvmid vdd 0 vmid
xdut nb na vmid bp park na br hp lp ncmp ibp ibn vdd 0 core
xbp bp vload 0 nextstage
xlp lp vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage
xcmp ncmp vload 0 nextstage
.control
foreach v 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35
alterparam vcpv=$v
reset
op
let e = 100*(@m.xdut.xconv.xmr3_p.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xdut.xconv.xm3i_p.msky130_fd_pr__pfet_01v8_lvt[id]-1)
let vsd = @m.xdut.xconv.xmr3_p.msky130_fd_pr__pfet_01v8_lvt[vds]
let zu = @m.xdut.xconv.xzum.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let zl = @m.xdut.xconv.xzlm.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
echo "vcp $v copyerr $&e vsd_copy $&vsd zu $&zu zl $&zl"
end
.endc
.end
DECK
} > $out/run.sp
cd $out && SPICE_USERINIT_DIR=$out ngspice -b run.sp 2>&1 | grep "^vcp"
