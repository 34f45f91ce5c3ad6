#!/bin/sh
# run_kick.sh CORNER CODE TAG [VMID [COMPARATOR]]: kick.sp at one corner and code, in scratch/kick_TAG_CORNER_CODE
set -e
cd "$(dirname "$0")"
corner=$1 code=$2 tag=$3 vmid=${4:-ip/vmid.spice} comparator=${5:-ip/comparator.spice}
dir=scratch/kick_${tag}_${corner}_${code}
mkdir -p "$dir/scratch"
python3 header.py "$corner" > "$dir/scratch/header.spice"
cp scratch/sky130_fd_sc_hd__buf_2.spice "$dir/scratch/"
printf "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n" > "$dir/.spiceinit"
root=$(cd ../.. && pwd)
sed -e "s/^\.param code=63/.param code=$code/" -e "s#\.\./\.\./ip/vmid.spice#$root/$vmid#" -e "s#\.\./\.\./ip/comparator.spice#$root/$comparator#" -e "s#\.\./\.\./#$root/#" kick.sp > "$dir/kick.sp"
cd "$dir" && ngspice -b kick.sp > kick.log 2>&1
grep -E "^(kick_mv|vmid_shift_mv) =" kick.log
