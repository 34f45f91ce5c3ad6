#!/bin/sh
# usage: run.sh corner code comparator_file tag
sed -e "s/CORNER/$1/" -e "s/CODE/$2/" -e "s#CMPFILE#$3#" -e "s/OUT/$4_$1_$2/" su_template.sp > deck_$4_$1_$2.sp
ngspice -b deck_$4_$1_$2.sp > log_$4_$1_$2.log 2>&1
grep -E "^(imean|imax|imin|vinmean|vinmax|vinmin|namax|namin|ymax|ymin) " log_$4_$1_$2.log
