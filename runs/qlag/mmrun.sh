#!/bin/bash
# mmrun.sh source_folder out_folder cells...: rerun a signoff sample deck with other cells
set -e
src=$(readlink -f $1); out=$2; shift 2
mkdir -p $out; out=$(readlink -f $out)
includes=""
for f in "$@"; do includes="$includes.include $(readlink -f $f)\n"; done
sed "s|^.include cells.spice|$includes|" $src/run.sp > $out/run.sp
cd $out && SPICE_USERINIT_DIR=/work/main/build/qlag/init ngspice -b run.sp > run.log 2>&1
python3 /work/main/build/qlag/qpost.py $out
