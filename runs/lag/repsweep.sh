#!/bin/bash
# repsweep.sh corner cdccc out wrm,wrc ...: copy errors and chain rest against the replica's widths
c=$1; cells=$(readlink -f $2); out=$3; shift 3
mkdir -p $out; out=$(readlink -f $out)
source "$(dirname "$0")/core_alone.sh"
startup_file $out
sed -e 's/^\(xrm s_rep g_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt\) w=[0-9.]* l=0.75 .*/\1 w={wrm} l=0.75/' \
    -e 's/^\(xrc g_rep vcpi s_rep vdd sky130_fd_pr__pfet_01v8_lvt\) w=[0-9.]* l=1 .*/\1 w={wrc} l=1/' $cells > $out/cdccc_repsw.spice
{
  deck_head "replica sweep $c" $c $out/cdccc_repsw.spice
  echo ".param ib=10.6u wrm=14 wrc=4.5"
  core_alone
  cat <<'DECK'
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
