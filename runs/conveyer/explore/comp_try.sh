#!/bin/sh
# usage: comp_try.sh CORNER LINES TAG
# LINES are extra lines for the vmid subckt, separated by ';' (ideal parts,
# exploration only). NAME (vmid|park) picks the loop. Run it in a scratch
# worktree that has the matching attempt6_*_cut_NAME.patch applied, since it
# takes ip/vmid.spice of the tree it runs from.
NAME=${NAME:-vmid}
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
mkdir -p "$root/build/runs"
python3 - "$2" "$root" <<'PY'
import re, sys
text = open(sys.argv[2] + "/ip/vmid.spice").read()
extra = sys.argv[1].replace(";", "\n")
text = re.sub(r"^\.ends vmid$", lambda m: extra + "\n.ends vmid", text, flags=re.M)
open(sys.argv[2] + "/build/runs/vmid_brk_try.spice", "w").write(text)
PY
log=$("$root/runs/deck.sh" "$here/loop.sp" "$1" PARAMS=params8.spice CELL=ip/cdccc.spice VMID=build/runs/vmid_brk_try.spice LOOP="$NAME")
cp "$(dirname "$log")/bode.txt" "$here/bode_try.txt"
grep -E "^(dcgain|ugf|pm|t2m) =" "$log" | tr '\n' ' '; echo " [$3 $1 $NAME]"
