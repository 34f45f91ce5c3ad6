#!/bin/bash
# mkprobe.sh corner out delta: q sensitivity to a capacitor added at each probed node
set -e
corner=$1; out=$2; delta=${3:-50f}
here=/work/main/build/qlag
mkdir -p $out; out=$(readlink -f $out)
{
  echo "core q with probe capacitors, $corner"
  python3 /work/main/runs/review/header.py $corner | tail -n +2
  cat $here/probe_params.inc
  echo ".include $here/core.spice"
  echo ".include $here/cdccc_probe.spice"
  cat $here/fixtures.inc
  sed '/^.control/,$d' $here/q_body.inc
  echo ".control"
  echo "set num_threads=1"
  echo "save i(vbp_sense)"
  echo "ac dec 200 0.3meg 12meg"
  echo "let magnitude = mag(i(vbp_sense))"
  echo "wrdata ac_none.txt magnitude"
  for n in $(cat $here/probe_nodes.txt); do
    for sign in plus minus; do
      value=$delta; [ $sign = minus ] && value=-$delta
      echo "alterparam cp_$n=$value"
      echo "reset"
      echo "ac dec 200 0.3meg 12meg"
      echo "let magnitude = mag(i(vbp_sense))"
      echo "wrdata ac_${n}_$sign.txt magnitude"
    done
    echo "alterparam cp_$n=0"
  done
  echo ".endc"
  echo ".end"
} > $out/run.sp
cd $out && SPICE_USERINIT_DIR=$here/init ngspice -b run.sp > run.log 2>&1
