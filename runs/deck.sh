#!/bin/sh
# usage: runs/deck.sh DECK CORNER [NAME=VALUE ...]
# Runs one record deck at one corner in build/runs/. The deck includes
# header.spice, which runs/review/header.py writes for the corner. @ROOT@ is the
# project's root, @HERE@ the deck's folder, and every other @NAME@ takes the
# VALUE given here.
set -e
deck=$1
corner=$2
shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
folder="$root/build/runs/${name}_$corner"
mkdir -p "$folder"
python3 "$root/runs/review/header.py" "$corner" > "$folder/header.spice"
here=$(cd "$(dirname "$deck")" && pwd)
sed -e "s|@ROOT@|$root|g" -e "s|@HERE@|$here|g" "$deck" > "$folder/deck.sp"
for pair in "$@"; do
    key=${pair%%=*}
    value=${pair#*=}
    sed -i "s|@$key@|$value|g" "$folder/deck.sp"
done
if grep -q '@[A-Za-z_][A-Za-z_0-9]*@' "$folder/deck.sp"; then
    echo "$deck: values not given for $(grep -o '@[A-Za-z_][A-Za-z_0-9]*@' "$folder/deck.sp" | sort -u | tr '\n' ' ')" >&2
    exit 2
fi
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$folder/.spiceinit"
cd "$folder"
ngspice -b deck.sp > deck.log 2>&1
echo "$folder/deck.log"
