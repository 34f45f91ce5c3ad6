#!/bin/sh
# usage: run.sh corner code comparator_file tag
# comparator_file is relative to the project root, for example ip/comparator.spice
# or runs/comparator/cin_fixed.spice
set -e
here=$(cd "$(dirname "$0")" && pwd)
log=$("$here/../deck.sh" "$here/su_template.sp" "$1" CODE="$2" COMPARATOR="$3" OUT="$4_$1_$2")
grep -E "^(imean|imax|imin|vinmean|vinmax|vinmin|namax|namin|ymax|ymin) " "$log"
