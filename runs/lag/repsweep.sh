#!/bin/bash
# repsweep.sh corner cdccc out wrm,wrc ...: copy errors and chain rest against the replica's widths
c=$1; cells=$(readlink -f $2); out=$3; shift 3
mkdir -p $out; out=$(readlink -f $out)
main=$(cd "$(dirname "$0")/../.." && pwd)
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > $out/.spiceinit
sed -e 's/^\(xrm s_rep g_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt\) w=[0-9.]* l=0.75 .*/\1 w={wrm} l=0.75/' \
    -e 's/^\(xrc g_rep vcpi s_rep vdd sky130_fd_pr__pfet_01v8_lvt\) w=[0-9.]* l=1 .*/\1 w={wrc} l=1/' $cells > $out/cdccc_repsw.spice
{
  echo "replica sweep $c"
  python3 $main/runs/review/header.py $c | tail -n +2
  echo ".include $main/ip/core.spice"
  echo ".include $out/cdccc_repsw.spice"
  echo ".include $main/ip/vmid.spice"
  echo ".include $main/bench/common.inc"
  cat <<'DECK'
.param ib=10.6u wrm=14 wrc=4.5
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
DECK
  for pair in "$@"; do
    a=${pair%,*}; b=${pair#*,}
    echo "alterparam wrm=$a"
    echo "alterparam wrc=$b"
    echo "reset"
    echo "op"
    echo "let ep = 100*(@m.xdut.xconv.xmr3_p.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xdut.xconv.xm3i_p.msky130_fd_pr__pfet_01v8_lvt[id]-1)"
    echo "let en = 100*(@m.xdut.xconv.xmr3_n.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xdut.xconv.xm3i_n.msky130_fd_pr__pfet_01v8_lvt[id]-1)"
    echo "let zu = @m.xdut.xconv.xzum.msky130_fd_pr__nfet_01v8_lvt[id]*1e6"
    echo "let zl = @m.xdut.xconv.xzlm.msky130_fd_pr__nfet_01v8_lvt[id]*1e6"
    echo "echo \"wrm $a wrc $b errp \$&ep errn \$&en zu \$&zu zl \$&zl\""
  done
  echo ".endc"
  echo ".end"
} > $out/run.sp
cd $out && SPICE_USERINIT_DIR=$out ngspice -b run.sp 2>&1 | grep "^wrm"
