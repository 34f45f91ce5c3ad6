#!/bin/bash
# vcpsweep.sh corner cdccc out: copy error and chain rest against a forced vcp
c=$1; cells=$(readlink -f $2); out=$3
mkdir -p $out; out=$(readlink -f $out)
source "$(dirname "$0")/core_alone.sh"
startup_file $out
sed -e 's/^xcbpt .*/vforce vcp 0 {vcpv}/' -e 's/^xcbpb .*//' $cells > $out/cdccc_vcp.spice
{
  deck_head "vcp sweep $c" $c $out/cdccc_vcp.spice
  echo ".param ib=10.6u vcpv=1.0"
  core_alone
  cat <<'DECK'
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
