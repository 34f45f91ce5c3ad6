#!/bin/sh
# hand-run copy of bench/loops.sp: kit header, kit cells and the split vmid
c=$1; vm=${2:-/work/main/runs/support/vmid_split.spice}
{ head -1 /work/main/bench/loops.sp
  echo ".include /tmp/wescaf/header_$c.spice"
  echo ".include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  tail -n +2 /work/main/bench/loops.sp | sed -e "s#\.\./ip/vmid.spice#$vm#" -e "s#\.\./ip/#/work/main/ip/#" -e "s#^.include common.inc#.include /work/main/bench/common.inc#"
} > loops_$c.sp
ngspice -b loops_$c.sp > loops_$c.log 2>&1
grep -E "^(loop|pm_min_deg|vmid_ohm)|rror" loops_$c.log
