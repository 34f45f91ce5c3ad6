#!/bin/sh
# $1 corner, $2 extra lines for the vmid subckt (ideal parts, exploration only), $3 tag
# NAME (vmid|park) and FN (fvmid|fpark) pick the loop
NAME=${NAME:-vmid}; FN=${FN:-fvmid}
python3 - "$2" "$NAME" <<'PY'
import sys
s=open('vmid_brk_'+sys.argv[2]+'.spice').read()
s=s.replace(".ends vmid", sys.argv[1].replace(';','\n')+"\n.ends vmid")
open('vmid_brk_try.spice','w').write(s)
PY
sed "s/CORNER/$1/; s/PARAMS/params8.spice/; s#VMIDFILE#vmid_brk_try.spice#; s/FNODE/$FN/" loop.sp > lpt.sp
sed -i 's/^print dcgain ugf pm t2m/let zz = 1\nprint dcgain ugf pm t2m\nwrdata bode_try.txt tdb tph/' lpt.sp
ngspice -b lpt.sp 2>&1 | grep -E "^(dcgain|ugf|pm|t2m) =" | tr '\n' ' '; echo " [$3 $1 $NAME]"
