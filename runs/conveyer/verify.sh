#!/bin/sh
# Reruns the scratch benches of the conveyer blocks and collects their figures.
# Run from runs/conveyer. At most two ngspice runs at once.
set -e
cd "$(dirname "$0")"

# filter ac at three bias currents, every corner
for c in tt ss_cold ss_hot ff_cold; do
  sed "s/CORNER/$c/" filter_ac.sp > fa_$c.sp
done
ls fa_*.sp | xargs -P 2 -I{} sh -c 'ngspice -b {} > $(basename {} .sp).log 2>&1'
grep -H -E "^(OP|AC)" fa_*.log > filter_results.txt

# thd at f0 of each row above
grep -h "^AC" fa_*.log > /dev/null
: > thd_results.txt
for c in tt ss_cold ss_hot ff_cold; do
  grep "^AC" fa_$c.log | while read tag ib f q pk; do
    ibv=${ib#ib=}; f0=${f#f0_hz=}
    ts=$(python3 -c "print(16/$f0)"); tb=$(python3 -c "print(6/$f0)")
    sed "s/CORNER/$c/; s/FIN/$f0/g; s/IBV/$ibv/g; s/TSTOP/$ts/; s/TSTART/$tb/" thd.sp > th_${c}_$ibv.sp
    echo "$c $ibv f0_hz=$f0 $(ngspice -b th_${c}_$ibv.sp 2>&1 | grep -oE 'THD: [0-9.]+ %' | head -1)" >> thd_results.txt
  done
done

# oscillator with a kick, every corner and bias
for c in tt ss_cold ss_hot ff_cold; do
  for ib in 5.6u 10.6u 15.5u; do
    sed "s/CORNER/$c/; s/IBV/$ib/" osc.sp > os_${c}_$ib.sp
  done
done
ls os_*_*u.sp | xargs -P 2 -I{} sh -c 'ngspice -b {} 2>&1 | grep -E "^OSC" | sed "s/^/{} /"' | sort > osc_results.txt

# headroom at ss_cold, code 63 and code 0
for ib in 15.5u 5.6u; do
  sed "s/IBV/$ib/g; s/DUMP/hr_$ib.txt/" headroom.sp > hr_$ib.sp
  ngspice -b hr_$ib.sp > hr_$ib.log 2>&1
done
