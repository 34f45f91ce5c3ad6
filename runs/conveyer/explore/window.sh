#!/bin/sh
# usage: window.sh PARAMS CORNER IB
# PARAMS is a params file of this folder, e.g. params8.spice
here=$(cd "$(dirname "$0")" && pwd)
log=$("$here/../../deck.sh" "$here/ysweep.sp" "$2" PARAMS="$1" IB="$3" CELL=runs/conveyer/explore/cdccc_cas.spice YSWEEP="0.5 1.2 0.01")
mv "$(dirname "$log")/ys.txt" "$here/ys_$2_$3.txt"
awk -v c=$2 -v ib=$3 '{y[NR]=$1; q[NR]=$4; x[NR]=$2; if ($4>m){m=$4; ym=$1}} END{lo=9;hi=0; for(i=1;i<=NR;i++) if (q[i]>0.95*m){ if(y[i]<lo)lo=y[i]; if(y[i]>hi)hi=y[i]}; printf "%s %s iqmax %.2f at y %.3f, 95%% window %.3f..%.3f centre %.3f\n", c, ib, m*1e6, ym, lo, hi, (lo+hi)/2}' "$here/ys_$2_$3.txt"
