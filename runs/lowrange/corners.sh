#!/bin/sh
# usage: runs/lowrange/corners.sh DECK [NAME=VALUE ...]
# Runs one record deck at the five sign-off corners, with CORNER and VDD set.
deck=$1
shift
root=$(cd "$(dirname "$0")/../.." && pwd)
for corner in tt ss_cold ss_hot ff_cold fs_hot; do
    case $corner in
        tt) vdd=1.8 ;;
        ss_*|fs_hot) vdd=1.71 ;;
        ff_cold) vdd=1.89 ;;
    esac
    sh "$root/runs/deck.sh" "$deck" "$corner" CORNER="$corner" VDD="$vdd" "$@" >/dev/null &
done
wait
