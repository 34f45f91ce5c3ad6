#!/bin/bash
# runq.sh corner cells out [extra include]
set -e
corner=$1; cells=$(readlink -f $2); out=$3; extra=${4:+$(readlink -f $4)}
here=/work/main/build/qlag
mkdir -p $out; out=$(readlink -f $out)
{
  echo "core q, $corner, $cells"
  python3 /work/main/runs/review/header.py $corner | tail -n +2
  grep -qi "^.subckt core " $cells || echo ".include ${CORE:-$here/core.spice}"
  echo ".include $cells"
  [ -n "$extra" ] && echo ".include $extra"
  cat $here/fixtures.inc $here/q_body.inc
} > $out/run.sp
cd $out && SPICE_USERINIT_DIR=$here/init ngspice -b run.sp > run.log 2>&1
python3 $here/qpost.py $out
