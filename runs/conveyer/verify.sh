#!/bin/sh
# Reruns the filter, THD, oscillator and headroom benches of the conveyer blocks
# through runs/deck.sh and collects their figures here. At most two ngspice runs
# at once.
set -e
here=$(cd "$(dirname "$0")" && pwd)
deck="$here/../deck.sh"
cd "$here"

# filter ac at three bias currents, every corner
for c in tt ss_cold ss_hot ff_cold; do
  echo "$c"
done | xargs -P 2 -I{} sh -c "'$deck' filter_ac.sp {} 'IBS=5.6u 10.6u 15.5u' > /dev/null"
: > filter_results.txt
for c in tt ss_cold ss_hot ff_cold; do
  grep -E "^(OP|AC)" "../../build/runs/filter_ac_$c/deck.log" | sed "s/^/fa_$c.log:/" >> filter_results.txt
done

# thd at f0 of each row above
: > thd_results.txt
for c in tt ss_cold ss_hot ff_cold; do
  grep "^AC" "../../build/runs/filter_ac_$c/deck.log" | while read tag ib f q pk; do
    ibv=${ib#ib=}; f0=${f#f0_hz=}
    ts=$(python3 -c "print(16/$f0)"); tb=$(python3 -c "print(6/$f0)")
    log=$("$deck" thd.sp "$c" FIN="$f0" IB="$ibv" AMP=5u TSTOP="$ts" TSTART="$tb")
    echo "$c $ibv f0_hz=$f0 $(grep -oE 'THD: [0-9.]+ %' "$log" | head -1)" >> thd_results.txt
  done
done

# oscillator with a kick, every corner and bias
: > osc_results.txt
for c in tt ss_cold ss_hot ff_cold; do
  for ib in 5.6u 10.6u 15.5u; do
    log=$("$deck" osc.sp "$c" IB="$ib" LAST=11)
    grep -E "^OSC" "$log" | sed "s/^/os_${c}_$ib.sp /" >> osc_results.txt
  done
done

# headroom at ss_cold, code 63 and code 0
for ib in 15.5u 5.6u; do
  log=$("$deck" headroom.sp ss_cold IB="$ib")
  cp "$(dirname "$log")/hr_$ib.txt" .
done
