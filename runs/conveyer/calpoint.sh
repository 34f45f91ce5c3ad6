#!/bin/sh
# Filter f0, Q and THD at the bias current that puts f0 near 2.00 MHz, per corner.
cd "$(dirname "$0")"
: > cal_results.txt
for c in tt ss_cold ss_hot ff_cold; do
  ib=$(python3 - $c <<'PY'
import math, re, sys
rows = []
for line in open(f"fa_{sys.argv[1]}.log"):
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
  sed "s/CORNER/$c/; s/^foreach ib 5.6u 10.6u 15.5u/foreach ib $ib/" filter_ac.sp > cal_$c.sp
  line=$(ngspice -b cal_$c.sp 2>&1 | grep "^AC")
  f0=$(echo "$line" | sed 's/.*f0_hz=\([^ ]*\).*/\1/')
  ts=$(python3 -c "print(16/$f0)"); tb=$(python3 -c "print(6/$f0)")
  sed "s/CORNER/$c/; s/FIN/$f0/g; s/IBV/$ib/g; s/TSTOP/$ts/; s/TSTART/$tb/" thd.sp > calthd_$c.sp
  echo "$c $line $(ngspice -b calthd_$c.sp 2>&1 | grep -oE 'THD: [0-9.]+ %' | head -1)" >> cal_results.txt
done
