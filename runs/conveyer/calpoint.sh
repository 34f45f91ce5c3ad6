#!/bin/sh
# Filter f0, Q and THD at the bias current that puts f0 near 2.00 MHz, per
# corner, from the filter_ac runs of verify.sh.
here=$(cd "$(dirname "$0")" && pwd)
deck="$here/../deck.sh"
cd "$here"
: > cal_results.txt
for c in tt ss_cold ss_hot ff_cold; do
  ib=$(python3 - "../../build/runs/filter_ac_$c/deck.log" <<'PY'
import math, re, sys
rows = []
for line in open(sys.argv[1]):
    m = re.match(r"AC ib=([\d.]+)u f0_hz=(\S+)", line)
    if m:
        rows.append((math.log(float(m.group(1))), math.log(float(m.group(2)))))
rows.sort()
target = math.log(2.0e6)
for (x0, y0), (x1, y1) in zip(rows, rows[1:]):
    if y0 <= target <= y1 or (x1, y1) == rows[-1]:
        x = x0 + (target - y0) * (x1 - x0) / (y1 - y0)
        break
print(f"{math.exp(x):.3f}u")
PY
)
  # the filter_ac run below overwrites the three-current log of this corner
  log=$("$deck" filter_ac.sp "$c" IBS="$ib")
  line=$(grep "^AC" "$log")
  f0=$(echo "$line" | sed 's/.*f0_hz=\([^ ]*\).*/\1/')
  ts=$(python3 -c "print(16/$f0)"); tb=$(python3 -c "print(6/$f0)")
  log=$("$deck" thd.sp "$c" FIN="$f0" IB="$ib" AMP=5u TSTOP="$ts" TSTART="$tb")
  echo "$c $line $(grep -oE 'THD: [0-9.]+ %' "$log" | head -1)" >> cal_results.txt
done
