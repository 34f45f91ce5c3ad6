#!/bin/bash
# runyosc.sh corner cells out ibp ibn [caps include]
set -e
corner=$1; cells=$(readlink -f $2); out=$3; ibp=$4; ibn=$5; caps=$(readlink -f ${6:-/work/main/build/qlag/caps.inc})
here=/work/main/build/qlag
mkdir -p $out; out=$(readlink -f $out)
{
  echo "conveyer admittances in oscillator mode, $corner, $cells"
  python3 /work/main/runs/review/header.py $corner | tail -n +2
  echo ".param ibp_bias=$ibp ibn_bias=$ibn"
  echo ".include $cells"
  echo ".include $caps"
  cat $here/fixtures.inc $here/yosc_body.inc
} > $out/run.sp
cd $out && SPICE_USERINIT_DIR=$here/init ngspice -b run.sp > run.log 2>&1
