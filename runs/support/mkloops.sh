#!/bin/sh
# usage: mkloops.sh CORNER VMID
# bench/loops.sp by hand in build/runs/loops_CORNER, with the kit header and
# cells, and the netlist VMID in place of ip/vmid.spice
corner=$1
vmid=$(readlink -f "$2")
root=$(cd "$(dirname "$0")/../.." && pwd)
folder="$root/build/runs/loops_$corner"
mkdir -p "$folder"
cp "$root/runs/support/.spiceinit" "$folder/"

{ head -1 "$root/bench/loops.sp"
  python3 "$root/runs/review/header.py" "$corner" | tail -n +2
  echo ".include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  tail -n +2 "$root/bench/loops.sp" | sed -e "s#\.\./ip/vmid.spice#$vmid#" -e "s#\.\./ip/#$root/ip/#" -e "s#^\.include common.inc#.include $root/bench/common.inc#"
} > "$folder/loops.sp"

cd "$folder"
ngspice -b loops.sp > loops.log 2>&1
grep -E "^(loop|pm_min_deg|vmid_ohm)|rror" loops.log
