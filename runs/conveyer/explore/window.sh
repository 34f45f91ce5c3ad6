#!/bin/sh
# usage: window.sh params corner ib
sed "s/CORNER/$2/; s/IBV/$3/; s/PARAMS/$1/; s/CELLFILE/cdccc_cas.spice/" ysweep.sp | sed "s/dc vy 0.6 1.1 0.025/dc vy 0.5 1.2 0.01/" > ys_$2_$3.sp
ngspice -b ys_$2_$3.sp >/dev/null 2>&1
mv ys.txt ys_$2_$3.txt
awk -v c=$2 -v ib=$3 '{y[NR]=$1; q[NR]=$4; x[NR]=$2; if ($4>m){m=$4; ym=$1}} END{lo=9;hi=0; for(i=1;i<=NR;i++) if (q[i]>0.95*m){ if(y[i]<lo)lo=y[i]; if(y[i]>hi)hi=y[i]}; printf "%s %s iqmax %.2f at y %.3f, 95%% window %.3f..%.3f centre %.3f\n", c, ib, m*1e6, ym, lo, hi, (lo+hi)/2}' ys_$2_$3.txt
